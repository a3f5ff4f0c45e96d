* whole macro of the model bench
.include ../spice/tcam_array.spice
.include ../spice/search_control.spice
.include ../spice/wicketmatch.spice
.include ../spice/ref_row.spice
.include macro_instance.inc

.param vlogic={vdd}
vdd vdd 0 {vdd}

.control
set num_threads=1
save v(vdd) i(vdd) @r.xdut.rsl[i] @r.xdut.rarray[i] @r.xdut.rctl[i] v(clk) v(ready) v(xdut.latch) v(xdut.pre_n)
+ v(xdut.xctl.expired)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
run
write macro.raw
.endc
