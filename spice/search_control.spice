.subckt search_control VDD VDD_KEYEN VDD_PRE VDD_MLRST VDD_LATCH VDD_DUMMY VDD_WATCH VSS
+ CLK RMLOUT PM0 PM1 LM0 LM1 KEYEN MLRST PRE_N LATCH READY

* CLOCK ACCEPT
* The accept latch arms only while CLK is low, the search latch is clear and the dummy
* line equals its input. READY is high from the arming edge on, so a CLK raised as READY
* rises always finds the latch armed. The arming gate compares the lines with their
* input itself: with toggle high it waits for dummy_sl to rise, with toggle low for
* dummy_slb, so the line that rises arms it and it cannot glitch while the lines cross.
xclkn CLK clk_n VDD VSS ctl_inv
xarm dummy_slb toggle dummy_sl toggle_n go_n clk_n arm_set_n VDD VSS ctl_oai2211
xacc arm_set_n accept_n accept VDD VSS ctl_nand2_x4
xaccn go_n accept accept_n VDD VSS ctl_nand2_x2
xready arm_set_n accept_n READY VDD VSS ctl_nand2_x4
xset CLK accept go_set_n VDD VSS ctl_nand2_x4

* SEARCH LATCH
* go_set_n clears the accept latch at once, so the launch gates let go of CLK within
* three gates and never hold PRE_N low past the reference's precharge. go_set_n then
* stays low for three gates, and done_n is forced high meanwhile, so the search latch
* holds although the previous search left done_n low.
xgo go_set_n go_n go VDD VSS ctl_nand2_x2
xgon done_n go go_n VDD VSS ctl_nand2

* LAUNCH AND RESET
* CLK reaches PRE_N, MLRST and KEYEN through one gate and a two-stage taper. The search
* latch takes over beside the path, so the launch does not wait for it. MLRST and KEYEN
* rise as the strobe ends, through the same gate and taper, once it has set latched.
xpregate CLK accept go precharged_n RMLOUT pm_any pre_x VDD VSS ctl_pre_gate
xpredrv pre_x PRE_N VDD_PRE VSS ctl_drv_pre
xrstgate CLK accept go latched_n strobe rst_x VDD VSS ctl_rst_gate
xrstdrv rst_x MLRST VDD_MLRST VSS ctl_drv_mlrst
xkeygate CLK accept go latched_n strobe key_x VDD VSS ctl_rst_gate
xkeydrv key_x KEYEN VDD_KEYEN VSS ctl_drv_keyen

* DUMMY SEARCH LINE
* The dummy input toggles as KEYEN closes at the launch, behind the closed key latch, so
* the line differs from its input for the whole search. Only KEYEN reopening lets the
* line follow.
xdsl KEYEN dummy_sl dummy_slb toggle toggle_n VDD_DUMMY VSS dsl_driver

* Dummy column. ML sits at VSS, and WL high on tied bitlines holds a stored 1 in
* every cell from power-up.
xdc0 VSS dummy_sl dummy_slb VDD_DUMMY VSS VSS VDD_DUMMY VDD_DUMMY VDD_DUMMY VSS tcam_cell
xdc1 VSS dummy_sl dummy_slb VDD_DUMMY VSS VSS VDD_DUMMY VDD_DUMMY VDD_DUMMY VSS tcam_cell
xdc2 VSS dummy_sl dummy_slb VDD_DUMMY VSS VSS VDD_DUMMY VDD_DUMMY VDD_DUMMY VSS tcam_cell
xdc3 VSS dummy_sl dummy_slb VDD_DUMMY VSS VSS VDD_DUMMY VDD_DUMMY VDD_DUMMY VSS tcam_cell
xdc4 VSS dummy_sl dummy_slb VDD_DUMMY VSS VSS VDD_DUMMY VDD_DUMMY VDD_DUMMY VSS tcam_cell
xdc5 VSS dummy_sl dummy_slb VDD_DUMMY VSS VSS VDD_DUMMY VDD_DUMMY VDD_DUMMY VSS tcam_cell
xdc6 VSS dummy_sl dummy_slb VDD_DUMMY VSS VSS VDD_DUMMY VDD_DUMMY VDD_DUMMY VSS tcam_cell
xdc7 VSS dummy_sl dummy_slb VDD_DUMMY VSS VSS VDD_DUMMY VDD_DUMMY VDD_DUMMY VSS tcam_cell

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

