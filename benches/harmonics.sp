brovik harmonics: 0.5 mT steps over +-2 mT around each field within +-60 mT where a ring crosses a multiple of 32.768 kHz
.include $ROOT/src/brovik.spice
.include lib/fixture.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)
.include lib/window.inc
let step_settle = 2 * tref
* the first window is at full field, so the start-up settling must reach 0.5 mV a cycle
let cm_tol = 0.5m

let tnow = t_enable + 2 * tref
stop when time = $&tnow
tran 10n 1

* each ring's tuning from -120 and +120 mT
alter v.xdut.xmag.vfield dc = -120
.include lib/measure.inc
let fa_low = fa
let fb_low = fb
alter v.xdut.xmag.vfield dc = 120
.include lib/measure.inc
let slope_a = (fa - fa_low) / 240
let slope_b = (fb - fb_low) / 240
let centre_a = (fa + fa_low) / 2
let centre_b = (fb + fb_low) / 2

* crossings of either ring within reach_mt, each swept over +-span_mt
let reach_mt = 60
let span_mt = 2
let step_mt = 0.5
let steps = 2 * span_mt / step_mt + 1
let worst_flat_mt = 0
let harmonic = floor((centre_a - 130e3) / 32768)
while harmonic * 32768 < centre_a + 130e3
  foreach ring a b
    let target = harmonic * 32768
    let crossing = (target - centre_$ring) / slope_$ring
    if abs(crossing) < reach_mt
      let step = 0
      let flat = 0
* the jump to a crossing waits two reference cycles, the 0.5 mT steps 20 us
      let step_settle = 2 * tref
      while step < steps
        let field = crossing - span_mt + step_mt * step
        alter v.xdut.xmag.vfield dc = $&field
.include lib/measure.inc
        let step_settle = 20u
        let diff = fa - fb
        let f_ring = f$ring
        echo point ring $ring harmonic $&harmonic field $&field f $&f_ring diff $&diff
        if abs(f$ring - target) < 0.05 * abs(slope_$ring)
          let flat = flat + step_mt
        end
        let step = step + 1
      end
      echo crossing ring $ring harmonic $&harmonic at $&crossing mT, flat over $&flat mT
      if flat > worst_flat_mt
        let worst_flat_mt = flat
      end
    end
  end
  let harmonic = harmonic + 1
end
print worst_flat_mt
rusage traniter tranpoints accept rejected trantime
.endc
.end
