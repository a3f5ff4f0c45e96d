.. Written by scripts/datasheet_tables.py (make datasheet) from the sign-off run of commit 01511aa (2026-12-23),
   reports under /tmp/ci2/main/build/signoff. Edits are lost when it is written again.

.. list-table:: Drawn row, sign-off run of commit 01511aa (2026-12-23)
   :header-rows: 1
   :widths: 70 30

   * - Figure
     - Value
   * - area of the drawn ml_row (um\ :sup:`2`)
     - 1484
   * - extracted wiring capacitance of ml_row (fF)
     - 222.5
