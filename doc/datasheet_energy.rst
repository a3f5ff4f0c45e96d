.. Written by scripts/datasheet_tables.py (make datasheet) from the sign-off run of commit 01511aa (2026-12-23),
   reports under /tmp/ci2/main/build/signoff. Edits are lost when it is written again.

.. list-table:: Energy by part, energy bench (data rows extracted, rest schematic), sign-off run of commit 01511aa (2026-12-23)
   :header-rows: 1
   :widths: 64 16

   * - Part
     - typ_1p20V_27C
   * - key path: search lines, their drivers and key latches (fJ per search)
     - 438.2
   * - array: data and reference rows with their amplifiers (fJ per search)
     - 1605
   * - control: search_control, its nets, match latches, READY (fJ per search)
     - 1303
   * - total drawn from VDD (fJ per search)
     - 3346
   * - total per bit (fJ)
     - 26.14
