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
(doc/crossings.rst holds every run's output).

- At ss, 1.08 V and 125 C the control bench's never-detects case left READY at 0.31 V at
  15.4 ns, 8.9 ns after its CLK edge, where the bench expects the watchdog to have ended
  the search; the watchdog's expired signal peaked at 14.55 ns. The current-starved
  watchdog is slowest hot at the low supply. It was not resized in this session and
  stands on the pending list.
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

Third circuit, sense amplifier and reference
---------------------------------------------

Figures in this section come from ``signoff sim signoff/wicketmatch.toml BENCH --corner
NAME --samples 0`` on this section's working tree, with the data rows extracted from the
drawn row and everything else schematic, unless an entry names a hand-run deck. The
hand-run decks hold schematic leaves only, with 22 or 27 fF of ML wire, and PRE_N and MLRST
from kit inverters driven through 1 kOhm. The baseline is commit 0ab2a93.

Each data row cuts its own precharge off at CHK. Its srss_sa carries a sampler on SN (a
1.0/0.3 NMOS against a 0.15/0.5 PMOS), a NAND of CHK and the sampler output LOW, an
inverter, and a pass gate from PRE_N to P1's gate with a pull-up that holds P1 off once the
NAND has fired. A cut row's ML and SN then fall through its own misses, so the cut holds
itself until CHK falls. LOW is pulled up while MLRST is high. The reference row samples its
own SN with a copy of the sampler and drives CHK over the nine rows through three inverters
on their own supply VCHK. The reference's own P1 sits behind the same pass gate and
pull-up, held on, so its P1 sees the data rows' gate network.

CHK is made in the reference row and holds no control state. It is a function of the
reference's SN alone, so it rises as the reference passes the sampler's level in
precharge and falls as that SN falls, in evaluate or in the reset. No control phase, power-up
state or watchdog path can leave it set, and search_control needs no new input or output.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - srss_sa
     - ML PRE_N MLRST CHK MLOUT VDD VSS
   * - srss_ref
     - ML PRE_N MLRST RMLOUT CHK VDD VCHK VSS
   * - ml_row
     - VDD VSS PRE_N MLRST CHK WL MLOUT, then SL, SLB, BL0, BL0B, BL1, BL1B as before
   * - ref_row
     - VPWR VCHK VSS PRE_N MLRST RMLOUT CHK
   * - tcam_array
     - VPWR VCHK VSS PRE_N MLRST RMLOUT, then MLOUT, WL, SL, SLB and bitlines as before

We depart from the plan in three places:

- The sampler watches SN, not ML. In hand-run DC sweeps, inverters on ML made of a 0.5 to
  2 um NMOS of 0.2 to 0.5 um length against a 0.15 um PMOS of 0.5 to 4 um switched at
  0.37 to 0.62 V at slow, 0.31 to 0.56 V at typical and 0.22 to 0.48 V at fast, and took
  100 to 220 ps from ML passing their level to a half-VDD output on a ramp like a match's.
  In the hand-run row deck an eight-bit miss settles at an ML of 0.14, 0.17 and 0.26 V
  (slow, typical, fast), and sa_loop settles the reference at 0.394 V at slow. No inverter
  sits between those at every corner near half of VM(I1), and the ones that come close
  are slow. While P1 charges a row, SN stands about 0.1 V above ML at typical (N1's drop at
  P1's current), so an inverter of moderate skew on SN samples ML near 0.3 V. sa_loop gives
  its level on SN as 0.421 V at slow and 0.384 V at typical.
- CHK rises later than half way to VM(I1): 0.48, 0.84 and 0.31 ns after PRE_N falls
  (detect at typical, slow and fast), against a reference precharge of 0.63, 1.00 and
  0.46 ns. The sampler and the three driver stages take 130 to 190 ps between them (hand
  deck at typical). The matching row's margin is large (below), so CHK could come earlier
  with a faster sampler. Removing one driver stage gained only 20 ps in the hand deck.
- P1 is switched at its gate by a pass gate, not cut by a series device. In the hand deck
  at typical a series PMOS of 2.4 and 4.0 um under P1 delayed the reference's RMLOUT by
  190 and 100 ps, and the pass gate by 20 ps. The pass gate loads PRE_N, though (below).

Detect bench with 30 mismatch samples at each corner, circuit of commit 2d1fb77 (mean and
sigma; the baseline is commit 0ab2a93 at samples 0):

.. list-table::
   :header-rows: 1

   * - detect
     - typical
     - slow
     - fast
   * - reference precharge (ns), baseline
     -
     - 0.791
     - 0.373
   * - reference precharge (ns)
     - 0.688 (0.010)
     - 1.088 (0.018)
     - 0.493 (0.008)
   * - reference detect (ns), baseline
     -
     - 0.600
     - 0.491
   * - reference detect (ns)
     - 0.449 (0.023)
     - 0.649 (0.042)
     - 0.522 (0.022)
   * - one-miss detect (ns), baseline
     -
     - 0.396
     - 0.310
   * - one-miss detect (ns)
     - 0.344 (0.015)
     - 0.539 (0.030)
     - 0.386 (0.014)
   * - CHK after PRE_N falls (ns)
     - 0.550 (0.008)
     - 0.934 (0.015)
     - 0.351 (0.005)
   * - cut_match_margin (mV)
     - 364 (9.3)
     - 242 (7.8)
     - 347 (25.9)
   * - arrival slack (ns)
     - 0.401 (0.021)
     - 0.541 (0.041)
     - 0.353 (0.022)
   * - LATCH width (ns)
     - 0.214 (0.002)
     - 0.335 (0.004)
     - 0.156 (0.002)

detect_spread came out 0.043, 0.057 and 0.036, and every other row of the bench was met.
The matching row clears its sampler by 39, 31 and 13 sigma, far beyond the 4 sigma design
target, so CHK could come much earlier with a faster sampler. The LATCH slack equals the
LATCH width at every corner, because the one-bit miss reaches its latch before LATCH opens.
The arrival slack is the margin that the reference detect and the LATCH step could give
up. sa_loop met every row at the three corners (phase margin 53.96, 62.75 and 56.39
degrees), and ``signoff run signoff/ml_row.toml`` ended SIGNOFF PASS at commit 2d1fb77.

Failures met:

- CHK stayed high for about 1 ns after the reset in the detect bench at slow, and every
  data row was cut from power-up. The 0.15/0.5 sampler PMOS alone lifts LOW that slowly
  after a match, so a CHK or a cut left over from one search could meet the next
  precharge. LOW now has a 0.3 um pull-up driven by an inverter on MLRST.
- With the sampler on SN, the matching row's SN was still at 0.135 V when the slow detect
  run ended, and detect_sequence counted one error. The 0.3 um SN reset also discharges the
  sampler's gate now. It was widened to 0.5 um, and the slow run was lengthened from 4.5
  to 5 ns because the whole search now ends later.
- The reference precharge at slow grew from 0.791 to 1.000 ns. With the reference row's
  ML and WL set back to the old 19 and 12 fF estimates it is 0.949 ns, so the drawn row's
  loads take about 50 ps and the cut-off about 160 ps. In the hand deck at typical the
  reference's sampler took 24 ps and the pass gate 20 ps of the reference's RMLOUT. In the
  detect bench PRE_N took 200 ps to fall from 0.54 to 0.16 V against 100 ps before, because
  every row now hangs the pass gate's diffusion, P1's gate behind it and a longer PRE_N
  track on PRE_N, and the bench's PRE_N driver and its 15 fF stand-in for the other rows are
  those of the second circuit. A 0.8 um pass gate gave 1.000 ns at slow against 0.994 ns at
  0.5 um, so it went back to 0.5 um.
- The one-miss detect grew by about 170 ps at slow, because the sampler's gate and the SN
  reset add to SN, which N1 must dump onto ML. latch_slack is unchanged at slow, since the
  miss still reaches its latch before LATCH opens.
- Energy attempt 1, on the working tree before commit b57c63b and without the sampler
  reset: 30.7 fJ per bit at typical (energy bench;
  key path 857, array 2025, control 949 fJ per search), against 24.6 in the sign-off run of
  commit f880bfc. Attempt 2, with the sampler reset, a 0.8 um pass gate and the 0.5 um SN
  reset (commit b57c63b): 32.5 fJ per bit (array 2165, control 1023 fJ per search). A
  scratch copy of attempt 2 with the internal nodes saved showed why. search_control's
  PRE_N driver, sized for the second circuit's load, took about 400 ps to pull PRE_N down
  through the added load, CHK rose about 550 ps after PRE_N fell, and the eight-bit rows
  were cut only 100 to 200 ps before PRE_N rose. In the extracted row PRE_N now carries
  about 2.7 fF of wire (the track runs on to the east edge beside P1G, CHK and CUT_N),
  both pass-gate diffusions and, behind them, P1's gate and the P1G track, about 4 fF per
  row more than before. Each row still cuts: in the hand deck at typical an eight-bit
  row drew 101 fJ in its first 400 ps and 130 fJ in 1 ns with the cut (27 fF of ML wire),
  against 270 fJ in 1 ns without it (22 fF). The cut pays only once PRE_N is driven for the new load. The 2, 3 and
  4-bit patterns were not run.
- The cycle bench at slow gave 4.35 ns (launch 802, reference precharge 1172, precharge
  end 282, reference detect 686, LATCH 571, reset 687 ps), against 3.69 ns in the sign-off
  run of commit f880bfc, with the 0.5 um pass gate. Its fourth search had not ended when
  the run stopped at 17.2 ns, which gave 3 MATCH errors and 1 LATCH error. The same run with
  CHK held low at every data row gave 4.36 ns and the same errors, so they come from the
  slower edges and the longer run, not from a cut. The launch, the precharge end and much
  of the reference precharge grow with PRE_N's load. Until the PRE_N driver is sized for
  it, the cut-off costs about 0.65 ns of cycle at slow and saves no energy.

We did not shorten the reference's output chain or bring its overshoot under 50 mV at PRE_N
rising, and sa_loop does not print that excess. The hand deck at typical traced the
overshoot: while ML and SN rise, N1's channel, about 6 fF of gate, lifts CS from 1.20 to
1.48 V, and a match's CS stays above 1.2 V until about 150 ps after its ML has passed
VM(I1). N1 stays on meanwhile, so ML runs on to 0.72 V against a VM(I1) of 0.397 V. At fast
in the detect bench the one-bit miss and the reference both stood near 0.6 V when PRE_N
rose, and the miss then took most of its 0.42 ns detect to bring ML back to VM(I1).

The extracted row of this section's last commit carries, per row, 2.8 fF of wire on PRE_N,
4.7 fF on P1G behind the pass gate, 2.9 fF on CHK, 5.0 fF on MLRST and 5.4 fF on SN. The
CHK half of the NAND was moved next to the CHK port, which took CHK from 5.8 to 2.9 fF.
Every row therefore hangs about 11 fF on PRE_N against about 3 fF before, and about 3.6 fF
on CHK. The detect bench now loads PRE_N and CHK with five rows' share of these. PRE_N's
driver in search_control was sized for the old load, and every figure above that involves
PRE_N's edge comes from that driver.
