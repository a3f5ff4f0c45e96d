Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix. Every
figure here is from the schematic view, run with ``signoff sim`` at one corner while
designing, on the bench that each entry names or on the block's own bench (sa_loop and
detect for the amplifier, sl_path and write for the drivers, control and watchdog for
search_control). The sign-off figures are in the README.

Netlisting
----------

- The leaf netlists came out with every device marked missing. The shell had ``PDK`` set
  to another kit, and ``PDK ?=`` in the Makefile did not override it, so xschem loaded the
  wrong symbol libraries. The Makefile now forces ``PDK`` to ihp-sg13g2.

Sense amplifier
---------------

- With P1 at 0.5/0.3 the reference settled with ML 335 mV below VM(I1) and SN at 0.39 V,
  so it never self-referenced. P1 was too weak against the miss current, and it was widened.
- Lengthening the I2 pull-down lowered VM(I2) instead of raising it, because a longer
  sg13_lv NMOS has a lower threshold in this kit. I2 is skewed high with two stacked
  minimum-length NMOS and a wide PMOS instead.
- Uncompensated, the precharge loop had 36.6 degrees of phase margin at slow (crossover
  616 MHz). A 2/0.5 NMOS capacitor on CS brings it to 59 degrees.
- The settled reference ML sits 20 to 24 mV below VM(I1), not above it, because CS must
  stay partly high for N1 to carry the miss current. The held-precharge criterion was
  restated as N1 carrying twice the miss current with CS at VDD and ML at VM(I1), and SN
  settling above VM(I2) with margin.
- Keeping P1 under twice the miss current, so that a two-bit miss never pulls MLOUT low in a
  held precharge, made the reference precharge 1.65 ns at slow against a 700 ps budget.
  The ML ramp alone took about 0.9 ns, and CS was kicked above VDD through the gate of N1.
- P1 was then made 1.2/0.13, and precharge at slow fell to 0.49 ns. A multi-bit miss may
  now pull MLOUT low for a while in precharge. Its ML is already low when PRE_N rises, so it
  detects before any one-bit miss (0.14 against 0.26 ns at slow), and detect checks that.
  This departs from the plan, which kept every multi-bit miss low through precharge.
- A stronger P1 alone slowed detect from 0.26 to 0.32 ns at slow. SN settled near VDD and
  had further to fall through N1, and CS barely rose because N1's gate coupling beat the
  weak I1 pull-up. A smaller N1 (2.2/0.3) and a slightly wider I1 recovered it.
- A stronger I1 took the phase margin below 49.5 degrees at slow, and a larger compensation
  capacitor gave the detect time back. I1 at 0.6/0.5 and 2.4/0.5 with the 2/0.5 capacitor is
  the compromise.

Key path, write path and match latch
------------------------------------

- The first sl_driver had four stages from KEY to SL and took 366 ps at slow, which left
  about 85 ps of the 450 ps launch budget for the control. SL is now driven by one inverter
  from KB and SLB by one from K, and the worst output is 252 ps at slow. Each driver now
  loads KEYEN with 1.9 um of gate.
- The first match_latch was three stages from its storage node to MATCH and took 276 ps
  from LATCH at slow. The inversion was moved ahead of the clocked inverter, so MATCH is
  driven straight from the storage node, and it takes 172 ps.
- In a bench's control block a vector named ``c`` reads as the speed of light. Loop
  indices use whole words.

Search control
--------------

- LATCH set from latch_n let go_reset_n glitch low before LATCH had risen, so the reset
  could start without a strobe. The one-LATCH latch is now set from the LATCH net itself.
- A delayed-CLK accept window still started a search on an edge that came up to 200 ps
  before READY rose. READY is now sampled while CLK is low and held while it is high.
- Four slow watchdog stages (about 4 ns) expired inside a normal search at slow in the
  first, slow control. The stage count follows the code-3 search at slow.
- A control state that powers up with the search and LATCH-done latches both set returns to
  idle with no LATCH, because its strobe has already happened. The power-up cases expect
  that.
- The transient operating point at slow failed to converge with the reference loop closed,
  although a plain operating point converged. The control benches ramp VDD from 0 and let
  the block come up into idle by itself.

- The first control took 6.2 ns from CLK to READY at slow at code 0. Every path ran
  through small gates at fan-outs of 6 to 18, about 150 ps a stage, and code 0 went
  through the selector and the PM line. Bypass paths for code 0, wider gates on the
  search latch and a PRE_N driver built as a NAND brought it to 3.76 ns, and tapered
  gates with a skewed RMLOUT sense to 3.33 ns (control bench, with a replica reference).
  In the whole macro the third gives 3.72 ns (cycle bench at slow, sign-off run of commit 12884ad), still over the
  3.0 ns limit, because the control gates remain about 130 ps a stage at slow.
- A CLK raised 150 ps after READY rose was ignored at slow, and the cycle bench stalled.
  READY drove the pin and armed the accept latch at the same time, and arming took two
  more gates. The accept latch is now armed from the idle condition directly and READY
  is taken from the armed latch, so READY high means the next edge is accepted.
- The energy of the costliest search came to 22 fJ per bit at typical with the second
  control and 24.3 fJ with the third (energy bench), against 12. P1 was
  widened for the precharge time, so it feeds eight multi-bit misses about four times
  the budgeted current, and the control's wide gates and slow watchdog edges draw far
  more than the 250 fJ budget.

Simulator
---------

- The operating point of the whole macro took 5 minutes at slow by gmin stepping, and
  with the cell latches forced by initial conditions it did not converge in 15 minutes.
  Whole-macro runs start from initial conditions (``uic``) with the control latches
  set to idle, and the first event comes 1 ns later.
- Every ml_row instance came out unpowered. ngspice replaces an instance node after the
  100th by the parameter of the same name, and signoff defines ``.param vdd``, so the
  row's 101st node (VDD) became a separate floating net. Ports of a ``.subckt`` line are not
  affected. ref_row and tcam_array pass the supply under the local name VPWR.

Benches
-------

- The first READY-clocked cycle run gave MATCH one search late. The bench's toggle fed the
  master latch from the inverted slave, so the flip-flop copied itself and never toggled
  on READY falling. The master now samples the slave node, and its nodes start from
  initial conditions.
