.subckt search_control CLK RMLOUT PM0 PM1 LM0 LM1 KEYEN MLRST PRE_N LATCH READY VDD VSS

* CLOCK ACCEPT
* The accept latch is armed only while CLK is low, the search latch is clear and the
* dummy line is back down. READY is high from the arming edge on, so a CLK raised as
* READY rises always finds the latch armed.
xclkn CLK clk_n VDD VSS ctl_inv
xarm dummy_slb go_n clk_n arm_set_n VDD VSS ctl_nand3
xacc arm_set_n accept_n accept VDD VSS ctl_nand2
xaccn go_n accept accept_n VDD VSS ctl_nand2
xready arm_set_n accept_n READY VDD VSS ctl_nand2_x2
xset CLK accept go_set_n VDD VSS ctl_nand2_x4

* SEARCH LATCH
xgo go_set_n go_n go VDD VSS ctl_nand2_x4
xgon done_n go go_n VDD VSS ctl_nand2_x2

* KEY ENABLE
* KEYEN reopens with MLRST rising, from done_n rather than from go.
xkeyen go done_n KEYEN VDD VSS ctl_nand2_x2

* DUMMY SEARCH LINE
* The dummy key is the search latch itself, and its key latch stays open.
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
* dummy_slb is sensed because it switches one stage after dummy_sl.
xarrive dummy_slb arrived VDD VSS ctl_inv_x4
xlaunch go dummy_slb launch_n VDD VSS ctl_nand2

* MATCH-LINE RESET
xmlrst arrived done_n MLRST VDD VSS ctl_drv_nand2

* REFERENCE INPUT
* RMLOUT drives only the PRE_N driver, the fast strobe, the precharge-end latch and
* this inverter, which feeds both margin lines.
xrmln RMLOUT rml_n VDD VSS ctl_inv

* MARGIN DECODE
* The codes are static, so these gates never switch during a search.
xpmzero PM0 PM1 pm_zero VDD VSS ctl_nor2
xpmany pm_zero pm_any VDD VSS ctl_inv
xlmzero LM0 LM1 lm_zero VDD VSS ctl_nor2
xlmany lm_zero lm_any VDD VSS ctl_inv

* PRECHARGE MARGIN
* At code 0 pm_in_n stays high and the line stays still. Input 0 of the selector is
* tied low, because code 0 never uses the line.
xpmin rml_n pm_any pm_in_n VDD VSS ctl_nand2
xpmt1 pm_in_n pm_tap1 VDD VSS ctl_inv
xpmd1 pm_tap1 pm_delay1 VDD VSS ctl_inv
xpmt2 pm_delay1 pm_tap2 VDD VSS ctl_inv
xpmd2 pm_tap2 pm_delay2 VDD VSS ctl_inv
xpmt3 pm_delay2 pm_tap3 VDD VSS ctl_inv
xpmsel VSS pm_tap1 pm_tap2 pm_tap3 PM0 PM1 pm_done VDD VSS ctl_mux4

* PRECHARGE END LATCH
* At code 0 RMLOUT sets it directly, one gate after PRE_N has risen, and it holds
* PRE_N high once the reference detects. It clears only after the dummy line has
* gone back down, when PRE_N is already held high by arrived.
xpset pm_done expired pre_set_n VDD VSS ctl_nor2
xprech precharged_n pre_set_n RMLOUT pm_any precharged VDD VSS ctl_oai211
xprechn arrived precharged precharged_n VDD VSS ctl_nand2_x2

* PRECHARGE
* At code 0 RMLOUT ends precharge through this gate alone.
xpren arrived precharged_n RMLOUT pm_any PRE_N VDD VSS ctl_drv_oai211

* LATCH MARGIN
* The line input is gated by the enable, so the idle-high RMLOUT never sits inside
* the line when the enable arms. At code 0 the whole line stays still. PRE_N holds
* the enable off for the whole precharge, which flushes the line: at power-up a
* half-set precharged let a stale pulse through, and it strobed a LATCH runt.
xenable precharged latched_n lm_any PRE_N enable_n VDD VSS ctl_nand4
xlmin rml_n enable_n lm_in VDD VSS ctl_nor2
xlmd1 lm_in lm_delay1 VDD VSS ctl_inv
xlmt1 lm_delay1 lm_tap1 VDD VSS ctl_inv
xlmd2 lm_tap1 lm_delay2 VDD VSS ctl_inv
xlmt2 lm_delay2 lm_tap2 VDD VSS ctl_inv
xlmd3 lm_tap2 lm_delay3 VDD VSS ctl_inv
xlmt3 lm_delay3 lm_tap3 VDD VSS ctl_inv
xlmsel lm_in lm_tap1 lm_tap2 lm_tap3 LM0 LM1 lm_done VDD VSS ctl_mux4

* LATCH STROBE
* Code 0 fires from RMLOUT through one gate. The slow input takes the margin line
* and the watchdog.
xfasten precharged_n lm_any fast_en VDD VSS ctl_nor2
xlatfast RMLOUT fast_en latched_n latch_fast_n VDD VSS ctl_nand3_strobe
xlatslow precharged latched_n lm_done expired latch_slow_n VDD VSS ctl_oai211
xlatch latch_fast_n latch_slow_n LATCH VDD VSS ctl_drv_nand2

* ONE LATCH PER SEARCH
* Set by the LATCH net itself, so latched_n ends the strobe one gate after LATCH
* rises. It is cleared only in the launch, between the search latch setting and
* the dummy line arriving, when precharged is held low. The enable is therefore
* never armed by the clear.
xltn launch_n LATCH latched latched_n VDD VSS ctl_oai21
xlt latched_n latched VDD VSS ctl_inv_x4

* SEARCH END
* done_n falls as the strobe inputs let go, in parallel with LATCH falling, and
* raises MLRST and KEYEN one gate later.
xdone latch_fast_n latch_slow_n latched arrived done_n VDD VSS ctl_nand4

* WATCHDOG
* Current-starved stages, alternately cleared by run low and by READY high, so the
* line empties in one gate delay. The device that opposes each running edge is
* starved as well, so every stage switches away from the rail and the delay holds
* at 125 C, and the crowbar current stays at the starved current.
xrun READY run VDD VSS ctl_inv
xwd1 VDD run watch1 VDD VSS ctl_wd_nand
xwd2 watch1 READY watch2 VDD VSS ctl_wd_nor
xwd3 watch2 run watch3 VDD VSS ctl_wd_nand
xwd4 watch3 READY watch4 VDD VSS ctl_wd_nor
xwd5 watch4 run watch5 VDD VSS ctl_wd_nand
xwd6 watch5 READY watch6 VDD VSS ctl_wd_nor
xwd7 watch6 run watch7 VDD VSS ctl_wd_nand
xwd8 watch7 READY watch8 VDD VSS ctl_wd_nor
xwd9 watch8 run watch9 VDD VSS ctl_wd_nand
xwd10 watch9 READY watch10 VDD VSS ctl_wd_nor
xwd11 watch10 run watch11 VDD VSS ctl_wd_nand
xwd12 watch11 READY watch12 VDD VSS ctl_wd_nor
xwd13 watch12 run watch13 VDD VSS ctl_wd_nand

* The last stage is a plain gate, because expired loads the precharge-end latch and
* the slow strobe and a starved stage would crawl into them. READY still clears it
* in one gate.
xexpire watch13 READY expired VDD VSS ctl_nor2
.ends
