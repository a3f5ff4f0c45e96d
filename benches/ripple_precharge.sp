Wicketmatch Sense: supply ripple edges in the precharge phase
.param vlogic={vripple}
* The middle of the precharge phase after the accepted CLK edge at each corner, which the
* ripple centre vripple tells apart. The times were estimated by hand from the control
* and detect bench timings while designing, not measured on the cycle bench.
.param ripple_offset={vripple < 1.16 ? 1.16n : (vripple > 1.24 ? 0.55n : 0.73n)}
.include macro_dut.inc
.include ../build/stimulus/ripple.inc
.include ripple_supply.inc
.include ripple_run.inc
.end
