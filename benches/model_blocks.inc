* blocks of the model bench

.include ../spice/ref_row.spice
.include ../spice/search_control.spice

.param tedge=40p
.param vlogic={vdd}

* SEARCH TIMES
* At slow a search takes about 3.6 ns at code 0 and 4.7 ns at code 3, at typical and
* fast under 3.3 ns. CLK stays high past the end of the first search, so READY waits for
* CLK to fall there. The second and third searches give the reset and READY steps.
.param slow={vdd < 1.15 ? 1 : 0}
.param tclk1=1.3n
.param tclkfall1={tclk1 + (slow ? 4.1n : 2.9n)}
.param tclk2={tclk1 + (slow ? 4.8n : 3.4n)}
.param tclk3={tclk2 + (slow ? 5.1n : 3.6n)}
.param tstop={tclk3 + (slow ? 5.3n : 3.7n)}

* SUPPLY BRANCHES
* Each measured block draws through its own zero-volt source.
vdd vdd 0 {vdd}
vss vss 0 0
vsupply_control vdd vdd_control 0
vsupply_reference vdd vdd_reference 0
vsupply_match vdd vdd_match 0
vsupply_miss1 vdd vdd_miss1 0
vsupply_multi vdd vdd_multi 0
vsupply_key vdd vdd_key 0

* CLOCK
vclk clk_src 0 pwl(0 0 {tclk1} 0 {tclk1+tedge} {vlogic} {tclkfall1} {vlogic} {tclkfall1+tedge} 0
+ {tclk2} 0 {tclk2+tedge} {vlogic} {tclk2+0.5n} {vlogic} {tclk2+0.5n+tedge} 0
+ {tclk3} 0 {tclk3+tedge} {vlogic} {tclk3+0.5n} {vlogic} {tclk3+0.5n+tedge} 0)
rclk clk_src clk 1k

* MARGIN CODES
* PM is 3 in the second search and LM in the third. Codes change 0.5 ns before CLK.
vpm pm_src 0 pwl(0 0 {tclk2-0.5n} 0 {tclk2-0.5n+tedge} {vlogic} {tclk3-0.5n} {vlogic} {tclk3-0.5n+tedge} 0)
vlm lm_src 0 pwl(0 0 {tclk3-0.5n} 0 {tclk3-0.5n+tedge} {vlogic})
rpm0 pm_src pm0 1k
rpm1 pm_src pm1 1k
rlm0 lm_src lm0 1k
rlm1 lm_src lm1 1k

* SEARCH CONTROL
* The match latches are on the control's branch, as in the macro.
xctl vdd_control vdd_control vdd_control vdd_control vdd_control vdd_control vdd_control vss
+ clk rmlout pm0 pm1 lm0 lm1 keyen mlrst pre_n latch ready search_control
.ic v(xctl.go)=0 v(xctl.go_n)={vdd} v(xctl.precharged)=0 v(xctl.precharged_n)={vdd}
+ v(xctl.latched)=0 v(xctl.latched_n)={vdd} v(xctl.accept)={vdd} v(xctl.accept_n)=0

* OTHER ROWS AND DRIVERS
* Five data rows, thirteen key drivers and their wire stand here as capacitance on
* the global nets, as in the detect bench.
cpre_rows pre_n 0 15f
crst_rows mlrst 0 10f
ckeyen_drivers keyen 0 40f
cready ready 0 10f

* STATIC SEARCH LINES
* Even columns see key 1 and odd columns key 0 in every search.
vkeyhi keyhi_src 0 {vdd}
rkeyhi keyhi_src keyhi 1k
vkeylo keylo_src 0 0
rkeylo keylo_src keylo 1k
xslhi keyhi keyen sl_hi slb_hi vdd vss sl_driver
xsllo keylo keyen sl_lo slb_lo vdd vss sl_driver
csl_hi sl_hi 0 5f
cslb_hi slb_hi 0 5f
csl_lo sl_lo 0 5f
cslb_lo slb_lo 0 5f

