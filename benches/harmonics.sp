brovik harmonics: 0.5 mT steps over +-2 mT around each field within +-120 mT where a ring crosses a multiple of 32.768 kHz, avdd and vss through the package
.include $ROOT/src/brovik.spice
.include lib/package.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

* crossing_index picks one crossing, so that runs can share them; 0 sweeps all
.param crossing_index=0
.csparam pick={crossing_index}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)
.include lib/window.inc
let step_settle = 2 * tref
let cm_tol = 0.5m

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 1

* each ring's quadratic through zero, -120 and +120 mT, so a crossing is placed within a fraction of a step
.include lib/measure.inc
let zero_a = fa
let zero_b = fb
alter v.xdut.xmag.vfield dc = -120
.include lib/measure.inc
let low_a = fa
let low_b = fb
alter v.xdut.xmag.vfield dc = 120
.include lib/measure.inc
let high_a = fa
let high_b = fb
let sensitivity = ((high_a - high_b) - (low_a - low_b)) / 240
foreach ring a b
  let linear_$ring = (high_$ring - low_$ring) / 240
  let square_$ring = (high_$ring + low_$ring - 2 * zero_$ring) / (2 * 120 ^ 2)
end
print zero_a zero_b low_a low_b high_a high_b sensitivity

* every crossing over the whole range
let reach_mt = 120
let span_mt = 2
let step_mt = 0.5
let steps = 2 * span_mt / step_mt + 1
let fields = vector(steps)
let diffs = vector(steps)
let crossing_limit = 64
let crossing_fields = vector(crossing_limit)
let crossing_rings = vector(crossing_limit)
let crossing_harmonics = vector(crossing_limit)
let found = 0
let lowest = low_a
if high_b < lowest
  let lowest = high_b
end
let highest = high_a
if low_b > highest
  let highest = low_b
end
let harmonic = floor(lowest / 32768)
while harmonic * 32768 < highest
  let ring_code = 0
  foreach ring a b
    let target = harmonic * 32768
    let offset = target - zero_$ring
    let root = linear_$ring ^ 2 + 4 * square_$ring * offset
    let crossing = 1000
    if root >= 0
      if linear_$ring > 0
        let crossing = 2 * offset / (linear_$ring + sqrt(root))
      else
        let crossing = 2 * offset / (linear_$ring - sqrt(root))
      end
    end
    if abs(crossing) <= reach_mt
      if found = crossing_limit
        echo Error: more than $&crossing_limit crossings within $&reach_mt mT
        quit 1
      end
      let crossing_fields[found] = crossing
      let crossing_rings[found] = ring_code
      let crossing_harmonics[found] = harmonic
      let found = found + 1
    end
    let ring_code = ring_code + 1
  end
  let harmonic = harmonic + 1
end

* crossing_index k picks the k-th crossing from -120 mT, -k the k-th from +120 mT, and 100 + k the k-th nearest zero
let chosen = -1
let index = 0
while index < found
  let field = crossing_fields[index]
  let below = 0
  let above = 0
  let nearer = 0
  let other = 0
  while other < found
    let other_field = crossing_fields[other]
    if other_field < field
      let below = below + 1
    end
    if other_field > field
      let above = above + 1
    end
    if abs(other_field) < abs(field)
      let nearer = nearer + 1
    end
    let other = other + 1
  end
  if (pick > 0) & (pick < 100) & (below = pick - 1)
    let chosen = index
  end
  if (pick < 0) & (above = -pick - 1)
    let chosen = index
  end
  if (pick > 100) & (nearer = pick - 101)
    let chosen = index
  end
  let rank = below + 1
  let ring_code = crossing_rings[index]
  let harmonic = crossing_harmonics[index]
  echo listed crossing $&rank from -120 mT ring code $&ring_code harmonic $&harmonic at $&field mT
  let index = index + 1
end
if (pick <> 0) & (chosen < 0)
  echo Error: no crossing numbered $&pick among the $&found within $&reach_mt mT
  quit 1
end

* each chosen crossing swept over +-span_mt
let swept = 0
let worst_flat_mt = 0
let worst_residual_mt = 0
let least_slope_ratio = 2
let most_slope_ratio = 0
let index = 0
while index < found
  if (pick = 0) | (index = chosen)
    let swept = swept + 1
    let crossing = crossing_fields[index]
    let harmonic = crossing_harmonics[index]
    let target = harmonic * 32768
    if crossing_rings[index] = 0
      set ring = a
    else
      set ring = b
    end
* the rings run up to 0.3% slower in the stepped points than in the first three windows, which moves a
* crossing by up to 3 mT, so it is placed again from a point measured at the predicted field
    let step_settle = 2 * tref
    alter v.xdut.xmag.vfield dc = $&crossing
.include lib/measure.inc
    let predicted = crossing
    let crossing = predicted + (target - f$ring) / (linear_$ring + 2 * square_$ring * predicted)
    echo placed ring $ring harmonic $&harmonic predicted at $&predicted mT and placed at $&crossing mT

* the jumps to a crossing wait two reference cycles, the 0.5 mT steps 20 us
    let step = 0
    let held = 0
    while step < steps
      let field = crossing - span_mt + step_mt * step
      alter v.xdut.xmag.vfield dc = $&field
.include lib/measure.inc
      let step_settle = 20u
      let diff = fa - fb
      let f_ring = f$ring
      let fields[step] = field
      let diffs[step] = diff
      echo point ring $ring harmonic $&harmonic field $&field f $&f_ring diff $&diff
      if abs(f$ring - target) < 0.05 * abs(linear_$ring)
        let held = held + 1
      end
      let step = step + 1
    end

* the point at the placed crossing reads the harmonic when the ring runs free, so a lock shows as more
    let flat = 0
    if held > 1
      let flat = (held - 1) * step_mt
    end

* a ring held at the harmonic bends f_a - f_b away from its own straight line
    let line_x = fields
    let line_y = diffs
.include lib/line.inc
    let residual_mt = vecmax(abs(line_residual)) / sensitivity
    let slope_ratio = line_slope / sensitivity
    echo crossing ring $ring harmonic $&harmonic at $&crossing mT, flat over $&flat mT, slope $&slope_ratio of the sensitivity, largest residual $&residual_mt mT
    if flat > worst_flat_mt
      let worst_flat_mt = flat
    end
    if residual_mt > worst_residual_mt
      let worst_residual_mt = residual_mt
    end
    if slope_ratio < least_slope_ratio
      let least_slope_ratio = slope_ratio
    end
    if slope_ratio > most_slope_ratio
      let most_slope_ratio = slope_ratio
    end
  end
  let index = index + 1
end
print found swept worst_flat_mt worst_residual_mt least_slope_ratio most_slope_ratio
rusage traniter tranpoints accept rejected trantime
.endc
.end
