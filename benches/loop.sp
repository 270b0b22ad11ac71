brovik loop: differential loop gain of the mop by injection at its inputs, with the switched-capacitor cmfb running
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/magfet.spice
.include $ROOT/build/netlist/mop.spice
.include $ROOT/build/netlist/divider.spice
.include $ROOT/build/netlist/cmfb.spice
.include $ROOT/build/netlist/clkgen.spice
.include $ROOT/build/netlist/trim_dac.spice
.param field_mt=0
.param t_en=5u
.param tref={1/32768}
.csparam t_enable={t_en}

* supplies, clock and enable
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
.include lib/reference.inc
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {0.5*tref-5n} {tref})
rclk clk_src clk32k 1k
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100n} {vdd})
ren en_src en 1k

* trim pins at code 0 through 10 kohm each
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

* rings held in reset with their sources on
vhold ring_hold 0 {vdd}

* converter core
xbias ibias en vbn vbp vtop vcp vcn vg vrep avdd 0 bias
xclk clk32k en phi1b phi2b hold avdd 0 clkgen
xmag d1 d2 vg 0 magfet
xmop outp outn inp inn nullp nulln d1 d2 cmfb_ctl vtop vcp vcn vbn en avdd 0 mop
xdiv outp outn inp_ret inn_ret 0 divider
xcmfb outp outn cmfb_ctl vrep vtop phi1b phi2b avdd 0 cmfb
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 en nullp nulln vbn avdd 0 trim_dac
xrings outp outn ring_hold ring_a ring_b avdd dvdd 0 ring_pair

* voltage injection, eight tones in series between each divider return and its mop gate
* The tones sit on odd multiples of 1/(6 tref), so every tone and every clock harmonic has whole periods in a six-cycle window.
vtp1 inp ip1 sin(0 0 1k)
vtp2 ip1 ip2 sin(0 0 1k)
vtp3 ip2 ip3 sin(0 0 1k)
vtp4 ip3 ip4 sin(0 0 1k)
vtp5 ip4 ip5 sin(0 0 1k)
vtp6 ip5 ip6 sin(0 0 1k)
vtp7 ip6 ip7 sin(0 0 1k)
vtp8 ip7 inp_ret sin(0 0 1k)
vtn1 inn in1 sin(0 0 1k)
vtn2 in1 in2 sin(0 0 1k)
vtn3 in2 in3 sin(0 0 1k)
vtn4 in3 in4 sin(0 0 1k)
vtn5 in4 in5 sin(0 0 1k)
vtn6 in5 in6 sin(0 0 1k)
vtn7 in6 in7 sin(0 0 1k)
vtn8 in7 inn_ret sin(0 0 1k)

* current injection into the gate side, the same tones
vzp zp inp 0
vzn zn inn 0
iqp1 0 zp sin(0 0 1k)
iqp2 0 zp sin(0 0 1k)
iqp3 0 zp sin(0 0 1k)
iqp4 0 zp sin(0 0 1k)
iqp5 0 zp sin(0 0 1k)
iqp6 0 zp sin(0 0 1k)
iqp7 0 zp sin(0 0 1k)
iqp8 0 zp sin(0 0 1k)
iqn1 zn 0 sin(0 0 1k)
iqn2 zn 0 sin(0 0 1k)
iqn3 zn 0 sin(0 0 1k)
iqn4 zn 0 sin(0 0 1k)
iqn5 zn 0 sin(0 0 1k)
iqn6 zn 0 sin(0 0 1k)
iqn7 zn 0 sin(0 0 1k)
iqn8 zn 0 sin(0 0 1k)

.control
save v(outp) v(outn) v(inp) v(inn) v(inp_ret) v(inn_ret) v(cmfb_ctl) i(vtp1) i(vtn1) i(vzp) i(vzn)
save v.xmag.vsense1#branch v.xmag.vsense2#branch
let tref = 1/32768
let settle_limit = 40
* common-mode movement over a reference cycle that ends the start-up settling
let cm_tol = 1m
let window_cycles = 6
compose harmonic values 1 3 5 9 15 23 35 53
let freq = harmonic / (window_cycles * tref)
compose phases values 0 315 225 90 270 45 135 180

