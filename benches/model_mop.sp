* model block run: the amplifier's transfer with its cmfb running and the rings held in reset
.param field_mt=0
.param t_en=5u
.param tref={1/32768}
.csparam t_enable={t_en}
.csparam avdd_level={vdd}

* supplies, clock and enable
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.include $ROOT/benches/lib/reference.inc
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {0.5*tref-5n} {tref})
rclk clk_src clk32k 1k
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100n} {vdd})
ren en_src en 1k

* trim pins at code 0, changed by code.inc
vt0 t0_src 0 dc 0
vt1 t1_src 0 dc 0
vt2 t2_src 0 dc 0
vt3 t3_src 0 dc 0
vt4 t4_src 0 dc 0
vt5 t5_src 0 dc 0
vt6 t6_src 0 dc 0
vt7 t7_src 0 dc 0
rt0 t0_src trim0 10k
rt1 t1_src trim1 10k
rt2 t2_src trim2 10k
rt3 t3_src trim3 10k
rt4 t4_src trim4 10k
rt5 t5_src trim5 10k
rt6 t6_src trim6 10k
rt7 t7_src trim7 10k

* converter core with the ring pair in reset, as src/brovik.spice wires it
vhold ring_hold 0 {vdd}
xbias ibias en vbn vbp vtop vcp vcn vg vrep avdd 0 bias
xclk clk32k en phi1b phi2b hold avdd 0 clkgen
* the magfet's terminal currents, hall part included, through a 0 V source at each drain
xmag d1m d2m vg 0 magfet
vsink1 d1 d1m dc 0
vsink2 d2 d2m dc 0
xmop outp outn inp inn nullp nulln d1 d2 cmfb_ctl vtop vcp vcn vbn en avdd 0 mop
xdiv outp outn inp inn 0 divider
xcmfb outp outn cmfb_ctl vrep vtop phi1b phi2b avdd 0 cmfb
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 en nullp nulln vbn avdd 0 trim_dac
xrings outp outn ring_hold ring_a ring_b avdd dvdd 0 ring_pair
xload_a load_a ring_a dvdd 0 sg13g2_inv_1
xload_b load_b ring_b dvdd 0 sg13g2_inv_1

.control
save v(outp) v(outn) v(inp) v(inn) v(cmfb_ctl) vsink1#branch vsink2#branch
let tref = 1/32768
let settle_limit = 40
let cm_tol = 0.5m
let cm_ready = 0
set cm_node = cmfb_ctl

* fields at code 0, then codes at zero field, as offset-binary u
* A negative value is written in parentheses, since compose reads '60 -60' as one difference.
compose fields values 0 120 60 (-60) (-120) 0 0
compose codes values 128 128 128 128 128 192 64

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 2m 0 40n
.include $ROOT/benches/lib/settle.inc

* each point: two reference cycles to settle, then one whole cycle averaged
* After one cycle a 120 mT step still left about 0.2 mT in the average (design notes, section Model).
let k = 0
while k < length(fields)
  let field = fields[k]
  let u = codes[k]
  alter v.xmag.vfield dc = $&field
.include $ROOT/benches/lib/code.inc
  let tnow = tnow + 2 * tref
  stop when time = $&tnow
  resume
  let t_start = tnow
  let tnow = tnow + tref
  stop when time = $&tnow
  resume
  meas tran outp_avg avg v(outp) from=$&t_start to=$&tnow
  meas tran outn_avg avg v(outn) from=$&t_start to=$&tnow
  meas tran inp_avg avg v(inp) from=$&t_start to=$&tnow
  meas tran inn_avg avg v(inn) from=$&t_start to=$&tnow
  meas tran sink1_avg avg i(vsink1) from=$&t_start to=$&tnow
  meas tran sink2_avg avg i(vsink2) from=$&t_start to=$&tnow
* echo gives six digits, so differences are printed in mV and nA, common modes in V and the mean sink in uA
  let code = u - 128
  let out_cm = (outp_avg + outn_avg) / 2
  let out_mv = (outp_avg - outn_avg) * 1e3
  let in_cm = (inp_avg + inn_avg) / 2
  let in_mv = (inp_avg - inn_avg) * 1e3
  let sink_ua = (sink1_avg + sink2_avg) / 2 * 1e6
  let hall_na = (sink1_avg - sink2_avg) * 1e9
  echo point $&field $&code $&out_cm $&out_mv $&in_cm $&in_mv $&sink_ua $&hall_na
  let k = k + 1
end
rusage traniter tranpoints accept rejected trantime
.endc
.end
