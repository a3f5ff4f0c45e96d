Wicketmatch Sense: energy of the costliest search
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/energy.inc

.include ready_clock.inc

* Searches follow READY, so the energy is that of back-to-back searches at each corner's
* own cycle.
.include energy_saves.inc
.end
