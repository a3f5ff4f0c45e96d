Wicketmatch Sense: back-to-back searches clocked from READY
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/cycle.inc

.include ready_clock.inc

.control
set num_threads=1
save v(vdd) v(clk) v(key0) v(key15) v(ready) v(xdut.latch) v(xdut.xctl.expired) v(xdut.keyen) v(xdut.mlrst) v(xdut.pre_n) v(xdut.rmlout)
+ v(xdut.xctl.dummy_sl) v(xdut.xctl.dummy_slb)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(xdut.xarr.xrow0.ml) v(xdut.xarr.xrow1.ml) v(xdut.xarr.xrow2.ml) v(xdut.xarr.xrow3.ml)
+ v(xdut.xarr.xrow4.ml) v(xdut.xarr.xrow5.ml) v(xdut.xarr.xrow6.ml) v(xdut.xarr.xrow7.ml) v(xdut.xarr.xref.ml)
+ v(xdut.xarr.xrow0.xsa_sn) v(xdut.xarr.xrow1.xsa_sn) v(xdut.xarr.xrow2.xsa_sn) v(xdut.xarr.xrow3.xsa_sn)
+ v(xdut.xarr.xrow4.xsa_sn) v(xdut.xarr.xrow5.xsa_sn) v(xdut.xarr.xrow6.xsa_sn) v(xdut.xarr.xrow7.xsa_sn)
+ v(xdut.xarr.xref.xsa.sn)
run
write macro.raw all
.endc
.end
