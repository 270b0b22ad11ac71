# Design notes

Each entry is a failure met while building the converter, with its cause and its fix. Figures name the run that gave them and say whether it was a schematic run.

## Rings

**The rail-to-rail C2MOS cell stopped ngspice.** The first delay cell followed the plan's form: a controlled source and a clocked C2MOS half on each output. Its stack nodes between a clock switch and the control source, or between two source segments, float whenever the switch is off. ngspice stopped with 'timestep too small' at the fast corner and in every ring_pair run at tt. With a numerical shunt it ran, but took about 2,000 Newton iterations per ring period and 35 s for 12 us of ring_pair (schematic, tt), which puts a trim sample near two hours. The cell was replaced by a current-steered form: one always-on controlled source per stage, steered by the input into one output or the other, a diode-connected NMOS sink on each output and an NMOS cross-coupled latch 1.2 times as strong. Every node now has a DC path. Two rings of it take about 200 iterations per ring period (schematic, tt, 30 us prototype run). The change and its review are in the design review.

**Outputs no longer swing rail to rail.** The current-steered cell's high level is the sink's gate voltage at 0.42 uA, about 0.85 V at tt, 0.92 V at slow and 0.76 V at fast (prototype, schematic). The shifter was widened to equal 2 um devices so that its threshold sits inside that swing at every corner.

**Dummy loads were dropped.** Only the out node of each ring drives a shifter. The dummies that copied that load on the other five nodes were removed, because what cancels the square law is equality between ring A and ring B, and both rings carry the same shifter on the same node. They cost 20 devices in every whole-converter Newton iteration.

## Trim ladder

**The first ladder did not settle.** To keep its 0.9 MOhm span source at 2% of R, the first cut used 45 MOhm units (0.5 um by 15.2 mm). With rhigh's body capacitance its time constants reach hundreds of microseconds, so 60 us after enable dac_out sat at 0.17 V against dac_mid at 1.79 V at code 0, a difference of about 80 kHz between the rings (whole converter, schematic, tt). The trim search allows about 10 us after each code step. The ladder was redrawn with units of 400 um2 (0.5 um by 800 um, 2.37 MOhm), each end held by a flipped-voltage follower whose source resistance is well below 1% of R, and a replica of the upper follower that takes its gate-source voltage out of the span. The midscale carry now settles to 0.1 LSB in 5.2 us at tt and 7.8 us at slow, and from en rising in 8.8 us and 11.7 us (dac bench and a separate enable run, schematic). The largest step over all codes is 1.29 LSB over 5 samples at tt (dac bench, schematic, tt with mismatch). The ladder output is the port dac_mid and the fixed midpoint is dac_out, so that the seven lower bits drive their switches directly and only the sign bit needs an inverter. The difference dac_out - dac_mid still rises with the code.

**Driving both ends at 2% of R was not enough.** With a source resistance of 2% of R at each end the largest step was 2.66 LSB. The followers bring it under 1%.

**A complementary ladder does not make the load constant.** A second ladder on the inverted bits still draws 0.33 to 1.89 V/R from the reference depending on the code, so the followers were used instead.

**The sparse solver found no pivot at the 45 MOhm nodes.** At the slow corner one code gave a step of 186 LSB. The DC bench uses KLU, and it prints no figure when any step exceeds 10 LSB.

## Simulation

**Floating nodes need a shunt.** The switched-capacitor CMFB and the clocked stacks leave nodes with no DC path, and ngspice stopped on them. Every sign-off run uses `rshunt=1e12`, which adds 3.3 pA at 3.3 V to a node, well below the MOS junction leakage of the large devices.

**TSTEP caps the time step.** ngspice limits the step to TSTEP when no TMAX is given, so a `tran 2n` ring run took 66,000 time points for 100 us.

**Gear with a 20 ns cap pulled the rings together.** Two rings with no coupling at all (ideal supply, control voltages 0.5 mV apart) ran 1,487 Hz apart when each was simulated alone at reltol 1e-5, but only 367 Hz apart when simulated together with gear, reltol 1e-4 and `tran 20n` (schematic, tt, 160 us runs). The solver's shared time steps coupled the two oscillators numerically, which would have shown a dead zone near zero field and made the trim search steer on a false difference. In the same pair the difference came out as 1,420 Hz at reltol 1e-5, 1,448 Hz with gear at reltol 1e-4 and `tran 10n`, 1,477 Hz with a 5 ns cap, and 1,467 Hz with trapezoidal integration and a 10 ns cap. Every transient bench now uses gear, reltol 1e-4 and `tran 10n`, whose 39 Hz error is 0.03 mT at 1.23 kHz/mT, inside the 0.05 mT that the plan allows against a reltol 1e-5 reference. The 10 ns cap cost no more CPU than the 20 ns one (35 s against 37 s), because fewer steps were rejected.

