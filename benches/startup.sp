brovik startup: enable to both rings running with f_a - f_b within 1% of its final value, at +120 mT
.include $ROOT/src/brovik.spice
.include lib/fixture.inc
.param field_mt=120
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)
let tref = 1/32768
let vth = 0.5 * dvdd_level
let total_cycles = 24
let min_periods = 100

* one run from power-up, long enough for a final value after the 500 us limit
let tstop = t_enable + total_cycles * tref
tran 10n $&tstop

* windows sized from the slower ring in the last cycle, which runs at full field
let win_start = tstop - tref
let win_stop = tstop
.include lib/count.inc
let nmin = na
if nb < na
  let nmin = nb
end
if nmin < 2
  echo Error: a ring had stopped in the last reference cycle, na = $&na nb = $&nb
  quit 1
end
let window_cycles = floor((min_periods + 1) / nmin) + 1

* difference in sliding windows of whole reference cycles, one cycle apart
let nwin = total_cycles - window_cycles + 1
let wins = vector(nwin)
let diffs = wins * 0
let ends = wins * 0
let k = 0
while k < nwin
  let win_start = t_enable + k * tref
  let win_stop = win_start + window_cycles * tref
.include lib/count.inc
  if (na > 2) & (nb > 2)
    meas tran ta_first when v(ring_a)=$&vth rise=1 td=$&win_start
    meas tran ta_last when v(ring_a)=$&vth rise=$&na td=$&win_start
    meas tran tb_first when v(ring_b)=$&vth rise=1 td=$&win_start
    meas tran tb_last when v(ring_b)=$&vth rise=$&nb td=$&win_start
    let diffs[k] = (na - 1) / (ta_last - ta_first) - (nb - 1) / (tb_last - tb_first)
  else
    let diffs[k] = 0
  end
  let ends[k] = win_stop
  let window_end_us = 1e6 * (win_stop - t_enable)
  let window_diff = diffs[k]
  echo window ends $&window_end_us us after enable diff $&window_diff Hz
  let k = k + 1
end
if (na < min_periods + 1) | (nb < min_periods + 1)
  echo Error: the last window holds fewer than $&min_periods ring periods, na = $&na nb = $&nb
  quit 1
end

* last window outside the band, counted from enable
let final_diff = diffs[nwin - 1]
let band = 0.01 * abs(final_diff)
let settle_us = 0
let k = 0
while k < nwin
  if abs(diffs[k] - final_diff) > band
    let settle_us = 1e6 * (ends[k] + tref - t_enable)
  end
  let k = k + 1
end
if settle_us > 1e6 * (ends[nwin - 2] - t_enable)
  echo Error: the difference had not settled before the last window
  quit 1
end
print final_diff settle_us
rusage traniter tranpoints accept rejected trantime
.endc
.end
