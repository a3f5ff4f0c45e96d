Wicketmatch Sense: back-to-back searches clocked from READY
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/cycle.inc

* BENCH GATES
.subckt bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt bench_slow_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends
.subckt bench_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xna y a mid vss sg13_lv_nmos w=1.0u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends
.subckt bench_tgate a y on onb vdd vss
xn a on y vss sg13_lv_nmos w=0.5u l=0.13u
xp a onb y vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* CLOCK FROM READY
* CLK follows READY once start is high, so every search is launched as READY rises.
xclkgate ready start clkn vdd 0 bench_nand2
xclkbuf clkn clk vdd 0 bench_inv

* KEY TOGGLE
* A flip-flop toggles on CLK falling, which follows READY once the run has started, and
* six slow stages hold the old key past the accepted edge. Its two outputs drive the key
* pins through the stimulus resistors. Clocking it from CLK rather than READY keeps a
* power-up glitch on READY from toggling it before the first search.
xck clk ckb vdd 0 bench_inv
xck2 ckb ck vdd 0 bench_inv
xt1 s m ck ckb vdd 0 bench_tgate
xm1 m mb vdd 0 bench_inv
xm2 mb mf vdd 0 bench_slow_inv
xt2 mf m ckb ck vdd 0 bench_tgate
xt3 mb s ckb ck vdd 0 bench_tgate
xs1 s sb vdd 0 bench_inv
xs2 sb sf vdd 0 bench_slow_inv
xt4 sf s ck ckb vdd 0 bench_tgate
xd1 sb d1 vdd 0 bench_slow_inv
xd2 d1 d2 vdd 0 bench_slow_inv
xd3 d2 d3 vdd 0 bench_slow_inv
xd4 d3 d4 vdd 0 bench_slow_inv
xd5 d4 d5 vdd 0 bench_slow_inv
xd6 d5 d6 vdd 0 bench_slow_inv
xd7 d6 toggle_qb vdd 0 bench_inv
xd8 toggle_qb toggle_q vdd 0 bench_inv
.ic v(s)={vlogic} v(sb)=0 v(m)=0 v(mb)={vlogic} v(mf)=0 v(sf)={vlogic} v(ck)=0 v(ckb)={vlogic}
+ v(d1)={vlogic} v(d2)=0 v(d3)={vlogic} v(d4)=0 v(d5)={vlogic} v(d6)=0 v(toggle_qb)={vlogic} v(toggle_q)=0
+ v(clkn)={vlogic} v(clk)=0

.control
set num_threads=1
save v(vdd) v(clk) v(key0) v(key15) v(ready) v(xdut.latch) v(xdut.xctl.expired) v(xdut.keyen) v(xdut.mlrst) v(xdut.pre_n) v(xdut.rmlout)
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
