Wicketmatch Sense datasheet
===========================

Wicketmatch Sense is a ternary CAM search macro of 8 words by 16 bits on IHP SG13G2,
built from sg13_lv devices for the tag and lookup arrays of a processor. One rising CLK
edge compares a 16-bit key with every stored word and gives one MATCH bit per word. Each
word stores 1, 0 or X (don't care) in every bit. Every match line (ML) is sensed by a
self-referenced amplifier, which stops the precharge of its own line just above the
threshold of its own inverter, so the inverter's offset cancels. A reference row held at a
one-bit miss ends the precharge and times the LATCH strobe, so the macro is self-timed
from the CLK edge to READY. Precharge and latch margins are set on pins, and a watchdog
returns the macro to idle if the reference never precharges or never detects, except at
ss, 1.08 V and 125 C, where the control bench's crossing run on the circuits of commit
b5f4b45 (schematic, replica reference) shows the never-detects case failing (pending
list).

Block diagram
-------------

::

    KEY[15:0] -> sl_driver x16 (latched by KEYEN) -- SL/SLB over the 8 data rows ----------+
    WD[15:0], WM[15:0], WE -> bl_driver x16 -- BL0/BL0B/BL1/BL1B over the 8 rows -----------+
    WL[7:0] -> wl_driver x8 -> rows 0..7, ml_row = 16 x tcam_cell + srss_sa ---------------+-> MLOUT[7:0] -> match_latch x8 -> MATCH[7:0]
                               reference row, own tied lines, WL high ----------------------> RMLOUT
    CLK -> search_control <- RMLOUT, PM[1:0], LM[1:0]
             +-> KEYEN to the key latches, dummy search line -> precharge start
             +-> MLRST, PRE_N to all nine rows
             +-> LATCH (once per search), READY
             +-- watchdog from READY low

The array holds eight data rows and the reference row. Each row is ml_row, sixteen
16-transistor NOR-type cells with the sense amplifier (srss_sa) at the end of ML. The
reference row (ref_row) has the same cells with its own amplifier (srss_ref) and drives
RMLOUT into search_control.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - CLK
     - in
     - A rising edge while READY is high starts a search. An edge while READY is low is
       ignored.
   * - KEY[15:0]
     - in
     - Search key, set up t_su before the accepted CLK edge and held t_hold after it,
       then held by the key latches while KEYEN is low
   * - PM[1:0]
     - in
     - Precharge margin code, 0 is the tightest. Held while READY is low.
   * - LM[1:0]
     - in
     - Latch margin code, 0 is the tightest. Held while READY is low.
   * - WE
     - in
     - Write enable
   * - WL[7:0]
     - in
     - One-hot word select for a write
   * - WD[15:0]
     - in
     - Write data
   * - WM[15:0]
     - in
     - Write care mask
   * - MATCH[7:0]
     - out
     - 1 for a matching word. Valid from the fall of LATCH until the next accepted search.
   * - READY
     - out
     - High when the macro can accept a search. It rises only while CLK is low, so a CLK
       edge raised as READY rises is always accepted.

A write stores Q0 = WD and Q1 = WD xor WM in each cell of the selected word. WM = 1
stores WD, WM = 0 with WD = 0 stores X (never misses), and WM = 0 with WD = 1 stores the
invalid state, which never matches. Words are written while READY is high and CLK is low.

Search
------

An accepted CLK edge closes the key latches (KEYEN falls), releases the match-line reset
(MLRST falls) and starts the precharge (PRE_N falls), each three inversions after CLK. Every ML charges through its
amplifier until that amplifier's own threshold is reached. Once the reference row has
precharged, RMLOUT falls, and that ends the precharge of every row (PRE_N rises). In evaluate a missing word discharges its ML, and its amplifier
raises MLOUT. A matching word's ML is held by the keeper, and its MLOUT stays low. When the
reference detects, RMLOUT rises again and search_control makes exactly one LATCH pulse.
The match latches take MLOUT while LATCH is high and hold MATCH when it falls. MLRST then
clears every ML and sense node, KEYEN reopens, and the dummy search line, toggled at the
launch behind its closed latch, follows its input again. READY rises when it has, while
CLK is low. MLRST and KEYEN stay high until the next launch.

The key is searched as it stands on the search lines when PRE_N falls, so t_su is the
key-to-search-line delay less the CLK-to-PRE_N delay. t_hold runs from CLK until KEYEN
and every key driver's own complement have closed the key latches. The values below are
those that the key_timing bench applies, each about 20 ps over the need that the same
bench measured with the search control of commit c085353 (design notes, Third circuit, key
path and energy). key_timing holds them at every corner in the sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_su (ps)
     - t_hold (ps)
   * - typ_1p20V_27C
     - 130
     - 250
   * - slow_1p08V_m40C
     - 215
     - 355
   * - fast_1p32V_125C
     - 100
     - 205

A code above 0 on PM lengthens the end of precharge (RMLOUT falling to PRE_N rising), and
one on LM the strobe (RMLOUT rising to LATCH falling). The steps are not equal: code 1
leaves the code-0 bypass for that pin's own margin delay line, and codes 2 and 3 only move
the line's tap. With the steps below, PM = LM = 1 lengthens the slow search by about 2 ns,
and code 3 adds little beyond code 1. The steps are from the model bench's block run of
commit 4a293c9 (data rows extracted, the rest schematic), as written to
tests/cases/model_slow.params and model_fast.params.

.. list-table::
   :header-rows: 1

   * - Corner
     - End of precharge, code 0 to 1 / 1 to 2 / 2 to 3 (ns)
     - Strobe, code 0 to 1 / 1 to 2 / 2 to 3 (ns)
   * - slow_1p08V_m40C
     - +0.89 / +0.14 / +0.12
     - +1.17 / +0.14 / +0.12
   * - fast_1p32V_125C
     - +0.39 / +0.05 / +0.06
     - +0.47 / +0.06 / +0.06

The watchdog runs while READY is low. If it expires, it forces the end of precharge, makes
the one LATCH and resets the rows, so a search always ends in idle, except at ss, 1.08 V
and 125 C, where the control bench's crossing run on the circuits of commit b5f4b45 shows
the never-detects case failing (pending list).

.. figure:: datasheet_timing.png

   One search at typical, margin code 0, on the detect bench's rows (a one-bit miss, a
   two-bit miss and a matching word beside the reference row, under search_control). The
   run and its view are named in the figure.