* Each side carries half the differential amplitude per tone. Schroeder phases keep the crest of the sum low.
let v_tone = 1m
let i_tone = 10n
let field_step = 40

* enable, then whole reference cycles until the common-mode control moved less than 1 mV over one
let tnow = t_enable + 2 * tref
stop when time = $&tnow
* Cap the step at 5 ns. With 20 ns or more, gear stops with a timestep too small at a non-overlap edge of clkgen,
* and with the trim ladder on the null pair a 10 ns cap stopped at tt on the clock's falling edge at 47.98 us.
tran 10n 2m 0 5n
let cm_ready = 0
set cm_node = cmfb_ctl
.include lib/settle.inc

* operating point at zero field, two cycles
let zero_start = tnow
let tnow = tnow + 2 * tref
stop when time = $&tnow
resume
let zero_stop = tnow

* voltage injection, one cycle to settle, then the window
let k = 0
while k < 8
  let tone = k + 1
  let tone_freq = freq[k]
  let tone_phase = phases[k]
  alter vtp$&tone sin = [ 0 $&v_tone $&tone_freq 0 0 $&tone_phase ]
  alter vtn$&tone sin = [ 0 -$&v_tone $&tone_freq 0 0 $&tone_phase ]
  let k = k + 1
end
let voltage_start = tnow + tref
let tnow = voltage_start + window_cycles * tref
stop when time = $&tnow
resume
let voltage_stop = tnow

* current injection, one cycle to settle, then the window
let k = 0
while k < 8
  let tone = k + 1
  let tone_freq = freq[k]
  let tone_phase = phases[k]
  alter vtp$&tone sin = [ 0 0 1k ]
  alter vtn$&tone sin = [ 0 0 1k ]
  alter iqp$&tone sin = [ 0 $&i_tone $&tone_freq 0 0 $&tone_phase ]
  alter iqn$&tone sin = [ 0 $&i_tone $&tone_freq 0 0 $&tone_phase ]
  let k = k + 1
end
let tnow = tnow + tref
let current_start = tnow
let tnow = current_start + window_cycles * tref
stop when time = $&tnow
resume
let current_stop = tnow

* field step, two cycles to settle, then two to average
foreach source iqp1 iqp2 iqp3 iqp4 iqp5 iqp6 iqp7 iqp8 iqn1 iqn2 iqn3 iqn4 iqn5 iqn6 iqn7 iqn8
  alter $source sin = [ 0 0 1k ]
end
alter v.xmag.vfield dc = $&field_step
let field_start = tnow + 2 * tref
let tnow = field_start + 2 * tref
stop when time = $&tnow
resume
let field_stop = tnow

* differential signals
let vin = v(inp) - v(inn)
let vret = v(inp_ret) - v(inn_ret)
let idiv = i(vtp1) - i(vtn1)
let igate = i(vzp) - i(vzn) - idiv

