Real-number model
=================

model/wicketmatch_model.sv is a SystemVerilog model of the macro for Icarus
(``iverilog -g2012``). It has the macro's pins and treats a search as a chain of timed
events from the accepted CLK edge. Every time and energy in it is a parameter, read at
time 0 from a text file that the model bench writes from its block run at one corner.
The model holds the stored words, compares them with the key as the cells do, and
predicts MATCH, the access time, the search cycle and the energy of each search.

Search
------

An accepted CLK edge captures KEY, PM and LM. With *W* the time that PRE_N is low, the
events follow from the parameters below:

- READY falls at ``ready_fall_s``, PRE_N falls at ``launch_s``.
- PRE_N rises at ``launch_s + W``, with ``W = reference_precharge_s + precharge_end_PM_s``.
- RMLOUT rises ``D_ref`` later, and LATCH falls ``latch_LM_s`` after that. The access time
  is CLK to LATCH falling, and MATCH takes the search's result then.
- Every ML and SN is clear ``reset_s`` after LATCH falls, and READY rises ``ready_s`` later.
  READY rises only while CLK is low, so with CLK still high it rises ``arm_s`` after CLK
  falls. The search cycle is CLK to READY rising.

A longer precharge end lets every ML settle before evaluation, and the detect times fall
with it (at fast, 0.53 ns of reference detect at PM 0 against 0.23 ns at PM 3). Each
detect time *D* (reference, one-bit miss, multi-bit miss) is therefore given at PM 0 and
PM 3 and taken at code PM as
``D = D_0 + (D_3 - D_0) (precharge_end_PM_s - precharge_end_0_s) / (precharge_end_3_s - precharge_end_0_s)``.

Each word misses through one stack for every stored 1 under key 0, stored 0 under key 1
and invalid bit, and never through an X. Its state and result are:

- match: MATCH is 1 if its MLOUT falls (``match_precharge_s`` after PRE_N falls) no later
  than PRE_N rises. Otherwise the keeper and SN may still complete it before LATCH, or it
  may read as a miss, so MATCH is unknown (x) and the model flags it.
- one-bit miss: MATCH is 0, unless the word precharged (``miss1_precharge_s <= W``) and
  detects ``D_miss1`` after PRE_N rises, later than LATCH falls. Then it is stored as a
  match, as the circuit would store it, and the model flags it.
- multi-bit miss: MATCH is 0 unless it detects after LATCH falls (``D_multi``), which is
  stored as a match and flagged.

A word never written, or an unknown KEY, PM or LM, gives an unknown MATCH. An unknown code
is timed as code 3. A CLK edge while a search runs is ignored and flagged. MATCH is
unknown from power-up until the first search, since the match latches have no reset.

The energy of a search is

``control_energy_j + (PM > 0) precharge_line_energy_j + (LM > 0) latch_line_energy_j
+ 16 key_hold_energy_j + n key_toggle_energy_j + reference + sum of the eight rows``,

where *n* is the number of key bits changed since the last accepted search (the search
lines start from an all-low key) and the reference and each row draw ``STATE_energy_j +
STATE_power_w W`` for their state.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - a rising edge while READY is high starts a search, an edge while a search runs is ignored
   * - KEY[15:0], PM[1:0], LM[1:0]
     - in
     - captured at the accepted CLK edge
   * - WE, WL[7:0], WD[15:0], WM[15:0]
     - in
     - a word follows WD and WM while WE and its WL are high (WD/WM = 1/1 stores 1, 0/1
       stores 0, 0/0 stores X, 1/0 stores the invalid state). A write takes no time
   * - MATCH[7:0]
     - out
     - 1 for a matching word, taken at LATCH falling
   * - READY
     - out
     - high when a search can start. It rises at time 0 once the parameter file is read

