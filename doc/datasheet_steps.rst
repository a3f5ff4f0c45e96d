.. Written by scripts/datasheet_tables.py (make datasheet) from the sign-off run of commit 221e4ad (2026-12-22),
   reports under /tmp/ci/main/build/signoff. Edits are lost when it is written again.

.. list-table:: Search steps in ps, cycle bench (data rows extracted, rest schematic), sign-off run of commit 221e4ad (2026-12-22)
   :header-rows: 1
   :widths: 52 16 16 16

   * - Step
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - fast_1p32V_125C
   * - launch, CLK to PRE_N falling
     - 416.4
     - 654.3
     - 312.9
   * - reference precharge, PRE_N falling to RMLOUT falling
     - 533
     - 815.5
     - 392.1
   * - precharge end, RMLOUT falling to PRE_N rising
     - 118.3
     - 185.1
     - 85.07
   * - reference detect, PRE_N rising to RMLOUT rising
     - 457.1
     - 606.5
     - 525.8
   * - LATCH, RMLOUT rising to LATCH falling
     - 364
     - 570.3
     - 266.1
   * - reset, LATCH falling to every ML and SN below 10 % of VDD
     - 327.4
     - 500.3
     - 258.7
   * - READY, reset done to READY rising
     - 215
     - 344.3
     - 149.4
   * - search cycle, CLK rising to READY rising
     - 2426
     - 3669
     - 1985
   * - access, CLK rising to LATCH falling
     - 1887
     - 2827
     - 1580
   * - CLK rising to KEYEN falling
     - 295.3
     - 446.7
     - 232.8
   * - CLK rising to MLRST falling
     - 404.5
     - 633
     - 302.8
   * - LATCH falling to MLRST rising
     - 163.2
     - 244.6
     - 130.3
