* the 27 C code at another temperature: zero field, then +120 mT for the sensitivity
.include measure.inc
let zero_hz = fa - fb
alter v.xdut.xmag.vfield dc = 120
let step_settle = tref
.include measure.inc
let full_hz = fa - fb
echo drift $&zero_hz $&full_hz
