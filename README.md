# Wicketmatch Sense

Wicketmatch Sense is a ternary CAM search macro of 8 words by 16 bits on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C) for the tag and lookup arrays of a
processor. Every match line (ML) is sensed by a self-referenced sense amplifier, which
stops its own precharge just above the threshold of its own inverter, so the inverter's
offset cancels. A reference row held at a one-bit miss times the end of precharge and the
LATCH strobe, so the macro is self-timed from one CLK edge.

```
 KEY[15:0] ─▶ sl_driver x16 (latched by KEYEN) ── SL/SLB over the 8 data rows ─┐
 WD[15:0], WM[15:0], WE ─▶ bl_driver x16 ── BL0/BL0B/BL1/BL1B over 8 rows ─────┤
 WL[7:0] ─▶ wl_driver x8 ─▶ rows 0..7  ml_row = 16 x tcam_cell + srss_sa ───────┴─▶ MLOUT[7:0] ─▶ match_latch x8 ─▶ MATCH[7:0]
                            reference  ml_row with its own tied lines, WL high ───▶ RMLOUT
 CLK ─▶ search_control ◀── RMLOUT, PM[1:0], LM[1:0]
          ├─▶ KEYEN to the key latches, closed at the launch
          ├─▶ MLRST, PRE_N to all nine rows, launched by the accepted CLK edge
          ├─▶ LATCH (once per search)
          ├─▶ dummy search line, toggled at the launch ─▶ READY
          └─ watchdog from READY low
```

## Results

Every figure below names the run that made it and its view. The rows are those of the
sign-off run of commit 01511aa on a clean clone with an empty HOME (`.ci/run`, 2026-12-23),
which ended SIGNOFF PASS for ml_row and SIGNOFF OPEN for the macro, with the three planted
faults of the macro and the one of ml_row caught. row_detect_spread is judged on the
extracted drawn row alone. Wherever a bench holds data rows, they are the extracted drawn
row, and the reference row, amplifier sweeps, control and drivers are schematic; control
and watchdog use a replica reference. The model rows compare the real-number model with the
whole macro, and the sequencer rows come from Icarus and the routed sequencer. A status of
"missed, pending" means the row stands in signoff/pending with its figure and reason. The
stretch row search_cycle_stretch (at most 2.0 ns at slow) is printed and gates nothing; it
reads the same 3.24 ns. That run took 31 minutes on 8 cores and 198 CPU minutes (user
and system time of `.ci/run`), just under the 200 CPU minutes that we allow ourselves. The
run of commit f12285a, whose benches differ only in the ripple edges, took 210, so that margin stands on the
pending list. `.ci/run` prints each bench run's time. The full row table with
minimum, typical and maximum per row is in doc/datasheet.rst, from the same run. Its plots
are still those of the second circuit.

