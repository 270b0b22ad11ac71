brovik ripple: f_a - f_b over windows of 100 periods at sixteen phases of the reference cycle, at +120 and -120 mT
.include $ROOT/src/brovik.spice
.include lib/fixture.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)
.include lib/window.inc
* the first window is at full field, so the start-up settling must reach 0.5 mV a cycle
let cm_tol = 0.5m
let step_settle = 2 * tref
let record_cycles = 10
let phases = 16

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 3m

let worst_mt = 0
let whole = vector(2)
let spread = vector(2)
let side = 0
foreach field 120 (-120)
  alter v.xdut.xmag.vfield dc = $field
.include lib/settle.inc
  let t_first = tnow
  let tnow = tnow + record_cycles * tref
  stop when time = $&tnow
  resume

* reference: whole reference cycles, enough for 100 periods of the slower ring
  let win_start = t_first
  let win_stop = t_first + tref
.include lib/count.inc
  let nmin = na
  if nb < na
    let nmin = nb
  end
  let whole_cycles = floor((min_periods + 1) / nmin) + 1
  let win_stop = t_first + whole_cycles * tref
.include lib/count.inc
.include lib/freq.inc
  let whole[side] = fa - fb

* windows of exactly enough time for 100 periods of the slower ring, at sixteen start phases
  let diffs = vector(phases) * 0
* one edge more than the window needs, since count.inc drops an edge that meas places between win_start and the next sample
  let nedge = min_periods + 2
  let k = 0
  while k < phases
    let win_start = t_first + k * tref / phases
    meas tran tend_a when v(ring_a)=$&vth rise=$&nedge td=$&win_start
    meas tran tend_b when v(ring_b)=$&vth rise=$&nedge td=$&win_start
    let win_stop = tend_a
    if tend_b > tend_a
      let win_stop = tend_b
    end
    let win_stop = win_stop + 1n
.include lib/count.inc
.include lib/freq.inc
    let diffs[k] = fa - fb
    let k = k + 1
  end
  let spread[side] = vecmax(abs(diffs - whole[side]))
  let whole_now = whole[side]
  echo field $field whole $&whole_now phases $&diffs
  let side = side + 1
end

let sensitivity_hz_per_mt = (whole[0] - whole[1]) / 240
let ripple_mt = vecmax(spread) / sensitivity_hz_per_mt
print sensitivity_hz_per_mt ripple_mt
rusage traniter tranpoints accept rejected trantime
.endc
.end
