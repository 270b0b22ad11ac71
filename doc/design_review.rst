Design review
=============

Each finding below comes from a reading with concrete cases worked through it: the plan before design work (R1 to R10), a second reading of the plan (S1 to S3), the change of the delay cell from the rail-to-rail C2MOS form to a current-steered form, with short schematic runs of one ring and of a ring pair at tt, slow and fast (D1 to D4), the first landing, with short block runs (L1 to L6), the corners attempt (C1 to C5), and the sign-off cost and corners landings (S1 to S6 in their own section, apart from the plan's S1 to S3). The design review of the architecture holds the full cases of R1 to R10 and L1 to L6. Each finding is kept here with its fix, or the reason for none, and the test or run that covers it.

Plan and delay cell
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop gain gm_in R1 is only about 8.6, so the MOP transimpedance is 0.9 of r/gm_in and the slow corner falls to 0.99 kHz/mT with r = 1.5.
     - serious
     - r = 2 with R1 = R2 = 2 MΩ. Every budget line carries T/(1 + T).
     - convert bench at every corner (sensitivity row), loop bench (loop gain and transimpedance at each corner)
   * - R2
     - The divider pole falls to 118 kHz at the slow corner against a crossover near 78 kHz with 5 pF on each output, a margin of about 57 degrees.
     - serious
     - At least 10 pF of cap_cmim on each output, and the divider pole at least three times above the crossover.
     - loop bench at every corner (phase_margin row, divider pole and crossover printed)
   * - R3
     - A search steered by the sign ends on one side of zero, so the residual can reach a whole step (1 + DNL) LSB, -0.93 mT at the midscale carry with DNL +0.9 LSB.
     - serious
     - The search compares the codes on both sides of the sign change and keeps the smaller difference. Ladder units of at least 400 um2, 2R as two units, switches matched or dummied.
     - trim bench (offset_trimmed and trim_lsb rows, 5 samples at three corners), dac bench (carry DNL and largest step, trim_step row)
   * - R4
     - Measurements began before the common mode settled, leaving up to 6% error in the difference at 120 mT from a 0.1 V start error.
     - serious
     - The CMFB caps are precharged from the ring replica while en is low. Every transient bench raises en inside the run, measures only once the CMFB control has moved less than 1 mV over a reference cycle, and fails otherwise.
     - startup bench at the slow corner, settling check in every transient bench
   * - R5
     - The CPU budget left out start-up, the second ring and the segments, so CI was near an hour.
     - serious
     - One transient per sample and temperature with stop, alter and resume, the CMFB precharge, the LSB and range from the search's own steps, no fault aimed at a trim row, and the cost per period measured on the first whole-converter run.
     - the measured cost per period and the CI time in the design notes
   * - R6
     - The harmonic-lock check looked near zero field, where no ring comes within 14 kHz of a multiple of 32.768 kHz.
     - moderate
     - The crossing fields are computed from each ring's measured frequency at zero, -120 and +120 mT, and 0.5 mT steps over ±2 mT around each crossing within ±60 mT at tt are a recorded make target.
     - make target harmonics (outside CI): six crossings at tt, no flat step, every crossing within 0.026 mT of its own straight line (the design notes, section Reference harmonics); fine bench at tt for pulling
   * - R7
     - With en falling mid-window the counter kept pulsing valid with stale codes, and resumed from frozen counts.
     - moderate
     - Toggle handshake, counters cleared on the synchronised open, valid only when both ring domains answered, status bit, first window after enable dropped.
     - counter bench around the model at tt (counter_bench row): en dropped mid-window, each ring held still for ten cycles, each ring below 65 kHz, the reference stopped for ten cycles, 0 of 286 checks failed in the clean-clone ``.ci/run`` of 7a9f8de; planted slip (valid on either ring domain's answer) caught with 8 failures
   * - R8
     - The drift budget used too small a temperature law and left out the correction's own drift, reaching 10.6 mT linear at 3 sigma.
     - moderate
     - MAGFET halves of at least 900 um2, top sources of at least 1800 um2, gm R_deg of at least 20.
     - trim bench drift figure (drift row, 5 samples at three corners); offset split by source of tt sample 2 at -40, 27 and 85 C (``make offset-split``, 2026-12-24, the design notes, section Untrimmed offset by source)
   * - R9
     - The tester trim that reads the code can reject a trial within two counts of zero and end a further LSB away.
     - moderate
     - A zero code keeps the trial bit, and the last three bits are decided on the sum of four codes.
     - tester trim on the model and the counter in the model bench (tester_trim row, 51 offsets across the trim range at each corner): worst residual +0.54 mT at tt, -0.53 at slow, -0.57 at fast in the clean-clone ``.ci/run`` of 7a9f8de
   * - R10
     - Each ring draws 2N C avdd f0, about 2.6 uA, not the budgeted 2.5 uA for both.
     - minor
     - The budget was restated at 20 to 24 uA.
     - supply bench at tt (rail_current row)
   * - S1
     - The en shifter is one inverter, so the counter receives an active-low enable while the plan calls it en.
     - serious
     - The shifted enable is named en_n at the top level, and the counter's enable input is to be active low. The counter bench must drive it with the polarity seen at the transistor shifter.
     - convert bench at every corner (enable_polarity row: en_n high while en is low, low once the rings run), and the counter bench when the counter lands
   * - S2
     - A voltage-mode R-2R ladder loads an unbuffered I_ref x R_ref reference by a code-dependent current, so a carry step can reach 7 LSB (3.4 mT).
     - serious
     - The ladder ends are driven from a source resistance of 2% of the unit R, and the largest step over all codes is a row.
     - dac bench at three corners with 5 samples (trim_step and trim_monotonic rows)
   * - S3
     - The direction in which trim moves the code was never defined, so the tester search on the model could run away on silicon.
     - serious
     - Raising the trim code raises f_a - f_b. The dac bench checks the sign of its LSB, and the trim bench fails when +120 mT or the code steps move f_a - f_b the wrong way.
     - dac bench (sign_ok), trim bench (signed LSB), and the model when it lands
   * - D1
     - The NMOS sinks and latch halves now set the ring frequency. With 8 um2 sinks and 9.6 um2 latch halves the pair mismatch is about 0.7% (8 seeds at tt gave 0.63% rms), against 0.3% in the budget, so the ring share of the offset is about 5.5 mT sigma and the linear 3-sigma drift sum rises to about 12 mT against the 10 mT row.
     - serious
     - Open. Four times the area on the sinks and latch halves needs about three times the ring current to hold f0, which moves the replica current in bias. The first cut keeps the sizes and the trim bench reports the drift that results.
     - trim bench (drift and untrimmed offset rows, 5 samples at three corners)
   * - D2
     - The ring frequency goes as the control current to the 0.76, so the tuning is about -3.0 MHz/V and the sensitivity about 1.25 kHz/mT at tt and 1.15 kHz/mT estimated at slow, against 1.67 and 1.3 in the plan.
     - moderate
     - Raise r if the convert bench shows too little margin at slow, and recheck the divider pole against the crossover.
     - convert bench at every corner (sensitivity row), loop bench
   * - D3
     - A ring pair takes about 800 Newton iterations per pair period, not the 200 first stated, so the plan's cost per period still stands.
     - moderate
     - The CI budget is restated from the whole-converter run in the design notes.
     - the measured cost per period in the design notes
   * - D4
     - The shifter threshold is 0.52 to 0.61 V over the corners, not 0.45 V, and at fast (ring high level 0.775 V) each ring shifter draws 1.9 uA from dvdd through its PMOS.
     - minor
     - The comment was corrected. The dvdd current is outside the 3.3 V row and is not stated yet (L6).
     - shifter netlist

First landing
-------------

The figures of L1 to L6 come from the runs below, all clean-clone runs of ``.ci/run``, and from the studies that the design notes name. Up to the run of fac9045 every converter figure is from the schematic, and from the run of a224a3c on the converter benches simulate the extracted ring_pair. Figures that only the design review of the architecture holds (its short block runs) are not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 14 22 34 30

   * - Run
     - Wall time
     - Outcome
     - Netlist
   * - sign-off run of 2026-12-22
     - 6,022 s on 8 cores
     - 6 of 15 trim samples gave no value
     - schematic, r = 2, no wire estimate
   * - sign-off run of 95c32ba (2026-12-23)
     - 5,856 s on 8 cores
     - 628 CPU-minutes, 9 of 15 trim samples finished
     - schematic, r = 2, no wire estimate
   * - sign-off run of 30a92c8
     - 7,057 s on 8 cores, with other simulations running
     - about 720 CPU-minutes, SIGNOFF FAIL for brovik
     - schematic, r = 3, 20 fF wire estimates
   * - sign-off run of fac9045
     - 8,247 s on 8 cores
     - 778 CPU-minutes counted, SIGNOFF FAIL for brovik (11 of 22 rows), SIGNOFF PASS for ring_pair
     - converter on the schematic with r = 3 and 20 fF wire estimates, ring_pair extracted
   * - sign-off run of a224a3c (2026-12-24)
     - 8,057 s on 8 cores, over the CI limit of 7,200 s
     - 791 CPU-minutes counted, SIGNOFF OPEN for brovik (15 of 22 rows, the seven open ones pending), SIGNOFF PASS for ring_pair
     - converter with the extracted ring_pair, r = 3
   * - sign-off run of 487b496 (2026-12-24)
     - 3,544 s on 8 cores
     - about 477 CPU-minutes counted, SIGNOFF OPEN for brovik (15 of 22 rows, the seven open ones pending), SIGNOFF PASS for ring_pair
     - converter with the extracted ring_pair, bias, clock generator and CMFB cut to 63 MOS, reltol 1e-3

.. list-table::
   :header-rows: 1
   :widths: 10 30 32 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - L1, serious (sensitivity row)
     - The landed ring nodes carried no wire estimate. The sign-off run of 95c32ba (schematic) gave 1.241, 1.259 and 1.201 kHz/mT at tt, slow and fast, and the wiring of a drawn core, which routes every ring node to its MIM load, takes the fast corner under the row. The figures per femtofarad are in the design review of the architecture, section L1.
     - The ring netlist carries a 20 fF wire estimate on each of its six nodes and on its control node, and the divider's R2 went from 2 to 4 MOhm, so r = 3 (commit 30a92c8). The linear current law of a C2MOS stage was not taken up (L4).
     - Convert bench at every corner in the sign-off run of fac9045 (schematic, 20 fF wire estimates): sensitivity at least 1.507 kHz/mT, at fast. Convert at the corner crossings (``signoff sim`` on 30a92c8, schematic): 1.503 to 1.606 kHz/mT. Convert bench in the sign-off run of a224a3c (extracted pair): 1.585, 1.599 and 1.538 kHz/mT at tt, slow and fast. Convert bench in the sign-off run of 487b496 (extracted pair, reduced bias and CMFB, reltol 1e-3): 1.588, 1.640 and 1.522 kHz/mT.
   * - L2, serious (offset and pulling rows)
     - The plan's floorplan put ring A stages beside ring B stages, with the MIM loads of both rings in one array. A small capacitance between an A node and a B node locks the pair near zero field, and a locked sample reads 0 Hz whatever its offset. The coupling figures are in the design review of the architecture, section L2.
     - ring_pair is drawn by a Magic script from the kit's device generators (commit 2753c76). Each ring is its own row, ring B is ring A turned by 180 degrees, vss shields run between the A and B routes and capacitors, and the stage sources of both rings are interleaved in one control array with dummies at the ends. The coupling bench reads the largest A-to-B capacitance from the extraction against the ring_coupling row (at most 0.05 fF).
     - ring_pair in the sign-off run of fac9045 (extracted): coupling 0 fF, SIGNOFF PASS. Pulling row in the same run (schematic): 0.995 at tt. The 0.873 of the sign-off run of 30a92c8 came from the sweep's settling after a 121 mT jump, not from pulling (the design notes, section Solver or circuit near zero field (L3)), and the sweep now waits two reference cycles after a step of 30 mT or more. Pulling row in the sign-off run of a224a3c (extracted pair): 0.992 at tt.
   * - L3, serious (offset row)
     - In the sign-off run of 2026-12-22 (schematic), tt sample 5 read -630 Hz at code -4, -25 Hz at code -3 and exactly 0 Hz at code -2, where a step of about 520 Hz a code predicts about +495 Hz. The rings were locked over at least 0.4 mT, and the reported trimmed offset says nothing about the true one.
     - The trim bench fails a sample whose difference reads exactly 0 Hz at any code, or whose difference at the final code moves by less than half of the sensitivity for a 1 mT field step (commit ab6d637). Since C5 the test asks for 0.8 of the sensitivity, and a trial within 1 Hz of zero counts as locked. Two stand-in tests cover both cases. Two uncoupled rings at tt (``signoff sim`` runs of 2026-12-23 evening, schematic, 700 us) held 491 Hz apart when run alone and 461 to 528 Hz apart in one transient at the sign-off settings, against 498 to 500 Hz at reltol 1e-5 with a 2.5 ns cap, so the solver does not hold them together. In the same study the whole converter at tt followed ±0.5 and ±1 mT with a slope of 1.00 of the sensitivity, so the circuit does not either.
     - Trim bench in the sign-off run of fac9045 (schematic): 14 of 15 samples finished their search with the lock check in place, with an offset after trim of -0.20 to +0.19 mT. The trim rows failed there on the second try printed on stderr and on a window that counted one edge too many, both mended in commit c629329 and not yet through a CI run. The design notes name no cause for the exact zero of the run of 2026-12-22. Trim bench in the sign-off run of 487b496 (extracted pair, 0.8 lock test): 15 of 15 samples gave a value, offset after trim -0.20 to +0.19 mT at tt, slow and fast.
   * - L4, serious (technique)
     - The landed delay_cell is a current-steered differential stage (one controlled source steered into either output, diode and latch NMOS loads) with no clocked devices, and its schematic called it C2MOS. Its high level is about 0.85 V at tt, 0.92 V at slow and 0.76 V at fast (prototype run, schematic).
     - Three C2MOS stages after the reference paper's delay element (Section II) were run as a ring pair alone (schematic, gear, reltol 1e-4, ``tran 10n``) against 669 Newton iterations and 154 ms of CPU a ring period at tt for the current-steered stage. A1 took 4,854 iterations and 1,780 ms, A2 stopped with 'timestep too small' within 1 us of reset, and A3 took 3,299 iterations and 1,336 ms. At 8.7 to 11.5 times the CPU a period no trim sample fits in 20 CPU-minutes, so the current-steered stage stays and its schematic names it as such (commit 30a92c8). A fourth attempt, A4y (a tracking NMOS bias, clamp diodes that hold the swing to 0.85 V, 14 MOS a stage), took 506 iterations and 0.31 CPU-seconds a simulated microsecond against 434 and 0.18 s for the current-steered stage on the same ring-pair deck, over the ring pair's 0.2 s, and with the clamps its switches never turn off, so it draws static current.
     - Open. ring_c2mos stands in the pending list with the four attempts (the design notes, section Rings). The ring pair alone with the current-steered stage, extracted, cost 0.16 to 0.20 CPU-seconds and 495 to 556 iterations a simulated microsecond (reltol 1e-4) in the pair bench of the sign-off run of 487b496.
   * - L5, serious (CI time)
     - The sign-off run of 95c32ba (schematic) took 5,856 s on 8 cores against an aim of 30 minutes, and 628 CPU-minutes, of which the trim bench took 517. A sign-off run of the landed project on a machine with a few other jobs lost the sweep (60-minute time-out), the start-up (30) and 14 of 15 trim samples (90).
     - The bench reference is a 1 uA source on avdd with 1 GOhm and 2 pF in place of the PMOS mirror. Windows run whole reference cycles until both rings have 100 periods, and no cycle is spent only to size one. Every deck prints its ``rusage``. These three came with commit ab6d637. A trim transient that stops with 'timestep too small' is run once more with a 5 ns cap (commit fa2db74). Time-outs are at least three times the wall time in the sign-off run of 95c32ba: convert 40, sweep 120, start-up 50 and trim 240 minutes, since a trim sample may run its search twice.
     - Open. The sign-off run of a224a3c (extracted pair) counted 791 CPU-minutes against 400, 42.9 to 49.3 CPU-minutes a tt trim sample against 20, and 8,057 s of wall time, over the CI limit of 7,200 s, because five fast-corner transients stopped at ibias_pad and were run a second time late in the run (the design notes, section Wall time of the sign-off run of a224a3c). Stiffer CMFB precharges saved about two settling cycles a transient and reltol 1e-3 stopped at ibias in every trim deck tried, so neither was taken. With the extracted pair the sign-off settings read the zero-field difference within 0.001 mT of the reltol 1e-5 run with a 2.5 ns cap (the design notes, section Solver settings against the reference). The sign-off run of 487b496 (2026-12-24, extracted pair) took 3,544 s on 8 cores and counted about 477 CPU-minutes, with no trim transient stopped; the budget of 320 stays open in the pending list with three recorded attempts (the design notes, section CPU of the sign-off run of 487b496).
   * - L6, start-up window
     - Windows were sized at zero field, where ring B at slow is faster than at +120 mT. In the sign-off run of 2026-12-22 (schematic) the trim drift window of slow sample 1 at -40 C gave only 99 periods of ring B at +120 mT.
     - The start-up bench sizes its sliding windows from the slower ring in its last cycle at +120 mT and runs 24 cycles instead of 30. The drift windows run whole reference cycles until the slower ring has its periods (commit ab6d637).
     - Start-up bench at slow in the sign-off run of fac9045 (schematic, 20 fF wire estimates): 335.7 us. The bench fails a last window with fewer than 100 periods of either ring. Start-up bench at slow in the sign-off run of 487b496 (extracted pair): 244.1 us, and at the six corner crossings (``make crossings``, 2026-12-24): 183.1 to 213.6 us.
   * - L6, resolution
     - The noise bench left out the rings' control sources. The sign-off run of 95c32ba (schematic) gave 55.1, 53.6 and 55.3 uT in 10 Hz at tt, slow and fast from the amplifier alone.
     - The noise bench adds the ring control sources, gate-referred from .noise of one stage's source (commit 30a92c8). A noise run at tt after the change gave 55.1 uT from the amplifier and 19.8 uT from the rings, 58.6 uT in all (estimate, schematic).
     - Noise bench in the sign-off run of fac9045 (schematic): 59.5 uT, an estimate. Noise bench in the sign-off run of 487b496: 55.1, 53.3 and 55.5 uT from the amplifier and 19.9, 18.0 and 21.7 uT from the ring control sources, 58.6, 56.2 and 59.5 uT in all at tt, slow and fast, and 56.3 to 59.6 uT at the six corner crossings (``make crossings``, 2026-12-24), each an estimate from .noise. The rings' NMOS loads and the CMFB's sampled noise are not in the estimate. The stretch row (below 20 uT) is not met.
   * - L6, shifter wiring
     - The out node of each ring drives its shifter through wiring outside the matched core, where a difference in load between the rings becomes offset.
     - Both ring shifters are drawn inside ring_pair, each at the end of its ring's row on a dvdd well of its own, and every converter bench simulates the extracted pair (commit dd7ec05).
     - ring_pair in the sign-off run of a224a3c (extracted): DRC 0, LVS match with the shifters, pair square-law residue at most 0.134 %FS, coupling 0 fF, SIGNOFF PASS. The same in the sign-off run of 487b496. At the six corner crossings (``make crossings``, 2026-12-24) the nominal converter's zero-field offset was -0.007 to +0.043 mT.
   * - L6, ibias while en is low
     - While en is low the bias shunts ibias to vss, so the integrator's 1 uA keeps flowing unless the integrator gates it.
     - The datasheet states it under Integration and in its current tables, and asks the integrator to switch the ibias source with en.
     - Current bench at tt, slow and fast (``make current``, 2026-12-25, schematic): 1.003 to 1.004 uA into the ibias pin with en low, against 0.049 to 0.068 uA into avdd.
   * - L6, shifter dvdd current
     - The ring high level (about 0.76 V at fast against a dvdd of 1.32 V, prototype run, schematic) leaves each ring shifter's PMOS partly on, so the shifter draws current from dvdd, and neither the design notes nor the overview "Brovik" state it.
     - The datasheet states the dvdd pin current running and in standby at each corner, apart from the 3.3 V rail row.
     - Current bench at tt, slow and fast (``make current``, 2026-12-25, schematic): 0.071, 0.011 and 2.37 uA into dvdd with the rings running, at most 0.0012 uA with en low.

Corners attempt
---------------

The findings C1 to C5 of the review of the corners attempt, with the runs of 2026-12-24 that cover them. Every converter figure here is from the whole converter with the extracted ring pair and every other block on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 30 32 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - C1, serious (every landing)
     - The whole converter cost 0.84 CPU-seconds and 680 Newton iterations a simulated microsecond at tt, five sixths of it in the blocks that do not switch during a measurement.
     - The bias, clock generator and CMFB went from 96 MOS to 63 (single PMOS refresh switches, no hold switches, one RC-delayed clock and two AOI21 gates, one-segment top diode). The bench reference is a 1 uA source with 1 GOhm and 2 pF behind 10 kOhm of pad wiring. The nodes that float while their switches are off carry 5 fF wire estimates, which took away the 'timestep too small' stops at the clock edges and let the converter run at reltol 1e-3 (the design notes, sections Fewer devices where nothing switches and Solver stops at the clock edges).
     - Trim bench at tt (``signoff sim``, 2026-12-24): 0.40 CPU-seconds, about 380 iterations and 105 time points a simulated microsecond in the search. Every deck prints its ``rusage``; the CPU table of the sign-off run is in the design notes.
   * - C2, moderate (sensitivity and model rows)
     - Gear at reltol 1e-4 with a 10 ns cap read ring A 0.40% low and the zero-field difference 29 Hz low against reltol 1e-5 with a 2.5 ns cap; trapezoidal integration and trtol 14 stopped at the bench reference.
     - The setting is chosen by comparison on the final design: gear, reltol 1e-3, ``tran 10n``. The stops at the reference node were the floating switch nodes of C1, not the reference.
     - Convert bench at slow against the reference (the design notes, section Solver settings on the final design): ring A 0.12% low, sensitivity 1.640 against 1.646 kHz/mT.
   * - C3, serious (every landing)
     - The first budget did not add up: a trim sample at 0.4 s a microsecond is 13 to 14 CPU-minutes, and the sign-off 285 to 333 CPU-minutes before layout, faults and the model.
     - Fewer devices (C1), reltol 1e-3, the sweep's fine points in a bench of their own, windows of whole reference cycles sized from the slower ring.
     - Open: a tt trim sample counted 17.6 to 19.2 CPU-minutes against 15 (``signoff sim``, 2026-12-24). The cpu_budget row of the pending list holds the sign-off's figure and the attempts.
   * - C4, moderate (sensitivity and model rows)
     - Checks at zero field cannot guard full-field figures; a ripple check near zero passes a window error 240 times larger at full field.
     - The solver setting was judged at zero field and at +120 mT at slow. The CMFB's refresh kicks the differential output by about 7 mV once a cycle at full field, so windows stay whole reference cycles and settling after a step is a fixed time (the design notes, section The CMFB kicks the differential output once a cycle). The convert, sweep, fine and trim benches measure a zero-field window before their first full-field one; the start-up bench times the start-up itself at +120 mT.
     - Convert bench at slow: zero-field difference within 0.0016 mT and +120 mT difference 0.35% low against the reference. The ripple bench at ±120 mT at slow (``make ripple``, 2026-12-24): windows of 101 periods at sixteen phases moved f_a - f_b by up to 0.20 mT from the whole-cycle value, over the 0.05 mT that windows of any length need, so windows stay whole reference cycles.
   * - C5, moderate (offset and pulling rows)
     - A coupling of 0.05 fF allows a lock range of ±0.1 mT, and a lock test at half the sensitivity passes lock ranges up to 0.25 mT.
     - The trim bench's lock test asks a 1 mT step at the final code to move f_a - f_b by at least 0.8 of the sensitivity, and fails a trial within 1 Hz of zero. The fine points about zero are a bench of their own (fine). The coupling bound of 0.025 fF belongs to the layout issue; the extracted coupling is 0 fF.
     - Pull study of the ring pair alone (the design notes, section Pulling of two uncoupled rings): reltol 1e-3 reads 509.7 Hz against 509.5 Hz at the reference. Unit tests of the trim bench cover a locked and a partly pulled pair.

Sign-off cost and corners landings
----------------------------------

The findings S1 to S6 of the review of the sign-off cost and corners landings, with the runs that cover them. Every converter figure here is from the whole converter with the extracted ring pair and every other block on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 30 32 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - S1, serious (offset row)
     - A pair held over ±0.8 mT about its zero with a true residual of +0.3 mT reads about +20 Hz at the final code, and its +1 mT step lands outside the held zone and moves about 2,040 Hz, more than 0.8 of the sensitivity, so the lock test passed and the sample reported 0.01 mT.
     - The 1 mT step at the final code must move f_a - f_b by 0.8 to 1.2 of the sensitivity, and the difference at the final code must lie within 0.3 LSB of the least-squares line through the search's trials at the other codes. The trim bench prints both (follow_ratio, line_distance_lsb).
     - Unit tests of the trim bench: the review's case fails both rules, a stand-in pair held to 0.04 of its difference within 1 kHz (a pull zone narrower than the step) fails, and one case for each rule fails on that rule alone. Trim bench at tt, two samples (``signoff sim``, 2026-12-24): follow ratios of 1.008 and 1.005 of the sensitivity, and -0.061 and +0.003 LSB from the line. Clean-clone ``.ci/run`` of 5a9c8f6, 15 samples at three corners: 0.985 to 1.034 of the sensitivity, -0.10 to +0.16 LSB from the line.
   * - S2, moderate (nonlinearity row)
     - The harmonic study swept six of about twelve crossings, at tt alone and with ideal supplies.
     - Every crossing over ±120 mT at tt and the two nearest each end and the two nearest zero at slow and fast, with avdd and vss through a package and pad network (3 nH and 1.3 ohm each, 49 pF of on-chip decoupling), each sweep centred on a crossing placed again from a point measured at it.
     - ``make harmonics`` (2026-12-25, 22 runs, schematic): ten crossings at tt and six each at slow and fast, no flat step, local slope 0.990 to 1.003 of the sensitivity, largest residual from the local line 0.067 mT, 413 CPU-minutes (the design notes, section Reference harmonics through the package).
   * - S3, moderate (offset and pulling rows)
     - The ring_coupling row allowed 0.05 fF, which allows about ±0.08 mT of lock range.
     - The row is at most 0.025 fF, and the README says so.
     - Coupling bench of ring_pair in the clean-clone ``.ci/run`` of 5a9c8f6: 0 fF (no capacitor between an A net and a B net in the extraction).
   * - S4, moderate (pair row)
     - The pair bench runs the drawn pair nominal with an ideal antisymmetric drive, so the rings are equal by construction.
     - The pair's square-law residue with five mismatch samples at each corner, as a make target outside CI.
     - ``make pair-mismatch`` (2026-12-25, extracted pair): 0.002 to 0.122 %FS over the 15 samples, worst at fast, against 0.035 to 0.134 %FS nominal and 1 %FS allowed (the design notes, section Ring pair with mismatch).
   * - S5, minor (phase margin row)
     - The loop bench held the null pair's gates at 1.8 V from ideal sources in place of the trim ladder.
     - The trim ladder at code 0 drives the null pair in the loop bench, its pins through 10 kOhm as in the converter's fixture. The bench's step cap went from 10 ns to 5 ns, since with the ladder in place the 10 ns run stopped at tt with 'timestep too small' (design notes, section Loop bench with the trim ladder).
     - Loop bench at tt (``signoff sim``, 2026-12-24): phase margin 90.0 deg, crossover 16.0 kHz, divider pole 105 kHz. Clean-clone ``.ci/run`` of 5a9c8f6: 90.0, 84.3 and 96.6 deg at tt, slow and fast, and the planted divider fault still caught at slow and fast (44.5 and 51.8 deg, 59.6 at tt).
   * - S6, minor (offset and drift figures)
     - The trim bench measured +120 mT 20 us after the step, which leaves about 4.5 mT at the window's start, so every trim figure in mT read about 0.2% high.
     - The search and the drift runs wait one reference cycle after their 120 mT steps, as the convert bench does.
     - Trim bench at tt, two samples (``signoff sim``, 2026-12-24): sensitivities of 1.646 and 1.599 kHz/mT with the one-cycle wait, offsets after trim of -0.044 and +0.152 mT.
   * - Datasheet, minor (output code)
     - The datasheet said the code saturates at -2048 and +2047; a good window holds at most 64 edges a reference cycle.
     - Sentence replaced in Output code.
     - No run; from the counter's logic.
