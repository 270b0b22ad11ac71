* trapezoid weights in log frequency for the spectrum of the current noise plot
let weight = frequency * ln(10) / 20
let last = length(frequency) - 1
let weight[0] = weight[0] / 2
let weight[last] = weight[last] / 2
let points = length(frequency)
