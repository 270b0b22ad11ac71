# Brovik

Brovik is a hard-macro magnetic-field-to-frequency converter on IHP SG13G2 for a battery metering chip. A folded-cascode magneto-operational amplifier (MOP), whose NMOS sinks are the two halves of a split-drain MAGFET, turns the field perpendicular to the die into a differential control voltage. Its outputs drive the controlled sources of two matched three-stage current-starved rings in opposite directions, so the difference f_a - f_b is linear in field while the square-law term of each ring cancels. Shifters hand both rings and the 32.768 kHz reference to a counter on the 1.2 V rail. The technique follows Chen, Kuo and Liu, "CMOS Magnetic Field to Frequency Converter", IEEE Sensors Journal, 2003, Section II.

```
            field                        clk32k ──► clkgen ──► phi1/phi2, hold
              │                                                  │
  ibias ─► bias ─► magfet (sinks) ─► mop ─► outp ─┬─► ring A ─► shifter ─► ring_a
                    trim[7:0] ─► trim_dac ─► │    ├─► ring B ─► shifter ─► ring_b
                                  null pair ─┘ ◄──┴── divider (r = 2)
                                               ◄──── cmfb (switched capacitor)
  clk32k ──────────────────────────────────────────────────► shifter ─► clk_ref
  en ──────────────────────────────────────────────────────► shifter ─► en_n
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | shifters |
| vss | ground | 0 V | the only ground, which also taps the substrate |
| en | in | avdd CMOS | enable, active high |
| ibias | in | 1 uA into the pin | bias reference from a source on avdd |
| clk32k | in | avdd CMOS | 32.768 kHz reference for the CMFB and the counter |
| trim0 to trim7 | in | avdd CMOS | offset-null code, two's complement, 0 means no correction; raising the code raises f_a - f_b |
| ring_a, ring_b, clk_ref | out | dvdd CMOS | shifted ring clocks and reference, each inverted by its shifter |
| en_n | out | dvdd CMOS | en through a shifter, active low |

The inputs at avdd level keep the macro free of up-shifters. The integrator drives them from an always-on register bank or through its own shifters.

## Results

Every figure below is from the schematic, with no extracted layout, from the sign-off run of 2026-12-23 (`.ci/run` on a clean clone of commit 95c32ba, gear, reltol 1e-4, `tran 10n`). The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs, dvdd 1.08 V) and fast (ff, 3.6 V, 85 C, passives bcs, dvdd 1.32 V).

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Sensitivity | at least 1 kHz/mT | 1.241 | 1.259 | 1.201 | convert |
| Square-law residue | at most 1 %FS | 0.035 | 0.093 | 0.055 | convert |
| Nonlinearity, whole converter swept over ±120 mT | at most 1 %FS | 0.200 | | | sweep |
| Slope at the zero of f_a - f_b over the sensitivity (pulling) | 0.9 to 1.1 | 0.988 | | | sweep |
| 3.3 V rail current | below 35 uA | 19.05 | | | supply |
| Amplifier phase margin | at least 55 deg | 87.4 | 81.2 | 94.7 | loop |
| Start-up to 1% FS of the final difference at +120 mT | at most 500 us | | 305 | | startup |
| Shifted enable en_n high while en is low and low once the rings run (flag) | 1 | 1 | 1 | 1 | convert |
| Trim ladder largest step, 5 samples | at most 2 LSB | 1.29 | 1.30 | 1.25 | dac |
| Trim ladder smallest step, 5 samples | at least 0 LSB | 0.33 | 0.36 | 0.25 | dac |
| Resolution in 10 Hz (stretch, an estimate from .noise) | below 20 uT | 55.1 | 53.6 | 55.3 | noise |

The amplifier loop bench also gives a loop gain of 11.3 dB at 5.5 kHz, a crossover of 24 kHz and a divider pole of 142 kHz at tt (98 kHz at slow, 210 kHz at fast), and a transimpedance of 409 kOhm. The resolution stretch row is not met: flicker noise of the top current sources gives about half of the output noise.

The trim rows (offset after trim, trim LSB, untrimmed offset against the range, drift from -40 to 85 C) are measured by the trim bench over 5 mismatch samples at each corner. In the same sign-off run 9 of the 15 samples finished: offsets after trim within ±0.1 mT, trim LSB 0.40 to 0.43 mT, untrimmed offsets from -15.8 to +2.1 mT, and drift up to 1.14 mT with the 27 C code. The other 6 give no value (see `signoff/pending` and the design notes), so these rows are open. A sample takes about 45 minutes of CPU at tt.

Not built yet, and listed in `signoff/pending`: the real-number model and its rows (nonlinearity at every corner, agreement with the transistors), the counter and its bench, reset and flow rows, the drawn ring_pair core with its pair row (`signoff/ring_pair.toml` has no layout yet), the datasheet, and the planted faults.

## Use

The circuits are built from their sources and judged by `signoff`, the project's sign-off command, which this project needs installed (with ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off. Rows not met yet stand in `signoff/pending` with their reasons, and a run with only those open ends SIGNOFF OPEN.

The main job, the whole converter swept over ±120 mT at the typical corner:

    make sweep

The tests (`signoff run` on every configuration, `signoff/brovik.toml` for the converter and `signoff/ring_pair.toml` for the drawn core, then the open items and the measurement tests):

    make test

## Documents

- `doc/design_notes.md` keeps each design failure with its cause and fix.
- `doc/design_review.rst` keeps the review findings with their fixes and the runs that cover them.
