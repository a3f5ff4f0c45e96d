Wicketmatch Sense: supply ripple edges in the latch phase
.param vlogic={vripple}
* The middle of the latch phase after each accepted CLK edge, for the first search at the
* low ripple level and the second at the high one, at each corner's ripple centre. The
* times are the phase midpoints of the sign-off run of commit f12285a plus the 28 ps by
* which an edge's midpoint precedes its nominal time, and macro_check --ripple checks
* that each edge lands in its phase.
.param ripple_rise_offset={vripple < 1.16 ? 2.37n : (vripple > 1.24 ? 1.51n : 1.74n)}
.param ripple_fall_offset={vripple < 1.16 ? 1.94n : (vripple > 1.24 ? 1.42n : 1.53n)}
.include macro_dut.inc
.include ../build/stimulus/ripple.inc
.include ripple_supply.inc
.include ripple_run.inc
.end
