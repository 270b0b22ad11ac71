* model block run: the extracted ring pair alone, each ring's frequency at five control voltages
* The bench writes va1 to va5 and vb1 to vb5, the controls of ring a and ring b at each point.
.param rout=400k
.param cout=10p
.param t_hold=2u
.csparam dvdd_level={dvdd}
.csparam settle_tau={rout * cout}
.csparam t_release={t_hold}
.csparam va1={va1}
.csparam va2={va2}
.csparam va3={va3}
.csparam va4={va4}
.csparam va5={va5}
.csparam vb1={vb1}
.csparam vb2={vb2}
.csparam vb3={vb3}
.csparam vb4={vb4}
.csparam vb5={vb5}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* each control through the amplifier's output resistance and capacitance
vda drive_a 0 dc {va1}
vdb drive_b 0 dc {vb1}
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
save v(ring_a) v(ring_b) v(outp) v(outn)
let vth = 0.5 * dvdd_level
let min_periods = 100
let grow = 10u
let grow_limit = 40
compose va values $&va1 $&va2 $&va3 $&va4 $&va5
compose vb values $&vb1 $&vb2 $&vb3 $&vb4 $&vb5

* eight time constants of the control network after each step
let step_settle = 8 * settle_tau
let tnow = t_release + step_settle
stop when time = $&tnow
tran 10n 2m

let k = 0
while k < 5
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
.include $ROOT/benches/lib/count.inc
  end
.include $ROOT/benches/lib/freq.inc
  meas tran outp_avg avg v(outp) from=$&win_start to=$&win_stop
  meas tran outn_avg avg v(outn) from=$&win_start to=$&win_stop
  echo curve $&outp_avg $&fa $&outn_avg $&fb
  let k = k + 1
  if k < 5
    let next_a = va[k]
    let next_b = vb[k]
    alter vda dc = $&next_a
    alter vdb dc = $&next_b
    let tnow = tnow + step_settle
  end
end
rusage traniter tranpoints accept rejected trantime
.endc
.end
