brovik loop: differential loop gain of the mop with its divider and ring load
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/mop.spice
.include $ROOT/build/netlist/divider.spice
.include $ROOT/build/netlist/cmfb.spice
.include $ROOT/build/netlist/magfet.spice
.param field_mt=0

* supplies and references
vavdd avdd 0 {vdd}
ven en 0 {vdd}
iibias avdd ibias 1u
vnullp nullp 0 1.8
vnulln nulln 0 1.8
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}

* amplifier core
xbias ibias en vbn vbp vtop vcp vcn vg vrep avdd 0 bias
xmag d1 d2 vg 0 magfet
xmop outp outn inp inn nullp nulln d1 d2 cmc vtop vcp vcn vbn en avdd 0 mop
xdiv outp outn inp_ret inn_ret 0 divider
xcmfb outp outn cmc vrep vtop phi1 phi1b phi2 phi2b hold holdb avdd 0 cmfb

* The switched-capacitor cmfb has no dc path, so cmc is set by a servo behind a large inductor.
bservo cmc_set 0 v = v(vtop) + 30 * ((v(outp) + v(outn)) / 2 - v(vrep))
lservo cmc_set cmc 1e9

* loop break at the mop gates, closed at dc
lbreakp inp_ret inp 1e9
lbreakn inn_ret inn 1e9
vinj inj 0 dc 0 ac 1
einjp injp 0 inj 0 0.5
einjn injn 0 inj 0 -0.5
cinjp injp inp 1
cinjn injn inn 1

* Each return node keeps the gate load of the pair it no longer drives. Channel-on dummies read
* high by about half, so the divider pole is a low estimate.
xdp1 0 inn_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1
xdp2 0 inn_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1
xdp3 0 inn_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1
xdp4 0 inn_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1
xdp5 0 inn_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1
xdn1 0 inp_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1
xdn2 0 inp_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1
xdn3 0 inp_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1
xdn4 0 inp_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1
xdn5 0 inp_ret 0 0 sg13_hv_nmos w=6.5u l=10u ng=1 m=1

* ring load, six control sources on each output
.subckt ring_load ctl avdd vss
xa mid ctl avdd avdd sg13_hv_pmos w=2u l=8u ng=1 m=1
xb vss ctl mid avdd sg13_hv_pmos w=2u l=8u ng=1 m=1
.ends
xla1 outp avdd 0 ring_load
xla2 outp avdd 0 ring_load
xla3 outp avdd 0 ring_load
xla4 outp avdd 0 ring_load
xla5 outp avdd 0 ring_load
xla6 outp avdd 0 ring_load
xlb1 outn avdd 0 ring_load
xlb2 outn avdd 0 ring_load
xlb3 outn avdd 0 ring_load
xlb4 outn avdd 0 ring_load
xlb5 outn avdd 0 ring_load
xlb6 outn avdd 0 ring_load

.control
save v(outp) v(outn) v(inp) v(inn) v(inp_ret) v(inn_ret) v.xmag.vsense1#branch v.xmag.vsense2#branch

* loop gain
ac dec 20 10 100meg
let loop = -(v(inp_ret) - v(inn_ret)) / (v(inp) - v(inn))
let divider = (v(inp_ret) - v(inn_ret)) / (v(outp) - v(outn))
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let divider_mag = mag(divider) / mag(divider[0])
meas ac loop_gain_db find vdb(loop) at=10
meas ac crossover when loop_mag=1 fall=1
meas ac crossover_phase find loop_phase at=crossover
meas ac divider_pole when divider_mag=0.7071 fall=1

* dc transimpedance, loop closed through the inductors
op
dc v.xmag.vfield -120 120 120
let vdiff = v(outp) - v(outn)
let isum = v.xmag.vsense1#branch + v.xmag.vsense2#branch
let idiff = v.xmag.vsense1#branch - v.xmag.vsense2#branch + 0.02 * v(v-sweep) / 120 * isum
let transimpedance_kohm = abs((vdiff[2] - vdiff[0]) / (idiff[2] - idiff[0])) / 1000
let sensitivity_mv_per_mt = abs(vdiff[2] - vdiff[0]) / 240 * 1000

let phase_margin_deg = 180 + crossover_phase - 360 * floor((180 + crossover_phase) / 360)
let crossover_khz = crossover / 1000
let divider_pole_khz = divider_pole / 1000
print loop_gain_db phase_margin_deg crossover_khz divider_pole_khz transimpedance_kohm sensitivity_mv_per_mt
.endc
.end
