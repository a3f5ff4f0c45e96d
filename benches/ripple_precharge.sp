Wicketmatch Sense: supply ripple edges in the precharge phase
.param vlogic={vripple}
* The middle of the precharge phase after the accepted CLK edge at each corner, which the
* ripple centre vripple tells apart. The times are the phase midpoints of the cycle bench
* run at each corner's ripple centre (commit f12622e, drawn row), and macro_check
* --ripple checks that each edge lands in its phase.
.param ripple_offset={vripple < 1.16 ? 1.02n : (vripple > 1.24 ? 0.58n : 0.74n)}
.include macro_dut.inc
.include ../build/stimulus/ripple.inc
.include ripple_supply.inc
.include ripple_run.inc
.end
