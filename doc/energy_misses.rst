Energy by miss count
====================

This file is written by ``make energy-misses`` (scripts/energy_cases.py) from the runs that it
makes. Every key bit toggles at every search, the searches are clocked from READY, and every data
row is a k-bit miss against both keys (k invalid cells, X elsewhere). The energy row is held on the
costliest k. Data rows are the extracted drawn row, the rest is schematic. The runs are outside CI.

The runs are at typ_1p20V_27C on the circuits of commit e273749-dirty, made as
``signoff sim build/energy_cases/energy_cases.toml energy_miss1 energy_miss2 energy_miss3 energy_miss4 energy_miss6 energy_miss8 energy_miss16 --corner typ_1p20V_27C --samples 0 -j 2`` (signoff sim exit status 0).

The working tree had uncommitted changes to spice/search_control.spice, spice/wicketmatch.spice when the runs were made.

The costliest miss count in these runs is 16.

.. list-table::
   :header-rows: 1

   * - Case
     - total (fJ per search)
     - total (fJ per bit)
     - key path (fJ per search)
     - array (fJ per search)
     - control (fJ per search)
     - array per data row (fJ)
     - row 0 P1 conducting (ps)
     - row 7 P1 conducting (ps)
     - search cycle (ns)
     - errors
   * - energy_miss1
     - 2431
     - 18.99
     - 553
     - 984.2
     - 893.6
     - 123
     - 410.9
     - 410.9
     - 2.708
     - 0
   * - energy_miss2
     - 2622
     - 20.48
     - 554.1
     - 1175
     - 892.5
     - 146.9
     - 491.6
     - 491.6
     - 2.708
     - 0
   * - energy_miss3
     - 2705
     - 21.13
     - 554.5
     - 1300
     - 850.1
     - 162.5
     - 666.2
     - 666.2
     - 2.707
     - 0
   * - energy_miss4
     - 2735
     - 21.37
     - 554.7
     - 1333
     - 847.5
     - 166.6
     - 663.5
     - 663.5
     - 2.707
     - 0
   * - energy_miss6
     - 2768
     - 21.63
     - 555.1
     - 1367
     - 846.2
     - 170.9
     - 661.3
     - 661.3
     - 2.706
     - 0
   * - energy_miss8
     - 2788
     - 21.78
     - 555.4
     - 1387
     - 845.7
     - 173.4
     - 659.8
     - 659.8
     - 2.705
     - 0
   * - energy_miss16
     - 2815
     - 21.99
     - 556.8
     - 1413
     - 844.9
     - 176.6
     - 657.6
     - 657.6
     - 2.704
     - 0