**A slow clock edge stopped gear.** The loop bench stopped with 'timestep too small' at a clkgen non-overlap edge, where an RC ramp crosses a long-channel inverter, with a 20 ns or 100 ns cap. It ran with a 10 ns cap. The sign-off options also carry `gmin=1e-11`, which cured it in the same test.

**Negative values in compose.** `compose x values -120 -90` reads the list as one expression and gives -210. The benches write each negative value in parentheses.

**A comparison in `let` is a redirection.** `let flag = (a > b) & (c < d)` in a control block sent the output to a file and left the vector undefined, so a print that named it printed nothing. Comparisons are written inside `if`, which parses them as expressions.

**A measure at the stop time.** `meas ... find at=` exactly at the time where a stopped transient paused fails as out of interval. The settling check probes 50 ns before each reference-cycle boundary.

## Cost per period and the CI budget

The first whole-converter transients (schematic, reltol 1e-4, gear, TSTEP 20 ns, about 320 devices of which 35 are rhigh) gave these costs. The trim ladder was stubbed in these runs because its first cut had not settled.

| Run | Simulated | CPU | Cost |
|---|---|---|---|
| convert at tt, -120/0/+120 mT | 554 us | 488 s | 0.88 s per us, 0.9 s per ring period, 830 Newton iterations per us |
| convert at slow | 737 us | 566 s | 0.77 s per us (rings near 0.87 MHz) |
| supply at tt | 341 us | 480 s | 1.4 s per us, with the first trim ladder and its slow nodes |

A measurement is one settling cycle and four or five reference cycles (at least 100 periods of the slower ring), about 150 us. One trim sample is about 57 cycles at 27 C (start-up, midscale, seven bit trials, the comparison and +120 mT) and 17 cycles at each of -40 and 85 C, about 2.8 ms or 40 minutes. Its 15 samples dominate CI. With the sweep (72 cycles at tt), three converts, start-up at slow, supply and the loop runs, CI needs about 730 CPU minutes, about 95 minutes on 8 cores, against an aim of 30 and a limit of 120.

### CPU of the sign-off run of 2026-12-23

`.ci/run` on a clean clone of commit 95c32ba, 8 cores, schematic. Each run is one ngspice thread and the sign-off runs at most eight at once, so a run's wall time, taken from the times of the files in its run folder, stands for its CPU. The decks do not print `rusage` yet, so the cost a ring period is taken from the simulated time (each ring near 1 MHz, so one simulated microsecond is about one period of each ring).

| Bench | Corner or sample | Minutes | Simulated | Cost |
|---|---|---|---|---|
| convert | tt, slow, fast | 10.8, 11.8, 11.8 | 0.62, 0.74, 0.65 ms | 1.05, 0.96, 1.10 s per us |
| sweep | tt | 37.9 | 2.14 ms | 1.06 s per us |
| supply | tt | 5.3 | 0.31 ms | 1.02 s per us |
| loop | tt, slow, fast | 4.1, 4.3, 4.3 | 0.80 to 0.83 ms | 0.31 s per us (rings held in reset) |
| startup | slow | 15.6 | | |
| noise | tt, slow, fast | 0.1, 0.2, 0.1 | .noise | |
| dac | 3 corners, 5 samples each and the nominal | 0.2 to 0.4 each, 5.5 in all | DC and a short transient | |
| trim | tt samples 1 to 5 | 44.8, 47.4, 45.6, 32.4 (stopped), 46.3 | 1.87 to 2.55 ms | 1.04 to 1.12 s per us |
| trim | slow samples 1 to 5 | 30.7 (stopped), 38.0, 35.0, 37.4, 36.1 | 2.02 to 2.85 ms | 0.79 to 0.92 s per us |
| trim | fast samples 1 to 5 | 25.0, 46.4, 21.2, 7.8, 22.4 (1, 3, 4 and 5 stopped) | 0.37 to 2.55 ms | 1.04 to 1.26 s per us |
| total | | 628 | | |

