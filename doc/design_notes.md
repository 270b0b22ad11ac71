# Design notes

Each entry is a failure met while building the converter, with its cause and its fix. Figures name the run that gave them and say whether it was a schematic run. Runs named by the commits 30a92c8, 0fcd453, fac9045 and a224a3c, and the commits ab6d637, 2753c76, c629329, fa2db74 and dd7ec05, belong to the corners work of 2026-12-23 and 2026-12-24, which never landed because its CI runs passed the time limit; that work lands folded into this landing, so those commits are not in the history.

## Rings

**The rail-to-rail C2MOS cell stopped ngspice.** The first delay cell followed the plan's form: a controlled source and a clocked C2MOS half on each output. Its stack nodes between a clock switch and the control source, or between two source segments, float whenever the switch is off. ngspice stopped with 'timestep too small' at the fast corner and in every ring_pair run at tt. With a numerical shunt it ran, but took about 2,000 Newton iterations per ring period and 35 s for 12 us of ring_pair (schematic, tt), which puts a trim sample near two hours. The cell was replaced by a current-steered form: one always-on controlled source per stage, steered by the input into one output or the other, a diode-connected NMOS sink on each output and an NMOS cross-coupled latch 1.2 times as strong. Every node now has a DC path. Two rings of it take about 200 iterations per ring period (schematic, tt, 30 us prototype run). The change and its review are in the design review.

**Outputs no longer swing rail to rail.** The current-steered cell's high level is the sink's gate voltage at 0.42 uA, about 0.85 V at tt, 0.92 V at slow and 0.76 V at fast (prototype, schematic). The shifter was widened to equal 2 um devices so that its threshold sits inside that swing at every corner.

**Dummy loads were dropped.** Only the out node of each ring drives a shifter. The dummies that copied that load on the other five nodes were removed, because what cancels the square law is equality between ring A and ring B, and both rings carry the same shifter on the same node. They cost 20 devices in every whole-converter Newton iteration.

**Three more C2MOS stages cost too much a period.** The specification's stage was tried again after the reference paper's delay element (Section II): on each output a clocked PMOS switch feeding the controlled PMOS source and a PMOS latch device in parallel, and a clocked NMOS switch feeding a fixed NMOS source (from vbn, about a quarter of the controlled current) and an NMOS latch device, so each output is a C2MOS inverter of the other output clocked by the input, with 12 MOS and two MIM loads a stage and 20 fF of wire estimate a node. All figures are from ring-pair runs alone (schematic, gear, reltol 1e-4, `tran 10n`), against 669 Newton iterations, 163 time points and 154 ms of CPU a ring period for today's stage at tt.

| Attempt | Stage | Iterations a period (tt) | CPU a period (tt) | Result |
|---|---|---|---|---|
| A1 | strong latch (NMOS 8/1, clocked NMOS 4/0.5), controlled source 2.5/10, 5 x 5 um MIM | 4,854 | 1,780 ms | rail to rail, f goes as the current to the 0.87, 0.29% pair mismatch estimated, about 1.36 kHz/mT estimated at every corner |
| A2 | clocked switch next to the output | about 2,100 before it stopped | | 'timestep too small' 0.5 to 1 us after reset in every run, at the vbn or control node |
| A3 | weak long latch (NMOS 1/4, PMOS 0.5/4), 3 x 3 um MIM | 3,299 | 1,336 ms | f goes as the current to the 0.81, about 1.19 kHz/mT estimated at fast |

The stage does not trip at V_TN. The rising node reaches 0.7 to 1.0 V before the latch NMOS can pull the high node down by |V_TP|, which adds 20 to 25 ns a stage that does not scale with the current, so the frequency is a line with an offset (A1: 1,006 kHz/uA and 124 kHz) and not C V_T / I. Each rail-to-rail regeneration takes about 75 accepted time points (steps of 0.05 to 0.3 ns at the crossing) against about 13 for today's 0.85 V edges, and a quarter of the points are rejected. A latch of a quarter of the strength saved only 20% and cost linearity. At 8.7 to 11.5 times today's CPU a period no trim sample fits the budget of 20 CPU-minutes, so today's current-steered stage stays, its schematic says what it is, and `ring_c2mos` stands in the pending list with these figures. The sensitivities above were scaled from the convert figures of today's stage by the ratio of ring-pair tuning gains, not taken from convert runs.

**A fourth C2MOS series (A4) met the iterations, not the CPU.** The stage was tried once more with every stack node given a DC path or capacitance, so that no numerical shunt is needed (ring pair alone with its shifters and one sg13g2_inv_1 on each, controls from bench sources through 400 kOhm and 10 pF, schematic, tt, gear, reltol 1e-4, `tran 10n`, runs of 32 to 62 us by hand, 2026-12-24). About twenty variants were run. A fixed NMOS bias for the clocked NMOS sources either made the falling edges costly or put a fixed current into the period. MIM on the stack nodes did not lower the cost. An NMOS source bias that tracks the controlled current (a copy of the control source into a diode inside each ring, NMOS sources four times the diode) made both edges scale with the current. Clamp diodes of 0.5/8 um on each output limit the swing to about 0.85 V, and only they brought the cost near the landed stage's. The best variant, A4y (PMOS source 0.4/8 um, 2.6 x 2.6 um MIM, 14 MOS a stage), gave:

