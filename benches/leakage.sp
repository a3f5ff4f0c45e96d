Wicketmatch Sense: worst-leakage matches beside least-leakage one-bit misses
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/leakage.inc
.include macro_run.inc
.end
