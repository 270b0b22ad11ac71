brovik noise: noise of the mop and of the ring control sources referred to the field, an estimate from .noise
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/magfet.spice
.include $ROOT/build/netlist/mop.spice
.include $ROOT/build/netlist/divider.spice
.include $ROOT/build/netlist/delay_cell.spice
.param field_mt=0
.csparam supply={vdd}

* supplies and references
vavdd avdd 0 {vdd}
.include lib/reference.inc
ven en 0 {vdd}
vnullp nullp 0 1.8 ac 1
vnulln nulln 0 1.8

* amplifier with its magfet and divider
xbias ibias en vbn vbp vtop vcp vcn vg vrep avdd 0 bias
xmag d1 d2 vg 0 magfet
xmop outp outn inp inn nullp nulln d1 d2 cmfb_ctl vtop vcp vcn vbn en avdd 0 mop
xdiv outp outn inp inn 0 divider

* The switched-capacitor cmfb has no operating point, so this bench source holds cmfb_ctl instead.
* Its value is found below from the cmfb charge balance, in which the output common mode minus vrep equals cmfb_ctl minus vtop.
* The rings are left out because they load the outputs only with gates.
vcmfb cmfb_ctl 0 2

* the controlled source of a ring stage, steered into its held output
* Its gate-referred noise sets the stage delay, since the stage takes all of its current.
vctrl_src cell_ctrl 0 dc 2 ac 1
vcell_a cell_a 0 0
vcell_ab cell_ab 0 {vdd}
vcell_yb cell_yb 0 0
vcell_sense cell_y cell_held 0
vcell_y cell_held 0 0.3
hcell cell_i 0 vcell_sense 1
xcell cell_a cell_ab cell_y cell_yb cell_ctrl avdd 0 delay_cell

.control
save all
set field_step = 40
set steps = 24

* cmfb_ctl by bisection on the charge balance, which falls as cmfb_ctl rises
* Each op opens a new plot, so the bounds are carried in shell variables.
op
let bound = v(vtop) - 0.5
set low = "$&bound"
let bound = v(vtop) + 0.5
set high = "$&bound"
alter vcmfb dc = $low
op
let balance = (v(outp) + v(outn)) / 2 - v(vrep) - ($low - v(vtop))
set balance_low = "$&balance"
alter vcmfb dc = $high
op
let balance = (v(outp) + v(outn)) / 2 - v(vrep) - ($high - v(vtop))
if ($balance_low < 0) | (balance > 0)
  echo Error: the charge balance has no zero between $low V and $high V
  quit 1
end
repeat $steps
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vcmfb dc = $middle
  op
  let balance = (v(outp) + v(outn)) / 2 - v(vrep) - ($middle - v(vtop))
  if balance > 0
    set low = $middle
  else
    set high = $middle
  end
end
let cmfb_ctl_v = ($low + $high) / 2
set middle = "$&cmfb_ctl_v"
alter vcmfb dc = $middle
set cmfb_ctl_v = $middle

* field transfer from two operating points
alter v.xmag.vfield dc = $field_step
op
let vout = v(outp) - v(outn)
set vout_field = "$&vout"
alter v.xmag.vfield dc = 0
op
let vout_zero = v(outp) - v(outn)
let volt_per_mt = (vout_zero - $vout_field) / $field_step
let output_cm = (v(outp) + v(outn)) / 2
set output_cm = "$&output_cm"
set volt_per_mt = "$&volt_per_mt"
let cmfb_ctl_v = $cmfb_ctl_v
print cmfb_ctl_v output_cm v(vrep) volt_per_mt

* Integrate from 0.1 Hz to 10 Hz, the resolution bandwidth. Flicker noise below 0.1 Hz is left to the drift budget.
* This is an estimate from .noise at one operating point, because ngspice has no periodic noise analysis for the switched cmfb.
noise v(outp, outn) vnullp dec 20 0.1 10 1
setplot previous

.include lib/weights.inc

* The integrated plot of ngspice misadds the sources of the kit devices, so the shares come from the spectral densities.
let output_power = mean(onoise_spectrum ^ 2 * weight) * points
let divider_density = onoise_n.xdiv.xr1p.nr1 ^ 2 + onoise_n.xdiv.xr1n.nr1 ^ 2 + onoise_n.xdiv.xr2p.nr1 ^ 2 + onoise_n.xdiv.xr2n.nr1 ^ 2
let divider_power = mean(divider_density * weight) * points
let output_noise_uv = sqrt(output_power) * 1e6
let divider_noise_pct = 100 * divider_power / output_power
let amplifier_ut = sqrt(output_power) / $volt_per_mt * 1000
print output_noise_uv divider_noise_pct amplifier_ut
set amplifier_ut = "$&amplifier_ut"

* Ring control sources at the output common mode, gate-referred. Each of the three sources of a ring sets one third of
* its period, and the two rings are independent, so the field-referred share is sqrt(2/3) of one source over the gain.
alter vctrl_src dc = $output_cm
op
noise v(cell_i) vctrl_src dec 20 0.1 10 1
setplot previous
.include lib/weights.inc
let source_power = mean(inoise_spectrum ^ 2 * weight) * points
let rings_ut = sqrt(source_power * 2 / 3) / $volt_per_mt * 1000
let resolution_ut = sqrt($amplifier_ut ^ 2 + rings_ut ^ 2)
print rings_ut resolution_ut
.endc
.end
