# Brovik magnetic-field-to-frequency converter

Brovik is a hard macro on IHP SG13G2 that measures the magnetic field perpendicular to the die and gives it as a signed 12-bit code, for a battery-powered metering chip that counts magnet rotations and flags tamper fields. A split-drain MAGFET loads a folded-cascode magneto-operational amplifier (MOP), whose differential output drives two matched three-stage current-starved rings in opposite directions. Ring A speeds up and ring B slows down with field, so their frequency difference f_a - f_b is linear in field while the square-law term of each ring cancels. A counter on the 1.2 V rail subtracts the two ring counts over 33 cycles of the 32.768 kHz reference. The technique follows Chen, Kuo and Liu, "CMOS Magnetic Field to Frequency Converter", IEEE Sensors Journal, 2003, Section II.

The rings use a current-steered differential stage. The C2MOS current-starved stage that the customer's specification names is not built yet, and the macro is not released while it is open (section Open items).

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

## Figures and their sources

Every figure in this datasheet names the run that made it and says what was simulated: *model* (the real-number model in Icarus with parameters fitted at that corner), *schematic* (the whole converter in ngspice with the drawn ring pair extracted, capacitance only, and every other block on its schematic with estimated wire loads), or *extracted* (the drawn ring pair alone from its layout). No silicon has been measured. The corners are:

| Corner | Process | avdd | dvdd | Temperature | Passives |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| slow | ss | 3.0 V | 1.08 V | -40 C | wcs |
| fast | ff | 3.6 V | 1.32 V | 85 C | bcs |

In the tables below, min and max are the least and greatest of the three corners, and the corner that gave each is named. Runs are named by the commit of the project that they ran on:

- **CI 7a9f8de**: the clean-clone sign-off run (`.ci/run`) of 2026-12-25, which ended SIGNOFF PASS. The circuits have not changed since.
- **study runs of 492ffea**: the make targets outside the sign-off (`make harmonics`, `make pair-mismatch`, `make current`, `make startup-curve`), run on 2026-12-25 on the circuits of 52bbd31 (the same as those of 7a9f8de) with the benches of 492ffea.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | shifters (and the counter) |
| vss | ground | 0 V | the only ground, which also taps the substrate |
| en | in | avdd CMOS | enable, active high |
| ibias | in | 1 uA into the pin | bias reference from a current source on avdd |
| clk32k | in | avdd CMOS | 32.768 kHz reference for the CMFB and the counter |
| trim0 to trim7 | in | avdd CMOS | offset-null code, two's complement, 0 means no correction, raising the code raises f_a - f_b |
| ring_a, ring_b, clk_ref | out | dvdd CMOS | shifted ring clocks and reference, each inverted by its shifter |
| en_n | out | dvdd CMOS | en through a shifter, active low |

The counter (rtl/counter.sv, sg13g2_stdcell) is delivered as synthesisable RTL for the integrator's digital flow:

| Pin | Direction | Level | Function |
|---|---|---|---|
| clk_ref, ring_a, ring_b, en_n | in | dvdd CMOS | from the macro's pins of the same names |
| rst_n | in | dvdd CMOS | reset, active low, asserted at once and released on the second edge of each clock |
| code[11:0] | out | dvdd CMOS | count of ring_a minus count of ring_b over the last good window, two's complement, held until the next |
| valid | out | dvdd CMOS | high for one clk_ref cycle when code takes a good window, about four cycles after the window closes |
| status | out | dvdd CMOS | set by a window that was not good, cleared with the next valid |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| avdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| Ambient temperature | -40 | 27 | 85 | C |
| ibias, into the pin from a source on avdd | | 1.0 | | uA |
| clk32k frequency | | 32.768 | | kHz |
| Field perpendicular to the die | -120 | | +120 | mT |

## Electrical characteristics

