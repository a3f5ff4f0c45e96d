Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand.
Thirteen faults were found, and the plan was changed for each. A second reading of the
corrected plan against the specification found six more cases. After the first circuit
the plan was revised in the control and the precharge, and that revision was reviewed the
same way (second round, cases 14 to 19), and again after the second circuit (third round,
cases 20 to 25). The first circuit's netlists, benches and scripts
were then read against their own claims, which found seven more faults (repairs). No simulator was used in
either review. The table gives each case, its severity, what we changed and the bench or
run that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - At slow, 1.08 V and -40 C a minimum-length N1 with CS at VDD is below threshold
       at the crossing of I1, so no amplifier self-references.
     - Long-channel N1 and I1 pull-down, I1 skewed low, I2 skewed high by length.
     - sa_loop prints the headroom, the settled levels and the N1 current ratio at every
       corner. function_corners at slow.
   * - 2
     - serious
     - A reference that never crosses I1, or a power-up state, leaves the control with no
       exit, so READY never rises.
     - A stateless watchdog from READY low forces PRE_N high, makes the one LATCH and
       raises MLRST.
     - watchdog (own row, search_control alone) from a reference that never precharges,
       one that never detects and every control state at power-up, met at every corner.
       watchdog_match holds the whole macro with a reference that never detects and is
       still a listed miss. watchdog_miss holds it with a two-bit-miss reference, which
       still precharges with the strong P1, so it does not reach the watchdog.
   * - 3
     - serious
     - A backstop LATCH is followed by a second LATCH that lands in the next search.
     - A LATCH enable armed at PRE_N rising and cleared by the first LATCH.
     - function, function_full and cycle count the LATCH pulses of every search.
   * - 4
     - serious
     - Key latches that are transparent while CLK is low reopen in the middle of a search.
     - KEYEN from search_control closes on the accepted CLK edge.
     - function and function_full search with CLK high for 0.5 ns and KEY changing right
       after CLK falls.
   * - 5
     - serious
     - Search lines over nine rows make the reference match for KEY[0] = 1, and its tied
       lines would short the drivers.
     - The reference row has its own tied search lines and bitlines.
     - function keys with KEY[0] = 0 and 1, and a watchdog LATCH counted as an error.
   * - 6
     - serious
     - A reference without stack-node capacitance detects 40 to 125 ps before real
       one-bit misses, so a code-0 LATCH can close on a late miss.
     - Every reference cell sees SL high and SLB low, fifteen store X and the farthest
       misses.
     - detect samples a word row against the reference row.
   * - 7
     - serious
     - The margin sequencer's fixed clock overruns long codes and counts dropped searches
       as passes.
     - The sequencer counts a search only after it sees READY fall and rise.
     - Not built yet. The sequencer and its benches are on the pending list.
   * - 8
     - serious
     - Uncompensated, the precharge loop has about 30 degrees of phase margin.
     - Compensation on CS and a 700 ps precharge step.
     - sa_loop prints phase margin, crossover and DC gain at every corner.
   * - 9
     - moderate
     - The invalid state Q0 = Q1 = 1 cannot be written.
     - Q0 = WD and Q1 = WD xor WM.
     - function_full writes an invalid word and an all-X word through the drivers.
   * - 10
     - moderate
     - READY taken from the reference rises before matching rows have reset.
     - READY follows MLRST after a delay sized at slow.
     - cycle checks every ML and SN at the next MLRST release (reset_residue).
   * - 11
     - moderate
     - The energy table left out the key path, the dummy line and short-circuit current.
     - Recounted at 10.3 fJ per bit with the costliest pattern.
     - energy prints the shares of the key path, the array and the control.
   * - 12
     - moderate
     - The launch was under-budgeted and the shielded ML under-estimated.
     - Rebudgeted to 2.35 ns at slow.
     - cycle prints the worst duration of each step of the sequence.
   * - 13
     - moderate
     - The whole-macro runs were under-estimated.
     - Simulated lengths and minutes per bench, and CI logs each bench's time.
     - .ci/run prints the time of every bench run.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - With PM = 0 and LM = 3 the LM line still carries the idle-high RMLOUT when the
       LATCH enable arms, so LATCH fires before a one-bit miss has detected.
     - RMLOUT is gated by the enable before the LM line as well as after it.
     - control runs codes 0/0, 3/3 and 0/3 at every corner (control_sequence), and
       function searches a one-bit miss at PM = 0 and LM = 3.
   * - 2
     - serious
     - READY rises before the key latches can take a new key, so a CLK raised as READY
       rises can search on a mix of the old and new keys.
     - KEYEN reopens with MLRST, and READY waits for the dummy search line to fall,
       which tracks a new key settling through the reopened latches.
     - cycle clocks each search from READY rising with every key bit changed and checks
       MATCH (back_to_back).
   * - 3
     - serious
     - A margin sequencer that samples READY only at its own clock edges never sees READY
       fall on a fast macro and fails every code.
     - The sequencer must catch the fall of READY in a flag that is cleared before each
       search and synchronise the flag.
     - Not built yet. The sequencer and its benches are on the pending list with this rule.
   * - 4
     - serious
     - Rows that the specification holds on extracted layout pass on the schematic row,
       with no DRC or LVS.
     - An analog configuration of ml_row, and every macro bench built from its extracted
       netlist.
     - Not built yet. The drawn and extracted ml_row are on the pending list, and every
       figure is reported as schematic.
   * - 5
     - serious
     - Nothing checks the code-0 LATCH against a late one-bit miss under mismatch.
     - detect runs the word row and the reference row under search_control and
       match_latch at code 0.
     - latch_slack (positive in every sample) and latch_slack_sigma (mean at least
       4 sigma) over 30 mismatch samples at every corner.
   * - 6
     - moderate
     - The held-precharge criterion (reference ML 30 mV above VM(I1) with N1 carrying
       twice the miss current) cannot be met, and its PMOS fallback never precharges.
     - N1 must carry twice the miss current with CS at VDD and ML at VM(I1), and SN
       must settle above VM(I2) with margin. A fallback PMOS would be driven from
       inverted CS. No fallback was needed.
     - sa_loop prints n1_current_ratio, sn_above_vm_i2_mv and the settled levels at
       every corner.

