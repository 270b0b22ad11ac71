brovik harmonics: 0.25 mT steps over +-3 mT around each field where a ring crosses a multiple of 32.768 kHz
.include $ROOT/src/ring.spice
.include $ROOT/src/ring_pair.spice
.include $ROOT/src/brovik.spice
.include lib/fixture.inc
.csparam dvdd_level={dvdd}
.csparam t_enable={t_en}

.control
save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)
let tref = 1/32768
let vth = 0.5 * dvdd_level
let min_periods = 100
let settle_limit = 16
let measure_cycles = 0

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

* crossings of either ring within +-117 mT, each swept in 25 steps
let worst_flat_mt = 0
let harmonic = floor((centre_a - 130e3) / 32768)
while harmonic * 32768 < centre_a + 130e3
  foreach ring a b
    let target = harmonic * 32768
    let crossing = (target - centre_$ring) / slope_$ring
    if abs(crossing) < 117
      let step = 0
      let flat = 0
      while step < 25
        let field = crossing - 3 + 0.25 * step
        alter v.xdut.xmag.vfield dc = $&field
.include lib/measure.inc
        if abs(f$ring - target) < 0.05 * abs(slope_$ring)
          let flat = flat + 0.25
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
.endc
.end