* TOGGLING KEY COLUMN
* One key driver on a column of eight cells with its wire share, on its own branch. KEY
* changes 0.3 ns before the second search only. The cells are schematic, so each line also
* carries eight times the drawn row's own capacitance on a search line (row_sl_cap and
* row_slb_cap), which the bench reads from the extracted row.
vkeyt keyt_src 0 pwl(0 0 {tclk2-0.3n} 0 {tclk2-0.3n+tedge} {vlogic})
rkeyt keyt_src keyt 1k
xslt keyt keyen sl_t slb_t vdd_key vss sl_driver
xcol0 vss sl_t slb_t vdd vss vss vdd vdd vdd vss tcam_cell
xcol1 vss sl_t slb_t vdd vss vss vdd vdd vdd vss tcam_cell
xcol2 vss sl_t slb_t vdd vss vss vdd vdd vdd vss tcam_cell
xcol3 vss sl_t slb_t vdd vss vss vdd vdd vdd vss tcam_cell
xcol4 vss sl_t slb_t vdd vss vss vdd vdd vdd vss tcam_cell
xcol5 vss sl_t slb_t vdd vss vss vdd vdd vdd vss tcam_cell
xcol6 vss sl_t slb_t vdd vss vss vdd vdd vdd vss tcam_cell
xcol7 vss sl_t slb_t vdd vss vss vdd vdd vdd vss tcam_cell
csl_t sl_t 0 {4.8f + 8 * row_sl_cap}
cslb_t slb_t 0 {4.8f + 8 * row_slb_cap}

* REFERENCE ROW
xref vdd_reference vss pre_n mlrst rmlout ref_row

* MATCHING ROW
* Every cell stores its key bit, so each of the 32 stacks has one device off.
xmatch vdd_match vss pre_n mlrst vss mlout_match sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo
+ sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi
+ slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd ml_row

* ONE-BIT MISS ROW
* Cell 0, the farthest from the amplifier, stores 0 and misses through its SL stack.
xmiss1 vdd_miss1 vss pre_n mlrst vss mlout_miss1 sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo
+ sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi
+ slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd ml_row

* EIGHT-BIT MISS ROW
* Cells 0 to 7 miss. Half a word is the miss of the costliest search, and a wide miss draws
* P1's full current until PRE_N rises.
xmulti vdd_multi vss pre_n mlrst vss mlout_multi sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo
+ sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi
+ slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd ml_row

* MATCH LATCHES
* Three latches take the rows, the other five load LATCH as the other words do.
xlatch_match mlout_match latch match_match vdd_control vss match_latch
xlatch_miss1 mlout_miss1 latch match_miss1 vdd_control vss match_latch
xlatch_multi mlout_multi latch match_multi vdd_control vss match_latch
xlatch_3 vss latch match_3 vdd_control vss match_latch
xlatch_4 vss latch match_4 vdd_control vss match_latch
xlatch_5 vss latch match_5 vdd_control vss match_latch
xlatch_6 vss latch match_6 vdd_control vss match_latch
xlatch_7 vss latch match_7 vdd_control vss match_latch
cmatch_match match_match 0 10f
cmatch_miss1 match_miss1 0 10f
cmatch_multi match_multi 0 10f

* The latches start holding this bench's results, so none flips in a measured search.
.ic v(xlatch_match.q)=0 v(xlatch_match.qb)={vdd} v(xlatch_miss1.q)={vdd} v(xlatch_miss1.qb)=0
+ v(xlatch_multi.q)={vdd} v(xlatch_multi.qb)=0 v(xlatch_3.q)=0 v(xlatch_3.qb)={vdd}
+ v(xlatch_4.q)=0 v(xlatch_4.qb)={vdd} v(xlatch_5.q)=0 v(xlatch_5.qb)={vdd}
+ v(xlatch_6.q)=0 v(xlatch_6.qb)={vdd} v(xlatch_7.q)=0 v(xlatch_7.qb)={vdd}

