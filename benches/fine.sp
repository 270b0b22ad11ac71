brovik fine: slope of f_a - f_b over four fine points about its zero, against the sensitivity
.include $ROOT/src/brovik.spice
.include lib/fixture.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)
.include lib/window.inc

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 3m

* zero field, then +120 mT for the sensitivity and the field where f_a equals f_b
.include lib/measure.inc
let d_zero = fa - fb
alter v.xdut.xmag.vfield dc = 120
.include lib/measure.inc
let d_full = fa - fb
let slope = (d_full - d_zero) / 120
let zero_mt = -d_zero / slope

* a pair pulled together near zero shows a smaller slope there
compose fine_steps values (-1) (-0.5) 0.5 1
let fine_diffs = fine_steps * 0
* the jump from +120 mT waits two reference cycles, the 0.5 mT steps 20 us
let step_settle = 2 * tref
let k = 0
while k < length(fine_steps)
  let field = zero_mt + fine_steps[k]
  alter v.xdut.xmag.vfield dc = $&field
.include lib/measure.inc
  let fine_diffs[k] = fa - fb
  let step_settle = 20u
  let k = k + 1
end
let line_x = fine_steps
let line_y = fine_diffs
.include lib/line.inc
let fine_slope_ratio = line_slope / slope

echo fine $&fine_diffs
print zero_mt fine_slope_ratio
rusage traniter tranpoints accept rejected trantime
.endc
.end
