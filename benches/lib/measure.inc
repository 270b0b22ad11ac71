* settle, then average both rings over enough whole reference cycles for min_periods
.include settle.inc
if measure_cycles = 0
let win_start = tnow - tref
let win_stop = tnow
.include count.inc
let nmin = na
if nb < na
let nmin = nb
end
let measure_cycles = floor(1.1 * (min_periods + 1) / nmin) + 1
end
let win_start = tnow
let tnow = tnow + measure_cycles * tref
stop when time = $&tnow
resume
let win_stop = tnow
.include freq.inc
