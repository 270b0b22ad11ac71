ring_pair alone: f_a - f_b in five windows with the controls 0.2 mV apart, for solver pulling near zero field
.param iunit=1u
.param rout=400k
.param cout=10p
.param t_hold=2u
.csparam dvdd_level={dvdd}
.csparam settle_tau={rout * cout}
.csparam t_release={t_hold}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* common mode from a copy of the bias block's ring replica: 0.42 of one unit into two diode segments
iunit avdd unit {iunit}
xunit unit unit 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
xrep_sink cm_rep unit 0 0 sg13_hv_nmos w=0.84u l=8u ng=1 m=1
xrep_a rep_mid cm_rep avdd avdd sg13_hv_pmos w=2u l=8u ng=1 m=1
xrep_b cm_rep cm_rep rep_mid avdd sg13_hv_pmos w=2u l=8u ng=1 m=1
ecm cm 0 cm_rep 0 1

* each control through the amplifier's output resistance and capacitance; outp falls as ring A speeds up
vda drive_a cm dc -0.1m
vdb drive_b cm dc 0.1m
rda drive_a outp {rout}
rdb drive_b outn {rout}
cda outp avdd {cout}
cdb outn avdd {cout}

vhold hold 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 50n} 0)

xdut outp outn hold ring_a ring_b avdd dvdd 0 ring_pair

* counter inputs on the shifted outputs
xload_a load_a ring_a dvdd 0 sg13g2_inv_1
xload_b load_b ring_b dvdd 0 sg13g2_inv_1

.control
save v(ring_a) v(ring_b)
let vth = 0.5 * dvdd_level
let min_periods = 100
let grow = 5u
let windows = 5
let tnow = t_release + 8 * settle_tau
stop when time = $&tnow
tran 10n 2m

let diffs = vector(windows) * 0
let k = 0
while k < windows
  let win_start = tnow
  let na = 0
  let nb = 0
  while (na < min_periods + 1) | (nb < min_periods + 1)
    let tnow = tnow + grow
    stop when time = $&tnow
    resume
    let win_stop = tnow
.include lib/count.inc
  end
.include lib/freq.inc
  let diffs[k] = fa - fb
  let k = k + 1
end
echo windows $&diffs
let spread_hz = vecmax(diffs) - vecmin(diffs)
let mean_hz = mean(diffs)
print mean_hz spread_hz
rusage traniter tranpoints accept rejected trantime
.endc
.end
