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

RESULTS_TABLE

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