- The same bench then gave 11 errors at fast in the sign-off run. READY glitched low at
  power-up, which toggled the keys once before the first search. The toggle is now
  clocked from CLK, which stays low until the run starts.
- The detect run at slow reported a 2.1 ns precharge. The run starts from initial
  conditions, and PRE_N glitched low at power-up, which the script took as the start of
  precharge. The script now takes the first PRE_N fall after the CLK edge.
- The stuck-reference runs first showed READY late and LATCH ramping to about 0.75 V with no
  search running. The benches' own copy of ref_row passed VDD as the 101st node of
  ml_row, the same ngspice trap as above, so the reference row was unpowered and RMLOUT
  sat near 0.6 V. The copies now use VPWR. With that fixed, the two-bit-miss reference
  still precharges, slowly, because P1 carries more than twice the miss current, so that
  run no longer reaches the watchdog. The matching reference does reach it, and that run
  still misses (see the pending list).
- The energy bench took its window from CLK edges of the stimulus and divided by three. A
  search dropped because the cycle outgrew the period would still have been divided in,
  and the window also missed the key change of its first search, which comes before its
  CLK edge. The window now runs from the first LATCH fall after the first CLK edge to the
  last, divided by the LATCH falls between them, and the searches are checked against the
  pattern (energy_sequence). Re-reading the first circuit's run with the new window gives
  677 fJ for the key path instead of 478, and 25.8 fJ per bit (energy bench at typical,
  schematic, commit 6c26929).
- Whole-macro runs printed every 5 ps, and ngspice caps its time step at the print step.
  A 10 ps print step runs the macro 1.5 times faster and moves a LATCH edge by 3 ps
  (3.5 ns of the energy run at typical). A 25 ps step moved it by 10 ps. The stimulus
  writer now uses 10 ps.
- KLU ran the same 3.5 ns of the whole macro in 2.0 minutes against 1.7 for the default
  sparse solver, so the default stays.
- The sign-off run of commit 2fbf774 took 321 CPU minutes (1 h 9 min on 8 cores), against
  200. Whole-macro runs with a 10 ps largest step are bound by that step, so a relative
  tolerance of 1e-3 instead of 1e-4 gave the same slow cycle within 0.01 ps, while a
  20 ps step with 1e-3 halved the run (326 to 167 s) and moved the slow cycle by 16 ps
  (scratch runs of that sign-off's cycle deck). The detect deck at typical ran 1.5 times
  faster with 1e-3, and its detect time moved by 0.8 ps. The tolerance is now 1e-3, and
  the benches whose checks hold far more than 10 ps of margin allow a 20 ps step through
  the pattern's max_step: function, function_full, margin and leakage (MATCH and
  strobes), ripple (edges at least 145 ps inside their phases) and the stuck-reference
  runs (READY 0.45 ns inside its 9.0 ns bound at slow). cycle and energy keep 10 ps.
- The write bench at slow had not finished after 30 minutes in that sign-off run: the
  operating point with every cell forced by .ic went into gmin stepping and stayed there.
  The run now starts from the initial conditions (uic), as the whole-macro runs do.
- The sign-off run of commit 36af76f gave a ripple phase error in ripple_latch at slow:
  the rising edge sat 4 ps before LATCH rose. The two searches of a ripple run see
  different supplies, the first the low level and the second the high one, and at slow
  their latch phases lay 2.66 and 2.18 ns after CLK, while one offset of 2.44 ns served
  both. Each edge now has its own offset, at its own search's phase midpoint, and every
  edge lies at least 145 ps inside its phase at the three corners (ripple benches, signoff
  sim of commit 221e4ad's benches).
- The energy bench at slow gave 2 LATCH errors and one search in its window, because its
  clock period of 3.0 ns was shorter than the slow cycle (energy bench at the three
  corners, circuits of commit 30add65). Its searches now follow READY, through the same
  clock gate and key toggle as the cycle bench (benches/ready_clock.inc), so each corner
  runs at its own cycle. Those bench gates first drew from the macro's supply source and
  added 156 fJ per search to the total at typical; they now have their own source. The
  typical figure went from 25.0 to 24.5 fJ per bit, since the idle time between searches
  is gone and the keys now come from the toggle.
- The write bench ran for 8 minutes at typical with a 2 ps largest step, and did not end
  in 50 minutes at the slow crossing. A 10 ps step gives the same write times within 2 ps
  at typical in 4 minutes (scratch runs of the typical deck).
- The sign-off run of commit 221e4ad took 205 CPU minutes. Its slow sa_loop took 11.6
  minutes (and 7.6 more in the keeper fault), nearly all in the four operating points,
  which went into gmin stepping on the rows held by leakage alone. With KLU the same slow
  deck took 34 s and printed the same figures to the last digit, and the slow cycle deck
  of that run took 197 s against 264 s with the same step figures (scratch runs of both
  decks). This reverses the earlier KLU run above, which had a relative tolerance of
  1e-4 and a 5 ps print step. Every simulation now uses KLU. No bench runs .noise, which
  KLU breaks.

Second circuit, sense amplifier and reference
---------------------------------------------

Figures in this section are from the schematic, on the sa_loop and detect benches at the
corner named, while designing.

- Halving I1 and its compensation capacitor dropped N1's current ratio to 2.0 at slow.
  N1 was widened from 2.2 to 2.6 um, which gives 2.44. The phase margin stays at 55.6,
  64.2 and 58.3 degrees (typical, slow, fast).
- The reset took 358 ps at slow, with a keeper-held ML0 near 0.7 V cleared last. The ML
  reset was widened from 0.6 to 1.2 um (200 ps), and an SN reset of 0.3 um was added.
- The reference precharge misses its 550 ps step at slow. The ML charges at about
  C_ML x VM(I1) over P1's current less the miss current, and SN must rise well above
  VM(I2), whose stacked pull-down is barely on at slow and cold. P1 widths of 0.8, 1.0,
  1.2 and 1.5 um gave 905, 749, 674 and 591 ps. Meeting 550 ps needs about 2 um, which
  adds about 60 % to the current of every multi-bit miss and goes against the array
  energy. P1 stays at 1.2 um (697 ps in the detect bench at slow).
- The reference's own output stage costs detect time. A reference I2 of 1, 4, 6 and 8
  times a data row's area gave 417, 534, 623 and 705 ps of reference detect at slow,
  because the reference SN must fall about 0.45 V on one miss current and a larger I2
  doubles its capacitance. Skewing the buffer took 30 to 40 ps off precharge and added 60
  to 100 ps to detect. The 4x I2 with a balanced first buffer stage was kept (537 ps).
- The detect spread over 30 samples is 0.082, 0.088 and 0.060 (typical, slow, fast),
  under the 0.10 limit but over our 0.08 target. Detect time correlates only -0.24 to
  -0.35 with the reference precharge, so the word's own miss current and I2 offset
  dominate. Doubling the data I2 gave 0.074 at typical and 0.089 at slow. The best at slow
  was 0.083, with the reference I2 at 8x and 705 ps of reference detect.
- Timed at the match latch's storage node, the LATCH slack came out two-valued (0.25 or
  0.46 ns at slow), because that node's state after power-up varies by sample and an
  initial condition did not hold it. The slack is timed from the later of LATCH opening
  and the latch's input node reaching the miss level, and the storage node must still
  hold the miss at the end.
