Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand.
Thirteen faults were found, and the plan was changed for each. A second reading of the
corrected plan against the specification found six more cases. After the first circuit
the plan was revised in the control and the precharge, and that revision was reviewed the
same way (second round, cases 14 to 19). The first circuit's netlists, benches and scripts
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