* STORED WORDS
.ic v(xmatch.xc0_q0)={vdd} v(xmatch.xc0_q0b)=0 v(xmatch.xc0_q1)=0 v(xmatch.xc0_q1b)={vdd}
+ v(xmatch.xc1_q0)=0 v(xmatch.xc1_q0b)={vdd} v(xmatch.xc1_q1)={vdd} v(xmatch.xc1_q1b)=0
+ v(xmatch.xc2_q0)={vdd} v(xmatch.xc2_q0b)=0 v(xmatch.xc2_q1)=0 v(xmatch.xc2_q1b)={vdd}
+ v(xmatch.xc3_q0)=0 v(xmatch.xc3_q0b)={vdd} v(xmatch.xc3_q1)={vdd} v(xmatch.xc3_q1b)=0
+ v(xmatch.xc4_q0)={vdd} v(xmatch.xc4_q0b)=0 v(xmatch.xc4_q1)=0 v(xmatch.xc4_q1b)={vdd}
+ v(xmatch.xc5_q0)=0 v(xmatch.xc5_q0b)={vdd} v(xmatch.xc5_q1)={vdd} v(xmatch.xc5_q1b)=0
+ v(xmatch.xc6_q0)={vdd} v(xmatch.xc6_q0b)=0 v(xmatch.xc6_q1)=0 v(xmatch.xc6_q1b)={vdd}
+ v(xmatch.xc7_q0)=0 v(xmatch.xc7_q0b)={vdd} v(xmatch.xc7_q1)={vdd} v(xmatch.xc7_q1b)=0
+ v(xmatch.xc8_q0)={vdd} v(xmatch.xc8_q0b)=0 v(xmatch.xc8_q1)=0 v(xmatch.xc8_q1b)={vdd}
+ v(xmatch.xc9_q0)=0 v(xmatch.xc9_q0b)={vdd} v(xmatch.xc9_q1)={vdd} v(xmatch.xc9_q1b)=0
+ v(xmatch.xc10_q0)={vdd} v(xmatch.xc10_q0b)=0 v(xmatch.xc10_q1)=0 v(xmatch.xc10_q1b)={vdd}
+ v(xmatch.xc11_q0)=0 v(xmatch.xc11_q0b)={vdd} v(xmatch.xc11_q1)={vdd} v(xmatch.xc11_q1b)=0
+ v(xmatch.xc12_q0)={vdd} v(xmatch.xc12_q0b)=0 v(xmatch.xc12_q1)=0 v(xmatch.xc12_q1b)={vdd}
+ v(xmatch.xc13_q0)=0 v(xmatch.xc13_q0b)={vdd} v(xmatch.xc13_q1)={vdd} v(xmatch.xc13_q1b)=0
+ v(xmatch.xc14_q0)={vdd} v(xmatch.xc14_q0b)=0 v(xmatch.xc14_q1)=0 v(xmatch.xc14_q1b)={vdd}
+ v(xmatch.xc15_q0)=0 v(xmatch.xc15_q0b)={vdd} v(xmatch.xc15_q1)={vdd} v(xmatch.xc15_q1b)=0

.ic v(xmiss1.xc0_q0)=0 v(xmiss1.xc0_q0b)={vdd} v(xmiss1.xc0_q1)={vdd} v(xmiss1.xc0_q1b)=0
+ v(xmiss1.xc1_q0)=0 v(xmiss1.xc1_q0b)={vdd} v(xmiss1.xc1_q1)={vdd} v(xmiss1.xc1_q1b)=0
+ v(xmiss1.xc2_q0)={vdd} v(xmiss1.xc2_q0b)=0 v(xmiss1.xc2_q1)=0 v(xmiss1.xc2_q1b)={vdd}
+ v(xmiss1.xc3_q0)=0 v(xmiss1.xc3_q0b)={vdd} v(xmiss1.xc3_q1)={vdd} v(xmiss1.xc3_q1b)=0
+ v(xmiss1.xc4_q0)={vdd} v(xmiss1.xc4_q0b)=0 v(xmiss1.xc4_q1)=0 v(xmiss1.xc4_q1b)={vdd}
+ v(xmiss1.xc5_q0)=0 v(xmiss1.xc5_q0b)={vdd} v(xmiss1.xc5_q1)={vdd} v(xmiss1.xc5_q1b)=0
+ v(xmiss1.xc6_q0)={vdd} v(xmiss1.xc6_q0b)=0 v(xmiss1.xc6_q1)=0 v(xmiss1.xc6_q1b)={vdd}
+ v(xmiss1.xc7_q0)=0 v(xmiss1.xc7_q0b)={vdd} v(xmiss1.xc7_q1)={vdd} v(xmiss1.xc7_q1b)=0
+ v(xmiss1.xc8_q0)={vdd} v(xmiss1.xc8_q0b)=0 v(xmiss1.xc8_q1)=0 v(xmiss1.xc8_q1b)={vdd}
+ v(xmiss1.xc9_q0)=0 v(xmiss1.xc9_q0b)={vdd} v(xmiss1.xc9_q1)={vdd} v(xmiss1.xc9_q1b)=0
+ v(xmiss1.xc10_q0)={vdd} v(xmiss1.xc10_q0b)=0 v(xmiss1.xc10_q1)=0 v(xmiss1.xc10_q1b)={vdd}
+ v(xmiss1.xc11_q0)=0 v(xmiss1.xc11_q0b)={vdd} v(xmiss1.xc11_q1)={vdd} v(xmiss1.xc11_q1b)=0
+ v(xmiss1.xc12_q0)={vdd} v(xmiss1.xc12_q0b)=0 v(xmiss1.xc12_q1)=0 v(xmiss1.xc12_q1b)={vdd}
+ v(xmiss1.xc13_q0)=0 v(xmiss1.xc13_q0b)={vdd} v(xmiss1.xc13_q1)={vdd} v(xmiss1.xc13_q1b)=0
+ v(xmiss1.xc14_q0)={vdd} v(xmiss1.xc14_q0b)=0 v(xmiss1.xc14_q1)=0 v(xmiss1.xc14_q1b)={vdd}
+ v(xmiss1.xc15_q0)=0 v(xmiss1.xc15_q0b)={vdd} v(xmiss1.xc15_q1)={vdd} v(xmiss1.xc15_q1b)=0

