* The energy window runs from the first LATCH fall to the last, so it holds whole searches,
* and macro_check splits it by supply branch. Every branch resistor must be saved, because
* a branch missing from the raw file fails the check.
.control
set num_threads=1
save v(vdd) i(vdd) v(clk) v(ready) v(xdut.latch) v(xdut.pre_n) v(xdut.xctl.expired)
+ @r.xdut.rsl[i] @r.xdut.rarray[i] @r.xdut.rctl[i] @r.xdut.rkeyen[i] @r.xdut.rpre[i]
+ @r.xdut.rmlrst[i] @r.xdut.rlatch[i] @r.xdut.rdummy[i] @r.xdut.rwatch[i] @r.xdut.rmatch[i]
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(xdut.xarr.xrow0.ml) v(xdut.xarr.xrow1.ml) v(xdut.xarr.xrow2.ml) v(xdut.xarr.xrow3.ml)
+ v(xdut.xarr.xrow4.ml) v(xdut.xarr.xrow5.ml) v(xdut.xarr.xrow6.ml) v(xdut.xarr.xrow7.ml)
+ v(xdut.mlout0) v(xdut.mlout1) v(xdut.mlout2) v(xdut.mlout3)
+ v(xdut.mlout4) v(xdut.mlout5) v(xdut.mlout6) v(xdut.mlout7)
run
write macro.raw all
.endc
