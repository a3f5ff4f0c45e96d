.subckt search_control CLK RMLOUT PM0 PM1 LM0 LM1 KEYEN MLRST PRE_N LATCH READY VDD VSS

* CLOCK ACCEPT
* Idle is sampled while CLK is low and held while it is high, so an edge that comes
* while READY is low stays ignored even if READY rises before CLK falls. READY is
* taken from the armed latch itself, because a CLK raised as READY rises must find the
* latch already armed.
xclkn CLK clk_n VDD VSS ctl_inv
xarms clk_n go_n dummy_slb arm_set_n VDD VSS ctl_nand3
xarm1 arm_set_n accept_n accept VDD VSS ctl_nand2
xarm2 ready_int accept accept_n VDD VSS ctl_nand2_x4
xset CLK accept go_set_n VDD VSS ctl_nand2_x4

* SEARCH LATCH
* go drives KEYEN, MLRST and the dummy key without a buffer of its own, so its side
* is two wide gates in parallel.
xgo0 go_set_n go_n go VDD VSS ctl_nand2_x4
xgo1 go_set_n go_n go VDD VSS ctl_nand2_x4
xgon go_reset_n go go_n VDD VSS ctl_nand2_x4

* KEY ENABLE
xkeyen0 go KEYEN VDD VSS ctl_drv
xkeyen1 go KEYEN VDD VSS ctl_drv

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

* LINE ARRIVAL
* dummy_slb is sensed rather than dummy_sl because it switches one stage later.
xarrive dummy_slb arrived VDD VSS ctl_drv

* MATCH-LINE RESET
xmlrst go arrived MLRST VDD VSS ctl_drv_nand2

* MARGIN DECODE
xpmzero PM0 PM1 pm_zero VDD VSS ctl_nor2
xlmzero LM0 LM1 lm_zero VDD VSS ctl_nor2
xlmany lm_zero lm_any VDD VSS ctl_inv
xexpn expired expired_n VDD VSS ctl_inv

* PRECHARGE MARGIN
* pm_in senses RMLOUT itself, skewed high, because the reference output falls
* slowly through its stacked pull-down. Code 0 ends precharge through pre_fast_n
* alone. Codes 1 to 3 go through the selector, where D1 is the undelayed pm_in and
* the selector path itself makes the first step. D0 takes tap 1 rather than pm_in,
* so at code 0 the selector does not hang pm_done onto pm_in.
xpmin RMLOUT expired_n pm_in VDD VSS ctl_sense
xpmfast pm_in pm_zero pre_fast_n VDD VSS ctl_nand2_x4
xprefast pre_fast_n pre_fast VDD VSS ctl_inv

* pm_delay1 doubles as the clear. It rises one stage after pm_in falls.
xpmd1 pm_in pm_delay1 VDD VSS ctl_delay
xpmt1 pm_delay1 pm_tap1 VDD VSS ctl_inv
xpmd2 pm_tap1 pm_delay2 VDD VSS ctl_delay
xpmt2 pm_delay2 pm_delay1 pm_tap2 VDD VSS ctl_nor2
xpmsel pm_tap1 pm_in pm_tap1 pm_tap2 PM0 PM1 pm_done VDD VSS ctl_mux4

* PRECHARGE END LATCH
* Cleared by the dummy line rather than by go, so PRE_N stays high until the line
* is back down. pre_fast sets it as well, so at code 0 it does not wait for the
* selector, which must be done before the reference detects.
xp2 dummy_slb precharged_n precharged VDD VSS ctl_nor2
xp2n0 pm_done precharged pre_fast precharged_n VDD VSS ctl_nor3
xp2n1 pm_done precharged pre_fast precharged_n VDD VSS ctl_nor3

* PRECHARGE
* arrived is the last input to rise and sits at the top of the stack.
xpren0 arrived precharged_n pre_fast_n PRE_N VDD VSS ctl_drv_nand3
xpren1 arrived precharged_n pre_fast_n PRE_N VDD VSS ctl_drv_nand3

* LATCH ENABLE
xenable precharged latched_n enable_n VDD VSS ctl_nand2
xfasten precharged_n lm_any latch_fast_en VDD VSS ctl_nor2

* LATCH MARGIN
* RMLOUT is gated by the enable before the line as well as after it. Without the first
* gate, the idle-high RMLOUT would already be inside a long line when the enable arms.
xrml RMLOUT expired rml_low VDD VSS ctl_nor2
xlmin rml_low enable_n lm_in VDD VSS ctl_nor2

* lm_delay1 doubles as the clear
xlmd1 lm_in lm_delay1 VDD VSS ctl_delay
xlmt1 lm_delay1 lm_tap1 VDD VSS ctl_inv
xlmd2 lm_tap1 lm_delay2 VDD VSS ctl_delay
xlmt2 lm_delay2 lm_delay1 lm_tap2 VDD VSS ctl_nor2
xlmsel lm_tap1 lm_in lm_tap1 lm_tap2 LM0 LM1 lm_done VDD VSS ctl_mux4

* LATCH STROBE
* Code 0 fires from RMLOUT through one gate. The selector path also fires at code 0,
* later, and only matters there for the watchdog.
xlatfast RMLOUT latch_fast_en latched_n latch_fast_n VDD VSS ctl_nand3
xlatslow lm_done precharged latched_n latch_slow_n VDD VSS ctl_nand3
xlatch latch_fast_n latch_slow_n LATCH VDD VSS ctl_drv_nand2

* ONE LATCH PER SEARCH
* NOR latch set by the LATCH net itself. latched_n falls one gate after LATCH rises
* and ends the strobe. It is cleared by ready_int, one gate after precharged, so
* the enable is already off when latched_n rises again.
xp3n0 LATCH latched latched_n VDD VSS ctl_nor2
xp3n1 LATCH latched latched_n VDD VSS ctl_nor2
xp3n2 LATCH latched latched_n VDD VSS ctl_nor2
xp30 ready_int latched_n latched VDD VSS ctl_nor2
xp31 ready_int latched_n latched VDD VSS ctl_nor2

* SEARCH END
* The reset starts as the strobe inputs let go, in parallel with LATCH falling.
* MLRST and KEYEN follow three gates later.
xgor latched latch_fast_n latch_slow_n go_reset_n VDD VSS ctl_nand3

* READY
* READY waits for the dummy line to fall, which tracks a new key settling through
* the reopened key latches.
xrdyn0 dummy_slb go_n ready_n VDD VSS ctl_nand2
xrdyn1 dummy_slb go_n ready_n VDD VSS ctl_nand2
xready accept_n READY VDD VSS ctl_drv
xrdyint ready_n ready_int VDD VSS ctl_drv

* WATCHDOG
* Each stage is cleared by ready_int directly, so the line empties in two gate delays
* and a search that starts right after READY finds it empty.
xwd1 ready_n watch_delay1 VDD VSS ctl_slow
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
.ends
