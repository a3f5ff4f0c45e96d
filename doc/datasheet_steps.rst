.. Written by scripts/datasheet_tables.py (make datasheet) from the sign-off run of commit 01511aa (2026-12-23),
   reports under /tmp/ci2/main/build/signoff. Edits are lost when it is written again.

.. list-table:: Search steps in ps, cycle bench (data rows extracted, rest schematic), sign-off run of commit 01511aa (2026-12-23)
   :header-rows: 1
   :widths: 52 16 16 16

   * - Step
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - fast_1p32V_125C
   * - launch, CLK to PRE_N falling
     - 203.3
     - 337.1
     - 138.7
   * - reference precharge, PRE_N falling to RMLOUT falling
     - 483.3
     - 737.5
     - 351.5
   * - precharge end, RMLOUT falling to PRE_N rising
     - 198
     - 316.5
     - 152.6
   * - reference detect, PRE_N rising to RMLOUT rising
     - 401.9
     - 558
     - 482.3
   * - LATCH, RMLOUT rising to LATCH falling
     - 312.5
     - 488.7
     - 230.2
   * - reset, LATCH falling to every ML and SN below 10 % of VDD
     - 350.6
     - 545.7
     - 263.5
   * - READY, reset done to READY rising
     - 159.4
     - 261.9
     - 114
   * - search cycle, CLK rising to READY rising
     - 2102
     - 3239
     - 1691
   * - access, CLK rising to LATCH falling
     - 1592
     - 2433
     - 1343
   * - CLK rising to KEYEN falling
     - 193.8
     - 320.6
     - 130.8
   * - CLK rising to MLRST falling
     - 174.8
     - 291.8
     - 116.6
   * - LATCH falling to MLRST rising
     - 223.5
     - 351.5
     - 159.8
