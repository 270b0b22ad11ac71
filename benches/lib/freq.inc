* ring frequencies over the window, timed from the first to the last rising edge in it
.include count.inc
if (na < min_periods + 1) | (nb < min_periods + 1)
  echo Error: fewer than $&min_periods ring periods in the window, na = $&na nb = $&nb
  quit 1
end
meas tran ta_first when v(ring_a)=$&vth rise=1 td=$&win_start
meas tran ta_last when v(ring_a)=$&vth rise=$&na td=$&win_start
meas tran tb_first when v(ring_b)=$&vth rise=1 td=$&win_start
meas tran tb_last when v(ring_b)=$&vth rise=$&nb td=$&win_start
let fa = (na - 1) / (ta_last - ta_first)
let fb = (nb - 1) / (tb_last - tb_first)
