Energy of random searches
=========================

This file is written by ``make energy-random`` (scripts/energy_cases.py) from the run that it
makes. The words are random (0 and 1, and X with a probability of 0.25), and each search
has a random key (seed 20261222), on a 3.4 ns clock without the key toggle of the
energy row's bench. It gives the datasheet's typical search energy and gates nothing. Data rows
are the extracted drawn row, the rest is schematic. The run is outside CI.

The runs are at typ_1p20V_27C on the circuits of commit f7bd2c6-dirty, made as
``signoff sim build/energy_cases/energy_cases.toml energy_random --corner typ_1p20V_27C --samples 0 -j 2`` (signoff sim exit status 0).

The working tree had uncommitted changes to spice/search_control.spice, spice/wicketmatch.spice when the runs were made.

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
   * - energy_random
     - 2496
     - 19.5
     - 304.8
     - 1344
     - 846.3
     - 168.1
     - 637.3
     - 637.4
     - 2.71
     - 0
