Wicketmatch Sense: tightest margin codes with one-bit misses on every word
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/margin.inc
.include macro_run.inc
.end
