.. Written by scripts/datasheet_tables.py (make datasheet) from the sign-off run of commit 01511aa (2026-12-23),
   reports under /tmp/ci2/main/build/signoff. Edits are lost when it is written again.

.. list-table:: Specification rows, sign-off run of commit 01511aa (2026-12-23)
   :header-rows: 1
   :widths: 16 11 14 13 14 11 21

   * - Row
     - Limit
     - Min
     - Typical
     - Max
     - Status
     - View
   * - function_typical
     - at most 0
     - 0 (typ)
     - 0
     - 0 (typ)
     - met
     - data rows extracted, rest schematic
   * - function_corners
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - data rows extracted, rest schematic
   * - leakage
     - at most 0
     - 0 (fast)
     - -
     - 0 (fast)
     - met
     - data rows extracted, rest schematic
   * - search_cycle
     - at most 3 ns
     - 3.239 ns (slow)
     - -
     - 3.239 ns (slow)
     - not met, pending
     - data rows extracted, rest schematic
   * - search_cycle_stretch
     - at most 2 ns
     - 3.239 ns (slow)
     - -
     - 3.239 ns (slow)
     - stretch goal, not met
     - data rows extracted, rest schematic
   * - detect_spread
     - at most 0.1
     - 0.04818 (typ)
     - 0.04818
     - 0.05528 (slow)
     - met
     - data rows extracted, rest schematic
   * - energy
     - at most 12 fJ
     - 26.14 fJ (typ)
     - 26.14 fJ
     - 26.14 fJ (typ)
     - not met, pending
     - data rows extracted, rest schematic
   * - ripple_precharge
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - data rows extracted, rest schematic
   * - ripple_evaluate
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - data rows extracted, rest schematic
   * - ripple_latch
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - data rows extracted, rest schematic
   * - margin_tightest
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - data rows extracted, rest schematic
   * - model_agreement
     - at most 10 %
     - 1.467 % (fast)
     - 1.782 %
     - 2.151 % (slow)
     - met
     - model against the macro, data rows extracted, rest schematic
   * - sa_loop_stability
     - at least 45 deg
     - 55.62 deg (typ)
     - 55.62 deg
     - 64.23 deg (slow)
     - met
     - amplifiers schematic, data rows extracted
   * - logic_bench
     - at most 0
     - 0 (typ)
     - 0
     - 0 (typ)
     - met
     - sequencer RTL with the model
   * - logic_reset
     - at most 0
     - 0 (typ)
     - 0
     - 0 (typ)
     - met
     - sequencer RTL
   * - flow_routed
     - at most 0
     - 0 (typ)
     - 0
     - 0 (typ)
     - met
     - sequencer, routed
   * - flow_setup_slack
     - at least 0 ns
     - 0.2626 ns (typ)
     - 0.2626 ns
     - 0.2626 ns (typ)
     - met
     - sequencer, routed
   * - flow_hold_slack
     - at least 0 ns
     - 0.0726 ns (typ)
     - 0.0726 ns
     - 0.0726 ns (typ)
     - met
     - sequencer, routed
   * - flow_period
     - at most 3 ns
     - 2.5 ns (typ)
     - 2.5 ns
     - 2.5 ns (typ)
     - met
     - sequencer, routed
   * - watchdog_recovery
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - schematic, replica reference
   * - watchdog_stuck_miss
     - at most 0
     - 0 (all 2 runs)
     - -
     - 0 (all 2 runs)
     - met
     - data rows extracted, rest schematic
   * - watchdog_stuck_match
     - at most 0
     - 0 (all 2 runs)
     - -
     - 0 (all 2 runs)
     - met
     - data rows extracted, rest schematic
   * - detect_sequence
     - at most 0
     - 0 (all 90 runs)
     - 0 (mean of 30)
     - 0 (all 90 runs)
     - met
     - data rows extracted, rest schematic
   * - latch_slack
     - at least 0 ns
     - 0.1303 ns (fast, sample 15)
     - 0.1847 ns (mean of 30)
     - 0.2872 ns (slow, sample 9)
     - met
     - data rows extracted, rest schematic
   * - latch_slack_sigma
     - at most 0.25
     - 0.01266 (slow)
     - 0.01522
     - 0.01982 (fast)
     - met
     - data rows extracted, rest schematic
   * - write_path
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - data rows extracted, drivers schematic
   * - control_sequence
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - schematic, replica reference
   * - back_to_back
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - data rows extracted, rest schematic
   * - energy_sequence
     - at most 0
     - 0 (typ)
     - 0
     - 0 (typ)
     - met
     - data rows extracted, rest schematic
   * - key_timing
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - data rows extracted, rest schematic
   * - reset_residue
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - data rows extracted, rest schematic
   * - sa_headroom
     - at least 150 mV
     - 225.5 mV (slow)
     - -
     - 225.5 mV (slow)
     - met
     - amplifiers schematic, data rows extracted
   * - n1_current_ratio
     - at least 2
     - 2.433 (slow)
     - 4.936
     - 7.453 (fast)
     - met
     - amplifiers schematic, data rows extracted
   * - sn_above_vm_i2
     - at least 0 mV
     - 398.1 mV (fast)
     - 406.2 mV
     - 427.6 mV (slow)
     - met
     - amplifiers schematic, data rows extracted
   * - i2_above_i1
     - at least 0 mV
     - 169.2 mV (slow)
     - 286 mV
     - 431.1 mV (fast)
     - met
     - amplifiers schematic, data rows extracted
   * - keeper_leak_ratio
     - at least 3
     - 258.4 (fast)
     - 2.415e5
     - 1.556e6 (slow)
     - met
     - amplifiers schematic, data rows extracted
   * - keeper_miss_ratio
     - at least 3
     - 6.686 (slow)
     - 8.855
     - 8.855 (typ)
     - met
     - amplifiers schematic, data rows extracted
   * - model_match_precharge
     - at most 0
     - 0 (all 3 runs)
     - 0
     - 0 (all 3 runs)
     - met
     - model against the macro, data rows extracted, rest schematic
   * - row_detect_spread
     - at most 0.1
     - 0.0199 (fast)
     - 0.02672
     - 0.03365 (slow)
     - met
     - extracted ml_row alone