.. include:: datasheet_steps.rst

Each step is the worst over the bench's back-to-back searches, so the seven steps may add
up to slightly more than the measured cycle. The last three lines are edges that overlap
the steps. Access is the first fall of LATCH after the CLK edge, when MATCH is held.

.. figure:: datasheet_steps.png

   The search cycle by step at each corner, from the same run as the table.

.. figure:: datasheet_ml.png

   ML, sense node (SN) and MLOUT of a matching word and of a one-bit miss at each corner,
   margin code 0, without mismatch. The run and its view are named in the figure. The
   miss's MLOUT rises in evaluate, the match's stays low until the reset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Devices
     - IHP SG13G2 sg13_lv_nmos and sg13_lv_pmos

Every figure below is held at the three corners of the specification, unless a row names
fewer.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 14 34

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - typ_1p20V_27C
     - tt
     - 1.20
     - 27
     - typical
   * - slow_1p08V_m40C
     - ss
     - 1.08
     - -40
     - wcs
   * - fast_1p32V_125C
     - ff
     - 1.32
     - 125
     - bcs

The ripple rows run at the ripple centre of each corner (vripple), so that a 100 mV
peak-to-peak ripple stays inside the supply range. The mismatch rows run 30 samples with
fixed seeds at each corner.

Characteristics
---------------

The table holds every row of the two sign-off configurations, signoff/wicketmatch.toml
(the whole macro and its blocks) and signoff/ml_row.toml (the drawn row alone). Min and
Max are taken over the corners and mismatch samples that the row was run at, with the
place of each. Typical is the value at typ_1p20V_27C, or the mean of its samples where
the row runs with mismatch, and a dash marks a row that is held at other corners only. A
row with a statistic (sigma/mean) has one value per corner.

The view says which netlists gave the figure:

- *extracted ml_row alone*: the drawn and extracted row with its amplifier, in its own
  bench.
- *data rows extracted, rest schematic*: every data row is the extracted drawn row, and the
  reference row, drivers, match latches and search_control are schematic with estimated
  wire loads.
- *amplifiers schematic, data rows extracted*: the amplifier sweeps of the sa_loop bench on
  schematic amplifiers, beside extracted rows.
- *data rows extracted, drivers schematic*: the write bench.
- *schematic, replica reference*: search_control alone, with RMLOUT driven by a replica
  made of a few kit devices in place of the reference row.
- *real-number model against the macro on transistors*, *sequencer RTL* and *sequencer,
  routed*: the rows of the model and of the margin sequencer.

A status of "not met, pending" gives the figure of a row that is missed and listed in
signoff/pending. "Part not built, pending" marks a row whose bench does not exist yet, so
it has no figure. A stretch goal is printed and gates nothing.

.. include:: datasheet_rows.rst

Detect spread
-------------

.. figure:: datasheet_detect_spread.png

   One-bit-miss detect time of every mismatch sample at each corner, on the detect bench
   (data rows extracted, rest schematic) and on the drawn row alone (row_detect). The
   sigma/mean printed beside each lane is the sign-off's own figure for the
   detect_spread and row_detect_spread rows.

Energy
------

The energy bench runs the costliest search, in which every search line toggles and every
data row misses eight bits, with searches clocked from READY. The parts are the macro's
three supply branches over whole searches, from one fall of LATCH to the last. The energy
row is held at typical only.

.. include:: datasheet_energy.rst

.. figure:: datasheet_energy.png

   Energy per search by supply branch, from the same run as the table, against the limit
   of 12 fJ per bit over the 128 bits of a search.

Drawn row
---------

ml_row is drawn by layout/ml_row.tcl. Sixteen cells are placed at one pitch with the
amplifier at the east end. ML runs in Metal2 between VSS shields, the search lines and
bitlines in Metal3 and WL in Metal1. The picture is drawn from the GDS by ``make
layout-png``.

.. figure:: ml_row_layout.png

   The drawn ml_row.

.. include:: datasheet_layout.rst

Not quoted
----------

The noise of the clocked sense amplifier is not quoted. ngspice has no periodic noise
analysis and its devices are silent in transient, so a figure would be an estimate from
``.noise``, and none was run for this datasheet.

Regenerating
------------

The tables are written by ``make datasheet`` and the plots by ``make plots``, both outside
CI, from the reports of a sign-off run::

    make datasheet plots SIGNOFF_RUN=PATH/build/signoff RUN_COMMIT=COMMIT RUN_DATE=YYYY-MM-DD

``make plots`` also runs the datasheet_waves bench (benches/datasheet_waves.sp, configured
in datasheet/wicketmatch_datasheet.toml) once at each corner without mismatch, through
``signoff sim``, for the timing diagram and the match-line plot. Those two figures name
the commit that they were run at, which may be later than the sign-off run.
