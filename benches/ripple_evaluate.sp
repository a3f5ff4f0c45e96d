Wicketmatch Sense: supply ripple edges in the evaluate phase
.param vlogic={vripple}
.param ripple_offset=0
.include macro_dut.inc
.include ../build/stimulus/ripple.inc
.include ripple_supply.inc
.include macro_run.inc
.end