``function_typical`` (wicketmatch)
   whole macro on transistors: every word written through the bitline drivers, then every search of the full pattern checked. Held at typ_1p20V_27C.

``function_corners`` (wicketmatch)
   whole macro on transistors: writes, then matches, one-bit misses, multi-bit misses and don't-care words, at every corner. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``leakage`` (wicketmatch)
   searches with a matching word whose every compare stack is off, beside a one-bit miss with least leakage, extracted. Held at fast_1p32V_125C.

``search_cycle`` (wicketmatch)
   back-to-back searches, CLK rising to READY, extracted. Held at slow_1p08V_m40C.

``search_cycle_stretch`` (wicketmatch)
   stretch: back-to-back searches, CLK rising to READY, extracted. Held at slow_1p08V_m40C.

``detect_spread`` (wicketmatch)
   untrimmed one-miss detect time over the mismatch run: 3 sigma at most 30 % of the mean, so sigma over mean at most 0.10, extracted. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C, 30 mismatch samples at each, sigma/mean over the samples.

``energy`` (wicketmatch)
   energy drawn from VDD per bit per search over the energy sequence. Held at typ_1p20V_27C.

``ripple_precharge`` (wicketmatch)
   100 mV peak-to-peak square ripple with 1 ns edges on VDD, edges in the precharge phase, extracted. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``ripple_evaluate`` (wicketmatch)
   100 mV peak-to-peak square ripple with 1 ns edges on VDD, edges in the evaluate phase, extracted. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``ripple_latch`` (wicketmatch)
   100 mV peak-to-peak square ripple with 1 ns edges on VDD, edges in the latch phase, extracted. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``margin_tightest`` (wicketmatch)
   searches at the tightest precharge and latch margin codes (both 0), extracted. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``model_agreement`` (wicketmatch)
   real-number model against the whole macro on transistors: the larger of the access-time and cycle errors. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``sa_loop_stability`` (wicketmatch)
   phase margin of the sense amplifier's precharge loop (I1 driving N1) at a one-bit-miss equilibrium. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``logic_bench`` (wicketmatch)
   self-checking bench of the margin sequencer around the model. Held at typ_1p20V_27C.

``logic_reset`` (wicketmatch)
   outputs that are unknown after reset. Held at typ_1p20V_27C.

``flow_routed`` (wicketmatch)
   detailed-route violations of the sequencer. Held at typ_1p20V_27C.

``flow_setup_slack`` (wicketmatch)
   worst setup slack at the slow and fast corners with a 5 % derate. Held at typ_1p20V_27C.

