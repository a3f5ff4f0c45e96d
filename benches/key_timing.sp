Wicketmatch Sense: key set up t_su before CLK and held t_hold after it
.param vlogic={vdd}

* DATASHEET KEY TIMING
* t_su and t_hold of each corner, the one place where they are set. The corner is told by
* its supply. t_su is the key-to-search-line delay less the CLK-to-PRE_N delay, and t_hold
* runs from CLK to KEYEN and every driver's own complement closed, both measured in the
* whole macro by macro_check --key-timing, which fails the run if a value here is short.
* The values are the need measured with the search control of commit c085353 plus about
* 20 ps, with the key edge about 18 ps ahead of the CLK edge at the pins.
.param key_setup_typ=130p key_setup_slow=215p key_setup_fast=100p
.param key_hold_typ=250p key_hold_slow=355p key_hold_fast=205p
.param key_setup={vdd < 1.14 ? key_setup_slow : vdd > 1.26 ? key_setup_fast : key_setup_typ}
.param key_hold={vdd < 1.14 ? key_hold_slow : vdd > 1.26 ? key_hold_fast : key_hold_typ}

vdd vdd 0 {vdd}
.include macro_dut.inc
.include ../build/stimulus/key_timing.inc

.control
set num_threads=1
save v(vdd) v(clk) v(ready) v(xdut.latch) v(xdut.xctl.expired) v(xdut.pre_n) v(xdut.keyen) v(match0)
+ v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(key0) v(key1) v(key2)
+ v(key3) v(key4) v(key5) v(key6) v(key7) v(key8) v(key9) v(key10) v(key11) v(key12) v(key13)
+ v(key14) v(key15) v(xdut.sl0) v(xdut.sl1) v(xdut.sl2) v(xdut.sl3) v(xdut.sl4) v(xdut.sl5)
+ v(xdut.sl6) v(xdut.sl7) v(xdut.sl8) v(xdut.sl9) v(xdut.sl10) v(xdut.sl11) v(xdut.sl12)
+ v(xdut.sl13) v(xdut.sl14) v(xdut.sl15) v(xdut.slb0) v(xdut.slb1) v(xdut.slb2) v(xdut.slb3)
+ v(xdut.slb4) v(xdut.slb5) v(xdut.slb6) v(xdut.slb7) v(xdut.slb8) v(xdut.slb9) v(xdut.slb10)
+ v(xdut.slb11) v(xdut.slb12) v(xdut.slb13) v(xdut.slb14) v(xdut.slb15) v(xdut.xsl0.keyenb)
+ v(xdut.xsl1.keyenb) v(xdut.xsl2.keyenb) v(xdut.xsl3.keyenb) v(xdut.xsl4.keyenb)
+ v(xdut.xsl5.keyenb) v(xdut.xsl6.keyenb) v(xdut.xsl7.keyenb) v(xdut.xsl8.keyenb)
+ v(xdut.xsl9.keyenb) v(xdut.xsl10.keyenb) v(xdut.xsl11.keyenb) v(xdut.xsl12.keyenb)
+ v(xdut.xsl13.keyenb) v(xdut.xsl14.keyenb) v(xdut.xsl15.keyenb)
run
write macro.raw all
.endc
.end
