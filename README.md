# Brovik

Brovik is a hard-macro magnetic-field-to-frequency converter on IHP SG13G2 for a battery metering chip. A folded-cascode magneto-operational amplifier (MOP), whose NMOS sinks are the two halves of a split-drain MAGFET, turns the field perpendicular to the die into a differential control voltage. Its outputs drive the controlled sources of two matched three-stage current-starved rings in opposite directions (today a current-steered differential stage; the specification's C2MOS current-starved stage is pending after four attempts, see the design notes), so the difference f_a - f_b is linear in field while the square-law term of each ring cancels. Shifters hand both rings and the 32.768 kHz reference to a counter on the 1.2 V rail, and the two ring shifters are drawn inside the ring-pair core. The technique follows Chen, Kuo and Liu, "CMOS Magnetic Field to Frequency Converter", IEEE Sensors Journal, 2003, Section II.

```
            field                        clk32k ──► clkgen ──► phi1/phi2, hold
              │                                                  │
  ibias ─► bias ─► magfet (sinks) ─► mop ─► outp ─┬─► ring A ─► shifter ─► ring_a ──┐
                    trim[7:0] ─► trim_dac ─► │    ├─► ring B ─► shifter ─► ring_b ──┤
                                  null pair ─┘ ◄──┴── divider (r = 3)              │
                                               ◄──── cmfb (switched capacitor)     ├─► counter ─► code, valid, status
  clk32k ──────────────────────────────────────────────────► shifter ─► clk_ref ──┤       ▲
  en ──────────────────────────────────────────────────────► shifter ─► en_n ─────┘     rst_n
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | shifters and counter |
| vss | ground | 0 V | the only ground, which also taps the substrate |
| en | in | avdd CMOS | enable, active high |
| ibias | in | 1 uA into the pin | bias reference from a source on avdd |
| clk32k | in | avdd CMOS | 32.768 kHz reference for the CMFB and the counter |
| trim0 to trim7 | in | avdd CMOS | offset-null code, two's complement, 0 means no correction; raising the code raises f_a - f_b |
| ring_a, ring_b, clk_ref | out | dvdd CMOS | shifted ring clocks and reference, each inverted by its shifter |
| en_n | out | dvdd CMOS | en through a shifter, active low |

The inputs at avdd level keep the macro free of up-shifters. The integrator drives them from an always-on register bank or through its own shifters.

## Counter

The counter (`rtl/counter.sv`, sg13g2_stdcell on dvdd) turns the two ring clocks into a signed code of f_a - f_b over back-to-back windows of 33 reference cycles (1.007 ms). At tt one count is about 0.63 mT (1.589 kHz/mT, the model's sensitivity in the run of 7a9f8de), and each code is uncertain by up to ±2 counts, since each ring's count is uncertain by one. Every window boundary travels into each ring domain as one toggle through a two-flop synchroniser. There it holds that ring's count and restarts the count, and the code is the difference of the held counts once both ring domains have returned the toggle.

| Port | Direction | Level | Function |
|---|---|---|---|
| clk_ref | in | dvdd CMOS | shifted 32.768 kHz reference |
| ring_a, ring_b | in | dvdd CMOS | shifted ring clocks |
| en_n | in | dvdd CMOS | shifted enable, active low |
| rst_n | in | dvdd CMOS | reset, active low, asserted at once and released on the second edge of each clock |
| code[11:0] | out | dvdd CMOS | count of ring_a minus count of ring_b over the last good window, two's complement, held until the next |
| valid | out | dvdd CMOS | high for one clk_ref cycle when code takes a good window, about four cycles after the window closes |
| status | out | dvdd CMOS | set by a window that was not good, cleared with the next valid |

A window is not good when en fell during it, a ring stopped for six reference cycles or more, a ring ran below about 65 kHz (66 counts), the reference stopped for about two cycles or more, or a ring domain had not returned the toggle by the next boundary. The first window after en rises is dropped with status unchanged, because it holds the start-up. The outputs change on the rising edge of clk_ref.

## Results

The converter rows are judged on the whole converter with the drawn ring pair extracted (capacitance only) and every other block on its schematic; the sign-off marks them "on the schematic" because those blocks are. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs, dvdd 1.08 V) and fast (ff, 3.6 V, 85 C, passives bcs, dvdd 1.32 V). Every figure below is from the clean-clone `.ci/run` of 7a9f8de (2026-12-25), which ended SIGNOFF PASS for brovik and for ring_pair. The converter's figures are those of the earlier runs of 5a9c8f6 and 0603999, whose ngspice runs took the same iterations.

### Drawn core

ring_pair holds both rings with their controlled sources, MIM loads, reset devices and the two ring shifters, drawn by `layout/ring_pair.tcl` from the kit's device generators. Each shifter sits on its own dvdd well at the end of its ring's row, so the core has two dvdd pieces that the level above must join.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| DRC errors | 0 | 0 | | |
| LVS | match | match | | |
| Pair square-law residue over the control swing of ±120 mT | at most 1 %FS | 0.054 | 0.035 | 0.134 |
| Largest A-to-B coupling | at most 0.025 fF | 0 | | |

### Converter

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Sensitivity | at least 1 kHz/mT | 1.588 | 1.640 | 1.522 | convert |
| Square-law residue | at most 1 %FS | 0.021 | 0.010 | 0.024 | convert |
| Nonlinearity, whole converter at nine fields over ±120 mT | at most 1 %FS | 0.010 | | | sweep |
| Slope at the zero of f_a - f_b over the sensitivity (pulling) | 0.9 to 1.1 | 1.005 | | | fine |
| 3.3 V rail current | at most 35 uA | 22.51 | | | supply |
| Amplifier phase margin | at least 55 deg | 90.0 | 84.3 | 96.6 | loop |
| Start-up to 1% FS of the final difference at +120 mT | at most 500 us | | 244.1 | | startup |
| Shifted enable en_n high while en is low and low once the rings run (flag) | 1 | 1 | 1 | 1 | convert |

The trim bench gave a value for all 15 mismatch samples (5 at each corner):

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Offset after trim (mT) | ±1 | -0.08 to +0.19 | -0.20 to +0.19 | -0.09 to +0.02 |
| Trim LSB (mT) | at most 1 | 0.409 to 0.432 | 0.413 to 0.435 | 0.404 to 0.427 |
| Untrimmed offset over the correction range toward it, mean ± 3 sigma | within ±0.77 | -0.39 to +0.46 | -0.37 to +0.44 | -0.42 to +0.49 |
| Drift from -40 to 85 C with the 27 C code (mT) | at most 10 | 0.48 to 1.03 | 0.46 to 1.06 | 0.55 to 0.92 |
| Untrimmed offset (mT, reported) | | -8.6 to +11.4 | -8.3 to +11.0 | -9.0 to +11.9 |

In every sample the 1 mT step at the final code moved f_a - f_b by 0.985 to 1.034 of the sensitivity (0.8 to 1.2 allowed), and the difference at the final code lay -0.10 to +0.16 LSB from the line through the search's other trials (±0.3 allowed). The trim ladder's steps over every code, sample and corner were 0.25 to 1.30 LSB (limits at least 0 and at most 2 LSB), the trim sign held at every corner, and the planted divider fault was caught by the phase-margin row. The resolution in 10 Hz, an estimate from .noise of the schematic blocks and one schematic delay cell, was 56.2 to 59.5 uT against a stretch aim of 20 uT, and is not met.

That run took 4,173 s of wall time on 8 cores and its ngspice runs counted about 430 CPU-minutes against a budget of 320 (each sign-off job holds one core, and `rusage` counts elapsed time); the converter costs 0.40 CPU-seconds and about 380 Newton iterations a simulated microsecond at tt, and the ring pair alone (extracted, pair bench at reltol 1e-4) 0.16 to 0.20 s and 495 to 556 iterations. The design notes give each bench's CPU. The open items stand in `signoff/pending`: the CPU budget and the specification's C2MOS stage.

### Model

`model/brovik_model.sv` is a real-number model of the analog path for Icarus: the field, the trim code and en in, f_a, f_b and the two ring clocks out. The `model` bench fits its parameters at each corner from short block runs (the amplifier with the rings held in reset, the extracted ring pair alone at five controls) and compares it with the whole converter at +120 mT. The nonlinearity is the model's, over 49 fields; the agreement is the model's f_a - f_b at +120 mT against the transistors'. The tester trim runs on the model with the counter: 51 searches with offsets spread over the trim range, each reading the counter's code, a zero code keeping the trial bit and the last three bits decided on the sum of four codes, and the row is the worst residual in millitesla. All three are from the clean-clone `.ci/run` of 7a9f8de, with the block runs on the ring pair extracted and every other block on its schematic.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Nonlinearity over ±120 mT (model) | at most 1 %FS | 0.0079 | 0.0067 | 0.0129 | model |
| Model against the transistors' f_a - f_b at +120 mT | at most 3 % | 0.067 | 0.047 | 0.059 | model |
| Tester trim residual, worst of 51 offsets (model and counter) | ±2 mT | +0.54 | -0.53 | -0.57 | model |

The planted fault of the model row, the ring pair's controls swapped in the top netlist, was caught at every corner: the transistors' f_a - f_b at +120 mT changes sign while the model's does not.

### Counter

The counter's rows come from the same run. The counter bench runs rtl/counter.sv around the model at the typical corner's fitted parameters in Icarus, and the flow bench takes it through the kit's stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, the rings constrained at 2 MHz and the reference at 30 us.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Failed checks of the self-checking bench (286 checks) | 0 | 0 | counter |
| Output bits unknown after reset | 0 | 0 | counter |
| Routing and DRC violations | 0 | 0 | flow |
| Worst setup slack, slow / fast (ns) | at least 0 | 497.06 / 498.86 | flow |
| Worst hold slack, slow / fast (ns) | at least 0 | 0.277 / 0.117 | flow |

The bench sweeps the field over ±120 mT, steps it inside a window and on a boundary, drops en mid-window, stops the reference for ten cycles, holds each ring still for ten cycles and runs each ring below 65 kHz, and checks every code against the model's frequencies within ±2 counts and valid and status against what each window saw. The routed counter has 681 cells besides fill (134 flip-flops) in a die of 198 x 198 um. The planted slip, `||` for `&&` where the reference domain decides that both ring domains have answered, failed 8 of the bench's checks.

### Outside the sign-off

These runs are make targets whose results the design notes record (sections Corners closed and Datasheet studies), each on the extracted ring pair and the other blocks' schematics:

| Target | What it runs | Result (runs of 2026-12-24 on the circuits of 6d1e4fd) |
|---|---|---|
| `make crossings` | each block's shortest bench at ss with typical passives and -40 C, ff at 3.0 V and 85 C, tt with wcs and with bcs passives, ss with bcs and ff with wcs passives | every row met: sensitivity 1.511 to 1.683 kHz/mT, phase margin 85.9 to 96.7 deg, start-up 183.1 to 213.6 us, pair residue at most 0.077 %FS |
| `make offset-split` | one mismatch sample's untrimmed offset split by source (SEED, TEMP) | samples 1 and 2 at tt: shares add up to the trim bench's untrimmed offsets within 0.04 mT, no systematic part, the rings' NMOS loads the largest share |
| `make ripple` | f_a - f_b over windows of any phase at ±120 mT at slow | windows of any phase move the difference by up to 0.20 mT, so windows stay whole reference cycles |

The studies that the datasheet states ran on 2026-12-25 on the circuits of 52bbd31, which are those of 7a9f8de, with the benches of 492ffea:

| Target | What it runs | Result |
|---|---|---|
| `make harmonics` | f_a - f_b at 0.5 mT steps over ±2 mT about each field over ±120 mT where a ring meets a multiple of 32.768 kHz, with avdd and vss through a package and pad network: every crossing at tt, the two nearest each end and the two nearest zero at slow and fast | 22 crossings, no flat step, local slope 0.990 to 1.003 of the sensitivity, largest residual 0.067 mT (schematic), 413 CPU-minutes |
| `make pair-mismatch` | the pair bench nominal and with five mismatch samples at each corner | square-law residue 0.002 to 0.122 %FS with mismatch, 0.035 to 0.134 nominal (extracted) |
| `make current` | avdd, dvdd and ibias pin currents with en low, running, and after en falls, at each corner | avdd 21.50 to 21.53 uA running and 0.049 to 0.068 uA with en low, dvdd 0.011 to 2.37 uA running, ibias 1.00 uA either way (schematic) |
| `make startup-curve` | the start-up bench at each corner | 213.6 us at tt, 244.1 at slow (the row's corner), 183.1 at fast, each to 1% of the final difference at +120 mT (schematic) |
| `make plots` | the datasheet's plots from a run folder's printed figures (RUN, RUN_LABEL), with matplotlib | doc/transfer.png, nonlinearity.png and trim.png from CI 7a9f8de, doc/startup.png from the start-up runs above, doc/counter_layout.png from the flow of CI 7a9f8de |

## Release

`signoff run --release` on both configurations, in a clone of 52bbd31 with the locked limits beside it (2026-12-25, 8 cores), ended SIGNOFF PASS for ring_pair and for brovik (23 of 23 rows and 3 of 3 faults). Its bars cover only the command's own checks, and the open items of `signoff/pending` are the project's own. Two of them would block a release today: the rings are not the specification's C2MOS current-starved stage (ring_c2mos, four recorded attempts), and the sign-off needs about 430 CPU-minutes against its budget of 320 (cpu_budget, three recorded attempts). Only the ring pair is drawn, so the other blocks' figures are from schematics with estimated wire loads.

## Use

The circuits are built from their sources and judged by `signoff`, the project's sign-off command, which this project needs installed (with ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off. Rows not met yet stand in `signoff/pending` with their reasons, and a run with only those open ends SIGNOFF OPEN.

The main job, the whole converter swept over ±120 mT at the typical corner:

    make sweep

The tests (`signoff run` on every configuration, `signoff/brovik.toml` for the converter and `signoff/ring_pair.toml` for the drawn core, then the open items and the measurement tests):

    make test

The recorded studies outside the sign-off (above) run with `make crossings`, `make harmonics`, `make pair-mismatch`, `make current`, `make startup-curve`, `make offset-split` and `make ripple`, and `make plots` draws the datasheet's plots from a run folder. `make ring-caps` prints the extracted capacitance of each ring node, ring A beside ring B, `make model` compiles the model with its testbench, `make counter` runs the counter's bench and reset test in build/counter, and `make flow` takes the counter through the OpenROAD flow in build/flow.

## Documents

- `doc/datasheet.md` is the macro's datasheet: pins, electrical characteristics over the corners, the transfer curve, trim, start-up, supply current and duty cycling, the harmonic and mismatch studies, layout and integration.
- `doc/design_notes.md` keeps each design failure with its cause and fix.
- `doc/design_review.rst` keeps the review findings on the plan, the delay cell, the first landing (L1 to L6), the corners attempt (C1 to C5) and the sign-off cost and corners landings (S1 to S6) with their fixes and the runs that cover them.
