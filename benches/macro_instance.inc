* the macro with its pin loads
xdut clk key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ pm0 pm1 lm0 lm1 we wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15
+ match0 match1 match2 match3 match4 match5 match6 match7 ready vdd 0 wicketmatch

* OUTPUT LOADS
cmatch0 match0 0 10f
cmatch1 match1 0 10f
cmatch2 match2 0 10f
cmatch3 match3 0 10f
cmatch4 match4 0 10f
cmatch5 match5 0 10f
cmatch6 match6 0 10f
cmatch7 match7 0 10f
cready ready 0 10f

* CONTROL IN IDLE
* The run starts from initial conditions, so the control's latches start in idle.
.ic v(xdut.xctl.go)=0 v(xdut.xctl.go_n)={vlogic} v(xdut.xctl.precharged)=0 v(xdut.xctl.precharged_n)={vlogic}
+ v(xdut.xctl.latched)=0 v(xdut.xctl.latched_n)={vlogic} v(xdut.xctl.accept)={vlogic} v(xdut.xctl.accept_n)=0
+ v(ready)={vlogic}
