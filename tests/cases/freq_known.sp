measurement of ring frequencies on pulses of known frequency
vra ring_a 0 pulse(0 1.2 0.3u 5n 5n 0.495u 1u)
vrb ring_b 0 pulse(0 1.2 0.1u 5n 5n 0.49505u 1.0101010101u)
.control
let vth = 0.6
let min_periods = 100
tran 10n 400u
let min_periods = 100
let win_start = 30.517578125u
let win_stop = 10 * 30.517578125u
.include ../../benches/lib/freq.inc
let diff = fa - fb
print fa fb na nb diff
.endc
.end