| Row | Limit | Figure | Status | View |
|---|---|---|---|---|
| row_detect_spread | at most 0.1 | 0.03365433 (at most 0.1) at slow_1p08V_m40C, sigma/mean of 30 samples; 3 values from 0.019904 to 0.033654 | met | extracted ml_row |
| function_typical | at most 0 | 0 (at most 0) at typ_1p20V_27C | met | data rows extracted, rest schematic |
| function_corners | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | data rows extracted, rest schematic |
| leakage | at most 0 | 0 (at most 0) at fast_1p32V_125C | met | data rows extracted, rest schematic |
| search_cycle | at most 3 ns | 3.23883 ns (at most 3) at slow_1p08V_m40C | missed, pending | data rows extracted, rest schematic |
| detect_spread | at most 0.1 | 0.05527507 (at most 0.1) at slow_1p08V_m40C, sigma/mean of 30 samples; 3 values from 0.048182 to 0.055275 | met | data rows extracted, rest schematic |
| energy | at most 12 fJ | 26.1383 fJ (at most 12) at typ_1p20V_27C | missed, pending | data rows extracted, rest schematic |
| ripple_precharge | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | data rows extracted, rest schematic |
| ripple_evaluate | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | data rows extracted, rest schematic |
| ripple_latch | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | data rows extracted, rest schematic |
| margin_tightest | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | data rows extracted, rest schematic |
| model_agreement | at most 10 % | 2.15094 % (at most 10) at slow_1p08V_m40C; 3 values from 1.4669 to 2.1509 | met | model against the macro, data rows extracted, rest schematic |
| sa_loop_stability | at least 45 deg | 55.619 deg (at least 45) at typ_1p20V_27C; 3 values from 55.619 to 64.226 | met | amplifiers schematic, data rows extracted |
| logic_bench | at most 0 | 0 (at most 0) at typ_1p20V_27C | met | sequencer RTL with the model |
| logic_reset | at most 0 | 0 (at most 0) at typ_1p20V_27C | met | sequencer RTL |
| flow_routed | at most 0 | 0 (at most 0) at typ_1p20V_27C | met | sequencer, routed |
| flow_setup_slack | at least 0 ns | 0.2626 ns (at least 0) at typ_1p20V_27C | met | sequencer, routed |
| flow_hold_slack | at least 0 ns | 0.0726 ns (at least 0) at typ_1p20V_27C | met | sequencer, routed |
| flow_period | at most 3 ns | 2.5 ns (at most 3) at typ_1p20V_27C | met | sequencer, routed |
| watchdog_recovery | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | schematic, replica reference |
| watchdog_stuck_miss | at most 0 | 0 (at most 0) at slow_1p08V_m40C; 2 values from 0 to 0 | met | data rows extracted, rest schematic |
| watchdog_stuck_match | at most 0 | 0 (at most 0) at slow_1p08V_m40C; 2 values from 0 to 0 | met | data rows extracted, rest schematic |
| detect_sequence | at most 0 | 0 (at most 0) at typ_1p20V_27C sample 1; 90 values from 0 to 0 | met | data rows extracted, rest schematic |
| latch_slack | at least 0 ns | 0.130274 ns (at least 0) at fast_1p32V_125C sample 15; 90 values from 0.13027 to 0.28717 | met | data rows extracted, rest schematic |
| latch_slack_sigma | at most 0.25 | 0.01981674 (at most 0.25) at fast_1p32V_125C, sigma/mean of 30 samples; 3 values from 0.012661 to 0.019817 | met | data rows extracted, rest schematic |
| write_path | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | data rows extracted, drivers schematic |
| control_sequence | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | schematic, replica reference |
| back_to_back | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | data rows extracted, rest schematic |
| energy_sequence | at most 0 | 0 (at most 0) at typ_1p20V_27C | met | data rows extracted, rest schematic |
| key_timing | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | data rows extracted, rest schematic |
| reset_residue | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | data rows extracted, rest schematic |
| sa_headroom | at least 150 mV | 225.513 mV (at least 150) at slow_1p08V_m40C | met | amplifiers schematic, data rows extracted |
| n1_current_ratio | at least 2 | 2.43339 (at least 2) at slow_1p08V_m40C; 3 values from 2.4334 to 7.4532 | met | amplifiers schematic, data rows extracted |
| sn_above_vm_i2 | at least 0 mV | 398.15 mV (at least 0) at fast_1p32V_125C; 3 values from 398.15 to 427.56 | met | amplifiers schematic, data rows extracted |
| i2_above_i1 | at least 0 mV | 169.204 mV (at least 0) at slow_1p08V_m40C; 3 values from 169.2 to 431.13 | met | amplifiers schematic, data rows extracted |
| keeper_leak_ratio | at least 3 | 258.432 (at least 3) at fast_1p32V_125C; 3 values from 258.43 to 1.5559e+06 | met | amplifiers schematic, data rows extracted |
| keeper_miss_ratio | at least 3 | 6.68592 (at least 3) at slow_1p08V_m40C; 3 values from 6.6859 to 8.8551 | met | amplifiers schematic, data rows extracted |
| model_match_precharge | at most 0 | 0 (at most 0) at typ_1p20V_27C; 3 values from 0 to 0 | met | model against the macro, data rows extracted, rest schematic |

### Search timing by step

The plan's steps at code 0, from the cycle bench of the same sign-off run, in ps. The data
rows are the extracted drawn row, and the reference row, control and drivers are
schematic. The budget is the plan's third-round budget, for slow on the schematic, and the
inversions are those of the third search control at slow.

| Step | Inversions | Typical | Slow | Fast | Budget (slow) |
|---|---|---|---|---|---|
| launch, CLK to MLRST release and PRE_N low | 3 | 203 | 337 | 139 | 250 |
| reference precharge, PRE_N low to RMLOUT falling |  | 483 | 737 | 351 | 700 |
| precharge end, RMLOUT falling to PRE_N rising | 3 | 198 | 317 | 153 | 180 |
| reference detect, PRE_N rising to RMLOUT rising |  | 402 | 558 | 482 | 450 |
| LATCH, RMLOUT rising to LATCH falling | 5 | 313 | 489 | 230 | 300 |
| LATCH falling to READY rising (MLRST, KEYEN, dummy line, compare) | 7 | 510 | 806 | 377 | 650 |
| search cycle, CLK to READY | | 2102 | 3239 | 1691 | 2530 |

