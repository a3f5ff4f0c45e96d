Wicketmatch Sense: energy of the costliest search
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/energy.inc

.include ready_clock.inc

* Searches follow READY, so the energy is that of back-to-back searches at each corner's
* own cycle. The energy window runs from the first LATCH fall to the last, so it holds
* whole searches, and macro_check splits it by supply branch.
.control
set num_threads=1
save v(vdd) i(vdd) @r.xdut.rsl[i] @r.xdut.rarray[i] @r.xdut.rctl[i] v(clk) v(ready) v(xdut.latch)
+ v(xdut.xctl.expired) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
run
write macro.raw v(vdd) i(vdd) @r.xdut.rsl[i] @r.xdut.rarray[i] @r.xdut.rctl[i] v(clk) v(ready) v(xdut.latch)
+ v(xdut.xctl.expired) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
.endc
.end