The whole `.ci/run` took 5,856 s (98 minutes) of wall time, against the aim of 30 minutes and the limit of 120. With eight runs at once, a ring period cost about 1.0 to 1.1 s against 0.9 s measured alone. The trim bench takes 517 of the 628 CPU-minutes.

**Looser tolerances broke the bias node.** At reltol 3e-4 and 1e-3 ngspice stopped with 'timestep too small' at the ibias node, once 12 us after a field step and once with no step at all, so the sign-off keeps reltol 1e-4 and no looser setting was validated. A bench source with compliance (a PMOS mirror in place of an ideal current source on the pin) did not cure it at 3e-4.

**A step in the field is now a ramp.** The magfet model takes the field through a 1 us lag, so that a field changed between two measurements of a stopped transient reaches the halves as a ramp.

A trim sample at tt with the final benches (`tran 10n`, real ladder) took 46 minutes of CPU: 28 for the search at 27 C and about 9 at each other temperature. The sweep at tt took 39 minutes, a convert about 12 minutes at each corner, and start-up at slow about 12 minutes.

**Time-outs were too close to the wall time.** A sign-off run on a machine with a few other jobs lost the sweep (60 minutes), the start-up (30) and 14 of 15 trim samples (90), whose unloaded wall times are about 39, 12 and 46 minutes. Each bench's time-out is now at least three times its wall time in the sign-off run of 2026-12-23 (table above): sweep 120 against 37.9 minutes, start-up 50 against 15.6, trim 150 against 47.4, convert 40 against 11.8, and the default 30 for loop, supply, noise and dac, whose runs take at most 5.3 minutes. A time-out guards against a hung run and is no budget. The start-up time-out was first set to 40, and the sign-off run showed 15.6 minutes, so it was raised to 50 after that run.

**The start-up window was too short at slow.** Four reference cycles hold only 97 periods of ring B at +120 mT at the slow corner (0.79 MHz), so the start-up bench failed its own 100-period rule. It now uses sliding windows of five cycles.

## Runs not made

The reference-harmonic sweep (`make harmonics`: 0.25 mT steps over ±3 mT around every field where a ring crosses a multiple of 32.768 kHz, at tt, slow and fast) has not been run. Each ring moves about 0.6 kHz/mT, so it crosses four or five harmonics over ±120 mT, and with both rings a corner needs about 240 measurements (25 steps at each of nine or ten crossings), many hours of CPU. No result of it exists yet, and the hazard stays open in the pending list.

## Open failures

**Trim runs stop at the bias reference.** In the sign-off run of 2026-12-22 (schematic), fast samples 1, 3, 4 and 5 stopped in the search at 27 C with 'timestep too small' at 1.42, 1.19, 0.43 and 1.30 ms, and tt sample 4 stopped at 0.38 ms of its -40 C run, each with 'timestep too small' reported at the bench's reference mirror node (ref_bench), the same bias input where looser tolerances had failed before. A rerun of sample 4 with a 5 ns step cap passed the point where the 10 ns run stopped. The cause is not found.

**The drift window is sized at zero field.** Slow sample 1 at -40 C failed its own 100-period rule at +120 mT (ring B gave 99 periods), because the number of reference cycles in a window is set once from the first settled cycle at zero field, where ring B is faster. The window must be sized for the slower ring at full field. With 6 of 15 samples giving no value, the four trim rows stand in the pending list.

The sign-off run of 2026-12-22 took 6,022 s (100 minutes) for `.ci/run` on a clean clone with 8 cores, and that of 2026-12-23 took 5,856 s, against the aim of 30 minutes and the limit of 120. The second run stopped on the same six trim samples at the same simulated times, and its finished samples fall in the same ranges.

**A ring pair read exactly 0 Hz at its final trim code.** Sample 5 at tt read -630 Hz at code -4, -25 Hz at code -3 and exactly 0 Hz at code -2, where a step of about 520 Hz per code predicts about +495 Hz. An exact zero means that the two rings locked together at that code, over at least 0.4 mT, so near zero field the difference is pulled, by the circuit or by the solver. The sweep's fine points at tt (no mismatch) gave a slope ratio of 0.988, so the lock range there is below 0.5 mT, but the trim residual of a locked sample says nothing about its true offset.