Second round, after the first circuit
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - serious
     - A two-level precharge whose weak hold device leaves 11 to 17 uA at slow to lift
       the last 0.165 V of the reference ML takes 0.8 to 1.2 ns, and with an 11 % current
       spread every search ends on the watchdog.
     - The two-level precharge was dropped. One P1 is sized for the slow precharge step
       with the reference's miss at +3 sigma, and no larger.
     - cycle at slow (step_reference_precharge_ps), detect with 30 samples at every
       corner, and the crossing runs (doc/crossings.rst).
   * - 15
     - serious
     - The boost's end, two gates after the trip, decides every crossing and costs about
       330 fJ over eight multi-bit misses at typical.
     - Dropped with the two-level precharge. PRE_N rises one control gate after RMLOUT
       falls at code 0.
     - energy prints the key path, array and control energy per search at every corner,
       and cycle prints the precharge-end step.
   * - 16
     - serious
     - BOOST_N had no level outside the crossing, fought the resets in idle and came back
       in evaluate at slow, so a one-bit miss could be latched as a match.
     - Dropped. Any state added to search_control has a defined level in every phase and
       on the watchdog path.
     - control_sequence from every power-up state, watchdog_recovery, function_corners.
   * - 17
     - serious
     - Launch, detect and LATCH were budgeted below the stages that they need at slow,
       which puts the extracted cycle near 3.45 ns.
     - Each step is budgeted at its stage count, 2.58 ns in all on the schematic.
     - cycle prints each step of the timing table at every corner, and the README shows
       them beside the budget.
   * - 18
     - moderate
     - A reference I2 of 4 to 8 times a data row's area adds 50 to 120 ps to detect at
       slow.
     - The reference I2 is sized by the spread that it removes against the delay that it
       adds, and detect carries 50 ps for it.
     - detect_spread and cycle at every corner.
   * - 19
     - moderate
     - With READY from reset-done, the dummy line's arrival falls only about 60 ps before
       READY, so a CLK raised as READY rises rests on timing alone.
     - READY waits for the dummy line to be back down.
     - back_to_back at every corner, and the cycle bench at the fast crossing.

Third round, after the second circuit
-------------------------------------