- sa_loop lost its vectors between two DC sweeps. One sweep serves both now.

Second circuit, search control
------------------------------

Figures in this section are from the schematic, on the control and watchdog benches with
their replica reference, at the corner named, while designing.

- The one-LATCH latch was never cleared and the next search reset itself at slow. The
  clear came from a slow go_n into a NOR latch, and the launch window closed first. The
  latch is now an OAI21 cleared by launch_n, the NAND of go and the dummy line, with a
  wider clear PMOS. Because it is cleared only in the launch, while precharged is forced
  low, the LATCH enable cannot re-arm after the strobe. That removed both the LATCH runt
  after every search and the ringing of the stuck-match watchdog case.
- PRE_N rose 420 to 640 ps late at codes 1 to 3 at slow. The precharged_n path ended in a
  0.6 um PMOS and a minimum NAND. It now ends in a 2.4 um PMOS and a double-width NAND.
- Lengthening the watchdog's starving devices from 4 to 12 um barely changed its delay,
  because their channel capacitance takes the stage's output charge as soon as the stack
  conducts. The stage count was raised instead.
- The first check on the watchdog reported errors at typical, because the watchdog
  expires harmlessly in idle while CLK is held high. The check covers only the timed
  search.
- In the whole macro with the first circuit's reference output, every search ended on the
  watchdog. The new PRE_N and LATCH gates take RMLOUT directly and load it with about
  20 fF, into which the old I2 output fell too slowly. The reference row now has its own
  buffered output stage.
- Reducing the KEYEN load of each key latch to 0.6 um made the worst SLB edge 368 ps at
  slow against 241 ps, 0.75 um gave 304 to 334 ps, and 0.75 um with the old output
  stages 292 to 334 ps with 6 % more charge per toggle, because a slower KB adds crowbar
  current in the search-line drivers (sl_path, scratch decks at slow).
- The power-up case 100 of the watchdog bench (search latch set, the rest clear) counted
  one LATCH excursion too many at slow. A scratch run of that case at ss, 1.08 V and
  -40 C showed the precharge-end latch half set for 0.7 ns after the supply ramp while
  RMLOUT was still high, so the latch margin line took a partial pulse through its
  enable. At code 3 that pulse reached the slow strobe after precharged had settled high
  and made a LATCH runt of 0.24 V before the search's own strobe. The enable now also
  takes PRE_N, so the line is held empty for the whole precharge. The runt is gone, and
  the watchdog bench meets watchdog_recovery at the three corners and at ss, 1.08 V and
  -40 C with typical resistors, and control_sequence at the three corners (signoff sim
  of the working tree after commit b9fc5c1, schematic). Code 0 does not use the line,
  but PRE_N now carries the fourth input of a ctl_nand4, 2.6 um of gate. In the sign-off
  run of commit f880bfc the slow cycle went from 3.669 to 3.694 ns (launch 654 to 667 ps,
  precharge end 185 to 194 ps), the typical energy from 24.50 to 24.62 fJ per bit, and
  detect_spread at slow from 0.0668 to 0.0754 (the one-miss detect sigma from 26.6 to
  29.1 ps). The slow detect bench with 30 samples gave 0.0668 with the ctl_nand3 enable
  and 0.0754 with the ctl_nand4 one, and the same 0.0754 with and without KLU, so the
  spread comes from the heavier PRE_N edge. A minimum-size enable input would take most
  of that load off PRE_N, and it was not tried in this session.

Third circuit, search control
-----------------------------

The control was rebuilt around the accepted CLK edge. CLK and the accept latch meet in
three launch gates (ctl_pre_gate for PRE_N, one ctl_rst_gate each for MLRST and KEYEN),
and each gate drives a two-stage taper on the net's own supply, so CLK reaches every
global net in three inversions. The search latch is set beside that path and holds the
three gates once the launch has cleared the accept latch. MLRST and KEYEN rise through
the same gates when a small copy of the LATCH driver (strobe) falls, so they stay high
from the end of one search to the launch of the next. The dummy search line is now its
own cell (dsl_driver): a toggle latch that is open while KEYEN is low takes the inverse
of the line, and a pair of gated NAND latches drives the two dummy lines once KEYEN
rises. READY is armed by one OAI gate that compares the rising dummy line with the
toggle, so it cannot rise before the line has moved after the reset, and it rises once
per search. Every control driver, the dummy line and the watchdog have their own supply
port, which the macro wires through its own 0.2 ohm resistor.

.. list-table:: Supply ports of search_control, first on its line
   :header-rows: 1

   * - Port
     - Feeds
     - Resistor in wicketmatch
   * - VDD
     - logic, accept and search latches, margin lines, READY
     - rctl
   * - VDD_KEYEN
     - KEYEN taper
     - rkeyen
   * - VDD_PRE
     - PRE_N taper
     - rpre
   * - VDD_MLRST
     - MLRST taper
     - rmlrst
   * - VDD_LATCH
     - LATCH driver
     - rlatch
   * - VDD_DUMMY
     - dsl_driver and the dummy column
     - rdummy
   * - VDD_WATCH
     - watchdog chain and its last gate
     - rwatch
   * - VSS
     - ground
     -