The parameter file is named by ``+params=PATH``. It holds one ``name value`` line per
parameter in SI units (s, J, W, as the name's suffix says). Lines starting with ``#``
are comments, and the first comment line says which run wrote the file. A missing,
unknown, repeated or negative time, or a line that is not ``name value``, stops the
simulation with ``$fatal``.

Parameters
----------

Times are measured at half VDD in the block run, at codes 0/0 unless the name gives a code.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - ready_fall_s
     - CLK rising to READY falling
   * - launch_s
     - CLK rising to PRE_N falling (search latch, dummy search line, PRE_N driver)
   * - reference_precharge_s
     - PRE_N falling to RMLOUT falling
   * - precharge_end_0_s to precharge_end_3_s
     - RMLOUT falling to PRE_N rising at PM 0 to 3. Codes 1 and 2 are code 3 less the
       delay from their tap of the precharge margin line to tap 3
   * - reference_detect_0_s, reference_detect_3_s
     - PRE_N rising to RMLOUT rising, at PM 0 and PM 3
   * - latch_0_s to latch_3_s
     - RMLOUT rising to LATCH falling at LM 0 to 3, codes 1 and 2 from the taps as above
   * - reset_s
     - LATCH falling to every ML and SN below 10 % of VDD (mean of the PM 3 and LM 3 searches)
   * - ready_s
     - reset done to READY rising (same searches)
   * - arm_s
     - CLK falling to READY rising, with CLK held high past the end of the search
   * - match_precharge_s
     - PRE_N falling to MLOUT of a matching row falling
   * - miss1_precharge_s
     - PRE_N falling to MLOUT of a one-bit miss falling
   * - miss1_detect_0_s, miss1_detect_3_s
     - PRE_N rising to MLOUT of a one-bit miss rising, at PM 0 and PM 3
   * - multi_detect_0_s, multi_detect_3_s
     - PRE_N rising to MLOUT of an eight-bit miss rising (0 if it never fell), at PM 0 and PM 3
   * - match_energy_j, match_power_w
     - energy of a matching row per search, less its power times *W*, and that power
   * - miss1_energy_j, miss1_power_w
     - the same for a one-bit miss
   * - multi_energy_j, multi_power_w
     - the same for an eight-bit miss, which stands for every multi-bit miss
   * - reference_energy_j, reference_power_w
     - the same for the reference row
   * - control_energy_j
     - search_control and the eight match latches, per search at codes 0/0
   * - precharge_line_energy_j, latch_line_energy_j
     - added at a nonzero PM or LM, from the PM 3 and LM 3 searches
   * - key_hold_energy_j
     - one key driver and its column per search, key unchanged
   * - key_toggle_energy_j
     - added per changed key bit

Energies are integrated over a window from 0.6 ns before each search's CLK edge to 0.6 ns
before the next. Each row's energy and power come from the code-0 and PM 3 searches, whose
*W* differ by about a factor of two.

For benches, the model keeps these variables, which a testbench can read through the
instance: ``access_s``, ``cycle_s``, ``energy_j`` and ``precharge_s`` of the last search,
and the counts ``searches``, ``late_detects``, ``late_precharges`` and ``ignored_clocks``.
The event ``strobe`` marks LATCH falling. Each flag also prints a line starting with
``wicketmatch_model:``.

Model bench
-----------

The model bench (``signoff sim signoff/wicketmatch.toml model --corner NAME``,
benches/model.py) runs at every corner in three steps.

1. Block run (benches/model_blocks.inc). The reference row, a matching row, a one-bit
   miss and an eight-bit miss under search_control, with eight match latches, two static
   key drivers and one key driver toggling a column of eight cells. The data rows are the
   extracted drawn row, the rest is schematic. The other five rows and thirteen key
   drivers stand as capacitance on PRE_N, MLRST and KEYEN, as in the detect bench, and the
   toggling column carries the drawn row's own search-line capacitance, read from the
   extracted netlist. Three searches run, at codes 0/0 with CLK held past the search, then
   PM 3 after a key change, then LM 3. scripts/model_blocks.py measures the parameters and
   the bench writes model.params in the run folder.
2. The model runs in Icarus (benches/model_tb.sv) on the searches of
   tests/cases/model.searches: matches, one-bit misses (one through an invalid bit), many-bit
   misses and X words, at codes 0/0, 0/0 and 2/1. The bench spaces the CLK edges at 1.15
   times each code's cycle from the parameter file plus 0.2 ns, so a macro more than about
   15 % slower than the model misses an edge, and that search counts as a 100 % error.
3. The whole macro runs on the same pin waveforms in ngspice, with the data rows
   extracted and the rest schematic (20 ps largest step).

It prints these figures once a run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - search_time_error_pct
     - the larger of access_error_pct and cycle_error_pct (row model_agreement, at most 10 %)
   * - access_error_pct, cycle_error_pct
     - worst error of the model's access and cycle over the searches, against the macro's
   * - energy_error_pct
     - error of the model's energy summed over the searches
   * - late_precharges
     - matching words still precharging as PRE_N rises (row model_match_precharge, at most 0)
   * - late_detects, ignored_clocks
     - the model's other flags
   * - model_match_errors, macro_match_errors, match_disagreements
     - words whose MATCH differs from the ternary compare in the model and in the macro, and
       between the two
   * - incomplete_searches, block_missing_edges
     - searches that either side did not finish, and block-run edges that never came (each
       taken at the end of its search, so the times fail)
   * - model_access_ns, model_cycle_ns, macro_access_ns, macro_cycle_ns
     - the first search, codes 0/0

Results of the model bench, from the runs of ``make model-records`` at commit 1a1d547 (model
against the whole macro, whose data rows are the extracted drawn row and the rest
schematic). Times are in ns, errors in %, and CPU is the bench's own count of its
processes' user and system time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Search time error
     - Access error
     - Cycle error
     - Energy error
     - Model access / cycle at code 0
     - Macro access / cycle at code 0
     - CPU (s)
   * - typ_1p20V_27C
     - 1.41
     - 1.41
     - 0.58
     - 4.3
     - 1.856 / 2.407
     - 1.878 / 2.415
     - 184
   * - slow_1p08V_m40C
     - 1.60
     - 1.60
     - 0.75
     - 4.9
     - 2.752 / 3.604
     - 2.796 / 3.630
     - 242
   * - fast_1p32V_125C
     - 1.14
     - 1.14
     - 0.77
     - 3.9
     - 1.568 / 1.982
     - 1.585 / 1.990
     - 183

Every run flagged no word, and the model and the macro gave the right MATCH in every
search. A matching word's MLOUT fell 0.29, 0.43 and 0.21 ns before PRE_N rose at code 0
(typical, slow, fast), which is the margin that the row model_match_precharge holds. With
P1 of srss_sa drawn at 0.5 um (fault_model_circuit, ``signoff sim`` of a patched copy of
commit f849da2 at slow and fast) the block run at fast gave no MLOUT
fall for the match within its search and the model flagged all 8 matches, and at slow it
gave 1.19 ns against a 1.03 ns precharge and flagged the 5 matches at code 0. The macro
itself then stored 5 of its 8 matches as misses at fast and none at slow.

The parameter files tests/cases/model_slow.params and tests/cases/model_fast.params come
from these runs at slow and fast. ``make model-records`` runs the bench at the three
corners, then 1,000 random searches of the model from each corner's parameter file, and
writes doc/model_records.rst.

Limits
------

- The model has no watchdog. A reference that never precharges or detects is not modelled.
- One eight-bit miss stands for every multi-bit miss. Its detect time is shorter than a
  two-bit miss's, which the detect bench checks to detect before the one-bit miss, so the
  late-detect flag of the model rests on the one-bit miss.
- Energy of the match latches' outputs and of bitline and word-line drivers at rest is
  not separated, and a write draws no energy in the model.
- The model has no mismatch. Its times are those of one sample of each row at the corner,
  without the spread that detect_spread and latch_slack hold.
