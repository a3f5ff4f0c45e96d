* whole-macro run, waveforms for scripts/macro_check.py
.control
set num_threads=1
save v(vdd) v(ready) v(xdut.latch) v(xdut.xctl.expired) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
run
write macro.raw v(vdd) v(ready) v(xdut.latch) v(xdut.xctl.expired) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
.endc
