.subckt search_control CLK RMLOUT PM0 PM1 LM0 LM1 KEYEN MLRST PRE_N LATCH READY VDD VSS

* CLOCK ACCEPT
* READY is sampled while CLK is low and held while it is high, so an edge that comes
* while READY is low stays ignored even if READY rises before CLK falls.
xclkn CLK clk_n VDD VSS ctl_inv
xarms clk_n READY arm_set_n VDD VSS ctl_nand2
xarm1 arm_set_n accept_n accept VDD VSS ctl_nand2
xarm2 READY accept accept_n VDD VSS ctl_nand2
xset CLK accept go_set_n VDD VSS ctl_nand2

* SEARCH LATCH
xgo go_set_n go_n go VDD VSS ctl_nand2
xgon go_reset_n go go_n VDD VSS ctl_nand2
xgob go_n go_buf VDD VSS ctl_inv
xkeyen go KEYEN VDD VSS ctl_drv

* DUMMY SEARCH LINE
* The dummy key is the search latch itself and its key latch stays open, so the line
* rises one sl_driver delay after the accepted edge and falls one after the reset.
xdsl go VDD dummy_sl dummy_slb VDD VSS sl_driver

* Dummy column. ML sits at VSS, and WL high on tied bitlines holds a stored 1 in
* every cell from power-up.
xdc0 VSS dummy_sl dummy_slb VDD VSS VSS VDD VDD VDD VSS tcam_cell
xdc1 VSS dummy_sl dummy_slb VDD VSS VSS VDD VDD VDD VSS tcam_cell
xdc2 VSS dummy_sl dummy_slb VDD VSS VSS VDD VDD VDD VSS tcam_cell
xdc3 VSS dummy_sl dummy_slb VDD VSS VSS VDD VDD VDD VSS tcam_cell
xdc4 VSS dummy_sl dummy_slb VDD VSS VSS VDD VDD VDD VSS tcam_cell
xdc5 VSS dummy_sl dummy_slb VDD VSS VSS VDD VDD VDD VSS tcam_cell
xdc6 VSS dummy_sl dummy_slb VDD VSS VSS VDD VDD VDD VSS tcam_cell
xdc7 VSS dummy_sl dummy_slb VDD VSS VSS VDD VDD VDD VSS tcam_cell

* wire, 0.6 fF a row
cdsl0 dummy_sl VSS 0.6f
cdsl1 dummy_sl VSS 0.6f
cdsl2 dummy_sl VSS 0.6f
cdsl3 dummy_sl VSS 0.6f
cdsl4 dummy_sl VSS 0.6f
cdsl5 dummy_sl VSS 0.6f
cdsl6 dummy_sl VSS 0.6f
cdsl7 dummy_sl VSS 0.6f
cdslb0 dummy_slb VSS 0.6f
cdslb1 dummy_slb VSS 0.6f
cdslb2 dummy_slb VSS 0.6f
cdslb3 dummy_slb VSS 0.6f
cdslb4 dummy_slb VSS 0.6f
cdslb5 dummy_slb VSS 0.6f
cdslb6 dummy_slb VSS 0.6f
cdslb7 dummy_slb VSS 0.6f

* MATCH-LINE RESET
xidle go_buf dummy_sl idle VDD VSS ctl_nand2
xactive idle active VDD VSS ctl_inv
xmlrst active MLRST VDD VSS ctl_drv

* PRECHARGE MARGIN
* Every tap is cleared in parallel by pm_clear, so the line is empty within two gate
* delays of RMLOUT rising, whatever the code.
xpmin RMLOUT expired_n pm_in VDD VSS ctl_nand2
xpmclr pm_in pm_clear VDD VSS ctl_inv
xpmd1 pm_in pm_delay1 VDD VSS ctl_delay
xpmt1 pm_delay1 pm_clear pm_tap1 VDD VSS ctl_nor2
xpmd2 pm_tap1 pm_delay2 VDD VSS ctl_delay
xpmt2 pm_delay2 pm_clear pm_tap2 VDD VSS ctl_nor2
xpmd3 pm_tap2 pm_delay3 VDD VSS ctl_delay
xpmt3 pm_delay3 pm_clear pm_tap3 VDD VSS ctl_nor2
xpmsel pm_in pm_tap1 pm_tap2 pm_tap3 PM0 PM1 pm_done VDD VSS ctl_mux4

* PRECHARGE END LATCH
* NOR latch held clear while go_n is high, so a stuck pm_done or expired between
* searches can't arm it.
xp2 go_n precharged_n precharged VDD VSS ctl_nor2
xp2n pm_done precharged precharged_n VDD VSS ctl_nor2