The eight match latches sit on rmatch. The signal ports follow VSS in the old order
(CLK, RMLOUT, PM0, PM1, LM0, LM1, KEYEN, MLRST, PRE_N, LATCH, READY).

Figures in this section are from the schematic on the named bench and corner, run with
``signoff sim`` on this branch while designing. The control and watchdog benches use the
replica reference, the cycle and energy benches the whole macro with the drawn data
rows.

- The first cut met control_sequence at slow (0 errors in the five cases, including the
  new one that starts with the search latch set, KEYEN closed and the dummy line unequal
  to its input) but measured 2.87 ns from CLK to READY on the replica. Every internal
  node had 100 to 150 ps edges. The taper first stages were a quarter of the output
  stage and the launch gates drove both the MLRST and KEYEN tapers.
- With the dummy line compared by an AOI22 on the falling line, the ready step (LATCH
  falling to READY rising) took 980 ps at slow on the control bench. The compare now sits
  in the arming gate and senses the line that rises, one stage earlier, and the dummy
  latch is a pair of gated NAND latches rather than a clocked inverter, because the
  clocked inverter's PMOS waited for a local KEYEN complement. That gave 665 to 720 ps.
- The precharge end waited for the accept latch to clear. The launch gates hold PRE_N low
  while CLK and accept are both high, and accept cleared only after the search latch
  had gone through done_n, about 700 ps after CLK at slow and after RMLOUT fell at fast,
  where the control bench's precharge end read 238 ps. go_set_n now clears the accept
  latch directly, and the arming gate's CLK and go_n pull-ups were widened to 2 um.
- Taking MLRST and KEYEN from LATCH itself loaded LATCH with two reset gates and gave a
  126 ps LATCH edge at slow. They now take strobe, a ctl_nand2_x4 beside the LATCH
  driver, which also ends the pulse through latched_n. A ctl_nand2_x2 there was too weak
  (228 ps edge) and made the slow cycle 3.31 ns.
- At slow the cycle bench's CLK edge is 382 ps (10 to 90 %), because the bench's clock
  inverter drives about 16 um of launch-gate input. The launch step is measured from the
  CLK midpoint and carries part of that edge.

.. list-table:: Cycle bench at slow_1p08V_m40C, schematic control with drawn data rows
   :header-rows: 1

   * - Commit
     - Cycle (ns)
     - Launch (ps)
     - Precharge end (ps)
     - LATCH (ps)
     - LATCH to READY (ps)
   * - second circuit, f880bfc
     - 3.694
     - 667
     - 194
     - 569
     - 845
   * - afb4026
     - 3.178
     - 355
     - 316
     - 468
     - 761
   * - working tree after 846b36b, larger KEYEN and MLRST tapers
     - 3.205
     - 319
     - 286
     - 488
     - 818
   * - 4d9f70a
     - 3.200
     - 321
     - 285
     - 488
     - 811
   * - c085353
     - 3.203
     - 325
     - 285
     - 488
     - 815
   * - 60c5e6a
     - 3.229
     - 335
     - 281
     - 488
     - 820
   * - bf95b79
     - 3.254
     - 338
     - 301
     - 498
     - 821

The reference precharge and detect were 733 and 570 ps in each of the last three runs.
In the run of c085353 the 10 to 90 % edges were 99 ps on KEYEN, 74 ps on PRE_N, 94 ps on
MLRST and 96 ps on LATCH, with one READY rise per search, none before the dummy line
moved, no error and no reset residue (back_to_back and reset_residue met). The run of
4d9f70a had a 101 ps KEYEN edge, and the KEYEN and MLRST output stages were widened for
c085353. In the run of 60c5e6a, where MLRST lets go 44 ps before PRE_N falls, the edges
were 99, 73, 98 and 96 ps, with the same READY order and no residue. CHK is not in these
runs, and the cycle check says so in its output.

In the run of 60c5e6a the control's four steps add up to 1924 ps at slow against 1380 ps
of budget, so the cycle stays above the 3.0 ns limit with the present reference (1308 ps
of precharge and detect against 1150). Each step takes its budgeted inversions (three for the launch and
the precharge end, five for LATCH, seven from LATCH to READY) at 80 to 130 ps a stage
rather than the planned 70. The bench's CLK edge, the 150 to 170 ps RMLOUT edges and the
three-PMOS pull-ups of the launch gates account for most of the difference. No further
attempt was made in this session.

The energy bench was run at typ_1p20V_27C in a scratch clone whose energy deck and
check also saved the new supply branches. With the circuit of the 3.205 ns run the
control drew 1297 fJ per search: 719 fJ for the logic on VDD, 177 for KEYEN, 87 for
PRE_N, 102 for MLRST, 61 for LATCH, 84 for the dummy line, 37 for the watchdog and 30 for
the match latches, against 926 fJ for the second circuit and a budget of 350. With the
circuit of 4d9f70a it drew 1310 fJ (735 for the logic, 34 for the watchdog, the rest
unchanged), and the macro 29.3 fJ per bit (key path 880, array 1560 fJ per search). The logic's share
grew with the gates that were widened for the timing above, and the four drivers alone
come to 427 fJ with the present loads, most of it in KEYEN's seventeen key latches.

- The never-detects case of the control bench at ss, 1.08 V and 125 C (a crossing corner)
  still missed with the thirteen-stage watchdog: it expired 8.35 ns after CLK, and READY
  was low when the bench's next search was due. Halving the clear devices of every stage
  (0.3 to 0.15 um), which also takes charge off the watchdog supply, and cutting the chain
  to eleven stages brought READY back 6.9 ns after CLK there, but then the watchdog came
  within a few picoseconds of the code-3 search (4.95 ns from CLK to READY) and expired
  as READY rose. With thirteen stages of the smaller size both cases passed at that corner,
  and at ff, 1.32 V and -40 C the watchdog expired as the code-3 search ended (2.05 ns),
  because the starved stages speed up more than the search there. Fifteen stages, with the
  last gate cleared by READY itself instead of its buffered copy, met control_sequence at
  both crossing corners: never-detects READY at 7.91 ns against the bench's 8.9 ns at ss,
  1.08 V and 125 C, and a 0.32 V partial rise of expired as the code-3 search ended at ff,
  1.32 V and -40 C, where the never-detects case took 2.90 ns. That margin is thin, and
  the other crossing corners and the watchdog bench at every corner must be run again on
  this chain.

