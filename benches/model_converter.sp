* model agreement: the whole converter on transistors at 0 and +120 mT
.include $ROOT/src/brovik.spice
.include $ROOT/benches/lib/fixture.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)
.include $ROOT/benches/lib/window.inc

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 2m

.include $ROOT/benches/lib/measure.inc
echo transistor 0 $&fa $&fb

* one reference cycle after the field step, as in the convert bench
let step_settle = tref
alter v.xdut.xmag.vfield dc = 120
.include $ROOT/benches/lib/measure.inc
echo transistor 120 $&fa $&fb
rusage traniter tranpoints accept rejected trantime
.endc
.end