* Correlate each tone over the whole window. The phasor of x is the integral of x cos minus j times that of x sin.
let vin_re = vector(8)
let vin_im = vector(8)
let vret_re = vector(8)
let vret_im = vector(8)
let idiv_re = vector(8)
let idiv_im = vector(8)
let igate_re = vector(8)
let igate_im = vector(8)
let k = 0
while k < 8
  let w = 2 * pi * freq[k]
  let c = cos(w * time)
  let s = sin(w * time)
  let x = vin * c
  meas tran corr integ x from=$&voltage_start to=$&voltage_stop
  let vin_re[k] = corr
  let x = vin * s
  meas tran corr integ x from=$&voltage_start to=$&voltage_stop
  let vin_im[k] = -corr
  let x = vret * c
  meas tran corr integ x from=$&voltage_start to=$&voltage_stop
  let vret_re[k] = corr
  let x = vret * s
  meas tran corr integ x from=$&voltage_start to=$&voltage_stop
  let vret_im[k] = -corr
  let x = idiv * c
  meas tran corr integ x from=$&current_start to=$&current_stop
  let idiv_re[k] = corr
  let x = idiv * s
  meas tran corr integ x from=$&current_start to=$&current_stop
  let idiv_im[k] = -corr
  let x = igate * c
  meas tran corr integ x from=$&current_start to=$&current_stop
  let igate_re[k] = corr
  let x = igate * s
  meas tran corr integ x from=$&current_start to=$&current_stop
  let igate_im[k] = -corr
  let k = k + 1
end

* Middlebrook: tv from the voltage run, ti from the current run, loop gain t from both
let tv = -(vret_re + j(vret_im)) / (vin_re + j(vin_im))
let ti = (idiv_re + j(idiv_im)) / (igate_re + j(igate_im))
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = 20 * log10(mag(t))
let t_deg = cph(t) * 180 / pi
let loading = (1 + tv) / (1 + ti)
let logf = log10(freq)

* crossover by interpolation in log frequency
let crossings = 0
let k = 0
while k < 7
  if (t_db[k] >= 0) & (t_db[k + 1] < 0)
    let crossings = crossings + 1
    let share = t_db[k] / (t_db[k] - t_db[k + 1])
    let crossover_khz = 10 ^ (logf[k] + share * (logf[k + 1] - logf[k])) / 1000
    let crossover_deg = t_deg[k] + share * (t_deg[k + 1] - t_deg[k])
  end
  let k = k + 1
end
if crossings <> 1
  echo Error: the loop gain crossed 0 dB $&crossings times between the tones
  quit 1
end
let phase_margin_deg = 180 + crossover_deg

* Stand-in for the dc loop gain, taken at the lowest tone.
let loop_gain_db = t_db[0]

* The gate load divides the return by 1 + loading. Its -3 dB point is taken as the divider pole.
let pole_gain = 20 * log10(mag(1 + loading))
let poles = 0
let k = 0
while k < 7
  if (pole_gain[k] < 3.0103) & (pole_gain[k + 1] >= 3.0103)
    let poles = poles + 1
    let share = (3.0103 - pole_gain[k]) / (pole_gain[k + 1] - pole_gain[k])
    let divider_pole_khz = 10 ^ (logf[k] + share * (logf[k + 1] - logf[k])) / 1000
  end
  let k = k + 1
end
if poles = 0
  let top = mag(loading[7])
  let divider_pole_khz = freq[7] / top / 1000
end

* transimpedance from the magfet sense currents, the hall term added as the magfet adds it
let vout = v(outp) - v(outn)
let isum = v.xmag.vsense1#branch + v.xmag.vsense2#branch
let idiff = v.xmag.vsense1#branch - v.xmag.vsense2#branch
meas tran vout_zero avg vout from=$&zero_start to=$&zero_stop
meas tran idiff_zero avg idiff from=$&zero_start to=$&zero_stop
meas tran vout_field avg vout from=$&field_start to=$&field_stop
meas tran idiff_field avg idiff from=$&field_start to=$&field_stop
meas tran isum_field avg isum from=$&field_start to=$&field_stop
let ihall = idiff_field + 0.02 * field_step / 120 * isum_field - idiff_zero
let transimpedance_kohm = abs(vout_field - vout_zero) / abs(ihall) / 1000
let sensitivity_mv_per_mt = (vout_zero - vout_field) / field_step * 1000

print freq t_db t_deg mag(loading)
print loop_gain_db phase_margin_deg crossover_khz divider_pole_khz transimpedance_kohm sensitivity_mv_per_mt
rusage traniter tranpoints accept rejected trantime
.endc
.end