Over the operating conditions, at the three corners. Untrimmed and trimmed figures come from five mismatch samples at each corner, the others from nominal devices. Each row names its bench, whose run is CI 7a9f8de unless the row says otherwise.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Bench, kind |
|---|---|---|---|---|---|---|
| Ring frequency | B = 0 | 770.6 (slow) | 821.4 | 886.2 (fast) | kHz | convert, schematic |
| Ring A frequency | B = +120 mT | 866.5 (slow) | 917.0 | 981.1 (fast) | kHz | convert, schematic |
| Sensitivity, d(f_a - f_b)/dB | -120 to +120 mT | 1.522 (fast) | 1.588 | 1.640 (slow) | kHz/mT | convert, schematic |
| Square-law residue | zero field against the ±120 mT chord | 0.010 (slow) | 0.021 | 0.024 (fast) | %FS | convert, schematic |
| Nonlinearity, whole converter | nine fields over ±120 mT | | 0.010 | | %FS | sweep, schematic |
| Nonlinearity | 49 fields over ±120 mT | 0.0067 (slow) | 0.0079 | 0.0129 (fast) | %FS | model |
| Model against transistors | f_a - f_b at +120 mT | 0.047 (slow) | 0.067 | 0.067 (tt) | % | model |
| Slope at the zero of f_a - f_b | over the sensitivity | | 1.005 | | | fine, schematic |
| Untrimmed offset | 27 C, 15 samples | -9.0 (fast) | -8.6 to +11.4 | +11.9 (fast) | mT | trim, schematic |
| Offset after trim | 27 C, 15 samples | -0.20 (slow) | -0.08 to +0.19 | +0.19 (slow) | mT | trim, schematic |
| Trim LSB | 15 samples | 0.404 (fast) | 0.409 to 0.432 | 0.435 (slow) | mT | trim, schematic |
| Trim range | codes -128 to +127 | | about ±53 | | mT | trim, schematic |
| Trim ladder step | 256 codes, 15 samples | 0.25 (fast) | | 1.30 (slow) | LSB | dac, schematic |
| Drift, -40 to 85 C | with the 27 C code, 15 samples | 0.46 (slow) | 0.48 to 1.03 | 1.06 (slow) | mT | trim, schematic |
| Tester trim residual | 51 offsets over the trim range | -0.57 (fast) | +0.54 | +0.54 (tt) | mT | model and counter |
| Start-up, enable to 1% FS of final | +120 mT | 183.1 (fast) | 213.6 | 244.1 (slow) | us | startup, schematic (tt and fast: study runs) |
| avdd current, running, without ibias | B = 0 | 21.50 (tt) | 21.50 | 21.53 (slow) | uA | current, schematic (study runs) |
| dvdd current, running, macro's shifters | B = 0 | 0.011 (slow) | 0.071 | 2.37 (fast) | uA | current, schematic (study runs) |
| avdd current, en low, without ibias | clock running | 0.049 (slow) | 0.061 | 0.068 (fast) | uA | current, schematic (study runs) |
| dvdd current, en low | clock running | 0.0002 (slow) | 0.0003 | 0.0012 (fast) | uA | current, schematic (study runs) |
| ibias pin current | en low or high | | 1.0 | | uA | current, schematic (study runs) |
| 3.3 V rail current with ibias | B = 0 | | 22.51 | | uA | supply, schematic |
| Amplifier phase margin | divider and ring load | 84.3 (slow) | 90.0 | 96.6 (fast) | deg | loop, schematic |
| Resolution in 10 Hz, estimate from .noise | | 56.2 (slow) | 58.6 | 59.5 (fast) | uT | noise, schematic blocks |

The customer's binding limits are: sensitivity at least 1 kHz/mT, nonlinearity within 1% of full scale, offset after trim within ±1 mT with an LSB of at most 1 mT, drift within 10 mT, 3.3 V rail current below 35 uA at tt, phase margin at least 55 deg, start-up within 500 us at 3.0 V, -40 C and the slow corner, and the model within 3% of the transistors. Every one is met in CI 7a9f8de. The resolution's aim of 20 uT in 10 Hz is a stretch row and is not met. ngspice has no periodic noise analysis, so the resolution is estimated from the amplifier's .noise and one delay cell's, times the rings' tuning gain, and leaves out the CMFB's sampled noise and the rings' NMOS loads.

## Transfer curve and nonlinearity

![f_a, f_b and f_a - f_b against field](transfer.png)

![Deviation of f_a - f_b from its straight line](nonlinearity.png)

Each ring's frequency bends with field as a square law of its control current, and the bends of the two rings cancel in f_a - f_b because the rings are drawn as mirror images (every ring A node carries the extracted capacitance of its ring B counterpart to the last attofarad that the extraction prints, `make ring-caps`). The plots come from the model bench of CI 7a9f8de (model, 49 fields at each corner) with the whole converter's nine sweep points at tt (schematic).

## Output code

