Wicketmatch Sense: supply ripple edges in the evaluate phase
.param vlogic={vripple}
* The middle of the evaluate phase after the accepted CLK edge at each corner, which the
* ripple centre vripple tells apart. The times are the phase midpoints of the cycle bench
* run at each corner's ripple centre (commit f12622e, drawn row), and macro_check
* --ripple checks that each edge lands in its phase.
.param ripple_offset={vripple < 1.16 ? 1.82n : (vripple > 1.24 ? 1.15n : 1.37n)}
.include macro_dut.inc
.include ../build/stimulus/ripple.inc
.include ripple_supply.inc
.include ripple_run.inc
.end
