.. Written by scripts/datasheet_tables.py (make datasheet) from the sign-off run of commit f880bfc (2026-12-22),
   reports under /tmp/ci/main/build/signoff. Edits are lost when it is written again.

.. list-table:: Drawn row, sign-off run of commit f880bfc (2026-12-22)
   :header-rows: 1
   :widths: 70 30

   * - Figure
     - Value
   * - area of the drawn ml_row (um\ :sup:`2`)
     - 1484
   * - extracted wiring capacitance of ml_row (fF)
     - 222.5
