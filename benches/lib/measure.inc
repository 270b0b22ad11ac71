* settle, then average both rings over whole reference cycles until each has min_periods
.include settle.inc
let window_ok = 0
let tries = 0
while window_ok = 0
  let win_start = tnow
  let win_cycles = 0
  let na = 0
  let nb = 0
  while (na < min_periods + 1) | (nb < min_periods + 1)
    if win_cycles = window_limit
      echo Error: fewer than $&min_periods ring periods in $&window_limit reference cycles, na = $&na nb = $&nb
      quit 1
    end
    let tnow = tnow + tref
    stop when time = $&tnow
    resume
    let win_cycles = win_cycles + 1
    let win_stop = tnow
.include count.inc
  end

* a window whose first cycle moved the common mode by 1 mV or more is spent as settling
  let tprobe = win_start + tref
  meas tran cm_first find v($cm_node) at=$&win_start
  meas tran cm_second find v($cm_node) at=$&tprobe
  if abs(cm_second - cm_first) < 1m
    let window_ok = 1
  else
    let tries = tries + 1
    if tries = settle_limit
      echo Error: the common mode moved by 1 mV or more in the first cycle of $&settle_limit windows
      quit 1
    end
  end
end
.include freq.inc