The counter runs back-to-back windows of 33 reference cycles (1.0071 ms). Each window's code is the count of ring_a edges minus the count of ring_b edges, so one count is 1/(1.0071 ms x sensitivity):

| | tt | slow | fast | Unit |
|---|---|---|---|---|
| Sensitivity (CI 7a9f8de, convert bench, schematic) | 1.588 | 1.640 | 1.522 | kHz/mT |
| Code scale | 1.599 | 1.652 | 1.532 | counts/mT |
| One count | 0.625 | 0.605 | 0.653 | mT |
| Code at +120 mT | +192 | +198 | +184 | counts |
| Uncertainty of one code | ±2 | ±2 | ±2 | counts |
| Uncertainty of one code in field | ±1.25 | ±1.21 | ±1.31 | mT |

Each ring's count over a window is uncertain by one edge, because the window boundary falls at any phase of the ring, so the difference of two counts is uncertain by up to ±2 counts. The counter bench (CI 7a9f8de) checked every code within ±2 counts of the integral of the fed frequencies over the counter's own window, over 286 checks with no failure. A window is not good, and gives status in place of valid, when en fell during it, a ring stopped for six reference cycles or more, a ring ran below about 65 kHz, the reference stopped, or a ring domain had not answered by the next boundary. The first window after en rises holds the start-up and is dropped with status unchanged.

The code has no over-range value. A ring domain that sees more than 64 of its ring's edges from one reference beat to the next reads the reference as stopped, so a good window holds at most 64 edges of each ring a reference cycle (a ring at about 2.1 MHz): 2,112 over the window, and at most two more where the window's ends cross into the ring's clock. With the other ring at its 66-edge minimum, a good window's difference lies within ±2,048 counts, and the counter's clamp to -2048 and +2047 changes only a difference of +2,048. A field that would take the difference further gives status and no code. A code near either end of the range needs a ring near 2.1 MHz, about twice ring A's rate at +120 mT (at most 981.1 kHz, at fast; CI 7a9f8de, convert bench, schematic), where the code from the same run is +184 to +198 (the table above).

## Offset and trim

![Offset before and after trim over the mismatch samples](trim.png)

The untrimmed offset comes from mismatch, mostly of the rings' NMOS loads and the amplifier's input pair (`make offset-split`), with no systematic part. It is nulled by an 8-bit two's complement code on trim0 to trim7, which sets a rhigh R-2R ladder that drives an offset-null pair in the amplifier. The correction is a ratio of rhigh resistors times the bias current, so the trim LSB in millitesla holds over temperature.

The production trim is a binary search of the ladder bits at zero field, steered by the sign of the averaged-period difference f_a - f_b. It ends by comparing the two codes about the sign change and keeps the one with the smaller difference. The trim bench runs it on the whole converter for five mismatch samples at each corner (CI 7a9f8de, schematic), then measures the drift at -40 C and 85 C with the 27 C code.

The tester trim is the same search reading the counter's code with no field applied. A zero or negative code keeps the trial bit for bits 7 to 3, and bits 2 to 0 are decided on the sum of four back-to-back codes. Its worst residual over 51 offsets spread across the trim range was +0.54 mT at tt, -0.53 mT at slow and -0.57 mT at fast (CI 7a9f8de, model and counter), and the stated limit of the tester trim is ±2 mT.

## Start-up

![f_a - f_b after enable at the slow corner](startup.png)

