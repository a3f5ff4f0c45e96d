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
          ├─▶ KEYEN to the key latches, dummy search line ─▶ precharge start
          ├─▶ MLRST, PRE_N to all nine rows
          ├─▶ LATCH (once per search), READY
          └─ watchdog from READY low
```

## Results

Every figure below comes from the schematic view (xschem leaves with estimated wire loads,
no layout is drawn yet) and from one `signoff run` of commit 12884ad, made by `.ci/run` on a
clean clone. Rows that the specification holds on extracted layout are judged on the
schematic until ml_row is drawn.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| function_typical (function_full.errors) | 0 | 0 | typical | met |
| function_corners (function.errors) | 0 | 0 | every corner | met |
| leakage (leakage.errors) | 0 | 0 | fast, 1.32 V, 125 C | met |
| search_cycle (cycle.search_cycle_ns) | at most 3.0 ns | 3.72 ns | slow, 1.08 V, -40 C | missed, pending |
| search_cycle_stretch | at most 2.0 ns | 3.72 ns | slow | stretch, missed |
| detect_spread (sigma over mean, 30 samples) | at most 0.10 | 0.070 to 0.102 | every corner, worst at typical | missed, pending |
| energy (energy_fj_per_bit) | at most 12 fJ | 24.3 fJ | typical | missed, pending |
| ripple_precharge, ripple_evaluate, ripple_latch (errors) | 0 | 0 | every corner | met |
| margin_tightest (margin.errors) | 0 | 0 | every corner | met |
| sa_loop_stability (phase_margin_deg) | at least 45 deg | 56.9 / 68.0 / 57.7 deg | typical / slow / fast | met |
| model_agreement and the sequencer rows | | not built | | pending |

Rows of our own:

| Row | Limit | Figure | Status |
|---|---|---|---|
| back_to_back (searches launched as READY rises) | 0 errors | 0 | met |
| reset_residue (ML and SN at the next MLRST release) | 0 errors | 0, worst 7.2 % of VDD at fast | met |
| detect_sequence | 0 errors | 0 | met |
| latch_slack (MLOUT to LATCH falling at code 0, every sample) | at least 0 | 0.34 ns worst, at fast | met |
| latch_slack_sigma | at most 0.25 | 0.046 worst, at fast | met |
| control_sequence | 0 errors | 0 | met |
| write_path | 0 errors | 0 | met |
| watchdog_recovery (search_control alone) | 0 errors | 0 | met |
| watchdog_stuck_miss (whole macro, two-bit-miss reference) | 0 errors | 0 | met |
| watchdog_stuck_match (whole macro, reference that never detects) | 0 errors | 3 at slow, 6 at fast | missed, listed |

The search cycle from the same run is 2.35 ns at typical and 1.87 ns at fast. The one-bit
miss detect time is 0.18, 0.23 and 0.27 ns at typical, slow and fast, without mismatch.
The run took 36.5 minutes on 8 cores (238 CPU minutes), and `.ci/run` prints the time of
every bench run.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | a rising edge while READY is high starts a search, an edge while READY is low is ignored |
| KEY[15:0] | in | captured at the accepted CLK edge |
| PM[1:0], LM[1:0] | in | precharge and latch margin codes, 0 is the tightest, held while READY is low |
| WE, WL[7:0], WD[15:0], WM[15:0] | in | write enable, one-hot word select, data and care mask, written while READY is high and CLK is low |
| MATCH[7:0] | out | 1 for a matching word, valid from LATCH until the next accepted search |
| READY | out | high when the macro can accept a search. It rises only while CLK is low, so a CLK edge raised as READY rises is always accepted |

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
It needs ngspice, xschem, Python 3 with pytest and the IHP SG13G2 kit under `PDK_ROOT`.

## Design departures

- P1 is sized for a short precharge, so a multi-bit miss may pull MLOUT low for a while
  during precharge. Its ML is already low when PRE_N rises, so it detects before any
  one-bit miss, and the detect bench checks that.
- READY rises only while CLK is low. It is taken from the armed accept latch, so a CLK
  edge raised as READY rises is always accepted.
- benches/sl_path.sp (the key driver on a loaded column) was used to size sl_driver and is
  run by hand with `signoff sim`. It is not part of the sign-off, because the whole-macro
  benches cover the key path.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells (tcam_cell, srss_sa, drivers, match_latch, control gates) |
| spice/ | levels above the leaves (ml_row, ref_row, tcam_array, search_control, wicketmatch) |
| benches/ | ngspice testbenches |
| tests/cases/ | search patterns and the tests of the scripts |
| scripts/ | stimulus writer and the raw-file checks used by the benches |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review and design notes |
