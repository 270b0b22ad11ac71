brovik sweep: nine fields over +-120 mT and four fine points about the zero, in one transient
.include $ROOT/src/ring.spice
.include $ROOT/src/ring_pair.spice
.include $ROOT/src/brovik.spice
.include lib/fixture.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)
let tref = 1/32768
let vth = 0.5 * dvdd_level
let min_periods = 100
let settle_limit = 16
let measure_cycles = 0

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 4m

* coarse points
compose fields values (-120) (-90) (-60) (-30) 0 30 60 90 120
let diffs = fields * 0
let k = 0
while k < length(fields)
  let field = fields[k]
  alter v.xdut.xmag.vfield dc = $&field
.include lib/measure.inc
  let diffs[k] = fa - fb
  let k = k + 1
end

* best line and the deviation from it, per 120 mT of output
let mx = mean(fields)
let my = mean(diffs)
let slope = mean((fields - mx) * (diffs - my)) / mean((fields - mx) * (fields - mx))
let offset = my - slope * mx
let nonlinearity_pct_fs = 100 * vecmax(abs(diffs - offset - slope * fields)) / abs(120 * slope)

* fine points about the field where f_a equals f_b
let zero_mt = -offset / slope
compose fine_steps values (-1) (-0.5) 0.5 1
let fine_fields = zero_mt + fine_steps
let fine_diffs = fine_steps * 0
let k = 0
while k < length(fine_fields)
  let field = fine_fields[k]
  alter v.xdut.xmag.vfield dc = $&field
.include lib/measure.inc
  let fine_diffs[k] = fa - fb
  let k = k + 1
end
let fx = mean(fine_steps)
let fy = mean(fine_diffs)
let fine_slope = mean((fine_steps - fx) * (fine_diffs - fy)) / mean((fine_steps - fx) * (fine_steps - fx))
let fine_slope_ratio = fine_slope / slope
let sensitivity_khz_per_mt = slope / 1000

echo coarse $&diffs
print zero_mt
echo fine $&fine_diffs
print nonlinearity_pct_fs fine_slope_ratio sensitivity_khz_per_mt
.endc
.end
