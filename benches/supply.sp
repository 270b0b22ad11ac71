brovik supply: avdd rail current averaged over whole reference cycles, rings running at zero field
.include $ROOT/src/brovik.spice
.include lib/fixture.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl) i(vavdd)
.include lib/window.inc

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 2m

.include lib/measure.inc
meas tran iavdd_avg avg i(vavdd) from=$&win_start to=$&win_stop
let iavdd_ua = -1e6 * iavdd_avg
print fa fb iavdd_ua
rusage traniter tranpoints accept rejected trantime
.endc
.end
