.. Written by scripts/datasheet_tables.py (make datasheet) from the sign-off run of commit f880bfc (2026-12-22),
   reports under /tmp/ci/main/build/signoff. Edits are lost when it is written again.

.. list-table:: Search steps in ps, cycle bench (data rows extracted, rest schematic), sign-off run of commit f880bfc (2026-12-22)
   :header-rows: 1
   :widths: 52 16 16 16

   * - Step
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - fast_1p32V_125C
   * - launch, CLK to PRE_N falling
     - 425.3
     - 667.4
     - 320.6
   * - reference precharge, PRE_N falling to RMLOUT falling
     - 538.6
     - 823.8
     - 396.6
   * - precharge end, RMLOUT falling to PRE_N rising
     - 124.3
     - 193.6
     - 90.07
   * - reference detect, PRE_N rising to RMLOUT rising
     - 451.8
     - 600.1
     - 520.8
   * - LATCH, RMLOUT rising to LATCH falling
     - 364.8
     - 569.4
     - 266.7
   * - reset, LATCH falling to every ML and SN below 10 % of VDD
     - 327.2
     - 500.7
     - 258.6
   * - READY, reset done to READY rising
     - 214.8
     - 344.2
     - 149.3
   * - search cycle, CLK rising to READY rising
     - 2442
     - 3694
     - 1998
   * - access, CLK rising to LATCH falling
     - 1903
     - 2852
     - 1593
   * - CLK rising to KEYEN falling
     - 295.3
     - 446.7
     - 232.9
   * - CLK rising to MLRST falling
     - 404.4
     - 632.7
     - 302.7
   * - LATCH falling to MLRST rising
     - 163.1
     - 245.3
     - 130.3