After en rises, the bias, the amplifier and the CMFB settle and the rings leave reset when the CMFB starts. The start-up bench measures f_a - f_b at +120 mT in sliding windows of whole reference cycles, one cycle apart, and reports the end of the last window outside ±1% of the final value, counted from en rising. It was 244.1 us at slow (3.0 V, -40 C, the customer's row, limit 500 us, CI 7a9f8de and the study run), 213.6 us at tt and 183.1 us at fast (study runs, schematic). The plot shows the windows at slow. Start-up ends well inside the counter's first window after enable, which is dropped, so the first valid code is already settled.

## Supply current and duty cycling

The macro draws its current from avdd through mirrors of the 1 uA on ibias, so its running current hardly moves with corner. Each ring shifter's input sits at the ring's high level of 0.74 to 0.96 V, which leaves the shifter's PMOS partly on at the fast corner, and that is most of the dvdd current there (a review run of the extracted pair alone, with bench controls, gave 3.6 uA for the two ring shifters at fast). The figures below are from the current bench (study runs of 492ffea, schematic), which averages each pin's current over whole reference cycles: with en low from power-up, with the rings running at zero field, and again from the second to the sixth cycle after en falls.

| Current | tt | slow | fast | Unit |
|---|---|---|---|---|
| avdd pin, running | 21.50 | 21.53 | 21.51 | uA |
| ibias pin, running | 1.002 | 1.002 | 1.003 | uA |
| dvdd pin (four shifters), running | 0.071 | 0.011 | 2.37 | uA |
| Counter's four input cells on dvdd, running | 0.25 | 0.016 | 1.26 | uA |
| avdd pin, en low from power-up | 0.061 | 0.049 | 0.068 | uA |
| avdd pin, 60 to 180 us after en falls | 0.077 | 0.209 | 0.069 | uA |
| dvdd pin, en low | 0.0003 | 0.0002 | 0.0012 | uA |
| ibias pin, en low | 1.003 | 1.003 | 1.004 | uA |

While en is low the bias block shunts ibias to vss, so the 1 uA of the source keeps flowing and is the largest standby current by far. The integrator should switch the ibias source with en. At slow, the avdd current after en falls is still settling at 0.21 uA against 0.05 uA from power-up. The clock keeps running in standby, and its share is in these figures.

**Duty cycling.** A meter that cycles en takes one reading each time. From en rising to valid takes at most 72 reference cycles (2.20 ms): up to two cycles to synchronise en_n into the counter, the dropped first window of 33 cycles, which holds the start-up of at most 244 us, the good window of 33 cycles, and about four cycles until valid. The average current is then the standby current plus the running current's excess times 2.20 ms times the reading rate:

| Average current of the macro, ibias switched with en | tt | slow | fast | Unit |
|---|---|---|---|---|
| running, avdd + ibias + dvdd | 22.58 | 22.54 | 24.88 | uA |
| en low, avdd + dvdd (slow: after en falls) | 0.06 | 0.21 | 0.07 | uA |
| 1 reading a second | 0.11 | 0.26 | 0.12 | uA |
| 10 readings a second | 0.56 | 0.70 | 0.61 | uA |

With the ibias source left on, every figure rises by about 1.0 uA. The counter on dvdd is not in these figures. Its input cells draw 0.02 to 1.26 uA while the rings run, and OpenROAD's power report for the routed counter (CI 7a9f8de, at the constraint's 2 MHz ring clocks with default switching activity, an estimate that was not simulated) gives 12.0 uW at the slow Liberty corner (1.08 V, 125 C) and 17.7 uW at the fast (1.32 V, -40 C), of which leakage is 0.63 and 0.36 uW. A duty-cycled Hall switch for tamper detection averages under 2 uA a sensor, so the macro at ten readings a second stays below that with ibias switched, and the counter's leakage of about 0.3 to 0.6 uA at 1.1 to 1.3 V is the next share to hold against it.

## Reference harmonics

The CMFB and the clock generator switch at 32.768 kHz, and a ring that runs near a multiple of it could lock to it and leave a flat step in the code. Each ring meets a multiple about every 41 mT, so ten crossings lie within ±120 mT at tt. A study swept f_a - f_b in 0.5 mT steps over ±2 mT about every crossing at tt, and about the two nearest each end of the range and the two nearest zero at slow and fast, with avdd and vss reaching the macro through 3 nH and 1.3 ohm each and 49 pF of on-chip decoupling (study runs, schematic).

| Corner | Crossings swept | Local slope over the sensitivity | Largest residual from the local line |
|---|---|---|---|
| tt | 10 of 10, from -84.5 to +84.6 mT | 0.998 to 1.003 | 0.055 mT |
| slow | 6 of 12, at ±15.0, ±96.5 and ±103.1 mT | 0.996 to 1.002 | 0.067 mT |
| fast | 6 of 10, at ±5.0, ±80.2 to ±80.4 and ±92.1 to ±92.2 mT | 0.990 to 1.002 | 0.042 mT |

No crossing showed a flat step. At each, only the point at the crossing itself read the harmonic, and the points 0.5 mT away read their ring's own slope, so no lock reaches 0.5 mT from a crossing. A narrower lock would lie between the points.

## Ring pair with mismatch