- reset_residue missed at fast (17 nodes, worst SN at 13.7 % of VDD at the MLRST
  release, cycle bench of c085353 at fast_1p32V_125C). Both launch gates had the same
  launch pair, and MLRST fell 12 to 13 ps after PRE_N, so P1 charged every SN before the
  reset let go. The MLRST gate's launch pair and taper were widened and PRE_N's output
  NMOS narrowed (3.0 to 2.6 um), so MLRST now leads PRE_N. With that change (60c5e6a)
  the worst residue at fast was 0.63 % and reset_residue and back_to_back were met at fast
  and typical; the typical cycle was 2.104 ns and the fast one 1.696 ns.

- function missed at slow (4 errors, 451eeb6). The early search's 0.25 ns CLK pulse was
  not accepted, and one code-3 search launched without a LATCH when its CLK edge came as
  READY rose. The search latch needed done_n high to hold, and done_n stayed low in idle
  until the launch had cleared latched, which took longer than the short pulse. latched is
  now cleared in idle, once go and precharged are both low, so done_n is high before the
  launch and the search latch holds two gates after CLK rises. The accept latch is
  cleared from go_n again. With that change function and control_sequence were met at
  slow (signoff sim of the working tree after 451eeb6). The other corners, the watchdog
  benches and detect were not rerun on it.
- watchdog_recovery missed at fast (power-up case 100, no LATCH) because the seeded state
  did not hold: strobe rose with the supply and set latched during the ramp, so the block
  came up as case 110 and recovered correctly without a LATCH. The watchdog bench now seeds
  the strobe's inputs as well, and watchdog_recovery was met at fast and slow.

Drawn row
---------

Figures in this section are from the extracted layout of ml_row, on the row_detect bench.

- Magic's netlist writer ran for over 10 minutes without output while port labels sat on
  Metal1 over the VDD and WL rails. Those labels now sit on Metal2 over a via, and VSS is
  labelled on its Metal2 strap. The cause inside Magic was not found.
- getcell places a cell by its bounding-box corner, so every tcam_cell moved 0.15 um and
  DRC flagged the shields and labels. Cells are placed with ``getcell NAME child 0 0``.
- Rerunning the script painted over the .mag files of the previous run, which shorted
  every net of the amplifier. The script deletes them first.
- A dummy poly overlapped its neighbour's diffusion and formed an extra PMOS, because the
  placement ignored the dummy's width. A device's x is now its west edge, dummies
  included.
- KLayout's deck refused the first clean Magic drawing: 0.30 um square taps (Act.d,
  pSD.k), an n-tap 0.325 um from the pull-up gates (pSD.a, pSD.i), a via pad on a 0.20 um
  WL rail (M1.b) and small label pads (M2.d). Taps are 0.80 by 0.30 um, one n-tap per cell
  sits between the two halves, WL is 0.22 um wide and label pads are 0.30 by 0.50 um.
- The first drawing detected in 0.342, 0.752 and 0.285 ns (typical, slow, fast) with 57.7
  fF on ML and the shields 0.21 um away. Removing one net's extracted capacitance at a
  time at typical showed SN dominating (0.284 to 0.133 ns), then MLOUT, CS and ML. The
  shield gap became 0.50 um, the channel track pitch 0.8 um, the SN devices were placed
  together and each Metal3 channel column at the median of its net's contacts. SN fell
  from 10.9 to 3.0 fF and CS from 12.9 to 5.1 fF, and detect to 0.181, 0.336 and 0.146 ns.
- WL carries 30.9 fF after the substrate taps moved under the lower shield and the VSS
  rail was narrowed (39.5 fF before), against the 12 fF estimate. ML carries 27.0 fF
  against 19 fF.

Key path
--------

- The key path drew 677 fJ per search at typical against 350 (energy bench). sl_path at
  typical gave 37.3 fJ per KEY toggle and 4.4 fJ per KEYEN cycle, where one line edge
  needs about 16 fJ. Most of the rest is the 2.0 um clocked input stage, the 2.4/1.2 SLB
  driver and 1.9 um of KEYEN gate.
- A key latch made of a transmission gate with a clocked keeper, SLB driven from the
  latch node and SL from its complement, and 0.6 um of KEYEN gate, brought the key path
  to 343 fJ per search in the whole macro at typical (15.6, 19.6 and 25.5 fJ per toggle
  at slow, typical and fast in sl_path, with no hold error there). In the whole-macro
  cycle bench at slow it gave 2 wrong MATCH bits on the schematic rows, and 0 on the
  drawn row, but with bit 0's search lines moving during the hold: SL0 sagged to 0.8 V
  in two searches and toggled fully in a third, and the KEY0 pin itself was pulled to the
  opposite level for about 350 ps after KEYEN opened, as if the latch fought its 1 kOhm
  source while transparent. The cause was not found, so this driver was not taken and
  the key path stays at the first circuit's 677 fJ. It is the third attempt on the key
  path's share of the energy row, after the first circuit's driver and the 0.6 and 0.75
  um KEYEN loads of the search-control notes above.
- The first transmission-gate latch clocked only the keeper's NMOS, to hold KEYEN to
  0.45 um. The key fought the keeper PMOS on every fall, and SL fell 356 ps after KEY at
  slow (sl_path). A 0.5 um long keeper PMOS gave 266 ps and 1.2 fJ more per toggle. The
  keeper PMOS was then clocked by KEYEN too.
- With the SLB driver at 0.8/0.35, sized for a real column, the macro's typical cycle grew
  from 2.44 to 2.55 ns (energy bench), because the dummy SLB also carries about 14 fF of
  the control's sense gates.

Crossings
---------

