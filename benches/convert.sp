brovik convert: ring frequencies at -120, 0 and +120 mT
.include $ROOT/src/brovik.spice
.include lib/fixture.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl) v(en_n)
.include lib/window.inc

* enable, then the first cycle boundaries after it
let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 3m

.include lib/measure.inc
let fa_0 = fa
let fb_0 = fb

* shifted enable, high before en rises and low once the rings run
let t_off = t_enable - 1u
meas tran en_n_disabled_v find v(en_n) at=$&t_off
let t_on = tnow - 50n
meas tran en_n_enabled_v find v(en_n) at=$&t_on
let enable_polarity = 0
if (en_n_disabled_v > 0.9 * dvdd_level) & (en_n_enabled_v < 0.1 * dvdd_level)
  let enable_polarity = 1
end

alter v.xdut.xmag.vfield dc = 120
.include lib/measure.inc
let fa_p120 = fa
let fb_p120 = fb

alter v.xdut.xmag.vfield dc = -120
.include lib/measure.inc
let fa_m120 = fa
let fb_m120 = fb

let d_p = fa_p120 - fb_p120
let d_0 = fa_0 - fb_0
let d_m = fa_m120 - fb_m120
let sensitivity_khz_per_mt = (d_p - d_m) / 240 / 1000
let even_order_pct_fs = 100 * abs(d_0 - (d_p + d_m) / 2) / abs((d_p - d_m) / 2)
print fa_m120 fb_m120 fa_0 fb_0 fa_p120 fb_p120
print sensitivity_khz_per_mt even_order_pct_fs
print en_n_disabled_v en_n_enabled_v enable_polarity
rusage traniter tranpoints accept rejected trantime
.endc
.end
