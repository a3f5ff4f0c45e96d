* Searches clocked from READY: CLK follows READY once the stimulus raises start, and a
* toggle drives the key pins with a key and its complement in turn, so every search
* changes every key bit. Included by the cycle and energy benches, whose stimulus is
* written with 'clocking ready'.

* BENCH GATES
* The bench's gates have their own supply, so the macro's supply current is the macro's alone.
vbench vbench 0 {vdd}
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
xclkgate ready start clkn vbench 0 bench_nand2
xclkbuf clkn clk vbench 0 bench_inv

* KEY TOGGLE
* A flip-flop toggles on CLK falling, which follows READY once the run has started, and
* six slow stages hold the old key past the accepted edge. Its two outputs drive the key
* pins through the stimulus resistors. Clocking it from CLK rather than READY keeps a
* power-up glitch on READY from toggling it before the first search.
xck clk ckb vbench 0 bench_inv
xck2 ckb ck vbench 0 bench_inv
xt1 s m ck ckb vbench 0 bench_tgate
xm1 m mb vbench 0 bench_inv
xm2 mb mf vbench 0 bench_slow_inv
xt2 mf m ckb ck vbench 0 bench_tgate
xt3 mb s ckb ck vbench 0 bench_tgate
xs1 s sb vbench 0 bench_inv
xs2 sb sf vbench 0 bench_slow_inv
xt4 sf s ck ckb vbench 0 bench_tgate
xd1 sb d1 vbench 0 bench_slow_inv
xd2 d1 d2 vbench 0 bench_slow_inv
xd3 d2 d3 vbench 0 bench_slow_inv
xd4 d3 d4 vbench 0 bench_slow_inv
xd5 d4 d5 vbench 0 bench_slow_inv
xd6 d5 d6 vbench 0 bench_slow_inv
xd7 d6 toggle_qb vbench 0 bench_inv
xd8 toggle_qb toggle_q vbench 0 bench_inv
.ic v(s)={vlogic} v(sb)=0 v(m)=0 v(mb)={vlogic} v(mf)=0 v(sf)={vlogic} v(ck)=0 v(ckb)={vlogic}
+ v(d1)={vlogic} v(d2)=0 v(d3)={vlogic} v(d4)=0 v(d5)={vlogic} v(d6)=0 v(toggle_qb)={vlogic} v(toggle_q)=0
+ v(clkn)={vlogic} v(clk)=0

