ring_pair alone: f_a - f_b at differential control +v, 0 and -v about the replica common mode
* v is the differential control that +-120 mT gives at the corner (corner parameter vswing, from the loop bench)
.param iunit=1u
.param rout=400k
.param cout=10p
.param t_hold=2u
.csparam dvdd_level={dvdd}
.csparam swing={vswing}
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
vda drive_a cm dc {-vswing / 2}
vdb drive_b cm dc {vswing / 2}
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
let grow = 10u
let grow_limit = 40
* eight time constants of the control network after each step of half the swing
let step_settle = 8 * settle_tau
let vhalf = swing / 2

* the rings make the operating point fall back to a transient one, which leaves the control networks
* short of their sources, so the first window also waits the settling time
let tnow = t_release + step_settle
stop when time = $&tnow
tran 10n 2m

let step = 0
while step < 3
  let win_start = tnow
  let na = 0
  let nb = 0
  let grown = 0
  while (na < min_periods + 1) | (nb < min_periods + 1)
    if grown = grow_limit
      echo Error: fewer than $&min_periods ring periods after $&grow_limit steps, na = $&na nb = $&nb
      quit 1
    end
    let tnow = tnow + grow
    stop when time = $&tnow
    resume
    let grown = grown + 1
    let win_stop = tnow
.include lib/count.inc
  end
.include lib/freq.inc
  if step = 0
    let fa_p = fa
    let fb_p = fb
    alter vda dc = 0
    alter vdb dc = 0
  end
  if step = 1
    let fa_0 = fa
    let fb_0 = fb
    let vminus = -vhalf
    alter vda dc = $&vhalf
    alter vdb dc = $&vminus
  end
  if step = 2
    let fa_m = fa
    let fb_m = fb
  end
  let tnow = tnow + step_settle
  let step = step + 1
end

let d_p = fa_p - fb_p
let d_0 = fa_0 - fb_0
let d_m = fa_m - fb_m
let even_order_pct_fs = 100 * abs(d_0 - (d_p + d_m) / 2) / abs((d_p - d_m) / 2)
let tuning_hz_per_mv = (d_p - d_m) / (2 * swing * 1000)
print swing fa_p fb_p fa_0 fb_0 fa_m fb_m
print tuning_hz_per_mv even_order_pct_fs
rusage traniter tranpoints accept rejected trantime
.endc
.end
