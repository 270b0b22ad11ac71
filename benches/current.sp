brovik current: avdd, dvdd and ibias pin currents in standby, with the rings running and after en falls, and the counter-input loads
.include $ROOT/src/brovik.spice
vavdd avdd 0 {vdd}
.include lib/converter.inc
* enable 3 us after a reference edge as in the other benches, but six reference cycles later
.param t_en={5u + 6 * tref}
.csparam avdd_level={vdd}
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

* counter inputs on a rail of their own, so that vdvdd carries the macro's dvdd pin alone
vcounter dvdd_counter 0 {dvdd}
xload_a load_a ring_a dvdd_counter 0 sg13g2_inv_1
xload_b load_b ring_b dvdd_counter 0 sg13g2_inv_1
xload_c load_c clk_ref dvdd_counter 0 sg13g2_inv_1
xload_e load_e en_n dvdd_counter 0 sg13g2_inv_1

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl) v(ibias_pad) v(ibias) v(en) i(vavdd) i(vdvdd) i(vcounter)
.include lib/window.inc
let min_standby = 4

* standby window, whole cycles after the first and ending 1 us before enable
let standby_stop = t_enable - 1u
let standby_cycles = floor((standby_stop - tref) / tref)
if standby_cycles < min_standby
  echo Error: $&standby_cycles whole reference cycles of standby before enable, at least $&min_standby needed
  quit 1
end
let standby_start = standby_stop - standby_cycles * tref

* bench reference branch from avdd into ibias_pad, read from its devices
* a device that is missing leaves its value at zero, since a failed let only prints an error
let iref = 0
let rref = 0
let rpad = 0
let iref = @iref_bench[dc]
let rref = @rref_bench[resistance]
let rpad = @rpad_bench[resistance]
if (iref <= 0) | (rref <= 0) | (rpad <= 0)
  echo Error: the bench reference iref_bench rref_bench rpad_bench was not found
  quit 1
end

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 2m

.include lib/measure.inc

* meas averages a window past the last point as zero, so both windows are checked first
* a stop lands up to a fraction of a nanosecond before its time
let tlast = vecmax(time) + 1n
if (standby_stop > tlast) | (win_stop > tlast) | (win_start < t_enable)
  echo Error: an averaging window lies outside the transient that ends at $&tlast s
  quit 1
end

* standby
meas tran standby_vavdd avg i(vavdd) from=$&standby_start to=$&standby_stop
meas tran standby_vdvdd avg i(vdvdd) from=$&standby_start to=$&standby_stop
meas tran standby_pad avg v(ibias_pad) from=$&standby_start to=$&standby_stop
meas tran standby_pin avg v(ibias) from=$&standby_start to=$&standby_stop
let standby_avdd_ua = 1e6 * (-standby_vavdd - iref - (avdd_level - standby_pad) / rref)
let standby_dvdd_ua = -1e6 * standby_vdvdd
let standby_ibias_ua = 1e6 * (standby_pad - standby_pin) / rpad

* rings running
meas tran active_vavdd avg i(vavdd) from=$&win_start to=$&win_stop
meas tran active_vdvdd avg i(vdvdd) from=$&win_start to=$&win_stop
meas tran active_vcounter avg i(vcounter) from=$&win_start to=$&win_stop
meas tran active_pad avg v(ibias_pad) from=$&win_start to=$&win_stop
meas tran active_pin avg v(ibias) from=$&win_start to=$&win_stop
let active_avdd_ua = 1e6 * (-active_vavdd - iref - (avdd_level - active_pad) / rref)
let active_dvdd_ua = -1e6 * active_vdvdd
let active_ibias_ua = 1e6 * (active_pad - active_pin) / rpad
let counter_load_ua = -1e6 * active_vcounter

* en falls after the active window, as a meter that cycles en drops it, and standby is read again
let t_off = win_stop + 1u
let t_off_end = t_off + 100n
let t_on_end = t_enable + 100n
alter @ven[pwl] = [ 0 0 $&t_enable 0 $&t_on_end $&avdd_level $&t_off $&avdd_level $&t_off_end 0 ]
let off_start = t_off + 2 * tref
let off_stop = off_start + min_standby * tref
stop when time = $&off_stop
resume
let tlast = vecmax(time) + 1n
if off_stop > tlast
  echo Error: the transient ended at $&tlast s before the standby window after en fell
  quit 1
end
meas tran off_vavdd avg i(vavdd) from=$&off_start to=$&off_stop
meas tran off_vdvdd avg i(vdvdd) from=$&off_start to=$&off_stop
meas tran off_pad avg v(ibias_pad) from=$&off_start to=$&off_stop
meas tran off_pin avg v(ibias) from=$&off_start to=$&off_stop
meas tran off_en find v(en) at=$&off_start
if off_en > 0.1 * avdd_level
  echo Error: en still at $&off_en V a reference cycle after it was dropped
  quit 1
end
let off_avdd_ua = 1e6 * (-off_vavdd - iref - (avdd_level - off_pad) / rref)
let off_dvdd_ua = -1e6 * off_vdvdd
let off_ibias_ua = 1e6 * (off_pad - off_pin) / rpad

let active_cycles = (win_stop - win_start) / tref
echo standby over $&standby_cycles reference cycles and active over $&active_cycles from $&win_start s
print standby_avdd_ua standby_dvdd_ua standby_ibias_ua
print active_avdd_ua active_dvdd_ua active_ibias_ua counter_load_ua
print off_avdd_ua off_dvdd_ua off_ibias_ua
rusage traniter tranpoints accept rejected trantime
.endc
.end