.ic v(xmulti.xc0_q0)=0 v(xmulti.xc0_q0b)={vdd} v(xmulti.xc0_q1)={vdd} v(xmulti.xc0_q1b)=0
+ v(xmulti.xc1_q0)={vdd} v(xmulti.xc1_q0b)=0 v(xmulti.xc1_q1)=0 v(xmulti.xc1_q1b)={vdd}
+ v(xmulti.xc2_q0)=0 v(xmulti.xc2_q0b)={vdd} v(xmulti.xc2_q1)={vdd} v(xmulti.xc2_q1b)=0
+ v(xmulti.xc3_q0)={vdd} v(xmulti.xc3_q0b)=0 v(xmulti.xc3_q1)=0 v(xmulti.xc3_q1b)={vdd}
+ v(xmulti.xc4_q0)=0 v(xmulti.xc4_q0b)={vdd} v(xmulti.xc4_q1)={vdd} v(xmulti.xc4_q1b)=0
+ v(xmulti.xc5_q0)={vdd} v(xmulti.xc5_q0b)=0 v(xmulti.xc5_q1)=0 v(xmulti.xc5_q1b)={vdd}
+ v(xmulti.xc6_q0)=0 v(xmulti.xc6_q0b)={vdd} v(xmulti.xc6_q1)={vdd} v(xmulti.xc6_q1b)=0
+ v(xmulti.xc7_q0)={vdd} v(xmulti.xc7_q0b)=0 v(xmulti.xc7_q1)=0 v(xmulti.xc7_q1b)={vdd}
+ v(xmulti.xc8_q0)={vdd} v(xmulti.xc8_q0b)=0 v(xmulti.xc8_q1)=0 v(xmulti.xc8_q1b)={vdd}
+ v(xmulti.xc9_q0)=0 v(xmulti.xc9_q0b)={vdd} v(xmulti.xc9_q1)={vdd} v(xmulti.xc9_q1b)=0
+ v(xmulti.xc10_q0)={vdd} v(xmulti.xc10_q0b)=0 v(xmulti.xc10_q1)=0 v(xmulti.xc10_q1b)={vdd}
+ v(xmulti.xc11_q0)=0 v(xmulti.xc11_q0b)={vdd} v(xmulti.xc11_q1)={vdd} v(xmulti.xc11_q1b)=0
+ v(xmulti.xc12_q0)={vdd} v(xmulti.xc12_q0b)=0 v(xmulti.xc12_q1)=0 v(xmulti.xc12_q1b)={vdd}
+ v(xmulti.xc13_q0)=0 v(xmulti.xc13_q0b)={vdd} v(xmulti.xc13_q1)={vdd} v(xmulti.xc13_q1b)=0
+ v(xmulti.xc14_q0)={vdd} v(xmulti.xc14_q0b)=0 v(xmulti.xc14_q1)=0 v(xmulti.xc14_q1b)={vdd}
+ v(xmulti.xc15_q0)=0 v(xmulti.xc15_q0b)={vdd} v(xmulti.xc15_q1)={vdd} v(xmulti.xc15_q1b)=0

* RUN
.tran 5p {tstop} 0 20p uic

.control
set num_threads=1
save v(vdd) v(clk) v(ready) v(keyen) v(pre_n) v(mlrst) v(rmlout) v(latch)
+ v(mlout_match) v(mlout_miss1) v(mlout_multi) v(match_match) v(match_miss1) v(match_multi)
+ v(xctl.pm_tap1) v(xctl.pm_tap2) v(xctl.pm_tap3) v(xctl.lm_tap1) v(xctl.lm_tap2) v(xctl.lm_tap3)
+ v(xmatch.ml) v(xmatch.xsa_sn) v(xmiss1.ml) v(xmiss1.xsa_sn) v(xmulti.ml) v(xmulti.xsa_sn)
+ v(xref.ml) v(xref.xsa.sn)
+ i(vsupply_control) i(vsupply_reference) i(vsupply_match) i(vsupply_miss1) i(vsupply_multi) i(vsupply_key)
run
write blocks.raw
.endc
