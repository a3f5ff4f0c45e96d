* detect: one-bit miss, two-bit miss and leaky matching word beside the reference row, sequenced by search_control at code 0

.include ../spice/ml_row.spice
.include ../spice/ref_row.spice
.include ../spice/search_control.spice

.param tedge=40p
.param tclock=700p

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND CODES
vclk clk_src 0 pwl(0 0 {tclock} 0 {tclock+tedge} {vdd} {tclock+1n} {vdd} {tclock+1n+tedge} 0)
rclk clk_src clk 1k
vcode code_src 0 0
rcode code_src code 1k

* SEARCH CONTROL
xctl clk rmlout code code code code keyen mlrst pre_n latch ready vdd vss search_control
.ic v(xctl.go)=0 v(xctl.go_n)={vdd} v(xctl.precharged)=0 v(xctl.precharged_n)={vdd}
+ v(xctl.latched)=0 v(xctl.latched_n)={vdd} v(xctl.accept)={vdd} v(xctl.accept_n)=0

* OTHER ROWS AND DRIVERS
* Five data rows and fourteen key drivers are not simulated. Their P1, reset, cut-off and
* KEYEN gates and the vertical wire stand here as capacitance. On CHK each drawn row
* carries about 3.6 fF (its extracted CHK track and the NAND input), and the wire over
* nine rows about 5 fF. On PRE_N each row carries about 11 fF: its PRE_N track, the
* pass gate and, behind it, P1's gate and the P1G track.
cpre_rows pre_n 0 55f
crst_rows mlrst 0 10f
cchk_rows chk 0 25f
ckeyen_drivers keyen 0 40f
cready ready 0 10f

* SEARCH-LINE DRIVERS
* One driver per key value drives the columns of that value in all three word
* rows. The search lines stay still through the run, so the extra gate load
* moves no edge.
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

* WORD ROW
* Even columns see key 1 and odd columns key 0. Every cell stores its key bit
* except cell 0, the farthest from the amplifier, which stores 0 and misses
* through its SL stack as the reference does.
xword vdd vss pre_n mlrst chk vss mlout sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo
+ sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo
+ slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd ml_row

* REFERENCE ROW
xref vdd vdd vss pre_n mlrst rmlout chk ref_row

* MATCHING ROW, WORST LEAKAGE
* Every cell stores its key bit, so each of the 32 stacks has exactly one device off.
xmatch vdd vss pre_n mlrst chk vss mlout_match sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi
+ sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo
+ slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd ml_row

* TWO-BIT MISS ROW
* Cells 0 and 1 miss. With P1 above twice the miss current this word may pull
* MLOUT low during precharge, so it must come back high no later than the one-bit miss.
xtwo vdd vss pre_n mlrst chk vss mlout_two sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo
+ sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo
+ slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd ml_row

* MATCH LATCHES
* The word's latch is judged. The others load LATCH as the other seven words do.
xlatch_word mlout latch match vdd vss match_latch
xlatch_match mlout_match latch match_match vdd vss match_latch
xlatch_two mlout_two latch match_two vdd vss match_latch
xlatch_3 vss latch match_3 vdd vss match_latch
xlatch_4 vss latch match_4 vdd vss match_latch
xlatch_5 vss latch match_5 vdd vss match_latch
xlatch_6 vss latch match_6 vdd vss match_latch
xlatch_7 vss latch match_7 vdd vss match_latch
cmatch match 0 10f
cmatch_match match_match 0 10f
cmatch_two match_two 0 10f

* STORED WORDS
.ic v(xword.xc0_q0)=0 v(xword.xc0_q0b)={vdd} v(xword.xc0_q1)={vdd} v(xword.xc0_q1b)=0
+ v(xword.xc1_q0)=0 v(xword.xc1_q0b)={vdd} v(xword.xc1_q1)={vdd} v(xword.xc1_q1b)=0
+ v(xword.xc2_q0)={vdd} v(xword.xc2_q0b)=0 v(xword.xc2_q1)=0 v(xword.xc2_q1b)={vdd}
+ v(xword.xc3_q0)=0 v(xword.xc3_q0b)={vdd} v(xword.xc3_q1)={vdd} v(xword.xc3_q1b)=0
+ v(xword.xc4_q0)={vdd} v(xword.xc4_q0b)=0 v(xword.xc4_q1)=0 v(xword.xc4_q1b)={vdd}
+ v(xword.xc5_q0)=0 v(xword.xc5_q0b)={vdd} v(xword.xc5_q1)={vdd} v(xword.xc5_q1b)=0
+ v(xword.xc6_q0)={vdd} v(xword.xc6_q0b)=0 v(xword.xc6_q1)=0 v(xword.xc6_q1b)={vdd}
+ v(xword.xc7_q0)=0 v(xword.xc7_q0b)={vdd} v(xword.xc7_q1)={vdd} v(xword.xc7_q1b)=0
+ v(xword.xc8_q0)={vdd} v(xword.xc8_q0b)=0 v(xword.xc8_q1)=0 v(xword.xc8_q1b)={vdd}
+ v(xword.xc9_q0)=0 v(xword.xc9_q0b)={vdd} v(xword.xc9_q1)={vdd} v(xword.xc9_q1b)=0
+ v(xword.xc10_q0)={vdd} v(xword.xc10_q0b)=0 v(xword.xc10_q1)=0 v(xword.xc10_q1b)={vdd}
+ v(xword.xc11_q0)=0 v(xword.xc11_q0b)={vdd} v(xword.xc11_q1)={vdd} v(xword.xc11_q1b)=0
+ v(xword.xc12_q0)={vdd} v(xword.xc12_q0b)=0 v(xword.xc12_q1)=0 v(xword.xc12_q1b)={vdd}
+ v(xword.xc13_q0)=0 v(xword.xc13_q0b)={vdd} v(xword.xc13_q1)={vdd} v(xword.xc13_q1b)=0
+ v(xword.xc14_q0)={vdd} v(xword.xc14_q0b)=0 v(xword.xc14_q1)=0 v(xword.xc14_q1b)={vdd}
+ v(xword.xc15_q0)=0 v(xword.xc15_q0b)={vdd} v(xword.xc15_q1)={vdd} v(xword.xc15_q1b)=0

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

