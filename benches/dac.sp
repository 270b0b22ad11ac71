trim_dac dc transfer over all 256 codes

.include $ROOT/build/netlist/trim_dac.spice

* supplies
vdd avdd 0 {vdd}
vsense avdd avdd_dut 0

* vbn stand-in
ibias avdd vbn 1u
xbias vbn vbn 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1

* trim bits and enable through 10 kohm, the pulse steps code -1 to 0 for the settling run
vt0 drive0 0 dc 0 pulse({vdd} 0 1u 10n 10n 1 2)
vt1 drive1 0 dc 0 pulse({vdd} 0 1u 10n 10n 1 2)
vt2 drive2 0 dc 0 pulse({vdd} 0 1u 10n 10n 1 2)
vt3 drive3 0 dc 0 pulse({vdd} 0 1u 10n 10n 1 2)
vt4 drive4 0 dc 0 pulse({vdd} 0 1u 10n 10n 1 2)
vt5 drive5 0 dc 0 pulse({vdd} 0 1u 10n 10n 1 2)
vt6 drive6 0 dc 0 pulse({vdd} 0 1u 10n 10n 1 2)
vt7 drive7 0 dc 0 pulse({vdd} 0 1u 10n 10n 1 2)
ven drive_en 0 {vdd}
rt0 drive0 t0 10k
rt1 drive1 t1 10k
rt2 drive2 t2 10k
rt3 drive3 t3 10k
rt4 drive4 t4 10k
rt5 drive5 t5 10k
rt6 drive6 t6 10k
rt7 drive7 t7 10k
ren drive_en en 10k

xdut t0 t1 t2 t3 t4 t5 t6 t7 en dac_out dac_mid vbn avdd_dut 0 trim_dac

.control
set noaskquit
op
let supply = v(avdd)
setplot const
let supply = op1.supply
let diff = vector(256)
let dac_mid_v = 0
let idd_ua = 0
let idd_off_na = 0
let settle_us = 0
let final_lsb = 1e3

* sweep offset-binary index, two's complement code = index - 128
let index = 0
while index < 256
  let code = index + 128 - 256 * floor((index + 128) / 256)
  let bit = 0
  while bit < 8
    let weight = 2 ^ bit
    let level = supply * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.diff[index] = v(dac_out) - v(dac_mid)
  if index eq 128
    let const.dac_mid_v = v(dac_mid)
    let const.idd_ua = 1e6 * i(vsense)
  end
  destroy
  let index = index + 1
end

* disabled current at code 0
alter ven dc = 0
op
let const.idd_off_na = 1e9 * i(vsense)
destroy

* midscale carry settling from code -1
setplot const
let lsb = (diff[255] - diff[0]) / 255
alter ven dc = $&supply
let bit = 0
while bit < 8
  alter vt$&bit dc = $&supply
  let bit = bit + 1
end
tran 20n 21u
let error = abs(v(dac_out) - v(dac_mid) - const.diff[128])
let late = (error gt 0.1 * const.lsb) * (time - 1u)
let const.settle_us = 1e6 * vecmax(late)
let const.final_lsb = error[length(error) - 1] / const.lsb
destroy

* figures
setplot const
let step = (diff[1,255] - diff[0,254]) / lsb
let lsb_mv = 1000 * lsb
let sign_ok = 0
if lsb gt 0
  let sign_ok = 1
end
let dnl_63_64_lsb = step[63] - 1
let dnl_m1_0_lsb = step[127] - 1
let dnl_191_192_lsb = step[191] - 1
let max_step_lsb = vecmax(step)
let min_step_lsb = vecmin(step)

* a failed op leaves a wild point, so no figure is printed then
if vecmax(abs(step)) gt 10
  echo dac sweep failed to converge
  quit 1
end
if final_lsb gt 0.1
  echo dac settling run did not reach the swept code 0 value
  quit 1
end

echo lsb_mv = $&lsb_mv
echo sign_ok = $&sign_ok
echo dnl_63_64_lsb = $&dnl_63_64_lsb
echo dnl_m1_0_lsb = $&dnl_m1_0_lsb
echo dnl_191_192_lsb = $&dnl_191_192_lsb
echo max_step_lsb = $&max_step_lsb
echo min_step_lsb = $&min_step_lsb
echo dac_mid_v = $&dac_mid_v
echo idd_ua = $&idd_ua
echo idd_off_na = $&idd_off_na
echo settle_us = $&settle_us
.endc

.end