* REFERENCE INPUT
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
* At code 0 RMLOUT falling sets it beside the launch gate, and it holds PRE_N high once
* the reference detects. It clears while the search latch is clear, when RMLOUT is
* back high in idle.
xpset pm_done expired pre_set_n VDD VSS ctl_nor2
xprech precharged_n pre_set_n RMLOUT pm_any precharged VDD VSS ctl_oai211
xprechn go precharged precharged_n VDD VSS ctl_nand2_x2

* LATCH MARGIN
* The line input is gated by the enable, so the idle-high RMLOUT never sits inside
* the line when the enable arms. At code 0 the whole line stays still. PRE_N holds
* the enable off for the whole precharge, which flushes the line.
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
xlatch latch_fast_n latch_slow_n LATCH VDD_LATCH VSS ctl_drv_latch
xstrobe latch_fast_n latch_slow_n strobe VDD VSS ctl_nand2_x4

* ONE LATCH PER SEARCH
* strobe is a small copy of the LATCH driver, so the strobe ends and MLRST and KEYEN
* rise without waiting for the loaded LATCH net. latched is cleared in idle, once go and
* precharged are low and CLK is low. While a held CLK keeps READY low the watchdog can
* still expire, and it then finds latched set and makes no second LATCH.
xltclr go_n precharged_n clk_n latched_clear_n VDD VSS ctl_nand3
xltn latched_clear_n strobe latched latched_n VDD VSS ctl_oai21_x2
xlt latched_n latched VDD VSS ctl_inv

* SEARCH END
* done_n falls as the strobe inputs let go and clears the search latch.
xdone latch_fast_n latch_slow_n latched go_set_n done_n VDD VSS ctl_nand4

* WATCHDOG
* Current-starved stages, alternately cleared by run low and by READY high, so the
* line empties in one gate delay. The device that opposes each running edge is
* starved as well, so every stage switches away from the rail and the delay holds
* at 125 C, and the crowbar current stays at the starved current.
* READY reaches the stages through two inverters, to keep their clear inputs off the
* READY net.
xrun READY run VDD_WATCH VSS ctl_inv
xrunb run ready_w VDD_WATCH VSS ctl_inv
xwd1 VDD_WATCH run watch1 VDD_WATCH VSS ctl_wd_nand
xwd2 watch1 ready_w watch2 VDD_WATCH VSS ctl_wd_nor
xwd3 watch2 run watch3 VDD_WATCH VSS ctl_wd_nand
xwd4 watch3 ready_w watch4 VDD_WATCH VSS ctl_wd_nor
xwd5 watch4 run watch5 VDD_WATCH VSS ctl_wd_nand
xwd6 watch5 ready_w watch6 VDD_WATCH VSS ctl_wd_nor
xwd7 watch6 run watch7 VDD_WATCH VSS ctl_wd_nand
xwd8 watch7 ready_w watch8 VDD_WATCH VSS ctl_wd_nor
xwd9 watch8 run watch9 VDD_WATCH VSS ctl_wd_nand
xwd10 watch9 ready_w watch10 VDD_WATCH VSS ctl_wd_nor
xwd11 watch10 run watch11 VDD_WATCH VSS ctl_wd_nand
xwd12 watch11 ready_w watch12 VDD_WATCH VSS ctl_wd_nor
xwd13 watch12 run watch13 VDD_WATCH VSS ctl_wd_nand
xwd14 watch13 ready_w watch14 VDD_WATCH VSS ctl_wd_nor
xwd15 watch14 run watch15 VDD_WATCH VSS ctl_wd_nand

* The last stage is a plain gate, because expired loads the precharge-end latch and
* the slow strobe and a starved stage would crawl into them. It takes READY itself, so
* a watchdog that runs out as READY rises cannot leave a pulse on expired.
xexpire watch15 READY expired VDD_WATCH VSS ctl_nor2
.ends