.ic v(xtwo.xc0_q0)=0 v(xtwo.xc0_q0b)={vdd} v(xtwo.xc0_q1)={vdd} v(xtwo.xc0_q1b)=0
+ v(xtwo.xc1_q0)={vdd} v(xtwo.xc1_q0b)=0 v(xtwo.xc1_q1)=0 v(xtwo.xc1_q1b)={vdd}
+ v(xtwo.xc2_q0)={vdd} v(xtwo.xc2_q0b)=0 v(xtwo.xc2_q1)=0 v(xtwo.xc2_q1b)={vdd}
+ v(xtwo.xc3_q0)=0 v(xtwo.xc3_q0b)={vdd} v(xtwo.xc3_q1)={vdd} v(xtwo.xc3_q1b)=0
+ v(xtwo.xc4_q0)={vdd} v(xtwo.xc4_q0b)=0 v(xtwo.xc4_q1)=0 v(xtwo.xc4_q1b)={vdd}
+ v(xtwo.xc5_q0)=0 v(xtwo.xc5_q0b)={vdd} v(xtwo.xc5_q1)={vdd} v(xtwo.xc5_q1b)=0
+ v(xtwo.xc6_q0)={vdd} v(xtwo.xc6_q0b)=0 v(xtwo.xc6_q1)=0 v(xtwo.xc6_q1b)={vdd}
+ v(xtwo.xc7_q0)=0 v(xtwo.xc7_q0b)={vdd} v(xtwo.xc7_q1)={vdd} v(xtwo.xc7_q1b)=0
+ v(xtwo.xc8_q0)={vdd} v(xtwo.xc8_q0b)=0 v(xtwo.xc8_q1)=0 v(xtwo.xc8_q1b)={vdd}
+ v(xtwo.xc9_q0)=0 v(xtwo.xc9_q0b)={vdd} v(xtwo.xc9_q1)={vdd} v(xtwo.xc9_q1b)=0
+ v(xtwo.xc10_q0)={vdd} v(xtwo.xc10_q0b)=0 v(xtwo.xc10_q1)=0 v(xtwo.xc10_q1b)={vdd}
+ v(xtwo.xc11_q0)=0 v(xtwo.xc11_q0b)={vdd} v(xtwo.xc11_q1)={vdd} v(xtwo.xc11_q1b)=0
+ v(xtwo.xc12_q0)={vdd} v(xtwo.xc12_q0b)=0 v(xtwo.xc12_q1)=0 v(xtwo.xc12_q1b)={vdd}
+ v(xtwo.xc13_q0)=0 v(xtwo.xc13_q0b)={vdd} v(xtwo.xc13_q1)={vdd} v(xtwo.xc13_q1b)=0
+ v(xtwo.xc14_q0)={vdd} v(xtwo.xc14_q0b)=0 v(xtwo.xc14_q1)=0 v(xtwo.xc14_q1b)={vdd}
+ v(xtwo.xc15_q0)=0 v(xtwo.xc15_q0b)={vdd} v(xtwo.xc15_q1)={vdd} v(xtwo.xc15_q1b)=0

* RUN LENGTH
* The search, its reset and READY end within 4.0 ns of the CLK edge at slow and 2.6 ns at
* typical and fast, so the run stops a little after that at each corner.
.param tstop={vdd < 1.15 ? 5n : 3.5n}
.tran 5p {tstop} 0 20p uic

.control
set num_threads=1
save v(vdd) v(clk) v(pre_n) v(mlrst) v(rmlout) v(latch) v(ready)
+ v(mlout) v(mlout_two) v(mlout_match) v(match) v(match_two) v(match_match)
+ v(xlatch_word.q) v(xlatch_word.mlb)
+ v(xword.ml) v(xword.xsa_sn) v(xtwo.ml) v(xtwo.xsa_sn) v(xmatch.ml) v(xmatch.xsa_sn)
+ v(xref.ml) v(xref.xsa.sn) v(chk) v(xmatch.xsa_low)
run
write detect.raw
.endc
.end
