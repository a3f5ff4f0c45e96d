Wicketmatch Sense: writes and searches at every corner
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/function.inc
.include macro_run.inc
.end