| Figure | A4y | landed stage, same deck and time |
|---|---|---|
| Newton iterations a simulated us | 506 | 434 |
| CPU a simulated us | 0.312 s | 0.183 s |
| f0 at the replica common mode | 985 kHz | 782 kHz |
| f against the source current | exponent 0.845 | |
| tuning, one ring (tt) | 3.31 kHz/mV | 2.49 kHz/mV |
| estimated sensitivity (tuning times the amplifier's 0.59 to 0.63 mV/mT) | 2.00 to 2.10 kHz/mT over the three corners | 1.54 kHz/mT at tt |
| pair square-law residue, tt, slow, fast | 0.072, 0.034, 0.116 %FS | |

A4y needs 1.7 times the CPU a microsecond of the landed stage, over the 0.2 s that the ring pair may cost, because each iteration evaluates 14 MOS a stage against 8. With the clamps the PMOS switches never turn off, so every source current flows in every phase (about 1.3 uA a ring with the bias copy), and the stage loses the C2MOS property of almost no static current. Rail-to-rail variants without the clamps cost 480 to 1,860 iterations and 0.36 to 0.97 s a microsecond at tt. The landed stage therefore stays, and `ring_c2mos` stays pending with A1 to A4.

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

**The bench reference is a source with a shunt.** The PMOS mirror that fed ibias made a stiff node at its gates, where five trim runs and every looser tolerance stopped with 'timestep too small'. Every bench now feeds the pin from a 1 uA source on avdd with 1 GOhm and 2 pF across it (benches/lib/reference.inc), which moves the bias by about 0.2% and adds no device.

**Windows grow until both rings have their periods.** A window now runs whole reference cycles until each ring has at least 100 periods, so it is sized by the slower ring at the field it measures, and no cycle is spent only to size it. After a differential step (a code or a field) the trim search and the sweep wait 20 us and the convert bench one reference cycle, and a window whose first cycle moves the common-mode control by 1 mV or more is spent as settling. The start-up bench sizes its sliding windows from the slower ring in its last cycle at +120 mT and runs 24 cycles instead of 30. Every deck prints its iterations and time points (`rusage`).

**The trim search fails a locked pair.** It fails a sample with a difference of exactly 0 Hz at any code, or whose difference at the final code moves by less than half of the sensitivity for a 1 mT field step. The behavioural stand-in tests both (a pair copied within 1.2 kHz and one pulled to 0.3 of its difference within 2.5 kHz).

**The CMFB precharge does not land.** While hold is high the outputs are tied to vrep and cmfb_ctl to vtop, but the amplifier is already on. Its common-mode imbalance at cmfb_ctl = vtop drags the weak ring replica from 2.166 V to 1.965 V (start-up study, schematic, tt, 400 us run), so the sense caps store about 0.2 V of error. After release the outputs start 0.29 V low, the error halves each reference cycle, and the common-mode control moves by less than 1 mV in a cycle only after about nine cycles (about 300 ring periods in every transient). A refresh cap three times the sense cap (6 pF) only took the ratio per cycle from 0.50 to 0.43 and saved one cycle, so it was not kept. The cure is a precharge that the amplifier does not load (amplifier outputs released from the fold nodes during hold, or a stiffer replica), and it is open.

**Two precharge changes saved too little to keep.** Probe transients of 400 us (schematic, tt, `signoff sim` on 2026-12-24, hold and release, common mode sampled every half reference cycle) compared three changes against today's circuit. Today's outputs sit 0.21 V below the replica at the end of hold, because the bias and vtop are still settling at 19 us (vtop 36 mV above its final value) and the 0.42 uA replica cannot hold 24 pF of output and sense capacitance against the amplifier. The common-mode control then moves by less than 1 mV a cycle about four cycles after the first window could start.

| Change | Output CM error at release | Cycles to 1 mV a cycle | Note |
|---|---|---|---|
| today | -0.25 V | 4 | |
| replica at 4.2 uA (widths times ten) | -0.13 V | 3 | the replica's final value moved by 44 mV (narrow-width effect of the 0.84 um sink), so the ring common mode changes |
| replica at 4.2 uA and hold twice as long (6 pF hold cap) | -0.02 V | 2 | |
| hold twice as long alone | | | the operating point failed with 'timestep too small' |

Two cycles a transient are worth about 1 CPU-minute, so neither change was kept.

**Wire estimate and gain.** Every ring node now carries 20 fF of wire estimate. To keep the sensitivity at least 1.2 kHz/mT with it, the divider's R2 went from 2 to 4 MOhm (r = 3). The convert bench at fast then gave 1.507 kHz/mT and 0.087 %FS of even order (schematic, `signoff sim` run of 2026-12-23 at 12:51), and the noise bench at tt gave 0.647 mV/mT of amplifier output. The noise bench now adds the ring control sources, gate-referred from .noise of one stage's source: 55.1 uT from the amplifier and 19.8 uT from the rings, 58.6 uT in all (estimate, schematic, tt).

### CPU of the sign-off run of 30a92c8

The clean-clone `.ci/run` of 30a92c8 on 2026-12-23 took 7,057 s on 8 cores while other simulations were running, and ended SIGNOFF FAIL for brovik. CPU is ngspice's transient analysis time from each run's `rusage`, in minutes, with the Newton iterations of all its transients (schematic, 20 fF wire estimates, r = 3).

| Bench | tt | slow | fast |
|---|---|---|---|
| convert | 10.8 (437k) | 11.0 (433k) | 11.1 (458k) |
| loop | 4.7 (214k) | 5.0 (214k) | 4.4 (212k) |
| startup | | 10.5 (435k) | |
| sweep | 47.3 (1.51M) | | |
| supply | timed out at 30 minutes | | |
| trim, samples 1 to 5 | 60.8, 36.8 (stopped), 63.3, 64.7, 61.7 | 56.4, 55.6, 49.4, 35.3 (stopped), 42.0 | 44.9, 43.9, three stopped |

The trim total is about 615 CPU-minutes and the whole run about 720, against budgets of 20 a tt sample and 400 in all, so the budget is not met. The supply deck did not define the new window settings and resumed without end. All window settings now come from one include (benches/lib/window.inc). Five trim runs still stopped with 'timestep too small' at ibias with the mirror-free reference, and two scratch transients there passed with a 5 ns cap. The pulling row failed at 0.873 of the sensitivity (limit 0.9 to 1.1) with r = 3 and 20 fF a node, so the pair is pulled more near zero field than in the landing's run.

### Solver or circuit near zero field (L3)

Two uncoupled rings (separate instances, ideal supplies, controls from one replica with 0.2 mV between them, hold released together) ran for 700 us at tt on the schematic, with the control at the replica's common mode (about 784 kHz), in five windows of 100 periods (`signoff sim` runs of 2026-12-23 evening, scratch deck not committed):

| Run | f_a - f_b in the five windows (Hz) | Iterations | CPU (s) |
|---|---|---|---|
| each ring alone, gear, reltol 1e-4, `tran 10n` | 491 in every window (each ring steady within 1 Hz) | 265k each | 38 each |
| both rings in one transient, same settings | 528, 510, 461, 488, 462 | 314k | 84 |
| each ring alone, reltol 1e-5, 2.5 ns cap | 498 to 500 | 899k each | 130 each |
| both rings in one transient, reltol 1e-5, 2.5 ns cap | 500, 500, 498, 499, 498 | 958k | 253 |

Sharing one time grid at today's settings scatters the difference by about ±35 Hz (±0.02 mT) from window to window, with no lock, and its mean is within 8 Hz (0.005 mT) of the tight run. The solver does not hold the rings together.

The whole converter (schematic, tt, no mismatch, fields stepped from the enable's settling point, 20 us after each step) read -1,461, -716, +830 and +1,645 Hz at -1, -0.5, +0.5 and +1 mT, a least-squares slope of 1,552 Hz/mT, 1.00 of the sensitivity. So the circuit is not pulled there either. A variant with an RC filter (1 MOhm, 2 pF) between each amplifier output and its ring read the same within 30 Hz, so it was not kept.

**The pulling row failed on settling, not on pulling.** The sweep measured its first fine point 20 us after the jump from +120 mT to about -1 mT. The differential control (tt, schematic, 5 us averages) was still 4.5 mT away 20 us after a 121 mT step and needed about 60 us to come within 0.01 mT, with a time constant of 5 to 6 us and a slower tail. The same jump read -1,034 Hz after 20 us and -1,457 Hz after 61 us at -1 mT, so the first fine point was biased by 0.27 mT, which took the fine slope to 0.873 of the sensitivity. The sweep and the harmonic target now wait two reference cycles after a step of 30 mT or more, and 20 us after a 0.5 mT step. The convert bench waits one reference cycle after its 120 mT steps, which leaves about 0.05 mT in a window's mean (0.04% of the sensitivity), and the trim search 20 us after a code step, which leaves about 0.05 mT after its largest (64-code) trial and less than 0.02 mT after the last ones.

### Trim runs that stop at a clock edge

Tt sample 2's search (`signoff sim` of the trim bench, 2026-12-23 evening, 26.5 CPU-minutes, 1.18M iterations) ended at code +27 with -334 and +260 Hz at codes +26 and +27 and followed a 1 mT step by 1,512 Hz. Its -40 C run at that code stopped with 'timestep too small' at 231.165 us, 'trouble with node ibias', exactly as in the sign-off run. The node itself is quiet (ibias 0.9139 V and vbn 0.9130 V, unchanged over the microsecond before), and the stop falls on the falling edge of phi1, 0.28 us after the reference clock's falling edge. The same deck with only its stop time changed from 2 ms to 240 us went through that edge, and so did three more variants of the 240 us deck: without the 2 pF, with 20 pF on ibias, and with a 5 ns cap (26% more CPU than without it). Since a change of stop time alone, which changes only the step history, clears it, the stop depends on the step history; what makes the step fail at that edge is not found. The trim bench therefore runs a transient that stops with 'timestep too small' once more from the start with a 5 ns step cap and records the first stop in the second deck's comment line; a second stop fails the sample. Four stand-in tests cover the second try, a second stop, another error and a deck without one transient. The trim time-out is 240 minutes, since a sample may now run its search twice.

**A pad resistor cleared that stop, not the others.** The same -40 C deck of tt sample 2 (sign-off run of fac9045, 2 ms stop time, ngspice alone on 2026-12-24) stopped again at 231.165 us with the bench reference as it was, and ran past 310 us with the 2 pF pin capacitance placed behind 10 kOhm of pad wiring (`benches/lib/reference.inc`). At reltol 1e-3 the same change let two of three stopping decks through, and the third stopped at the pad node instead. The second try stays in the trim bench. The sign-off run of a224a3c still had five stops, now at ibias_pad (see its wall time below).

### Solver settings against the reference (2026-12-24)

Zero-field f_a - f_b of the nominal converter at tt over two windows of at least 100 periods after the common mode settled (`signoff sim`, one deck, different options). The reference is reltol 1e-5 with a 2.5 ns cap. One milli-tesla is about 1,550 Hz.

| View | Settings | Window 1 (Hz) | Window 2 (Hz) | Iterations | CPU (s) |
|---|---|---|---|---|---|
| schematic | reltol 1e-5, 2.5 ns cap (reference) | -2.7 | -2.7 | 807k | 1,136 |
| schematic | reltol 1e-4, `tran 10n` (sign-off) | +121.9 | +82.7 | 323k | 472 |
| schematic | reltol 1e-3 | +104.6 | +67.4 | 193k | 266 |
| schematic | reltol 1e-4, abstol 1e-10, vntol 1e-5 | +139.6 | +65.9 | 304k | 476 |
| schematic | trapezoidal, reltol 1e-4 | +100.2 | | | stopped at ibias |
| extracted pair | reltol 1e-5, 2.5 ns cap (reference) | -2.0 | -2.7 | 766k | 1,025 |
| extracted pair | reltol 1e-4, `tran 10n` (sign-off) | -2.7 | -1.6 | 270k | 385 |

On the schematic the sign-off settings read 0.08 and 0.05 mT above the reference, at the edge of the 0.05 mT that a looser setting may move. Reltol 1e-3 took 40% fewer iterations and read no further from the reference, but it stopped with 'timestep too small' at ibias in every trim deck tried (tt and fast samples, within 50 to 400 us), and a 5 ns cap did not clear it, so it was not taken. Looser abstol and vntol saved nothing. `bypass=1` gave the same iterations and CPU on a 120 us deck, so ngspice does not bypass the OSDI devices. With the extracted pair the sign-off settings read within 1.1 Hz (0.001 mT) of the reference and cost 16% fewer iterations than the schematic with its wire estimates. Why the schematic reads further from its reference was not found.

The clean-clone `.ci/run` of 0fcd453 took 5,641 s and ended SIGNOFF FAIL for brovik with 10 of 22 rows: pulling at 0.8725 of the sensitivity, and five trim runs stopped with 'timestep too small' at ibias (tt sample 2 at -40 C among them). The rail current passed. Its CPU by bench was not kept.

### CPU of the sign-off run of fac9045

The clean-clone `.ci/run` of fac9045 on 2026-12-23 took 8,247 s on 8 cores and ended SIGNOFF FAIL for brovik (11 of 22 rows, the seven model, counter and flow rows pending) and SIGNOFF PASS for ring_pair. CPU is ngspice's transient analysis time from each run's `rusage`, in minutes, with the Newton iterations (schematic, 20 fF wire estimates, r = 3). A trim figure is the sum of the search and the -40 C and 85 C runs, and * marks a sample with a second try at a 5 ns cap. A run that stopped prints no `rusage`, so the first try's CPU is missing there. The noise and dac benches run no transient.

| Bench | tt | slow | fast |
|---|---|---|---|
| convert | 10.6 (437k) | 9.9 (433k) | 10.8 (458k) |
| loop | 3.9 (214k) | 3.8 (214k) | 3.9 (212k) |
| startup | | 10.9 (435k) | |
| supply | 4.8 (207k) | | |
| sweep | 44.5 (1.74M) | | |
| trim, samples 1 to 5 | 46.8, 49.5*, 48.8, 49.6, 46.7 | 43.5, 43.6, 42.1, 26.4 (stopped), 38.7 | 44.2, 43.3, 50.0*, 50.0*, 52.3* |

That is 778 CPU-minutes counted, against budgets of 20 a tt sample and 400 in all, so the budget is not met. A trim search costs about 30 CPU-minutes at tt (1.15M to 1.22M iterations); an earlier measurement gave about 0.8 s and 670 iterations a ring period.

Figures of that run (schematic): sensitivity at least 1.507 kHz/mT (fast), even order at most 0.087 %FS, sweep nonlinearity 0.153 %FS and pulling 0.995 at tt, rail current 18.04 uA, phase margin at least 84.1 degrees, start-up 335.7 us at slow, resolution 59.5 uT (estimate), trim ladder steps 0.25 to 1.30 LSB. ring_pair (extracted): pair even order at most 0.094 %FS, coupling 0 fF, area 4,528.5 um2.

**The trim rows failed on a printed note and on a window edge.** Fourteen of 15 trim samples finished, four of them on the second try. The sign-off reads anything a command prints on stderr as a failed run, and the second try was announced there, so those four counted as giving no value. The second try is now recorded as a comment line in its deck, and a stand-in test checks that nothing reaches stderr. Over the 14 samples, the offset after trim was -0.20 to +0.19 mT, the trim LSB 0.41 to 0.44 mT, the untrimmed offset -11.4 to +3.4 mT (-0.22 to +0.06 of the range) and the drift at most 1.85 mT.

Slow sample 4 stopped in its search, because the window counted 111 edges of ring B and `meas` found only 110. One edge of ring B fell between win_start and the sample before it. The counting took in every pair of samples whose later sample was in the window, so it counted that edge, while `meas` with td = win_start placed it before the window. Now a pair of samples counts only if both samples lie in the window, so the count can be one short but never one over. This changes every deck that sizes a window. Slow sample 4's search, rerun with the new count on the same header (`ngspice` alone, 2026-12-23 evening), finished clean at code +1 (-249 and +181 Hz at codes 0 and +1, 1 mT followed by 1,577 Hz).

### Wall time of the sign-off run of a224a3c

The clean-clone `.ci/run` of a224a3c (2026-12-24, 8 cores, converter with the extracted ring pair) took 8,057 s, over the CI limit of 7,200 s, and ended SIGNOFF OPEN for brovik (the seven open rows pending) and SIGNOFF PASS for ring_pair. signoff starts the benches in the order of their names (convert, loop, startup, supply, sweep, trim), not in the order of the configuration, so the fifteen trim samples start only as earlier runs finish and the fast samples start last, about 50 minutes in. Five fast-corner transients stopped with 'timestep too small' at ibias_pad and were run again from the start with a 5 ns cap:

| Sample | Transient | Stop |
|---|---|---|
| fast 1 | search at 27 C | 932.954 us |
| fast 1 | -40 C | 63.3 us |
| fast 1 | 85 C | 32.8 us |
| fast 2 | 85 C | 414.2 us |
| fast 3 | -40 C | 170.0 us |

CPU is ngspice's transient analysis time from each run's `rusage`, in minutes, with the Newton iterations (extracted ring pair, every other block on its schematic). A trim figure is the sum of its search and its -40 C and 85 C runs, and * marks a sample with a second try, whose stopped first try printed no `rusage` and is missing.

| Bench | tt | slow | fast |
|---|---|---|---|
| convert | 10.0 (410k) | 10.7 (437k) | 11.5 (477k) |
| loop | 4.4 (214k) | 4.2 (215k) | 4.0 (212k) |
| startup | | 10.4 (441k) | |
| supply | 4.2 (173k) | | |
| sweep | 44.2 (1.80M) | | |
| trim, samples 1 to 5 | 45.4, 45.9, 42.9, 49.3, 47.1 | 40.7, 42.1, 40.6, 41.4, 39.6 | 58.0*, 49.2*, 50.6*, 48.4, 46.4 |

That is 791 CPU-minutes counted, against budgets of 20 a tt trim sample and 400 in all. A tt trim search took 1.1M to 1.25M iterations, about as many as on the schematic, although the extracted pair alone costs 16% fewer iterations a period in the tolerance study above.

Fast sample 1 started at about 04:00 and, with three second tries, set the end of the run. The pad resistor of `benches/lib/reference.inc` moved the stops from ibias to ibias_pad and did not remove them. Fast sample 1's search with no pin capacitance at all (ngspice alone on the same header) stopped earlier, at 139.5 us, at ibias_pad. The stops follow the node that the 1 uA source drives, whatever capacitance sits on it, and their cause is open. Until the stops are gone or a second try resumes where the first one stopped, a late sample with stops can push the sign-off past its limit.

**Any small change clears a given stop.** Fast sample 1's 85 C deck of that run, which stops at 32.75 us, ran through to 66 us with each of these changes alone (ngspice alone on 2026-12-24): no 1 GOhm on the reference, no `rshunt`, gmin 1e-12 in place of 1e-11, the pin capacitance to avdd in place of vss, the 1 uA ramped in over 1 us, or 100 kOhm of pad resistance. The same deck, its -40 C companion and the sample's search, with only the stop time changed (2 ms to 1.99 ms, 4 ms to 3.99 ms), stopped again at the same times (32.75, 63.3 and 932.954 us), so a changed stop time is no cure. A stop therefore marks one step history, not one setting, and a cure needs a test over many decks. The 5 ns cap of the second try cleared all five stops of the run.

### Fewer devices where nothing switches, and a precharge that lands

The bias, clock generator and CMFB went from 96 MOS to 63. Each CMFB transmission gate is a single PMOS, since every switched node sits at 1.6 V or more at every corner, and the three hold switches are gone: during hold the clock generator turns both phases on, so the outputs reach vrep and cmc reaches vtop through the normal switches. The clock generator makes active-low phases from one RC-delayed copy of the clock and two AOI21 gates that hold forces on. The top-source diode in bias is one 10 um segment and the MAGFET gate diode three segments of 1.3/10 um, sized so that vtop and vg keep their values at tt; neither sets an offset, and the MAGFET current moves by +0.16% at tt, +1.3% at slow and -0.6% at fast (DC check, schematic).

The precharge did not land because vtop was still slewing from avdd on 1 uA into about 3600 um2 of gate when hold fell, while the MAGFET sinks were already on, so the amplifier dragged the outputs and the weak 0.42 uA replica below vrep. The vtop diode now runs at 2 uA and the replica at 4.2 uA (ten fingers of the same 0.84 um and 2 um units, so the narrow-width shift of the earlier trial does not return: vrep moved by +0.5 mV at tt). The common-mode error at release went from -230 mV to +4 mV at tt, and cmfb_ctl moves less than 0.5 mV over the second reference cycle after release there (settling deck, schematic, tt). At slow the error at release is -0.7 mV, but the settled cmfb_ctl sits 18 mV below vtop, the value that the precharge gives cmc, and it takes four to five cycles from release to 0.5 mV. Precharging cmc to its settled value would cure it and is open. The rail current rose by about 4.5 uA (22.5 uA at tt in the settling deck, against 18.06 uA in the supply bench before). The cost of the settling deck went from 562 to 475 Newton iterations a simulated microsecond at tt.

A 0.5 um AOI gate stopped one tt run with 'timestep too small' at a phase-1 edge, at reltol 1e-4, so the AOI gates are 1 um long.

### Solver stops at the clock edges: floating nodes

Every 'timestep too small' of the trim runs fell 0.2 to 0.3 us after a falling edge of the reference clock, which is where phi1 falls after the clock generator's RC delay (for example 78.54 us, 139.58 us and 322.68 us, against falling edges at 78.30, 139.34 and 322.46 us). With the RC delay shorted the stop moved onto the clock edge itself. The node that ngspice names is only the first unconverged node in its list. With 1e15 Ohm probes that put the CMFB refresh nodes first the message named xdut.xcmfb.rtp, and with the clock generator's stack nodes first it named xdut.xclk.g2_1, so the whole solution failed to converge there. Removing the bias block's series switch on ibias, taking the series resistance out of every MIM model, and raising itl4 to 40 each left the stop at the same time. At reltol 1e-3 (trim search deck of tt sample 1, run to 700 us by hand, 2026-12-24) all eleven baseline runs at tt and fast stopped between 48 and 353 us.

The cause is the nodes that float while their switches are off: the series nodes of the clock generator's gates and the four refresh-cap nodes of the CMFB during the non-overlap gap. Each carries only the junction capacitance of 0.5 um devices, a few femtofarads at most, and the gate overlap of a switching neighbour kicks it at every phase edge. A 5 fF wire estimate on each of them (which routing gives any node of these cells) took the stops away: the same decks at reltol 1e-3 ran 700 us clean at tt (two decks), at fast and at slow. Caps on the clock generator's nodes alone cleared three of four decks. The clock generator and the CMFB now carry these estimates in their schematics.

### The CMFB kicks the differential output once a cycle

At full field the refresh caps leave each phase 2 charged to vrep while the output sits half the differential signal away from it, so each refresh pulls both outputs toward the common mode. At the slow corner after a +120 mT step (convert deck, reltol 1e-3, 2026-12-24) the differential output of about -74 mV jumped by +6.8 mV once a reference cycle and recovered over about 5 us. Two consequences were found in that run:

- A settling rule that waits until the mean of the differential output over 4 us moves by less than 5 uV (about 0.01 mT) never ends at full field, so it was dropped. Settling after a step stays a fixed time: 20 us after a code step or a 0.5 mT step, one reference cycle after a 120 mT step in the convert bench and the trim bench, and two after the 30 mT steps of the sweep and the jump to the fine points.
- A window of any length catches one kick more or less. At 7 mV for about 5 us in a window of about 130 us that is about 0.3 mV, or 0.5 mT, against the 0.05 mT that a window of any length may move. Windows therefore stay whole reference cycles. The ripple bench (`make ripple`, slow corner) measures this directly; it has not been run yet.

### Solver settings on the final design (C2, C4)

The convert bench at slow (ss, 3.0 V, -40 C, no mismatch, extracted ring pair, the blocks with their wire estimates) at the sign-off settings and at the reference, reltol 1e-5 with a 2.5 ns cap (`signoff sim` of the convert bench, 2026-12-24; the reference ran on a copy of the project with only the options and the `tran` line changed). One millitesla is about 1,646 Hz there.

| Settings | f_a - f_b at 0 mT (Hz) | at +120 mT (Hz) | at -120 mT (Hz) | Ring A at 0 mT (Hz) | Sensitivity (kHz/mT) | Iterations | CPU (s) |
|---|---|---|---|---|---|---|---|
| reltol 1e-5, 2.5 ns cap (reference) | -2.0 | 197,504.6 | -197,479.0 | 771,496.6 | 1.6458 | 1,018k | 1,095, run beside one other |
| reltol 1e-3, `tran 10n` (sign-off) | -4.6 | 196,817.2 | -196,786.4 | 770,567.7 | 1.6400 | 226k | 637, on a loaded machine |

The sign-off settings read the zero-field difference 2.6 Hz (0.0016 mT) from the reference, against the 0.05 mT that a setting may move, and the +120 mT difference 0.35% low, against 0.5%. Ring A reads 0.12% low. So reltol 1e-3 with gear and a 10 ns step is kept for the converter configuration, with 4.5 times fewer iterations than the reference. The ring-pair configuration stays at reltol 1e-4. This comparison is on the landed current-steered stage, since no C2MOS stage was taken (section Rings).

### Pulling of two uncoupled rings at the chosen settings (C5)

The extracted ring pair alone at tt, its two controls 0.2 mV apart from bench sources through the amplifier's output impedance, five windows of 100 periods each (`signoff sim` of the ring-pair bench pull, 2026-12-24; the bench is outside the sign-off):

| Settings | Mean f_a - f_b (Hz) | Spread over the five windows (Hz) | Iterations | CPU (s) |
|---|---|---|---|---|
| reltol 1e-5, 2.5 ns cap (reference) | 509.45 | 2.4 | 1,107k | 728 |
| reltol 1e-3, `tran 10n` | 509.73 | 17.5 | 238k | 189 |
| reltol 1e-4, `tran 10n` | 481.4 | 78 | 377k | 280 |

At reltol 1e-3 the mean is within 0.3 Hz of the reference and no window is pulled toward zero, so the solver does not hold the rings together at the chosen settings; the window-to-window spread of 17.5 Hz is about 0.01 mT. Reltol 1e-4 read further from the reference than 1e-3 did. The circuit's own pulling is judged by the fine bench (the pulling row) and the trim bench's lock test, which now asks a 1 mT step at the final code to move f_a - f_b by at least 0.8 of the sensitivity and fails a trial that reads within 1 Hz of zero.

### CPU of a trim sample at tt (C3)

`signoff sim` of the trim bench at tt, five mismatch samples, 2026-12-24, with the other runs of the same command beside it (up to ten ngspice runs on 8 cores). User CPU from `rusage`; a microsecond is simulated time.

| Sample | Search CPU (s) | -40 C run (s) | 85 C run (s) | Sample (CPU-minutes) | Iterations a us (search) | Time points a us | CPU a us (search) |
|---|---|---|---|---|---|---|---|
| 1 | 634 | 230 | 193 | 17.6 | 384 | 106 | 0.407 |
| 2 | 712 | 218 | 205 | 18.9 | 373 | 105 | 0.402 |
| 3 | 624 | 233 | 196 | 17.6 | 382 | 106 | 0.409 |
| 4 | 640 | 241 | 190 | 17.9 | 383 | 106 | 0.411 |
| 5 | 721 | 211 | 217 | 19.2 | 370 | 105 | 0.400 |

The whole converter now costs 0.40 CPU-seconds and about 380 Newton iterations a simulated microsecond at tt, against 0.84 s and 680 iterations before the device cut and the change to reltol 1e-3 (C1). A sample counts 17.6 to 19.2 CPU-minutes, within the 20 of a single run and above the 15 of a tt sample. Its searches simulate 1.53 to 1.80 ms (eight or nine trials, the 1 mT step and +120 mT, each a settling time and five reference cycles) and its drift runs 0.39 to 0.45 ms each. Measuring the drift runs at zero field only, with the 27 C sensitivity, would save about three CPU-minutes a sample and is not done; it stays open with the CPU budget in the pending list.

### CPU of the sign-off run of 487b496 (2026-12-24)

The clean-clone `.ci/run` of 487b496 on 8 cores took 3,544 s (59.1 minutes) of wall time, of which the converter's spec checks took 3,245 s and its planted fault 144 s, and ended SIGNOFF OPEN for brovik (every failure on the pending list) and SIGNOFF PASS for ring_pair. User CPU is ngspice's `rusage` of each deck, with up to eight runs at once and the two drift transients of a trim sample beside each other; a microsecond is simulated time up to the last window. The dac and noise decks print no transient `rusage` (their analyses are DC and .noise) and took 17 to 36 s of wall time a run; the coupling bench runs no simulation.

| Configuration | Bench | Corner or sample | CPU-minutes | Parts (user CPU, simulated time, iterations and time points a us) |
|---|---|---|---|---|
| brovik | convert | fast | 5.3 | deck: 321 s, 584 us, 362 it/us, 105 tp/us |
| brovik | convert | slow | 6.0 | deck: 359 s, 646 us, 350 it/us, 103 tp/us |
| brovik | convert | tt | 5.4 | deck: 321 s, 585 us, 362 it/us, 105 tp/us |
| brovik | dac | fast | 0.0 | deck: 0 s |
| brovik | dac | fast_sample_1 | 0.0 | deck: 0 s |
| brovik | dac | fast_sample_2 | 0.0 | deck: 0 s |
| brovik | dac | fast_sample_3 | 0.0 | deck: 0 s |
| brovik | dac | fast_sample_4 | 0.0 | deck: 0 s |
| brovik | dac | fast_sample_5 | 0.0 | deck: 0 s |
| brovik | dac | slow | 0.0 | deck: 0 s |
| brovik | dac | slow_sample_1 | 0.0 | deck: 0 s |
| brovik | dac | slow_sample_2 | 0.0 | deck: 0 s |
| brovik | dac | slow_sample_3 | 0.0 | deck: 0 s |
| brovik | dac | slow_sample_4 | 0.0 | deck: 0 s |
| brovik | dac | slow_sample_5 | 0.0 | deck: 0 s |
| brovik | dac | tt | 0.0 | deck: 0 s |
| brovik | dac | tt_sample_1 | 0.0 | deck: 0 s |
| brovik | dac | tt_sample_2 | 0.0 | deck: 0 s |
| brovik | dac | tt_sample_3 | 0.0 | deck: 0 s |
| brovik | dac | tt_sample_4 | 0.0 | deck: 0 s |
| brovik | dac | tt_sample_5 | 0.0 | deck: 0 s |
| brovik | fine | tt | 11.2 | deck: 671 s, 1132 us, 369 it/us, 105 tp/us |
| brovik | loop | fast | 3.3 | deck: 197 s |
| brovik | loop | slow | 3.2 | deck: 194 s |
| brovik | loop | tt | 3.1 | deck: 183 s |
| brovik | noise | fast | 0.0 | deck: 0 s |
| brovik | noise | slow | 0.0 | deck: 0 s |
| brovik | noise | tt | 0.0 | deck: 0 s |
| brovik | startup | slow | 6.5 | deck: 389 s, 737 us, 361 it/us, 104 tp/us |
| brovik | supply | tt | 2.1 | deck: 125 s, 219 us, 338 it/us, 104 tp/us |
| brovik | sweep | tt | 18.0 | deck: 1080 s, 1927 us, 371 it/us, 105 tp/us |
| brovik | trim | fast_temp_27_sample_1 | 26.7 | cold: 368 s, 391 us, 408 it/us, 109 tp/us; hot: 332 s, 360 us, 373 it/us, 105 tp/us; search: 899 s, 1497 us, 394 it/us, 106 tp/us |
| brovik | trim | fast_temp_27_sample_2 | 26.8 | cold: 336 s, 391 us, 400 it/us, 108 tp/us; hot: 333 s, 390 us, 364 it/us, 105 tp/us; search: 941 s, 1527 us, 385 it/us, 106 tp/us |
| brovik | trim | fast_temp_27_sample_3 | 25.7 | cold: 318 s, 391 us, 409 it/us, 109 tp/us; hot: 265 s, 360 us, 370 it/us, 105 tp/us; search: 961 s, 1497 us, 391 it/us, 106 tp/us |
| brovik | trim | fast_temp_27_sample_4 | 25.5 | cold: 249 s, 391 us, 409 it/us, 108 tp/us; hot: 216 s, 360 us, 373 it/us, 105 tp/us; search: 1063 s, 1528 us, 394 it/us, 106 tp/us |
| brovik | trim | fast_temp_27_sample_5 | 22.9 | cold: 188 s, 391 us, 398 it/us, 108 tp/us; hot: 175 s, 391 us, 367 it/us, 105 tp/us; search: 1008 s, 1527 us, 380 it/us, 105 tp/us |
| brovik | trim | slow_temp_27_sample_1 | 27.3 | cold: 280 s, 451 us, 363 it/us, 104 tp/us; hot: 269 s, 421 us, 352 it/us, 103 tp/us; search: 1092 s, 1833 us, 365 it/us, 103 tp/us |
| brovik | trim | slow_temp_27_sample_2 | 27.8 | cold: 261 s, 452 us, 354 it/us, 103 tp/us; hot: 254 s, 452 us, 350 it/us, 103 tp/us; search: 1149 s, 1802 us, 361 it/us, 103 tp/us |
| brovik | trim | slow_temp_27_sample_3 | 27.5 | cold: 280 s, 483 us, 364 it/us, 104 tp/us; hot: 225 s, 422 us, 350 it/us, 103 tp/us; search: 1143 s, 1802 us, 366 it/us, 103 tp/us |
| brovik | trim | slow_temp_27_sample_4 | 30.3 | cold: 433 s, 513 us, 364 it/us, 104 tp/us; hot: 335 s, 422 us, 354 it/us, 103 tp/us; search: 1047 s, 1832 us, 364 it/us, 103 tp/us |
| brovik | trim | slow_temp_27_sample_5 | 29.7 | cold: 347 s, 452 us, 353 it/us, 103 tp/us; hot: 362 s, 482 us, 352 it/us, 103 tp/us; search: 1074 s, 1832 us, 359 it/us, 103 tp/us |
| brovik | trim | tt_temp_27_sample_1 | 25.2 | cold: 342 s, 452 us, 384 it/us, 106 tp/us; hot: 268 s, 391 us, 369 it/us, 105 tp/us; search: 902 s, 1558 us, 384 it/us, 106 tp/us |
| brovik | trim | tt_temp_27_sample_2 | 26.7 | cold: 327 s, 421 us, 377 it/us, 105 tp/us; hot: 291 s, 422 us, 360 it/us, 105 tp/us; search: 983 s, 1771 us, 373 it/us, 105 tp/us |
| brovik | trim | tt_temp_27_sample_3 | 25.3 | cold: 337 s, 452 us, 386 it/us, 106 tp/us; hot: 307 s, 391 us, 362 it/us, 105 tp/us; search: 872 s, 1527 us, 382 it/us, 106 tp/us |
| brovik | trim | tt_temp_27_sample_4 | 26.8 | cold: 356 s, 452 us, 386 it/us, 106 tp/us; hot: 327 s, 391 us, 366 it/us, 105 tp/us; search: 927 s, 1558 us, 383 it/us, 106 tp/us |
| brovik | trim | tt_temp_27_sample_5 | 27.5 | cold: 278 s, 421 us, 375 it/us, 105 tp/us; hot: 305 s, 452 us, 362 it/us, 104 tp/us; search: 1065 s, 1802 us, 370 it/us, 105 tp/us |
| ring_pair | coupling | fast | 0.0 |  |
| ring_pair | coupling | slow | 0.0 |  |
| ring_pair | coupling | tt | 0.0 |  |
| ring_pair | pair | fast | 1.5 | deck: 88 s, 478 us, 556 it/us, 139 tp/us |
| ring_pair | pair | slow | 1.6 | deck: 93 s, 588 us, 495 it/us, 130 tp/us |
| ring_pair | pair | tt | 1.7 | deck: 103 s, 528 us, 552 it/us, 141 tp/us |

In all, the ngspice runs of the two configurations counted 470 CPU-minutes, and the planted divider fault's three loop runs 7 more, about 477 against the 320 of the budget. The trim bench took 401.5 of them: a sample counted 25.2 to 27.5 CPU-minutes at tt, 27.3 to 30.3 at slow and 22.9 to 26.8 at fast, against 15 at tt and 20 for any run. The same decks in the clean-clone run of ba01f2d earlier that day (whose only failure was the loop bench, below) counted about 30% less, for example the sweep 743 s against 1,080 s, convert at tt 216 s against 321 s and the trim bench about 326 CPU-minutes, so the machine ran slower during this run; that earlier run took 3,014 s of wall time. Alone, a tt sample counted 17.6 to 19.2 CPU-minutes (section CPU of a trim sample at tt).

Three recorded attempts brought the cost down without reaching the budget: fewer devices in the blocks that do not switch (96 MOS to 63; section Fewer devices where nothing switches), reltol 1e-3 with wire estimates on the floating switch nodes, which halved the iterations and removed the second tries of stopped trim transients (sections Solver stops at the clock edges and Solver settings on the final design), and the sweep cut to nine coarse points with the fine points in a bench of their own. From 791 CPU-minutes and 8,057 s of wall time (the run of a224a3c) the sign-off went to 477 CPU-minutes and 3,544 s. The figure reached stays in the pending list. What is left is the measurement's length: a trim sample simulates 1.5 to 1.8 ms in its search and 0.36 to 0.51 ms in each drift run, at about 380 Newton iterations a microsecond, set by the rings' edges. Measuring the drift runs at zero field only would save about 40% of their CPU; it changes how the drift is scaled and has not been run through a sign-off.

Time-outs against these runs: a trim sample took at most about 25 minutes of wall time here (240 allowed), the sweep 18 (120), fine 11 (60), start-up 7 (50), convert 6 (40), the pair bench 2 (15), and the other decks less than 4 (30, the default). Each time-out is at least three times the wall time that its bench took with eight runs at once, which is no less than its unloaded wall time.

### CPU of the sign-off run of 679c1f7 (2026-12-24)

The clean-clone `.ci/run` of 679c1f7 on 8 cores took 3,433 s (57.2 minutes), ended SIGNOFF OPEN for brovik (every failure on the pending list, the planted divider fault caught in 167 s) and SIGNOFF PASS for ring_pair, and printed the same figures as the run of 487b496, since no circuit or sign-off bench changed. Its ngspice runs counted 457.7 CPU-minutes by `rusage` and the fault's three loop runs 7.8 more, about 466 against the 320 of the budget:

| Bench | CPU-minutes | Runs |
|---|---|---|
| trim | 395.6 | 15 samples, 23.4 to 28.6 at tt, 27.0 to 30.2 at slow, 23.1 to 26.0 at fast |
| sweep | 15.5 | tt |
| convert | 14.5 | tt, slow, fast, 4.7 to 4.9 each |
| fine | 11.4 | tt |
| loop | 8.2 | tt, slow, fast |
| startup | 5.8 | slow |
| pair (ring_pair) | 5.2 | tt, slow, fast |
| supply | 1.6 | tt |
| dac, noise, coupling | under 0.1 | DC, .noise and no simulation |

Iterations and time points a simulated microsecond were those of the run of 487b496 within 1%. The bench time-outs stay as set against that run.

### The loop bench lost its common-mode tolerance

The settling include now reads its common-mode tolerance (1 mV, 0.5 mV for the harmonic and ripple benches) from the window settings, and the loop bench includes the settling rule without them. In the clean-clone `.ci/run` of ba01f2d (2026-12-24) the loop bench gave no value at any corner ('the common mode had not settled after 40 reference cycles', each check warning that cm_tol did not exist), so the phase-margin row and the planted divider fault, which is caught on that row, failed. The loop bench now sets the tolerance itself (1 mV); at tt it gave a phase margin of 90.0 deg (`signoff sim`, 2026-12-24, schematic).

## Corners closed

These runs were made outside CI on 2026-12-24 on the circuits of 6d1e4fd, with the harmonic and ripple decks as committed beside these notes, with the ring pair extracted (capacitance only) and every other block on its schematic, through `signoff sim` with the sign-off's solver settings.

### Crossings (`make crossings`)

Each block's shortest bench ran once where the specification's ranges cross, with the corners of `benches/crossings/brovik.toml` and `benches/crossings/ring_pair.toml`. Slow and cold with typical passives is ss_cold; with wcs passives it is the slow corner, which the sign-off runs. The pair bench takes the control swing of the corner with the same devices.

| Crossing | Devices, avdd, temperature | Passives | dvdd |
|---|---|---|---|
| ss_cold | ss, 3.0 V, -40 C | typical | 1.08 V |
| ff_hot_low | ff, 3.0 V, 85 C | bcs | 1.08 V |
| tt_wcs | tt, 3.3 V, 27 C | wcs | 1.2 V |
| tt_bcs | tt, 3.3 V, 27 C | bcs | 1.2 V |
| ss_bcs | ss, 3.0 V, -40 C | bcs | 1.08 V |
| ff_wcs | ff, 3.6 V, 85 C | wcs | 1.32 V |

| Bench (row) | ss_cold | ff_hot_low | tt_wcs | tt_bcs | ss_bcs | ff_wcs | Limit |
|---|---|---|---|---|---|---|---|
| convert, sensitivity (kHz/mT) | 1.669 | 1.511 | 1.567 | 1.590 | 1.683 | 1.519 | at least 1 |
| convert, square-law residue (%FS) | 0.017 | 0.012 | 0.040 | 0.010 | 0.013 | 0.056 | at most 1 |
| convert, zero-field offset of the nominal converter (mT) | -0.007 | +0.043 | -0.001 | -0.001 | -0.005 | +0.000 | |
| convert, en_n polarity (flag) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| loop, phase margin (deg) | 85.9 | 96.7 | 88.6 | 92.8 | 88.8 | 92.2 | at least 55 |
| loop, crossover and divider pole (kHz) | 17.4, 91.6 | 16.2, 156.2 | 14.5, 85.7 | 17.7, 140.2 | 19.4, 123.1 | 13.4, 95.4 | pole at least 3 times the crossover |
| startup, settle time at +120 mT (us) | 213.6 | 183.1 | 213.6 | 183.1 | 183.1 | 213.6 | at most 500 |
| supply, avdd current (uA) | | | 22.52 | 22.49 | | | at most 35 |
| dac, largest and smallest step over 5 samples (LSB) | 1.29, 0.34 | 1.25, 0.25 | 1.30, 0.35 | 1.27, 0.29 | 1.28, 0.32 | 1.29, 0.33 | at most 2, at least 0 |
| dac, sign (flag) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| noise, resolution estimate (uT) | 56.3 | 59.6 | 58.5 | 58.8 | 56.5 | 59.1 | stretch, at most 20 |
| pair, square-law residue (%FS) | 0.034 | 0.044 | 0.011 | 0.028 | 0.077 | 0.030 | at most 1 |

No block stopped working and no row was missed at a crossing, so no crossing was added to the sign-off. The ladder's LSB in millivolts follows rhigh (2.43 mV at ff_hot_low to 4.62 mV at tt_wcs), and the null pair's degeneration, also rhigh, takes that out of the correction; the trim LSB in millitesla was not run at the crossings, since the trim bench runs only at the three sign-off corners. The trim, sweep and fine benches were not run at the crossings. The first crossing runs, on the schematic of 30a92c8 with the earlier bias and CMFB, gave figures in the same ranges.

### Reference harmonics with ideal supplies

Each ring's frequency at zero, -120 and +120 mT gives a quadratic from which the deck places every field within ±60 mT where a ring meets a multiple of 32.768 kHz, and it then measures f_a - f_b at 0.5 mT steps over ±2 mT around each, one run a crossing (tt, six runs of 2.24 ms of simulated time, each about 1,100 s of CPU and 830k iterations). At tt the rings run at 821.35 kHz at zero field and move 794 Hz/mT each, so ring A meets the 24th, 25th and 26th harmonics and ring B the same ones at mirrored fields:

| Ring, harmonic | Predicted (mT) | Found (mT) | Local slope over the sensitivity | Largest residual from the local line (mT) | Nearest point to the crossing, its ring off the harmonic |
|---|---|---|---|---|---|
| A, 24 (786.432 kHz) | -44.04 | -42.47 | 0.9999 | 0.026 | 0.07 mT away, -55 Hz |
| B, 24 | +44.00 | +42.49 | 0.9979 | 0.024 | 0.01 mT away, -8 Hz |
| A, 25 (819.200 kHz) | -2.71 | -0.99 | 0.9998 | 0.005 | 0.22 mT away, -205 Hz |
| B, 25 | +2.71 | +1.02 | 1.0011 | 0.011 | 0.19 mT away, -167 Hz |
| A, 26 (851.968 kHz) | +38.53 | +40.07 | 0.9991 | 0.015 | 0.04 mT away, -33 Hz |
| B, 26 | -38.49 | -40.00 | 0.9978 | 0.018 | 0.01 mT away, -5 Hz |

No flat step was found. Every crossing's nine points lie within 0.026 mT of their own straight line, with a slope within 0.3% of the sensitivity (1.588 kHz/mT). A ring held at a harmonic reads exactly that harmonic, and the point nearest each crossing read its ring's own slope times its distance from the crossing, so no lock is wider than about ±0.07 mT at four of the crossings and ±0.2 mT at the other two; a narrower lock would not show at 0.5 mT steps. The found crossings lie about 1.5 mT nearer zero than predicted, because both rings ran about 1.3 kHz (0.16%) slower in the stepped points than in the three windows at the start of the run. That shift is common to both rings and cancels in f_a - f_b. Note that the 25th harmonic lies within about 1 mT of zero field at tt, inside the trim range, where no lock was seen. This study, with ideal supplies, within ±60 mT and at tt alone, was followed by the one with the package network over the whole range at three corners (section Reference harmonics through the package).

### Untrimmed offset by source (`make offset-split`)

The split runs the amplifier with the rings unpowered, once with every device at its sample's draw, once with none, and once with each group of sources alone drawn and every other device put back to its nominal values with `alter`, and reads the zero-field output over a reference cycle against a 20 mT step. The rings run alone on ideal controls at the sample's output common mode, with the same groups by device kind. Each share is in millitesla at the sensitivity of that run (tt, sample numbers as the sign-off draws them).

| Source | Sample 1, 27 C | Sample 2, -40 C | Sample 2, 27 C | Sample 2, 85 C |
|---|---|---|---|---|
| MAGFET | -3.107 | -1.958 | -1.598 | -1.297 |
| input pair | +3.910 | +2.366 | +2.107 | +1.929 |
| top sources, fixed part | +0.811 | +4.858 | +4.362 | +4.049 |
| top sources, CMFB part | +1.761 | +1.790 | +1.554 | +1.440 |
| null pair and ladder midscale | +0.161 | -0.333 | -0.359 | -0.336 |
| other amplifier devices | -0.012 | -0.004 | -0.007 | +0.039 |
| rings | -4.795 | +5.078 | +5.323 | +5.413 |
| of which the NMOS diode and latch loads | -4.819 | +5.755 | +5.938 | +5.993 |
| of which the controlled sources | -0.113 | -0.510 | -0.422 | -0.368 |
| sum of the shares | -1.274 | +11.798 | +11.382 | +11.237 |
| trim bench, untrimmed offset at tt (sign-off run of 487b496) | -1.277 | | +11.421 | |
| nominal: amplifier, rings | -0.001, 0.000 | +0.001, 0.000 | -0.001, 0.000 | +0.045, 0.000 |

The sums agree with the trim bench's untrimmed offsets of the same samples within 0.04 mT, so the shares add up. There is no systematic part: with no mismatch anywhere the amplifier reads -0.001 to +0.045 mT and the drawn pair 0.000 mT, and the nominal converter read -0.003 to +0.005 mT at tt, slow and fast in the sign-off run of 487b496 and at most 0.043 mT at the crossings. The five tt samples of that run (-1.3, +11.4, +7.0, +1.8 and -8.6 mT) have a mean of +2.1 mT with a standard error of 3.4 mT, so their spread is random, not one-sided; the first cut's samples (-15.8 to +2.1 mT) were other draws, since every device added or removed since then changes which draw each device takes. The largest random share is the rings' NMOS loads (1 by 8 um diodes and 1.2 by 8 um latch devices), 4.8 and 5.9 mT in these two samples against 1.6 mT for the whole ring pair in the offset budget. The trim range covers it (the trim cover row, 0.49 of the range at 3 sigma against 0.77), so the loads were not enlarged. From -40 to 85 C sample 2's untrimmed offset moves by 0.56 mT: the shares of the top sources, MAGFET and input pair each move by 0.4 to 0.8 mT and partly cancel.

### Noise with the rings (L6)

The noise bench gives the amplifier's noise from .noise at its operating point (the switched-capacitor CMFB held by a source at its charge-balance value), integrated from 0.1 to 10 Hz and referred to the field through the amplifier's transfer, and adds the rings' control sources: the gate-referred noise of one stage's controlled source from .noise, times sqrt(2/3) for three independent stages in each of two rings, over the same transfer. Both are estimates from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient. The rings' NMOS diode and latch loads, which give the largest share of the ring mismatch, and the CMFB's sampled noise are not in the estimate.

| Corner (run) | Amplifier (uT) | Ring control sources (uT) | Resolution in 10 Hz (uT) |
|---|---|---|---|
| tt (sign-off run of 487b496) | 55.1 | 19.9 | 58.6 |
| slow (sign-off run of 487b496) | 53.3 | 18.0 | 56.2 |
| fast (sign-off run of 487b496) | 55.5 | 21.7 | 59.5 |
| crossings above | 53.2 to 55.5 | 18.3 to 21.7 | 56.3 to 59.6 |

The divider adds 0.2 to 0.35% of the output power. The stretch row (at most 20 uT) is not met and gates nothing.

### Ripple of windows of any length (`make ripple`, C4)

At the slow corner the deck measures f_a - f_b at +120 and -120 mT over whole reference cycles and over sixteen windows of 101 periods of the slower ring, each starting a sixteenth of a reference cycle later. The sixteen windows read up to 331 Hz from the whole-cycle value, 0.20 mT at 1.641 kHz/mT (412 s of CPU, 298k iterations), against the 0.05 mT that would allow windows of any length, and below the 0.5 mT estimated from the kick (section The CMFB kicks the differential output once a cycle). Windows therefore stay whole reference cycles.

**The ripple deck counted one edge short.** Its first run stopped with 'fewer than 100 ring periods in the window, na = 131 nb = 100'. The deck ended each window at the 101st rising edge that meas finds after its start, but the counting include drops an edge that falls between win_start and the next time point, so the window held only 100 counted edges. The window now ends at the 102nd edge, and a stand-in test runs the deck on steady rings and on rings that move 1% at the reference frequency.

**The harmonic deck read no frequency.** In its first run the crossing search read `f$ring_zero`, which ngspice parses as the variable `ring_zero`, so no crossing was found. The stored frequencies are now named `zero_a`, `zero_b` and so on, and three stand-in tests run the deck on a ring that crosses freely, one held at the harmonic over ±1.5 mT, and a crossing number that does not exist.

## Model

brovik_model (model/brovik_model.sv) is a real-number model of the analog path. It carries real values and times its two ring clocks with delays, so it runs in Icarus and no synthesis tool maps it. Its parameters come from three block runs of the `model` bench at the corner being judged, all on the kit's models with the extracted ring pair:

| Run | What it measures | Parameters |
|---|---|---|
| amplifier (benches/model_mop.sp) | bias, clock generator, magfet, mop, divider, CMFB and trim ladder with the rings held in reset, at 0, ±60 and ±120 mT with code 0 and at codes ±64 with no field; two reference cycles to settle and one whole cycle averaged a point | I_HALF and HALL from the magfet's terminal currents, V_CM, R_DIV as the least-squares ratio of output to input difference, Z1 to Z3 as the cubic of the input difference against the hall current, I_OFFSET, and I_LSB from the two codes through that cubic |
| rings (benches/model_rings.sp) | the pair alone, each control driven through 400 kOhm and 10 pF at five voltages across 1.25 times the widest output swing of the amplifier run, ring A above the centre where ring B is below, at least 100 periods of each ring a point | FA0 to FA3 and FB0 to FB3, each ring's cubic in (v - V_CENTRE)/V_SPAN |
| converter (benches/model_converter.sp) | the whole converter at 0 and +120 mT, whole reference cycles with at least 100 periods of the slower ring, one cycle after the field step | f_a - f_b of the transistors at +120 mT |

The bench then runs the model in Icarus at 49 fields over ±120 mT with 200 periods of each clock and prints nonlinearity_pct_fs (largest deviation from the least-squares line per 120 mT of output on that line) and error_pct (the model's f_a - f_b at +120 mT against the transistors'). Figures named model_ come from the model or its fit, transistor_ from the whole converter.

**The magfet's sense sources read equal currents.** vsense1 and vsense2 sit inside the cell, in series with each half's transistors, and the hall source moves its current between the drain nodes outside them, so the two sense currents were 3.08808 uA at every field (first amplifier run at tt, by hand). The amplifier run measures each drain's terminal current through a 0 V source of its own.

**The magfet moves 2% of each half per 120 mT.** The cell's hall source moves 1% of the pair current, so each half changes by 2% of its own current, and the fit reads HALL = 1.9999% at tt. The signal budget's I_s(1 ± 0.01 B/120) reads as 1% of each half. The model takes the share that the amplifier run measures.

**One cycle of settling bent the amplifier's transfer.** With one reference cycle between a field step and its averaged cycle, the averages kept about 0.2 mT of each step: the input differences at ±60 mT missed the cubic through the five fields by 28 uV, the fit gave a square bend of -0.22% of full scale and an offset of 0.21 nA, and the model read 0.185 %FS of nonlinearity and +319 Hz at zero field against -1 Hz on the transistors (amplifier and ring runs by hand, tt, 2026-12-24). The settling time constant after a 120 mT step is about 6 us (S6), so one cycle leaves 0.8 mT at the window's start. With two cycles the points lie within 1 uV of the cubic and the model reads 0.0011 %FS at that corner.

**echo prints six digits.** The output voltages printed as 2.15848 V lost every microvolt of the differences. The run prints differences in mV, the mean sink in uA and the hall current in nA.

**A 100 ns step cap stopped at the bench reference.** The amplifier run with `tran 10n 2m 0 100n` stopped with 'timestep too small' at ibias_pad 10 us after the start. A 40 ns cap ran and took 48 s of CPU against 142 s with the default 10 ns cap (tt, by hand). A run of the model bench that stops gets the trim bench's second try with a 5 ns cap in place of its own. The planted tail fault's amplifier run stopped so at 47.98 us with the 40 ns cap, and ran with 5 ns.

**The first planted fault stopped the bench.** The input pair's tail drawn 0.3 um wide in place of 3 um took the fold currents out of the CMFB's range, so the output common mode rose from 2.16 to 2.39 V and the amplifier's output at ±60 mT reached only 0.54 of that at ±120 mT (amplifier run by hand, tt, 2026-12-24). Ring B then ran at about 140 kHz at +120 mT, and the converter run failed its 100-period window, which the sign-off counts as no catch. One ring's MIM loads drawn at another size was estimated from the fitted curves at tt: a ring A 1.85 times as fast as ring B leaves about 0.34 %FS of square-law residue, under the row's 1 %FS, because each ring's square term is small (2.6 kHz against a linear term of 119 kHz at the edge of the fitted span) and only the unequal part of it is left in f_a - f_b. The planted fault is therefore the ring pair's controls swapped in the top netlist, which the block runs that fit the model do not use: at tt the transistors read -190.6 kHz at +120 mT against the model's +190.7 kHz, an error of 200% (`signoff sim` of the patched copy, 2026-12-24).

**The model read a negative trim code as positive.** Icarus's `$itor` of the signed trim port gave 192 for code -64, so every negative code raised f_a - f_b in the model. The model bench ran the model only at code 0, and the model's test only at code +20, so nothing showed until the tester trim's first run ended every search with a negative offset at code -128 (Icarus by hand, tt parameters, 2026-12-25). The model now casts with `real'()`, and its test runs code -20 as well, which fails on the old model.

**Tester trim.** The model bench runs the tester trim on the model and the counter at its corner's fitted parameters (benches/tester_tb.sv): 51 searches at once, one model and counter each, with offsets from -125.3 to +125.35 LSB in steps of 5.013 LSB, so that their fractions of an LSB differ. Each search takes the same bits in the same order as the transistor search, sets each trial code just after a valid, skips the window then running, and keeps the trial bit when the next code is zero or negative (bits 7 to 3) or when the sum of the next four codes is (bits 2 to 0). It prints the model's f_a - f_b at the final code with no field, which the bench turns into millitesla with the model's sensitivity. tester_residual_mt is the worst of the 51, with its sign. In the clean-clone `.ci/run` of 7a9f8de it was +0.538 mT at tt, -0.529 at slow and -0.566 at fast (model), against the project's row of ±2 mT, and the run takes about 12 s of Icarus a corner.

### Fitted parameters by corner

The model's parameters as the `model` bench fitted them in the clean-clone `.ci/run` of 5a9c8f6 (2026-12-25), from the amplifier and ring runs at each corner with the extracted ring pair. The bends are Z2 and Z3 as shares of the linear term at the full-scale hall current, and FA0 to FB3 are in kHz over x = (v - V_CENTRE)/V_SPAN.

| Parameter | tt | slow | fast |
|---|---:|---:|---:|
| I_HALF (uA) | 3.0881 | 3.1160 | 3.0733 |
| HALL (%) | 1.9998 | 1.9998 | 1.9998 |
| I_OFFSET (nA) | -0.0020 | -0.0013 | +0.0083 |
| I_LSB (nA) | 0.4386 | 0.4436 | 0.4299 |
| Z1 (kOhm) | 201.47 | 191.79 | 204.25 |
| square bend (%) | 0.0000 | -0.0012 | -0.0023 |
| cubic bend (%) | 0.0670 | 0.0753 | 0.0531 |
| R_DIV | 2.9998 | 2.9999 | 2.9998 |
| V_CM = V_CENTRE (V) | 2.1590 | 1.7816 | 2.5412 |
| V_SPAN (mV) | 46.69 | 44.85 | 47.10 |
| FA0, FA1, FA2, FA3 (kHz) | 820.145, -119.242, 2.574, 0.095 | 766.255, -123.160, 3.174, 0.119 | 888.431, -114.253, 2.023, 0.064 |
| FB0, FB1, FB2, FB3 (kHz) | 820.129, -119.253, 2.592, 0.115 | 766.261, -123.159, 3.184, 0.130 | 888.445, -114.242, 1.994, 0.051 |

| Figure | tt | slow | fast |
|---|---:|---:|---:|
| amplifier fit, largest output error (mV) | 0.065 | 0.070 | 0.052 |
| ring fit, largest error (Hz) | 7.9 | 9.7 | 9.0 |
| model sensitivity (kHz/mT) | 1.589 | 1.641 | 1.523 |
| f_a - f_b at 0 mT, model / transistors (Hz) | 13 / -1 | -8 / -4 | -2 / 8 |
| f_a - f_b at +120 mT, model / transistors (Hz) | 190,685 / 190,557 | 196,909 / 196,817 | 182,743 / 182,635 |
| nonlinearity_pct_fs (model) | 0.0079 | 0.0067 | 0.0129 |
| error_pct | 0.067 | 0.047 | 0.059 |

The planted fault (ring controls swapped) read error_pct 200.06, 200.04 and 200.06 at tt, slow and fast.

## Repairs of the sign-off cost and corners review

### Lock test through the search's own trials (S1)

The lock test now asks the 1 mT step at the final code to move f_a - f_b by 0.8 to 1.2 of the sensitivity (follow_ratio), and the difference at the final code to lie within 0.3 LSB of the least-squares line through the trials at the other codes (line_distance_lsb). The final code's own trial is left out of the line, so that the point under judgement cannot pull it. In the trim bench at tt with two mismatch samples (`signoff sim`, 2026-12-24, schematic with the extracted pair) sample 1 ended at code +3 with a follow ratio of 1.008 and -0.061 LSB from the line, and sample 2 at code -26 with 1.005 and +0.003 LSB.

### Settling after the 120 mT steps (S6)

The search and the drift runs wait one reference cycle after their 120 mT steps, as the convert bench does, in place of the 20 us that every other step of the trim bench keeps. The same two samples gave sensitivities of 1.646 and 1.599 kHz/mT, offsets after trim of -0.044 and +0.152 mT and drifts of 0.54 and 0.48 mT. Their searches took 766 and 846 s of CPU and their -40 C and 85 C runs 214 to 256 s each, 20.6 and 21.6 CPU-minutes a sample with four other ngspice runs on the machine.

### Loop bench with the trim ladder (S5)

The loop bench drives the null pair from the trim ladder at code 0, its pins through 10 kOhm as in the converter's fixture. With the ladder in place and the 10 ns step cap, the run at tt stopped with 'timestep too small' at ibias_pad at 47.98 us, on the reference clock's falling edge (`signoff sim`, 2026-12-24). The same deck ran through with an 8 ns cap (236 s of CPU) and with a 5 ns cap (390 s), both giving a phase margin of 90.0 deg. The 5 ns cap is the one that the trim bench's second try has used without a stop, so the loop bench keeps it. The loop bench as committed gave 90.0 deg, a crossover of 16.0 kHz and a divider pole of 105 kHz at tt in 371 s of CPU, 299,000 iterations and 143,000 time points (`signoff sim`, 2026-12-24), against 90.0 deg with ideal sources on the null pair in the sign-off run of 487b496.

### The sign-off run of 2b2bf8e took 80 minutes

The clean-clone `.ci/run` of 2b2bf8e (2026-12-24, 8 cores) was green, brovik SIGNOFF OPEN with only the pending rows open and both planted faults caught, ring_pair SIGNOFF PASS, but it took 4,795 s, over the 75 minutes that a run may take before it is cut down. Its ngspice runs reported 649 CPU-minutes by `rusage`, of which trim 485.5 (27.5 to 40.1 a sample), model 37.6 (9.6 at tt, 16.2 at slow, 11.8 at fast) and its fault 23.5, against 395.6 for the same trim samples in the run of 679c1f7.

The trim bench ran its -40 C and 85 C transients side by side, and the model bench its converter run beside its block runs, so up to 16 ngspice runs shared the 8 cores while the sign-off ran one job a core. ngspice's `rusage` counts elapsed time: the same ring-pair run took 106.4 s alone on one core and 222.9 and 223.1 s when two copies shared a core (tt, by hand, 2026-12-25). Every run that shared a core therefore reported up to twice its CPU, and the 2-thread jobs held cores that the queued benches waited for, so fine started at 57.5 minutes and ended the spec check at 68.4 minutes, and the faults took 7.8 minutes after it. Both commands now run their transients one after another.

### CPU of the sign-off run of 5a9c8f6 (2026-12-25)

With one ngspice run a job, the clean-clone `.ci/run` of 5a9c8f6 on 8 cores took 3,813 s (63.6 minutes): the spec check 3,260 s, the faults 363 s, ring_pair 110 s and the unit tests about 2 minutes. brovik ended SIGNOFF OPEN (only the pending counter and flow rows open, both planted faults caught) and ring_pair SIGNOFF PASS. Its ngspice runs counted 425 CPU-minutes by `rusage` against the 320 of the budget:

| Bench | CPU-minutes | Runs | Iterations | Time points |
|---|---|---|---:|---:|
| trim | 303.6 | 15 samples, 19.6 to 21.4 at tt, 20.9 to 21.4 at slow, 18.7 to 19.5 at fast | 14.21M | 3.98M |
| loop | 19.4 | tt 6.5, slow 6.6, fast 6.4 (5 ns cap) | 906k | 436k |
| divider fault (loop) | 17.5 | tt, slow, fast | 894k | 430k |
| ring-control fault (model) | 17.0 | tt, slow, fast | 1.53M | 459k |
| sweep | 16.3 | tt | 715k | 202k |
| model | 16.3 | tt 5.7, slow 5.7, fast 4.9 | 1.53M | 459k |
| convert | 14.5 | tt 4.6, slow 5.3, fast 4.7 | 649k | 189k |
| fine | 8.2 | tt | 417k | 119k |
| startup | 5.9 | slow | 266k | 76k |
| pair (ring_pair) | 4.5 | tt 1.6, slow 1.5, fast 1.4 | 848k | 217k |
| supply | 1.7 | tt | 74k | 23k |
| dac, noise, coupling | under 0.1 | DC, .noise and no simulation | | |

The model bench and its fault add 33.3 CPU-minutes. The trim samples cost 20 to 21 CPU-minutes against 23.4 to 30.2 in the run of 679c1f7, whose drift runs shared cores. The bench time-outs hold at least three times these runs: trim 240 minutes, model 40.

### CPU of the sign-off run of 0603999 (2026-12-25)

The clean-clone `.ci/run` of 0603999, with the lock check beside the shared lock, took 3,734 s (62.2 minutes) on 8 cores: the spec check 3,176 s and the faults 381 s. It gave every row figure of the run of 5a9c8f6 unchanged, brovik SIGNOFF OPEN (lock passed, only the pending counter and flow rows open, both faults caught) and ring_pair SIGNOFF PASS. Its ngspice runs counted 412 CPU-minutes by `rusage`: trim 289.5 (19.2 to 20.7 a sample at tt, 19.7 to 20.5 at slow, 17.7 to 18.6 at fast), loop 18.9, divider fault 18.7, ring-control fault 17.4, model 17.3 (tt 5.5, slow 6.0, fast 5.8), sweep 15.9, convert 13.8, fine 8.9, startup 5.6, pair 4.3, supply 1.7. Iterations and time points were those of the run of 5a9c8f6 exactly. The model bench and its fault add 34.7 CPU-minutes.

### CPU of the sign-off run of 7a9f8de (2026-12-25)

The clean-clone `.ci/run` of 7a9f8de, with the lock check beside the shared lock, took 4,173 s (69.6 minutes) on 8 cores: the spec check 3,331 s, the faults 661 s, ring_pair about 100 s and the unit tests 81 s. brovik and ring_pair both ended SIGNOFF PASS, with all three planted faults of brovik caught. Every ngspice run took the iterations and time points of the runs of 5a9c8f6 and 0603999 exactly, and the runs counted about 430 CPU-minutes by `rusage`:

| Bench | CPU-minutes | Runs | Iterations | Time points |
|---|---|---|---:|---:|
| trim | 312.2 | 15 samples, 19.1 to 21.6 at tt, 21.7 to 22.7 at slow, 19.4 to 20.3 at fast | 14.21M | 3.98M |
| loop | 20.5 | tt 6.7, slow 7.2, fast 6.6 | 906k | 436k |
| model | 17.3 | tt 5.9, slow 6.0, fast 5.4 | 1.53M | 459k |
| divider fault (loop) | 16.8 | tt, slow, fast | 894k | 430k |
| ring-control fault (model) | 16.5 | tt, slow, fast | 1.53M | 459k |
| sweep | 15.5 | tt | 715k | 202k |
| convert | 15.3 | tt 4.8, slow 5.5, fast 5.1 | 649k | 189k |
| fine | 8.0 | tt | 417k | 119k |
| startup | 6.2 | slow | 266k | 76k |
| supply | 1.8 | tt | 74k | 23k |

The model bench's tester trim adds about 12 s of Icarus a corner, the counter bench 1 s and its fault 1 s, and the flow 107 s of CPU, none of which `rusage` counts. The faults took 661 s against 381 s in the run of 0603999 with two faults: with three faults the loop and model runs of the two analog faults went two corners at a time, so their fast corners ran after the others. The spec check took 155 s longer than in that run for the same iterations. `rusage` counts elapsed time, and the trim samples counted 312 CPU-minutes against 290, so the same work ran about 8% slower; the cause was not found.

### CPU of the release run of 52bbd31 (2026-12-25)

`signoff run --release` of brovik in a clone of 52bbd31, whose circuits and sign-off benches are those of 7a9f8de, ran every row and fault of the sign-off in 2,826 s for the rows and 612 s for the faults on 8 cores, and ended SIGNOFF PASS. Each ngspice run took exactly the iterations and time points of the same run in the clean-clone `.ci/run` of 7a9f8de, yet `rusage`, which counts elapsed time, gave 16% less:

| Bench | Runs | CPU-minutes, release run of 52bbd31 | CPU-minutes, `.ci/run` of 7a9f8de | Iterations | Time points |
|---|---:|---:|---:|---:|---:|
| trim | 45 | 261.1 | 312.2 | 14,211,362 | 3,977,886 |
| loop | 3 | 16.9 | 20.5 | 906,346 | 435,818 |
| divider fault (loop) | 3 | 15.3 | 16.8 | 893,776 | 429,622 |
| model | 9 | 14.8 | 17.3 | 1,527,523 | 459,427 |
| ring-control fault (model) | 9 | 14.7 | 16.5 | 1,527,591 | 459,470 |
| sweep | 1 | 13.5 | 15.5 | 714,660 | 202,145 |
| convert | 3 | 12.5 | 15.3 | 648,580 | 188,990 |
| fine | 1 | 7.2 | 8.0 | 417,424 | 119,099 |
| startup | 1 | 4.9 | 6.2 | 265,605 | 76,302 |
| supply | 1 | 1.5 | 1.8 | 73,845 | 22,795 |
| all | 76 | 362.5 | 430.1 | | |

The budget of 320 CPU-minutes is missed in both, so cpu_budget stays open. The fixture split of 492ffea (the fixture's avdd source apart from the converter's other sources and from the counter-input cells, so that the package and current benches can share them) left the sign-off decks' netlists in the same order: the supply bench at tt and the startup bench at slow, run again with `signoff sim`, took the same iterations and printed the same figures.

### CPU and wall time of the sign-off run of 8a5ba03 (2026-12-25)

The clean-clone `.ci/run` of 8a5ba03 (a fresh clone with the locked limits beside it, empty HOME, 8 cores) passed in 4,925 s (82.1 minutes), over the 75 minutes that CI allows itself, against 4,173 s for 7a9f8de. Its ngspice runs took exactly the iterations and time points of the runs above, and brovik and ring_pair ended SIGNOFF PASS with the same figures. The rows took 3,740 s against 3,331, the faults 870 s against 661, and ring_pair's rows 148 s against 91. Every run was slower by the clock:

| Bench | Runs | CPU-minutes by rusage | Iterations |
|---|---:|---:|---:|
| trim | 45 | 353.2 | 14,211,362 |
| loop | 3 | 22.8 | 906,346 |
| divider fault (loop) | 3 | 21.7 | 893,776 |
| model | 9 | 20.1 | 1,527,523 |
| ring-control fault (model) | 9 | 20.0 | 1,527,591 |
| sweep | 1 | 17.1 | 714,660 |
| convert | 3 | 15.8 | 648,580 |
| fine | 1 | 9.3 | 417,424 |
| startup | 1 | 7.0 | 265,605 |
| supply | 1 | 1.9 | 73,845 |
| all of brovik | 76 | 489.0 | |
| pair (ring_pair) | 3 | 6.7 | 847,984 |

The flow took 128 s of CPU. The supply bench at tt, run alone by hand just after, took 108 s for the same 73,845 iterations that took 91 s in the release run of 52bbd31 three hours earlier with eight runs at once, so the machine itself ran about 18% slower than then. No cut of the run was made and measured in this session, so the CI time stands over its limit in the cpu_budget row of the pending list.

### CPU and wall time of the sign-off run of 6ba85a6 (2026-12-25)

The clean-clone `.ci/run` of 6ba85a6 (a fresh clone with the locked limits beside it, empty HOME, 8 cores), whose circuits, benches and sign-off configuration are those of 8a5ba03, passed in 4,043 s (67.4 minutes): the rows 3,072 s, the faults 720 s and ring_pair's rows 95 s. brovik (23 of 23 rows, 3 of 3 faults) and ring_pair ended SIGNOFF PASS. Every ngspice run took exactly the iterations and time points of the runs of 7a9f8de and 8a5ba03:

| Bench | Runs | CPU-minutes by rusage | Iterations | Time points |
|---|---:|---:|---:|---:|
| trim | 45 | 279.6 (a sample 17.4 to 19.5 at tt, 18.9 to 20.1 at slow, 17.6 to 18.3 at fast) | 14,211,362 | 3,977,886 |
| divider fault (loop) | 3 | 18.2 | 893,776 | 429,622 |
| model | 9 | 18.0 | 1,527,523 | 459,427 |
| loop | 3 | 17.9 | 906,346 | 435,818 |
| ring-control fault (model) | 9 | 17.0 | 1,527,591 | 459,470 |
| sweep | 1 | 14.1 | 714,660 | 202,145 |
| convert | 3 | 13.3 | 648,580 | 188,990 |
| fine | 1 | 8.8 | 417,424 | 119,099 |
| startup | 1 | 5.2 | 265,605 | 76,302 |
| supply | 1 | 1.6 | 73,845 | 22,795 |
| all of brovik | 76 | 393.6 | | |
| pair (ring_pair) | 3 | 4.4 | 847,984 | 217,398 |

The same work counted 362.5 to 489.0 CPU-minutes in the four runs recorded here, as `rusage` counts elapsed time and the machine's speed varies; in none does it come within the budget of 320, so cpu_budget stays open.

### Extracted capacitance of each ring node

`make ring-caps` sums every capacitor that Magic extracted on each ring node of the drawn pair (`signoff extract signoff/brovik.toml ring_pair`, the extraction that the sign-off simulates, 2026-12-24) and sets ring A beside ring B. The MIM loads (4.6 x 4.6 um on each node) are devices in that netlist and are not in these sums. osc_a and osc_b are the ring outputs that the shifters load, outp and outn the controls.

| Ring A net | Ring B net | A (fF) | B (fF) | A - B (fF) |
|---|---|---:|---:|---:|
| osc_a | osc_b | 23.391 | 23.391 | 0.000 |
| xring_a_n1b | xring_b_n1b | 19.114 | 19.114 | 0.000 |
| xring_a_n2 | xring_b_n2 | 18.744 | 18.744 | 0.000 |
| xring_a_n2b | xring_b_n2b | 19.999 | 19.999 | 0.000 |
| xring_a_n3 | xring_b_n3 | 18.926 | 18.926 | 0.000 |
| xring_a_n3b | xring_b_n3b | 18.413 | 18.413 | 0.000 |
| outp | outn | 32.661 | 32.661 | 0.000 |

The two rows mirror each other about the control-source array, so every node of ring A carries exactly the capacitance of its counterpart in ring B to the last attofarad that the extraction prints.

## Counter

rtl/counter.sv runs back-to-back windows of 33 reference cycles. The close of one window and the open of the next fall on the same reference edge, so one toggle (`window`) carries both into each ring domain through a two-flop synchroniser. Two toggles through two synchronisers could resolve on different ring edges and lose or double an edge between windows. A ring domain holds its count at each change of the toggle, clears its counter and returns the toggle. The reference domain subtracts the held counts once both toggles have come back, and only then may raise valid. Held counts cross into the reference domain unsynchronised, because they stand still from two ring edges after a toggle until the next toggle, a whole window later.

A window gives status in place of valid when en fell in it, when a ring stopped, when a toggle was still out at the next boundary, when a count is below 66 (a ring below two edges a reference cycle, about 65 kHz), or when the reference stopped. The reference domain sees a stopped ring by a ping that each ring domain echoes through its synchroniser: a ping still out after six reference cycles marks the window. A ring domain sees a stopped reference by a beat that the reference domain toggles every cycle: 64 ring edges without it (about two reference cycles at the fastest ring) mark the count that the domain holds. A toggle still out at a boundary holds the windows, because toggling again would bring the ring domain's old answer back as a match. The first window after en rises is dropped with status unchanged. A stop shorter than about six reference cycles, or a ring slow for only part of a window, is not seen.

**A ring that stopped late in a window gave a valid.** With ring A held still from cycle 28 for ten cycles, the ping ran out only after the boundary, when the window had already been closed as good, and the counter gave a valid code of 53 at +120 mT against about 192, with status 0 (counter bench, first cut). A ping that runs out while the closed window's toggle is still out now marks that window bad too.

**A planted slip that a zero-delay run cannot show.** A one-flop synchroniser, or a ring counter cleared on the unsynchronised toggle, behaves in Icarus exactly as the design does, since nothing goes metastable there, so neither can be the planted fault. The planted fault is `||` typed for `&&` where the reference domain decides that both ring domains have answered. Near 820 kHz both rings answer in the same reference cycle, so only the bench's slow and stopped rings show it, and the counter bench counted 8 failures on the patched copy in the clean-clone `.ci/run` of 7a9f8de.

### Flow

`benches/flow.py` takes the counter through the kit's stock OpenROAD flow with the design folder flow/counter: slang synthesis of rtl/counter.sv, sg13g2_stdcell at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, a 5% derate early and late in the SDC, the clock-tree and repair settings of the flow's traps on this kit (fanout of 8 in the tree, tracks at 0.48 and 0.42 um, a layer adjustment of 0.3, plain fill), on one core. clk_ref is constrained at 30 us and each ring at 500 ns, about twice the fastest ring (888 kHz at zero field at the fast corner plus half of 182.7 kHz at 120 mT, from the model bench of the sign-off run of 5a9c8f6). The three clocks are asynchronous to each other, because every crossing passes a two-flop synchroniser or is a held count read after its toggle came back through one. rst_n and en_n are false paths, since they reach only the reset synchronisers' asynchronous pins and en's synchroniser.

| Figure (flow bench, clean-clone `.ci/run` of 7a9f8de) | slow | fast |
|---|---:|---:|
| worst setup slack (ns) | 497.06 | 498.86 |
| worst hold slack (ns) | 0.277 | 0.117 |

The route has 0 violations (0 from the detailed router, 0 antenna nets). The block has 681 cells besides fill, 134 of them flip-flops, on 11,563 um2 of cells in a die of 198.1 x 198.1 um (44.8% of the core). The flow took 107 s of wall time and 107 s of CPU on one core in that run (124 s alone by hand, 95 to 111 s on two cores). Two runs of the same RTL gave the same database at every step.

**Pins beside the power ring.** With the pin placer's default, Metal3 pins at the left and right edges sat beside the via stacks where the Metal1 rails meet the power ring, and one or two Metal3 spacing violations between VDD and ring_a or clk_ref took the detailed router 27 iterations to clear (165 s of routing, flow by hand). The pins now go on the top and bottom edges only, and the router converges in 3 iterations.

## Datasheet studies

These runs are make targets outside the sign-off, run on 2026-12-25 on the circuits of 52bbd31 with the benches of 492ffea, each on the extracted ring pair and every other block's schematic. Each figure names its target.

### Reference harmonics through the package (`make harmonics`, S2)

The harmonics deck feeds avdd and vss through a package and pad network (benches/lib/package.inc) in place of the fixture's ideal avdd source:

| Part | Value | Reason |
|---|---|---|
| package lead and bond wire, each of avdd and vss | 3 nH and 0.3 ohm | a QFN lead and a 2 mm gold bond wire at about 1 nH/mm |
| avdd pad | 1 pF to vss | an 80 um pad over the substrate, since the kit's bondpad cell holds no capacitance |
| pad, clamp and on-chip rail to the macro, each rail | 1 ohm | about 1 mm of wide rail |
| on-chip decoupling beside the macro | eight 64 x 64 um cap_cmim, 49 pF at typical | the least that the datasheet asks |

The die's vss is the bench's ground, so the 1.2 V rail, the clock and the enable are referenced to it, as an on-chip regulator, oscillator and register would be, and the avdd and vss leads carry the macro's current in series. The regulator and its board capacitor are an ideal source at the package pins. The clock then reaches the rings through the control and through the avdd-vss bounce of every CMFB and clock-generator edge.

Each run measures each ring at zero, -120 and +120 mT and places every field over ±120 mT where a ring meets a multiple of 32.768 kHz from the quadratic through them. It then measures the chosen crossing once at its predicted field, places it again from that point, and measures f_a - f_b at 0.5 mT steps over ±2 mT about it. Every crossing was run at tt (ten), and at slow and fast the two nearest each end of the range and the two nearest zero (six each).

| Corner | Ring, harmonic | Predicted (mT) | Placed (mT) | Local slope over the sensitivity | Largest residual (mT) | Points within 40 Hz of the harmonic | Next nearest point (Hz) | CPU (s) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| tt | A, 23 | -85.48 | -84.54 | 1.0000 | 0.055 | 0 | 384 | 1111 |
| tt | B, 27 | -79.57 | -80.62 | 0.9977 | 0.040 | 1 | 405 | 1083 |
| tt | A, 24 | -44.06 | -42.51 | 0.9999 | 0.021 | 1 | 367 | 1085 |
| tt | B, 26 | -38.47 | -40.04 | 1.0001 | 0.028 | 1 | 354 | 1090 |
| tt | A, 25 | -2.72 | -0.96 | 1.0004 | 0.010 | 1 | 351 | 1174 |
| tt | B, 25 | +2.73 | +0.94 | 1.0012 | 0.009 | 1 | 367 | 1173 |
| tt | A, 26 | +38.51 | +40.08 | 1.0035 | 0.011 | 0 | 361 | 1138 |
| tt | B, 24 | +44.02 | +42.56 | 1.0007 | 0.015 | 0 | 304 | 1172 |
| tt | A, 27 | +79.66 | +80.60 | 1.0016 | 0.039 | 1 | 335 | 1210 |
| tt | B, 23 | +85.40 | +84.56 | 1.0034 | 0.034 | 0 | 383 | 1188 |
| slow | B, 26 | -102.29 | -103.09 | 0.9986 | 0.057 | 0 | 400 | 1082 |
| slow | A, 21 | -97.50 | -96.50 | 0.9960 | 0.049 | 0 | 388 | 1095 |
| slow | A, 23 | -17.78 | -15.05 | 0.9993 | 0.019 | 0 | 354 | 1104 |
| slow | B, 23 | +17.79 | +15.03 | 0.9995 | 0.011 | 1 | 388 | 1089 |
| slow | B, 21 | +97.52 | +96.55 | 1.0015 | 0.060 | 0 | 409 | 1208 |
| slow | A, 26 | +102.27 | +103.06 | 1.0018 | 0.067 | 0 | 429 | 1220 |
| fast | A, 25 | -90.67 | -92.24 | 0.9904 | 0.035 | 0 | 310 | 1138 |
| fast | B, 29 | -82.02 | -80.38 | 0.9954 | 0.042 | 0 | 283 | 997 |
| fast | A, 27 | -1.85 | -5.01 | 0.9978 | 0.007 | 0 | 300 | 1093 |
| fast | B, 27 | +1.84 | +5.18 | 0.9977 | 0.011 | 0 | 308 | 1071 |
| fast | A, 29 | +81.87 | +80.19 | 1.0022 | 0.042 | 0 | 353 | 1084 |
| fast | B, 25 | +90.82 | +92.09 | 0.9961 | 0.036 | 1 | 334 | 1185 |

No crossing shows a flat step or a bend. At every crossing the local slope of f_a - f_b lies within 1% of the sensitivity (0.990 to 1.003), and no point lies more than 0.067 mT from the crossing's own straight line. A ring held at a harmonic reads exactly that harmonic, and at most one point of each crossing (the one at the placed field) read within 40 Hz of it, while the points 0.5 mT away read 283 to 429 Hz off, their ring's own slope times the distance. So no lock reaches 0.5 mT from any crossing. A lock narrower than that would fall between the points, and the trim bench's lock test and the pulling row cover the crossings near zero field. The largest residuals, 0.034 to 0.067 mT, come beyond ±80 mT, and those within ±45 mT are at most 0.028 mT. The six crossings at tt that the study with ideal supplies also swept (section Reference harmonics with ideal supplies) lie within 0.08 mT of where it found them, so the package network moved nothing that the sweep resolves.

The 22 runs took 413 CPU-minutes by rusage (1,000 to 1,220 s each, 823k to 947k iterations and 235k to 272k time points), on 8 cores with one run a core, in 59 minutes of wall time.

**The predicted crossings missed the sweep at slow.** In the first runs the sweep was centred on the crossing that the quadratic through the first three windows predicts. The rings run up to 0.3% slower in the stepped points than in those windows, so at slow ring A's 23rd harmonic, predicted at -17.78 mT, still lay 617 Hz above the point at the sweep's upper end, about 0.8 mT outside it (first `make harmonics`, slow, stopped after its first round). Each run now measures the ring once at the predicted field and centres the sweep on the field that its local slope gives from there. The crossings then moved by 0.8 to 3.3 mT, the most at fast near zero field (±1.85 to ±5.0 mT).

**A free ring counted as flat.** With the sweep centred on a measured crossing, the point at its centre reads the harmonic even when the ring runs free, and the first count of points near the harmonic reported that as 0.5 mT of flat step (stand-in test). The flat width is now the points near the harmonic beyond the first, times the step.

### Ring pair with mismatch (`make pair-mismatch`, S4)

The pair bench runs the extracted ring pair alone with the controls that ±120 mT give at each corner, nominal and with five fixed-seed mismatch samples at each corner (`signoff sim` with `--samples 5`). The square-law residue is the difference at zero control against the mean of the differences at the two full controls, per 120 mT of output, so the pair's own offset drops out of it.

| Corner | Nominal (%FS) | Samples 1 to 5 (%FS) | Offset f_a - f_b at zero control, samples (Hz) | Tuning, samples (Hz/mV) |
|---|---:|---|---|---|
| tt | 0.054 | 0.013, 0.052, 0.007, 0.004, 0.002 | +817, +208, +9,313, -1,906, +2,283 | 2,525 to 2,541 |
| slow | 0.035 | 0.039, 0.044, 0.002, 0.005, 0.008 | +248, +155, +8,956, -1,993, +2,850 | 2,673 to 2,691 |
| fast | 0.134 | 0.011, 0.122, 0.006, 0.024, 0.019 | +1,414, +322, +9,809, -1,697, +1,758 | 2,423 to 2,436 |

The worst sample is 0.122 %FS (fast, sample 2), against the pair row's 1 %FS. Every sample lies within the range of the nominal pair, which the review read as the solver's scatter, because with an ideal antisymmetric drive the nominal rings are equal by construction (nominal offsets of -107, +69 and -241 Hz are the same scatter). Mismatch therefore leaves no square-law residue that this bench resolves, although it moves each pair's offset by up to 9.8 kHz (about 6 mT at the converter's sensitivity), which the trim takes out, and its tuning gain by at most 0.6%. No sample is over 1 %FS, so nothing is listed. The 18 runs took 29.9 CPU-minutes by rusage (85 to 114 s each, 265k to 296k iterations), two at a time beside the harmonic runs.

### Supply current in standby and running (`make current`)

The current bench (benches/current.sp) runs the whole converter with the fixture's sources and its counter-input cells on a dvdd source of their own, so that each source carries one pin. The avdd pin's current is the source's less the bench reference's branch into ibias, and the ibias pin's is the voltage across the reference's 10 kOhm of pad wiring. It averages each over whole reference cycles: five with en low from power-up, four or five with the rings running at zero field after the start-up settling, and four from the second cycle after en falls again.

| Current (uA) | tt | slow | fast |
|---|---:|---:|---:|
| avdd pin, en low from power-up | 0.061 | 0.049 | 0.068 |
| avdd pin, running | 21.503 | 21.529 | 21.508 |
| avdd pin, 2 to 6 cycles after en falls | 0.077 | 0.209 | 0.069 |
| dvdd pin, en low | 0.0003 | 0.0002 | 0.0012 |
| dvdd pin, running | 0.071 | 0.011 | 2.372 |
| counter-input cells, running | 0.250 | 0.016 | 1.260 |
| ibias pin, en low | 1.003 | 1.003 | 1.004 |
| ibias pin, running | 1.002 | 1.002 | 1.003 |

The avdd pin and the ibias pin add up to 22.51 uA at tt, the supply bench's rail current. The dvdd pin at fast, 2.37 uA, is mostly the ring shifters, whose PMOS the rings' high level leaves partly on there. A review run of the extracted pair alone at fast gave 3.6 uA for the shifters, with bench controls in place of the amplifier's, and the difference was not studied further. The three runs took 10.9 CPU-minutes by rusage (207 to 234 s, 154k to 171k iterations).

**The stand-in's enable pin was still falling in the first standby window.** The first cut read standby after en fell from the first cycle after the fall, and on the stand-in, whose en pin charges 1 nF through 10 kOhm, it read 3.010 uA against 3.000 (unit test). The window now starts at the second cycle after the fall, and the deck fails if en is still above a tenth of avdd there.

### Start-up at three corners (`make startup-curve`)

The start-up bench now echoes each sliding window's end and f_a - f_b, which the datasheet's plot reads. At the three corners it gave 213.6 us at tt, 244.1 us at slow and 183.1 us at fast. The slow run took exactly the iterations of the sign-off's (265,605) and printed the same figure, so the echo changed nothing. The three runs took 18.3 CPU-minutes by rusage (355 to 375 s, 266k to 274k iterations).

### CPU of the datasheet studies

| Target | Runs | CPU-minutes by rusage | Wall time on 8 cores |
|---|---:|---:|---|
| `make harmonics` | 22 | 413.1 | 59 minutes |
| `make pair-mismatch` | 18 | 29.9 | about 17 minutes, two at a time beside the harmonic runs |
| `make current` | 3 | 10.9 | 4 minutes |
| `make startup-curve` | 3 | 18.3 | 13 minutes, two at a time |

The first harmonic runs, stopped when the slow crossings were seen to lie outside their sweeps, finished eight runs of about 16 CPU-minutes each (four at tt, four at slow) and left eight more unfinished.
## Runs not made

At slow and fast the reference-harmonic sweep covered six of the twelve and ten crossings, as the review asked, not all of them. The trim, sweep and fine benches were not run at the corner crossings. The pair's residue with mismatch was run on the ring pair alone, not on the whole converter. The counter's own dvdd current was not simulated; the datasheet gives OpenROAD's estimate. The model bench was run at tt alone while it was built, and at the three corners only in the sign-off runs. The counter bench runs the model at the tt parameters only, since no analog corner bears on the logic.

## Open failures

**Trim runs stop at the bias reference.** In the sign-off run of 2026-12-22 (schematic), fast samples 1, 3, 4 and 5 stopped in the search at 27 C with 'timestep too small' at 1.42, 1.19, 0.43 and 1.30 ms, and tt sample 4 stopped at 0.38 ms of its -40 C run, each at the bench's reference mirror node. The mirror was replaced by a source with 1 GOhm and 2 pF, and five runs still stopped at ibias in the sign-off runs of 30a92c8 and 0fcd453. See 'Trim runs that stop at a clock edge' for what was found and the second try. The cause was the floating switch nodes (section Solver stops at the clock edges); with their wire estimates no trim transient of the sign-off run of 487b496 stopped, at reltol 1e-3.

**The drift window is sized at zero field.** Slow sample 1 at -40 C failed its own 100-period rule at +120 mT (ring B gave 99 periods), because the number of reference cycles in a window is set once from the first settled cycle at zero field, where ring B is faster. The window must be sized for the slower ring at full field. The drift windows now run whole reference cycles until the slower ring has its periods.

The sign-off run of 2026-12-22 took 6,022 s (100 minutes) for `.ci/run` on a clean clone with 8 cores, and that of 2026-12-23 took 5,856 s, against the aim of 30 minutes and the limit of 120. The second run stopped on the same six trim samples at the same simulated times, and its finished samples fall in the same ranges.

**A ring pair read exactly 0 Hz at its final trim code.** Sample 5 at tt read -630 Hz at code -4, -25 Hz at code -3 and exactly 0 Hz at code -2, where a step of about 520 Hz per code predicts about +495 Hz. An exact zero means that the two rings locked together at that code, over at least 0.4 mT, so near zero field the difference is pulled, by the circuit or by the solver. The sweep's fine points at tt (no mismatch) gave a slope ratio of 0.988, so the lock range there is below 0.5 mT, but the trim residual of a locked sample says nothing about its true offset.