The slowest edge of each global net at slow, against at most 100 ps:

| | KEYEN | PRE_N | MLRST | LATCH |
|---|---|---|---|---|
| 10 to 90 % edge (ps) | 78 | 74 | 98 | 96 |

The cycle misses its 3.0 ns limit at slow by 0.24 ns and stands on the pending list with
its attempts. The reference precharge and detect are the second circuit's, and every
control step is over its budget, because each stage takes 80 to 130 ps at slow against the
70 ps that the plan assumed.

### Energy by part

The costliest search of the energy bench (every column toggles, every data row misses
eight bits), searches clocked from READY, at typical from the same sign-off run, in fJ per
search from the macro's supply branches over whole searches. The data rows are the
extracted drawn row, the rest is schematic. The budget is the plan's third-round budget.
Energy at slow and fast was not run on this circuit (`make energy-corners`).

| Part | Typical | Budget |
|---|---|---|
| key path: 16 key drivers and latches, 32 search lines | 438 | 400 |
| array: data and reference rows with their amplifiers | 1605 | 700 |
| KEYEN driver, 17 key latches and wire | 142 |  |
| PRE_N driver, nine P1 gates and wire | 85 |  |
| MLRST driver, nine ML and SN resets and wire | 110 |  |
| LATCH driver, eight match latches and wire | 61 |  |
| dummy search line, its driver and column | 84 |  |
| watchdog | 32 | 30 |
| match latches and MATCH pins | 30 |  |
| rest of search_control | 758 |  |
| control in all (the eight branches above) | 1303 | 350 |
| total | 3346 | 1450 |
| fJ per bit (128 bits) | 26.1 | 11.3 |

The energy is about twice its limit and stands on the pending list with its attempts.
Without the per-row cut-off every eight-bit miss draws P1's current for the whole
precharge, and the third control's logic draws more than the second's. The energy of a
random search (random keys and words, the held-key toggle off) is recorded in
doc/energy_random.rst, from circuits before this merge.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | a rising edge while READY is high starts a search, an edge while READY is low is ignored |
| KEY[15:0] | in | set up t_su before the accepted CLK edge and held t_hold after it (table below); free to change from t_hold after one accepted edge to t_su before the next |
| PM[1:0], LM[1:0] | in | precharge and latch margin codes, 0 is the tightest, held while READY is low |
| WE, WL[7:0], WD[15:0], WM[15:0] | in | write enable, one-hot word select, data and care mask, written while READY is high and CLK is low |
| MATCH[7:0] | out | 1 for a matching word, valid from LATCH until the next accepted search |
| READY | out | high when the macro can accept a search. It rises only while CLK is low, so a CLK edge raised as READY rises is always accepted |

The key's setup and hold times are those that the key_timing bench applies at each corner,
each about 20 ps over the need measured in the same bench (doc/design_notes.rst, Third
circuit, key path and energy). t_su is the key-to-search-line delay less the CLK-to-PRE_N
delay, and t_hold runs from CLK to KEYEN and every key driver's complement closed.

| Corner | t_su (ps) | t_hold (ps) |
|---|---|---|
| typ_1p20V_27C | 130 | 250 |
| slow_1p08V_m40C | 215 | 355 |
| fast_1p32V_125C | 100 | 205 |

A word stores Q0 = WD and Q1 = WD xor WM in each cell. WM = 1 stores WD, WM = 0 with
WD = 0 stores X (never misses), and WM = 0 with WD = 1 stores the invalid state, which
never matches.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs
every bench in signoff/ at the typical, slow and fast corners and holds each figure to its
limit. Only a last line of SIGNOFF PASS means the macro is signed off. SIGNOFF OPEN means
that every failing item is on the pending list (signoff/pending), which CI prints.

Build every view and run the sign-off (this is what `.ci/run` calls):

    make check

Run the tests of our own scripts alone:

    make test

