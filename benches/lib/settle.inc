* run whole reference cycles until the common-mode control moved less than 1 mV over the last one
let settled = 0
let cycles = 0
let tprobe = tnow - 50n
meas tran cm_last find v(xdut.cmfb_ctl) at=$&tprobe
while cycles < settle_limit
  let cycles = cycles + 1
  let tnow = tnow + tref
  stop when time = $&tnow
  resume
  let tprobe = tnow - 50n
  meas tran cm_now find v(xdut.cmfb_ctl) at=$&tprobe
  if abs(cm_now - cm_last) < 1m
    let settled = 1
    break
  end
  let cm_last = cm_now
end
if settled = 0
  echo Error: the common mode had not settled after $&settle_limit reference cycles
  quit 1
end
