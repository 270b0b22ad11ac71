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

RESULTS_TABLE

## Use

The circuits are built from their sources and judged by `signoff`, the project's sign-off command, which this project needs installed (with ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off. Rows not met yet stand in `signoff/pending` with their reasons, and a run with only those open ends SIGNOFF OPEN.

The main job, the whole converter swept over ±120 mT at the typical corner:

    make sweep

The tests (the measurement tests, then `signoff run` on every configuration, then the open items):

    make test

## Documents

- `doc/design_notes.md` keeps each design failure with its cause and fix.
- `doc/design_review.rst` keeps the review findings with their fixes and the runs that cover them.