``flow_hold_slack`` (wicketmatch)
   worst hold slack at the slow and fast corners with a 5 % derate. Held at typ_1p20V_27C.

``flow_period`` (wicketmatch)
   the sequencer is timed at the macro's search clock. Held at typ_1p20V_27C.

``watchdog_recovery`` (wicketmatch)
   search_control alone: READY returns within the watchdog time from a reference that never precharges or never detects and from every power-up state, and the next search is correct. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``watchdog_stuck_miss`` (wicketmatch)
   whole macro with its reference held as a two-bit miss: every search ends with one LATCH and READY within the watchdog time (P1 is strong enough that such a reference still precharges, slowly). Held at slow_1p08V_m40C, fast_1p32V_125C.

``watchdog_stuck_match`` (wicketmatch)
   whole macro with its reference held as a match: every search ends with one LATCH, READY within the watchdog time and the right MATCH. Held at slow_1p08V_m40C, fast_1p32V_125C.

``detect_sequence`` (wicketmatch)
   a one-bit miss, a two-bit miss and a leaky match beside the reference row under search_control at code 0, in every mismatch sample: each precharges, the misses detect and are stored as misses, the match holds and is stored as a match, no LATCH excursion above 10 % of VDD outside the strobe, every ML and SN cleared after MLRST. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C, 30 mismatch samples at each.

``latch_slack`` (wicketmatch)
   time from the later of LATCH opening and the one-bit miss reaching the input node inside its match latch to LATCH falling at code 0, positive in every mismatch sample, with the miss held at the storage node. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C, 30 mismatch samples at each.

``latch_slack_sigma`` (wicketmatch)
   the mean LATCH slack at code 0 is at least 4 sigma over the mismatch run. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C, 30 mismatch samples at each, sigma/mean over the samples.

``write_path`` (wicketmatch)
   bitline and word-line drivers write 1, 0, X and invalid words into the array and leave the other rows as they were. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``control_sequence`` (wicketmatch)
   search_control alone at codes 0/0, 3/3 and 0/3: one LATCH per search, CLK edges while READY is low ignored, power-up to idle. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``back_to_back`` (wicketmatch)
   searches launched as READY rises, with every key bit changed, give the right MATCH and exactly one LATCH each. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``energy_sequence`` (wicketmatch)
   the searches of the energy bench give the right MATCH with one LATCH each, so none is dropped from the energy window. Held at typ_1p20V_27C.

``key_timing`` (wicketmatch)
   whole macro with every key bit changed exactly t_su before CLK and again exactly t_hold after it, at the corner's datasheet values: the right MATCH with one LATCH each, every search line at its searched level from arrival to LATCH falling, and neither value below what the run measures. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``reset_residue`` (wicketmatch)
   every ML and SN is below 10 % of VDD when MLRST releases the next search. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``sa_headroom`` (wicketmatch)
   VDD - VM(I1) - Vt(N1) with N1's source at VM(I1), from a CS sweep that runs past VDD so that it can go negative. Held at slow_1p08V_m40C.

``n1_current_ratio`` (wicketmatch)
   N1 with CS at VDD and ML at VM(I1) against the reference's miss current at the same ML. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``sn_above_vm_i2`` (wicketmatch)
   settled SN of the reference in a held precharge above the threshold of its own I2. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``i2_above_i1`` (wicketmatch)
   a data row's I2 switches above its I1. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``keeper_leak_ratio`` (wicketmatch)
   keeper current against the leakage of a matching word with one device off in each of its 32 stacks, both at VM(I1). Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``keeper_miss_ratio`` (wicketmatch)
   the reference's single-miss current against the keeper current, both at VM(I1). Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``model_match_precharge`` (wicketmatch)
   matching words that the model finds still precharging (MLOUT not yet fallen) when PRE_N rises, over the model bench's searches at codes 0/0 and 2/1; such a word may read as a miss, so the model gives it an unknown MATCH. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C.

``row_detect_spread`` (ml_row)
   untrimmed one-miss detect time of the drawn and extracted row with its amplifier, PRE_N rising to MLOUT rising, 3 sigma at most 30 % of the mean, so sigma over mean at most 0.10. Held at typ_1p20V_27C, slow_1p08V_m40C, fast_1p32V_125C, 30 mismatch samples at each, sigma/mean over the samples.
