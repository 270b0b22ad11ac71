* binary search of the trim code at zero field, steered by the sign of f_a - f_b
let tried_codes = vector(16) * 0 - 1
let tried_diffs = vector(16) * 0
let tried = 0

* midscale is the untrimmed offset and the first trial
let u = 128
.include code.inc
.include measure.inc
let untrimmed_hz = fa - fb
let tried_codes[0] = 128
let tried_diffs[0] = untrimmed_hz
let tried = 1

let kept = 0
foreach bit 7 6 5 4 3 2 1 0
  let u = kept + 2^$bit
  if u = 128
    let d = untrimmed_hz
  else
.include code.inc
.include measure.inc
    let d = fa - fb
    let tried_codes[tried] = u
    let tried_diffs[tried] = d
    let tried = tried + 1
  end
  if d < 0
    let kept = u
  end
end

* the codes on both sides of the sign change, measured where the search did not
let u_low = kept
let u_high = kept + 1
let d_low = 0
let d_high = 0
let have_low = 0
let have_high = 0
let k = 0
while k < tried
  if tried_codes[k] = u_low
    let d_low = tried_diffs[k]
    let have_low = 1
  end
  if tried_codes[k] = u_high
    let d_high = tried_diffs[k]
    let have_high = 1
  end
  let k = k + 1
end
if have_low = 0
  let u = u_low
.include code.inc
.include measure.inc
  let d_low = fa - fb
  let tried_codes[tried] = u
  let tried_diffs[tried] = d_low
  let tried = tried + 1
end
if (have_high = 0) & (u_high < 256)
  let u = u_high
.include code.inc
.include measure.inc
  let d_high = fa - fb
  let tried_codes[tried] = u
  let tried_diffs[tried] = d_high
  let tried = tried + 1
end
let u_final = u_low
let trimmed_hz = d_low
if (u_high < 256) & (abs(d_high) < abs(d_low))
  let u_final = u_high
  let trimmed_hz = d_high
end

* a 1 mT step at the final code, which a locked pair does not follow
let u = u_final
.include code.inc
alter v.xdut.xmag.vfield dc = 1
.include measure.inc
let follow_hz = fa - fb

* sensitivity at the final code, for hertz to millitesla, a reference cycle after the 120 mT step
alter v.xdut.xmag.vfield dc = 120
let step_settle = tref
.include measure.inc
let full_hz = fa - fb

let k = 0
while k < tried
  let code_k = tried_codes[k]
  let diff_k = tried_diffs[k]
  echo trial $&code_k $&diff_k
  let k = k + 1
end
echo result $&u_final $&untrimmed_hz $&trimmed_hz $&full_hz
echo follow $&follow_hz
