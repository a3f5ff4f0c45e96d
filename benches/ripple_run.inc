* whole-macro run with the phase nets, for scripts/macro_check.py --ripple
.control
set num_threads=1
save v(vdd) v(clk) v(ready) v(xdut.latch) v(xdut.pre_n) v(xdut.mlrst) v(xdut.xctl.expired)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
run
write macro.raw v(vdd) v(clk) v(ready) v(xdut.latch) v(xdut.pre_n) v(xdut.mlrst) v(xdut.xctl.expired)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
.endc
