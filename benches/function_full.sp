Wicketmatch Sense: whole pattern at typical
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/function_full.inc
.include macro_run.inc
.end