Figures in this section are from ``make crossings`` on the circuits of commit 06de383
(doc/crossings.rst holds every run's output), except where an item names another run.

- At ss, 1.08 V and 125 C the control bench's never-detects case left READY at 0.31 V at
  15.4 ns, 8.9 ns after its CLK edge, where the bench expects the watchdog to have ended
  the search; the watchdog's expired signal peaked at 14.55 ns. The current-starved
  watchdog is slowest hot at the low supply. It was not resized in this session and
  stands on the pending list.
- On the circuits of commit b5f4b45 the control bench alone at ss, 1.08 V and 125 C
  (``signoff sim crossings/wicketmatch_crossings.toml control --corner ss_1p08V_125C
  --samples 0``) still misses the never-detects case; its figures are on the pending list.
  The note recorded with commit c085353 (Third circuit, search control) has the
  fifteen-stage watchdog meeting that case in a scratch run, and the cause of the
  difference was not traced. The other crossing corners were not rerun on these circuits.
- The power-up case 100 of the watchdog bench misses at ss, 1.08 V and -40 C with both
  the typical and the best-case resistor and capacitor corners, as at slow, and stands on
  the pending list. Every other row of the six benches is met at all six crossings, and
  the cycle bench at ff, 1.32 V and -40 C gave no error with a 1.65 ns cycle.
- The watchdog's chain alone (13 starved stages and the last NOR, scratch decks of the
  circuits of commit dcbcc4c) expires 5.88 ns after READY falls at ss, 1.08 V and -40 C,
  6.45 ns at 125 C and 2.08 ns at ff, 1.32 V and -40 C, where the code-3 search takes
  1.83 ns to its LATCH. Most of the delay is in the rising edges of the NOR stages, whose
  PMOS is starved. A 6 um starving PMOS made the delay flat in temperature at ss (5.79
  and 5.82 ns), because the charge held in its longer channel lifts the output as soon
  as the stage runs, but it also cut ff, 1.32 V and -40 C to 1.81 ns. Adding stages to
  restore that corner brings the slow delay back to about 6.9 ns, so the spread is set by
  the supply, not by temperature, and the chain was left as it was. The control miss at
  ss, 1.08 V and 125 C stays on the pending list.
- The power-up case 100 is met at ss, 1.08 V and -40 C with typical resistors since the
  latch margin line is held empty through the precharge (Second circuit, search control).

Margin sequencer
----------------

The sequencer (rtl/margin_sequencer.sv) runs on its own 2.5 ns clock. After reset it waits
for READY, writes the eight words of its pattern and then makes 19 searches at each code
from 0 to 3, with PM = LM = code. The pattern holds six fully cared words, one word with
its upper byte X and one copy of word 0 with bit 3 invalid. The keys match each word,
give every word a one-bit miss and miss most words in several bits. MATCH is compared
with the ternary compare of the sequencer's own word table.

A search is launched in three cycles. The READY-fall flag is cleared, then released, and
CLK is raised for one cycle. The flag is set by READY falling, with no clock, and it and
READY each pass a two-stage synchroniser. The search is counted as made once the
synchronised flag has been seen and synchronised READY is high on a later cycle, and only
then is MATCH checked and KEY changed. A search whose READY fall is not seen within 6
cycles fails its code. If READY is not back within 24 cycles of CLK the test ends, and no
later code passes.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - done
     - high once the test has ended
   * - code_passed[3:0]
     - bit N high when every search at code N was correct
   * - passed
     - at least one code passed
   * - tightest[1:0]
     - the lowest passing code, valid while passed is high

The sequencer's rows were run with ``signoff sim signoff/wicketmatch.toml BENCH --corner
typ_1p20V_27C``, logic_bench and logic_reset at commit efcb5a8 and logic_flow at commit
ca1790d, which has the same sequencer and flow files. logic_bench runs the sequencer
around the real-number model, and logic_flow times the routed sequencer with the
parasitics that the flow extracted. CPU time is user plus system time of the whole
``signoff sim`` run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Result
     - CPU time
   * - logic_bench
     - 0 failures over seven runs: the good macro (code 0) and the dropped CLK edge
       (code 1) and the stuck READY (no code) with the slow and the fast model file, and
       the late one-bit miss (code 2)
     - 2.2 s
   * - logic_reset
     - 0 unknown outputs
     - 1.9 s
   * - logic_flow
     - 0 route violations, setup slack 0.263 ns (slow), hold slack 0.073 ns (fast),
       period 2.5 ns
     - 161 s on one thread

The planted fault (tests/faults/sequencer_flag_kept.patch) was applied to a copy of commit
efcb5a8, and ``python3 scripts/logic_sim.py bench`` printed 4 failures there, 2 in each
dropped-edge run, against 0 on the clean copy.

READY is not declared as a clock in the flow's SDC, so the paths into and out of the
flag's register are not timed. Every other path is timed with the 5 %
derate, which the flow carries into the SDC that it writes.

- The first bench selected its case with a ``case`` statement on a string plusarg, which
  Icarus 13 does not run. vvp printed ``VVP ERROR`` lines and carried on, and the drop
  and stuck runs ran as the good macro and reported no failure. The bench now sets flags in an if-chain, and the bench runner
  voids a run whose output holds any error or fatal line of the simulator.
- The first compare of MATCH was an inequality, which is unknown when MATCH is. With a
  model that returned MATCH unknown, the bench reported every code as passed in one case
  and unknown codes in another. The compare is now an if statement that fails the search
  unless MATCH equals the expected value, so an unknown MATCH fails the code in
  simulation. Synthesis gives the same logic.

Model
-----

Figures in this section come from the model bench (``signoff sim signoff/wicketmatch.toml
model --corner NAME``), which compares the real-number model with the whole macro whose
data rows are the extracted drawn row and the rest schematic.

- The first version of the bench, before commit 7a4215b, gave a 14 % access error at fast in
  the search at codes 2/1, with the model 0.29 ns late. The reference detects in 0.53 ns
  after a code-0 precharge end but in 0.23 ns after a PM 3 one, because the longer
  precharge end lets its ML settle, and the model took the code-0 detect at every code. The
  block run now gives every detect time at PM 0 and PM 3, and the model interpolates in
  the precharge-end delay. The error at fast fell to 1.1 %.
- The energy error of the bench of commit 7a4215b was 20 % at slow and 16 % at fast, with
  the model low. The key path came out at about 0.6 of the macro's, because the toggling
  column was built of schematic cells, without the 1.47 fF that the drawn row puts on each
  search line. The array error grew with the precharge time (-8 % at code 0, -29 % at PM 2
  at slow), because a two-bit miss stands near I1's threshold and draws less of P1's
  current than the wide misses of real keys. The column now carries the drawn row's own
  search-line capacitance, read from the extracted netlist, and the multi-bit row misses
  eight bits. The error fell to 4.9 % at slow and 3.9 % at fast.