* PRECHARGE
* pm_done lifts PRE_N directly and the latch only holds it, to keep the latch off the
* critical path.
xpre pm_done precharged idle pre_drive VDD VSS ctl_nor3
xpren pre_drive PRE_N VDD VSS ctl_drv

* LATCH ENABLE
xenable precharged latched_n enable_n VDD VSS ctl_nand2

* LATCH MARGIN
* RMLOUT is gated by the enable before the line as well as after it. Without the first
* gate, the idle-high RMLOUT would already be inside a long line when the enable arms.
xrml RMLOUT expired rml_low VDD VSS ctl_nor2
xlmin rml_low enable_n lm_in VDD VSS ctl_nor2
xlmclr lm_in lm_clear VDD VSS ctl_inv
xlmd1 lm_in lm_delay1 VDD VSS ctl_delay
xlmt1 lm_delay1 lm_clear lm_tap1 VDD VSS ctl_nor2
xlmd2 lm_tap1 lm_delay2 VDD VSS ctl_delay
xlmt2 lm_delay2 lm_clear lm_tap2 VDD VSS ctl_nor2
xlmd3 lm_tap2 lm_delay3 VDD VSS ctl_delay
xlmt3 lm_delay3 lm_clear lm_tap3 VDD VSS ctl_nor2
xlmsel lm_in lm_tap1 lm_tap2 lm_tap3 LM0 LM1 lm_done VDD VSS ctl_mux4

* LATCH STROBE
xlat precharged latched_n lm_done latch_n VDD VSS ctl_nand3
xlatch latch_n LATCH VDD VSS ctl_drv

* ONE LATCH PER SEARCH
* NOR latch set by the LATCH net itself. latched_n falls one gate after LATCH rises
* and ends the strobe, which makes a self-resetting pulse of about three gate delays
* that stretches with the match-latch load.
xp3n LATCH latched latched_n VDD VSS ctl_nor2
xp3 go_n latched_n latched VDD VSS ctl_nor2

* SEARCH END
* latched can only be high after LATCH was, so the reset waits for the falling edge.
xlatlo LATCH latch_low VDD VSS ctl_inv
xgor latched latch_low go_reset_n VDD VSS ctl_nand2

* READY
* READY waits for the reset delay and for the dummy line to fall, which tracks a new
* key settling through the reopened key latches.
xrd1 go_n ready_delay1 VDD VSS ctl_delay
xri1 ready_delay1 ready_inv1 VDD VSS ctl_inv
xrd2 ready_inv1 ready_delay2 VDD VSS ctl_delay
xri2 ready_delay2 ready_inv2 VDD VSS ctl_inv
xrd3 ready_inv2 ready_delay3 VDD VSS ctl_delay
xrdy go_buf ready_delay3 dummy_sl ready_int VDD VSS ctl_nor3
xrdyn ready_int ready_n VDD VSS ctl_inv
xready ready_n READY VDD VSS ctl_drv

* WATCHDOG
* Each stage is cleared by ready_int directly, so the line empties in two gate delays
* and a search that starts right after READY finds it empty.
xwn ready_int watch_start VDD VSS ctl_inv
xwd1 watch_start watch_delay1 VDD VSS ctl_slow
xwt1 watch_delay1 ready_int watch_tap1 VDD VSS ctl_nor2
xwd2 watch_tap1 watch_delay2 VDD VSS ctl_slow
xwt2 watch_delay2 ready_int watch_tap2 VDD VSS ctl_nor2
xwd3 watch_tap2 watch_delay3 VDD VSS ctl_slow
xwt3 watch_delay3 ready_int watch_tap3 VDD VSS ctl_nor2
xwd4 watch_tap3 watch_delay4 VDD VSS ctl_slow
xwt4 watch_delay4 ready_int watch_tap4 VDD VSS ctl_nor2
xwd5 watch_tap4 watch_delay5 VDD VSS ctl_slow
xwt5 watch_delay5 ready_int watch_tap5 VDD VSS ctl_nor2
xwd6 watch_tap5 watch_delay6 VDD VSS ctl_slow
xwt6 watch_delay6 ready_int watch_tap6 VDD VSS ctl_nor2
xwd7 watch_tap6 watch_delay7 VDD VSS ctl_slow
xwt7 watch_delay7 ready_int expired VDD VSS ctl_nor2
xexpn expired expired_n VDD VSS ctl_inv
.ends
