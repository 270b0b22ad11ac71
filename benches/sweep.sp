brovik sweep: nine fields over +-120 mT in one transient
.include $ROOT/src/brovik.spice
.include lib/fixture.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)
.include lib/window.inc
* the differential control settles from a 121 mT step to 0.01 mT in about 60 us (tt, schematic),
* so every 30 mT step waits two reference cycles
let step_settle = 2 * tref

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 4m

* zero field first, so that the start-up settling needs only the zero-field rule
compose fields values 0 30 60 90 120 (-30) (-60) (-90) (-120)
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
let line_x = fields
let line_y = diffs
.include lib/line.inc
let slope = line_slope
let nonlinearity_pct_fs = 100 * vecmax(abs(line_residual)) / abs(120 * slope)
let sensitivity_khz_per_mt = slope / 1000

echo fields $&fields
echo diffs $&diffs
print nonlinearity_pct_fs sensitivity_khz_per_mt
rusage traniter tranpoints accept rejected trantime
.endc
.end