The second circuit missed the cycle at slow and the energy at typical. Its cycle and
energy benches were rerun with the control's and reference's nodes saved and the supply
split by phase, the plan was revised from those runs, and the revision was worked through
by hand as before (cases 20 to 25). The third circuit built the control part of it. The
per-row precharge cut-off of case 23 was built and run, and not taken (design notes, Third
circuit, precharge cut-off), so case 23 stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 20
     - serious
     - With the dummy key toggled at the reset, only the search latch holds READY low
       through a search, and a clear that reaches READY before the toggle pulses it high,
       so the next CLK is accepted before the key reaches the search lines.
     - The dummy input toggles at the launch behind its closed latch, and READY rises when
       the line equals its input again, which only KEYEN reopening allows, and only while
       CLK is low.
     - cycle and back_to_back count READY rises per search and fail one before the dummy
       line crosses half VDD after LATCH falls (ready_order_errors). control_sequence runs
       a case started with the dummy line unequal to its input and KEYEN closed.
   * - 21
     - serious
     - The reference detect and the LATCH step together are the code-0 margin, and the
       151 ps latch_slack at fast is the LATCH pulse width.
     - The two steps are to be sized from the detect bench at every corner. Not done in
       the third circuit: its reference detect is the second circuit's, and the detect
       bench that prints the arrival slack and the pulse width apart is on the cut-off
       branch only.
     - Open. latch_slack and latch_slack_sigma with 30 samples at every corner still
       hold the margin (at least 0.130 ns at fast in the sign-off run of 01511aa).
   * - 22
     - serious
     - The control steps were budgeted below their inversions.
     - Every step is budgeted by its inversions and each global net has a two-stage
       taper.
     - cycle prints each step with its inversion count and the 10 to 90 % edge of KEYEN,
       PRE_N, MLRST and LATCH. sl_path prints KEYEN opening to line arrival.
   * - 23
     - serious
     - No choice of P1 alone brings eight multi-bit misses under the energy limit.
     - Each row cuts its own P1 off at CHK. Built on its own branch and not taken, because
       its sampler network tripled the load on PRE_N and no row was cut in the merged runs.
     - Open. energy prints each data row's P1 conducting time, and make energy-misses
       records the energy by miss count.
   * - 24
     - serious
     - The control's 300 fJ was below the CV^2 of its own nets.
     - The control's supply is split into its drivers, dummy line, watchdog, match
       latches and the rest.
     - energy prints each branch's charge and energy per search beside its load list.
   * - 25
     - moderate
     - t_hold ended at KEYEN, but sl_driver makes KEYENB one inverter later, so a key bit
       falling at t_hold could lose a stored 1.
     - t_hold runs to KEYEN and every driver's KEYENB both closed.
     - key_timing at every corner, with every bit falling from 1 to 0 exactly t_hold
       after CLK and every bit changing exactly t_su before it.

Repairs found in the first circuit
----------------------------------

Items 1 to 5 and 7 were found by reading the first circuit's netlists, benches and
scripts and working cases by hand. Item 6 was seen by running the detect bench at the
three corners with its internal nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - energy took its window from CLK edges and divided by a fixed 3, so a search
       dropped because the cycle outgrew the period lowered the figure by up to three
       times.
     - The window runs from the first LATCH fall after the first CLK edge to the last and
       is divided by the LATCH falls in it. macro_check checks the searches.
     - energy_sequence (energy.errors), and the tests of the energy window in
       tests/test_macro_check.py, a dropped search among them.
   * - R2
     - serious
     - detect_sequence was judged only without mismatch, and a missing LATCH step was
       clipped to the end of the run, so latch_slack printed +1.7 ns.
     - detect_sequence runs 30 samples at every corner. A missing step counts as an
       error and gives a slack of -10 ns, MATCH of all three rows is checked, and the
       slack is taken inside match_latch (see the design notes for the node).
     - detect_sequence and latch_slack with 30 samples at every corner, and
       tests/test_detect_check.py.
   * - R3
     - moderate
     - sa_loop printed 180 degrees when the loop gain never reached 1, and its headroom
       could not go negative.
     - 0 degrees when there is no crossover, and a headroom from one CS sweep past VDD
       that can go negative.
     - Own rows sa_headroom, n1_current_ratio, sn_above_vm_i2, i2_above_i1 and the
       keeper ratios on sa_loop at every corner.
   * - R4
     - moderate
     - The ripple edges were placed by a hand estimate, and at fast the latch edge could
       sit in evaluate.
     - The ripple benches save PRE_N, MLRST and LATCH and count an error when an edge's
       midpoint lies outside its named phase. The edges are placed from the cycle
       bench's steps at each corner's ripple supply.
     - ripple_precharge, ripple_evaluate and ripple_latch (macro_check --ripple), and
       the ripple tests in tests/test_macro_check.py.
   * - R5
     - serious
     - With the reference held as a match, the fast LATCH enable stayed high for about
       seven gates after ready_int rose while the watchdog held expired high, and LATCH
       rang and captured reset MLOUTs.
     - The one-LATCH latch is cleared only in the launch, while precharged is forced low,
       so the enable cannot re-arm. The control bench's replica reference has a reset
       device and a never-detects case.
     - control_sequence, watchdog_recovery and watchdog_stuck_match.
   * - R6
     - serious
     - LATCH rose to about 0.2 V after every normal search, 0.5 to 0.65 ns after MLRST,
       which under mismatch could grow into a strobe that stores every word as a miss.
     - Removed with R5 at its cause.
     - control.sp, detect_check and macro_check count any LATCH excursion above 10 % of
       VDD outside the search's own strobe (latch_runts, latch_strays), in every
       whole-macro bench and in detect.
   * - R7
     - moderate
     - .ci/run installed pytest with pip into the first python3, which fails on a clean
       machine whose system Python is externally managed.
     - make test makes a virtual environment under build/ and installs pytest there.
     - .ci/run on a clean clone.