`make check` netlists the xschem leaves into build/, writes the bench stimuli from
tests/cases/, runs the tests and then `signoff run` on each configuration in signoff/.
It needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 (pytest and matplotlib go into a virtual environment
under build/) and the IHP SG13G2 kit under `PDK_ROOT`. `make crossings`,
`make energy-corners`, `make energy-misses`, `make energy-random` and `make model-records` run
the longer records outside CI; doc/crossings.rst, doc/energy_misses.rst, doc/energy_random.rst
and doc/model_records.rst are their last records. `make datasheet plots`
writes the tables and plots of doc/datasheet.rst from a sign-off run's reports.

## Model and margin sequencer

model/wicketmatch_model.sv is a real-number SystemVerilog model of the macro with the
macro's own pins (doc/model.rst). It reads the precharge, detect and reset times, the
control's steps for each margin code and the energy of each row state from a parameter
file. The model bench (`model`) simulates the blocks at each corner through the sign-off's
netlists, writes that file, runs the model in Icarus and the whole macro in ngspice on the
same searches, and prints the larger of the access and cycle errors.

rtl/margin_sequencer.sv writes a pattern, steps the four margin codes over a search list
and reports the tightest code that passes. logic_bench runs it around the model with slow
and fast model times, logic_reset checks its outputs after reset in Icarus, and
flow/logic_flow.py takes it through the stock OpenROAD flow of the kit at the slow and fast
corners with a 5 % derate.

## Design departures

- P1 stays at 1.2/0.13 um. A narrower P1 lowers the energy of every multi-bit miss but
  lengthens the reference precharge at slow (0.8 um gave 905 ps, 1.2 um 674 ps), which is
  already over its step. A multi-bit miss may pull MLOUT low for a while during
  precharge. Its ML is already low when PRE_N rises, so it detects before any one-bit
  miss, and the detect bench checks that.
- The reference row does not use the drawn ml_row. It builds its sixteen cells and its
  own amplifier (srss_ref, with a 4x I2 of the same skew and a two-stage buffer that
  drives RMLOUT) directly, with estimated ML and WL wire loads, so it stays schematic.
- The drawn cell pitch is 5.56 by 6.78 um, not 4.8 by 4.0 um. The drawn ML carries 27 fF
  and WL 31 fF against the estimated 19 and 12 fF.
- The search launches from the accepted CLK edge in three inversions, and MLRST and KEYEN
  stay high from one gate after LATCH falls until the next launch. The dummy search line
  has its own fast driver (dsl_driver). Its input toggles at the launch behind its closed
  latch, and READY rises when the line follows it again, only while CLK is low.
- The sixteen key drivers are sized for energy (a minimum clocked-inverter latch and one
  0.6/0.3 inverter a line), since the key is set up before CLK. A transmission-gate latch
  of the second circuit was not tried again.
- The per-row precharge cut-off of the plan was built and run, and is not in this circuit.
  Its sampler network tripled the load on PRE_N, and no row was cut in the merged runs
  (doc/design_notes.rst, Third circuit, precharge cut-off).
- The array carries no column wire estimate, because the drawn row's extraction holds its
  own share of every search line and bitline.
- benches/sl_path.sp (the key driver on a loaded column) sizes sl_driver and gives the
  key-to-line delay. It is run by `make crossings` and by hand, and is not part of the
  sign-off, because key_timing and the whole-macro benches cover the key path.

## Layout

ml_row is drawn by layout/ml_row.tcl, a Magic script that draws the TCAM cell once,
places 16 copies at a 5.56 um pitch and the amplifier at the east end. ML runs in Metal2
between VSS shields, the search lines and bitlines in Metal3 and WL in Metal1. `make
layout` draws it and `make layout-png` redraws the picture below from the GDS.

![ml_row](doc/ml_row_layout.png)

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells (tcam_cell, srss_sa, srss_ref, drivers, match_latch, control gates) |
| spice/ | levels above the leaves (ml_row, ref_row, tcam_array, search_control, wicketmatch) |
| layout/ | the Magic script of ml_row, its make fragment and the picture script |
| benches/ | ngspice testbenches, the model bench and the sequencer testbenches |
| tests/cases/ | search patterns; tests/faults/ the planted faults; tests/ the tests of the scripts |
| scripts/ | stimulus writer and the raw-file checks used by the benches, crossing report |
| signoff/ | configurations, locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| model/ | the real-number model |
| rtl/, flow/ | the margin sequencer and its OpenROAD flow script |
| datasheet/ | the configuration of the datasheet's waveform runs |
| doc/ | datasheet, model notes and records, design review, design notes, crossings, plots |