The square-law terms of the two rings cancel only as far as the rings are equal. The extracted ring pair was run alone with the control that ±120 mT gives, nominal and with five mismatch samples at each corner (study runs, extracted). The square-law residue was 0.002 to 0.122 %FS over the 15 samples (worst fast, sample 2), against 0.035 to 0.134 %FS for the nominal pair and a limit of 1 %FS. Mismatch moved the pair's own offset by up to 9.8 kHz, which the trim takes out, and its tuning gain by at most 0.6%.

## Layout

![The drawn ring pair](ring_pair_layout.png)

The ring pair core (4,824 um2) holds both rings with their controlled sources, MIM loads, reset devices and the two ring shifters, drawn from the kit's device generators. It is clean in DRC, matches its schematic in LVS, and its extracted netlist is what the converter runs simulate. Each ring shifter sits on its own dvdd well at the end of its ring's row, so the core has two dvdd pieces, and the level above must join them. The largest extracted capacitance between a ring A net and a ring B net is 0 fF (limit 0.025 fF). The other blocks are schematics with estimated wire loads and have no layout yet. The counter routed through the kit's stock OpenROAD flow in a die of 198 x 198 um with 681 cells (134 flip-flops), no routing violation, and at least 497.06 ns of setup slack and 0.117 ns of hold slack at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate (CI 7a9f8de).

## Integration

**Supplies.** avdd and vss must reach the macro through a low-impedance path with at least 49 pF of on-chip decoupling (MIM) placed beside it, as in the reference-harmonic study, where avdd and vss each came through 3 nH and 1.3 ohm of package, bond wire, pad and rail. dvdd feeds the four shifters and the counter. The ring pair core has two dvdd pieces, one at each ring shifter, which must both be joined to dvdd at the level above.

**Bias.** ibias takes 1 uA from a current source on avdd. While en is low the bias block shunts ibias to vss, so the source's current keeps flowing unless the integrator gates it with en. Gating it saves 1 uA of standby current.

**Clock.** clk32k is an avdd-level square wave at 32.768 kHz, for example from the chip's crystal oscillator. It must run whenever en is high, because the CMFB refreshes the amplifier's output common mode once a cycle and the counter's windows are counted in its cycles. The counter flags a reference that stops.

**Inputs at avdd level.** en, clk32k and trim0 to trim7 are avdd CMOS inputs, so that the macro needs no up-shifters. The integrator drives them from an always-on register bank on avdd or through its own shifters.

**Enable and trim sequencing.** Set the trim code before raising en, or at least one window before the reading that must use it, since the ladder settles within about 12 us of a code change or of en rising. Raise en, keep clk32k running, and take the first valid after en rises: the counter drops the first window, which holds the start-up, and raises valid about four reference cycles after the second window closes. Lowering en stops both rings and the amplifier and marks the window in progress bad. rst_n resets the counter and need not follow en.

**Trim at test.** The production trim runs at zero field at 27 C. On a tester that reads only the code, the tester trim (section Offset and trim) stops within ±2 mT, and its code is stored in the chip's non-volatile memory and driven onto trim0 to trim7.

## Release status

`signoff run --release` on both configurations (a clone of 52bbd31 with the locked limits beside it, 2026-12-25, 8 cores) ended SIGNOFF PASS: ring_pair with DRC, LVS, extraction, its pair and coupling rows and its layout fault, and brovik with 23 of 23 rows and 3 of 3 planted faults (2,826 s for the rows and 612 s for the faults). The command's release bars cover only its own checks. The customer's specification also holds a release while a named part is not built or a row is not met, and the project's open items below do that today.

## Open items

| Item | Why it is open |
|---|---|
| ring_c2mos | The rings use a current-steered differential stage. Four recorded attempts at the specification's C2MOS current-starved stage cost 1.7 to 11.5 times the landed stage's CPU a ring period, over the budget that lets the sign-off run in CI, and the cheapest variant needs clamps that leave its switches always on. The stage is therefore not the named topology, and the macro cannot be released until it is. |
| cpu_budget | The sign-off counted about 430 CPU-minutes against a budget of 320 (CI 7a9f8de), and 362.5 for the same runs in the release run of 52bbd31, after three recorded attempts. It gates CI time, not a figure of the macro. |
| resolution (stretch) | 56 to 60 uT in 10 Hz against an aim of 20 uT, an estimate from .noise. A stretch row gates nothing. |

Only the ring pair is drawn. The amplifier, bias, clock generator, CMFB, divider, ladder and MAGFET are schematics with estimated wire loads, so their figures will move when they are drawn and extracted.
