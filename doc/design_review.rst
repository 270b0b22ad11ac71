Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked concrete cases through it. A second reading of the plan added three cases (S1 to S3). The change of the delay cell from the rail-to-rail C2MOS form to a current-steered form (see the design notes) was reviewed in the same way (D1 to D4), with short schematic runs of one ring and of a ring pair at tt, slow and fast. Each finding is kept here with its fix, or the reason for none, and the test or run that covers it.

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
     - The crossing fields are computed at each corner from the measured f0 and tuning, and a 0.25 mT sweep over ±3 mT around each is a recorded make target.
     - make target harmonics (outside CI), sweep bench fine points at tt for pulling
   * - R7
     - With en falling mid-window the counter kept pulsing valid with stale codes, and resumed from frozen counts.
     - moderate
     - Toggle handshake, counters cleared on the synchronised open, valid only when both ring domains answered, status bit, first window after enable dropped.
     - comes with the counter
   * - R8
     - The drift budget used too small a temperature law and left out the correction's own drift, reaching 10.6 mT linear at 3 sigma.
     - moderate
     - MAGFET halves of at least 900 um2, top sources of at least 1800 um2, gm R_deg of at least 20.
     - trim bench drift figure (drift row, 5 samples at three corners)
   * - R9
     - The tester trim that reads the code can reject a trial within two counts of zero and end a further LSB away.
     - moderate
     - A zero code keeps the trial bit, and the last three bits are decided on the sum of four codes.
     - comes with the counter and the model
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
     - The comment was corrected. The dvdd current is stated in the design notes and is outside the 3.3 V row.
     - shifter netlist, design notes