- Icarus 13 gives true for ``$isunknown`` of a concatenation inside a forked automatic task,
  so every search came out unknown. The model tests KEY, PM and LM one at a time. Icarus
  13 also has no associative arrays, so the parameter names are a list that the reader
  searches.
- In the first block run the third search (LM 3) at slow outlasted its CLK pulse, so READY
  did not wait for CLK and the step from CLK falling to READY was not seen. CLK is now held
  past the end of the first search, and the reset and READY steps come from the other two.
- Timing a match's precharge to its CS passing half VDD gave 0.88 ns at slow against 0.54 ns
  to its MLOUT falling (make model-records of commit 62fe779). In a held precharge CS falls
  only far enough to turn N1 off, and it passes half VDD once the keeper lifts ML. The
  match's precharge is timed to MLOUT.
- With P1 drawn at twice its length (scratch copies after commit 7a4215b) no match finished
  its precharge late at slow or typical, and at typical and fast the one-bit miss never
  precharged, which still reads as a miss. At fast a match's MLOUT fell 9 ps after PRE_N
  rose and the macro still stored a match. A match that finishes late therefore gets an
  unknown MATCH in the model, not a miss, and the planted fault draws P1 at 0.5 um, where
  the macro stores 5 of 8 matches at fast as misses.

Third circuit, key path and energy
----------------------------------

Figures in this section are from ``signoff sim`` at one corner without mismatch, on the
bench named. sl_path holds one key driver, schematic, on a column of schematic cells. The
whole-macro benches hold the extracted drawn data rows and the rest as schematics. The
split of the search_control supply into branches is not on this branch, so every energy
run here was made with the branch resistors added to spice/search_control.spice and
spice/wicketmatch.spice as an uncommitted change, which moves no device.

The sixteen key drivers are now off the cycle's path, so they were sized for energy: a
minimum clocked-inverter latch (0.3/0.15 stacks, minimum forward and feedback inverters,
a minimum KEYENB inverter) and one 0.6/0.3 inverter to each search line. The latch stays
a clocked inverter on the KEY gate, so the pin never sees the storage node. The
transmission-gate latch of the second circuit was not tried again.

Key path attempts (key_fj_per_search, energy bench at typical):

- Second circuit's driver: 844 fJ (sign-off run of commit f880bfc).
- Minimum latch and 0.6/0.3 line drivers, commit 179dab6: 555 fJ, with 2788 fJ in total
  (21.8 fJ per bit), the array at 1387 fJ and the control at 846 fJ. sl_path at typical
  gave 36.3 fJ per key toggle on the macro's line load, against 35.0 fJ for the second
  circuit's driver on the older, lighter load of that bench.
- 0.8/0.4 line drivers with a 0.45 um input stack and forward inverter (sl_path only, not
  taken): 38.5 fJ per toggle at typical for 426 ps of key-to-line delay at slow, against
  36.3 fJ and 446 ps.

Failures and finds:

- The search lines in the macro are about 21 fF each, not the 10 fF of the budget, so the
  key path cannot reach 400 fJ with any driver. The drawn row's extraction gives 1.47 fF per
  row on SL0 and on SLB0 (0.65 fF of it to BL1_0 and 0.43 fF to VSS), and the array still
  adds its 0.6 fF wire estimate per row on top of that, for 8 x 2.07 fF of line and wire
  plus the compare gates. The line alone takes about 30 fJ of a 36 fJ toggle at typical,
  484 of the 555 fJ. The estimate duplicates wire that the drawn row already carries, and
  removing it would save about 110 fJ per search. It was then removed from tcam_array
  (bitlines too), since every data row is the drawn row. sl_path now loads each row's line
  with both, as the macro does, so its delays fit the whole macro (key to line 446 ps at
  slow in sl_path, 420 to 430 ps in key_timing).
- The cycle bench at slow failed back_to_back on this branch with the new driver (4
  errors: the last search's LATCH fell outside the run, and its MATCH was the previous
  search's). The dummy search line in search_control is a copy of sl_driver, and with
  the 14 fF of sense gates on its SLB the minimum driver added 166 ps a transition (448
  against 282 ps in sl_path with that load). The launch grew from 667 to 914 ps and the
  search from 3.69 to about 4.36 ns, beyond the 3.8 ns a search that the pattern allows.
  The dummy line gets its own fast cell in the new search control, and this branch was
  left with the dummy on sl_driver.
- The first reading of each row's P1 conducting time gave 277 ps for an eight-bit miss,
  while PRE_N was low for 659 ps (energy bench at typical). The check took the ML's fall
  as PRE_N rises for a cut-off. A cut-off now counts only while PRE_N is still below 10 %
  of VDD, and the same run reads 659 ps.

make energy-misses at typical (commit e273749 with the supply split, recorded in Energy by
miss count), with every data row a k-bit miss and every column toggling, gave 2431, 2622,
2705, 2735, 2768, 2789 and 2815 fJ per search for k = 1, 2, 3, 4, 6, 8 and 16.
Without a precharge cut-off every multi-bit miss conducts for the whole 660 ps of
precharge, so the array grows with k (984 to 1413 fJ) and the costliest k is 16. The
energy row's pattern (eight-bit misses of real words) gives 2788 fJ, within 0.01 fJ of
the eight-bit case of invalid and X cells, and 1 % below the costliest.

Key timing. t_su is the key-to-search-line delay less the CLK-to-PRE_N delay, and t_hold
runs from CLK to KEYEN below 10 % and every driver's KEYENB above 90 % of VDD, since the
input PMOS of the latch stays open until its own complement rises. The key_timing bench
moves every key bit exactly t_su before CLK and again exactly t_hold after it, in both
directions, and measures both needs in the same run. A setup search first sets the
complement of its key 1 ns before CLK, so every line makes a full swing at t_su.

The values in the bench are for the search control that launches from CLK in three
inversions. They were measured with that control merged into this branch as a scratch
change (search control of commit c085353, with a CHK branch resistor added), key_timing at
the three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Key to line (ps)
     - CLK to PRE_N (ps)
     - t_su need (ps)
     - t_hold need (ps)
     - t_su, t_hold in the bench (ps)
   * - typ_1p20V_27C
     - 269
     - 144
     - 125
     - 213
     - 130, 250
   * - slow_1p08V_m40C
     - 430
     - 218
     - 212
     - 318
     - 215, 355
   * - fast_1p32V_125C
     - 201
     - 111
     - 90
     - 165
     - 100, 205

At the pins the key edge comes about 18 ps ahead of the CLK edge, so each value applied
in the bench is its parameter plus 18 ps for setup and less 18 ps for hold, which leaves
19 to 29 ps over every need. The slow and typical setup values were raised by 15 and 10 ps
after these runs, which met the row with 200 and 120 ps. The needs were first measured
with the setup complement only 0.3 ns ahead, where the lines had not finished that swing,
and the slow setup need came out 13 ps lower (198 ps, search control of commit 846b36b).

With this branch's own search control the launch takes 542, 873 and 411 ps (typical, slow,
fast), so the setup need is negative (-281, -453 and -208 ps) and the hold need is 309,
460 and 262 ps, from the slower CLK-to-KEYEN path. key_timing therefore fails its hold
on this branch alone. The held 1 survived a key falling 15 ps before its KEYENB reached
90 % at slow (t_hold of 450 ps applied as 443 ps, need 458 ps), and every MATCH was right
with the setup applied about 180 ps short of its need in the first merged run at slow, because a line
that arrives during precharge still pulls down a missing ML. The bench's timing check, not
MATCH, is what holds the values to their need. With the search control of commit 846b36b
merged the same way, the cycle bench at slow met back_to_back (0 errors) with this key
driver, at a 3.19 ns cycle.

