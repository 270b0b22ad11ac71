* after enable, whole reference cycles until the common-mode control moved less than 1 mV over the last one
if cm_ready = 0
  let settled = 0
  let cycles = 0
  let tprobe = tnow - 50n
  meas tran cm_last find v($cm_node) at=$&tprobe
  while cycles < settle_limit
    let cycles = cycles + 1
    let tnow = tnow + tref
    stop when time = $&tnow
    resume
    let tprobe = tnow - 50n
    meas tran cm_now find v($cm_node) at=$&tprobe
    if abs(cm_now - cm_last) < cm_tol
      let settled = 1
      break
    end
    let cm_last = cm_now
  end
  if settled = 0
    echo Error: the common mode had not settled after $&settle_limit reference cycles
    quit 1
  end
  let cm_ready = 1
else
* after a differential step, a fixed time, and the window's first cycle shows the common mode settled
  let tnow = tnow + step_settle
  stop when time = $&tnow
  resume
end