Energy by miss count with the new search control and the precharge cut-off (make
energy-misses at typical, with the search control of commit 3c39071 and the sense amplifier
of commit 1f39bf2 merged into this branch as a scratch change, not recorded in Energy by
miss count): 3478, 3730, 3902, 4108, 4158, 4154 and 4184 fJ per search for
k = 1, 2, 3, 4, 6, 8 and 16, with every MATCH right, the key path at 551 to 557 fJ, the
control at 1462 to 1598 fJ and a 2.29 ns cycle. In the four-bit case row 0's ML rose to
0.39 V and P1 conducted for the whole 767 ps of precharge, so no row was cut off in those
runs, and the costliest k was again 16.

Third circuit, precharge cut-off (not taken)
--------------------------------------------

Each data row was given its own precharge cut-off, built and run on a branch of its own
(commits b57c63b to c1fb3ed, kept in the history by a merge that takes none of its files).
Its srss_sa sampled SN, not ML, with a 1.0/0.3 NMOS against a 0.15/0.5 PMOS, and a NAND of
CHK and the sampler output switched P1's gate from PRE_N to VDD through a 0.5 um pass gate
and a pull-up. The reference row sampled its own SN with a copy and drove CHK over the
nine rows on its own supply, with no control state. The drawn row was redrawn with the
cut-off, and ``signoff run signoff/ml_row.toml`` ended SIGNOFF PASS on that branch.

- An inverter on ML could not be placed between an eight-bit miss's settled ML (0.14,
  0.17 and 0.26 V at slow, typical and fast, hand-run row deck) and the reference's
  settled level (0.394 V at slow) at every corner. Those that came close took 100 to 220 ps
  to switch. SN stands about one N1 drop above ML while P1 charges, so the sampler went on
  SN.
- The matching row cleared its sampler by 364, 242 and 347 mV (sigma 9.3, 7.8 and 25.9 mV,
  detect with 30 samples at typical, slow and fast), but CHK came 0.55, 0.93 and 0.35 ns
  after PRE_N fell, late in a reference precharge of 0.69, 1.09 and 0.49 ns.
- The pass gate and P1's gate network put about 11 fF a row on PRE_N against about 3 fF.
  With the second circuit's PRE_N driver the slow cycle went from 3.69 to 4.35 ns
  (reference precharge 1.17 ns, launch 0.80 ns) and typical energy from 24.6 to 32.5 fJ
  per bit (array 2165 fJ per search). PRE_N took about 400 ps to fall, so the cut landed
  only 100 to 200 ps before PRE_N rose. A series PMOS under P1 instead delayed RMLOUT by
  100 to 190 ps in a hand-run deck at typical.
- With the third search control merged as a scratch change, make energy-misses gave 3478
  to 4184 fJ per search and no row was cut off (a four-bit miss's ML rose to 0.39 V and its
  P1 conducted through the whole precharge), as recorded in the key path section above.

We therefore kept the second circuit's srss_sa and reference row in this circuit. The
cut-off needs CHK well before the reference's half way point, a sampler that does not load
PRE_N, and a PRE_N driver sized for whatever load remains. The reference's overshoot was
traced on that branch: N1's channel lifts CS from 1.20 to 1.48 V, so ML runs on to about
0.72 V. It was not reduced.

Third circuit, integration
--------------------------

- control_sequence missed at fast after the search control and key path were merged (14
  errors, ``signoff sim`` control at fast, commit 79fac6b). In the case whose CLK is held
  high past the end of a search, READY waits for CLK to fall and the watchdog runs on. At
  fast it expired 3 ns after the search, and since latched had been cleared in idle the
  slow strobe made a second LATCH. latched is now cleared in idle only while CLK is low
  as well, so an expiry under a held CLK finds it set. control_sequence was then met at
  slow and fast, and watchdog_recovery at fast (commit 4a293c9).
- ripple_latch missed at every corner in the sign-off run of commit f12285a (1 or 2 edges
  outside the latch phase). The ripple edges were placed at the phase midpoints of the
  second circuit, and the third control's latch phase is shorter and earlier (0.34 to
  0.60 ns, ending as MLRST rises one gate after LATCH falls). Every ripple edge was moved
  to the midpoint of its phase in that run, and the three ripple rows were met at the
  three corners (``signoff sim`` of each ripple bench).
- The array's column wire estimate of 0.6 fF a row on every search line and bitline
  duplicated the wire that the drawn row's extraction holds (1.47 fF a row on SL0), so it
  was removed. The key path then drew 438 fJ per search (energy bench at typical, with the
  third search control), against 555 fJ on the key path's own branch with the older control
  and the estimate in place, so not all of that drop is the wire.
