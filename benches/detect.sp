* detect: one-bit miss, two-bit miss and leaky matching word beside the reference row, PRE_N and MLRST through inverter chains

.include ../spice/ml_row.spice
.include ../spice/ref_row.spice

.param tedge=40p
.param tstart=300p
.param tevaluate=2900p
.param treset=4300p

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* ml_row takes its supply from a second source, because ngspice reads a node
* named vdd at the 101st place of an instance line as the parameter vdd.
vrow vrow 0 {vdd}

* CONTROL SOURCES
vpre pre_src 0 pwl(0 {vdd} {tstart} {vdd} {tstart+tedge} 0 {tevaluate} 0 {tevaluate+tedge} {vdd})
rpre pre_src pre_in 1k
vrst rst_src 0 pwl(0 {vdd} {tstart} {vdd} {tstart+tedge} 0 {treset} 0 {treset+tedge} {vdd})
rrst rst_src rst_in 1k

* PRE_N CHAIN
xprep1 pre_mid pre_in vdd vdd sg13_lv_pmos w=1u l=0.13u
xpren1 pre_mid pre_in vss vss sg13_lv_nmos w=0.5u l=0.13u
xprep2 pre_n pre_mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xpren2 pre_n pre_mid vss vss sg13_lv_nmos w=2u l=0.13u

* MLRST CHAIN
xrstp1 rst_mid rst_in vdd vdd sg13_lv_pmos w=1u l=0.13u
xrstn1 rst_mid rst_in vss vss sg13_lv_nmos w=0.5u l=0.13u
xrstp2 mlrst rst_mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xrstn2 mlrst rst_mid vss vss sg13_lv_nmos w=2u l=0.13u

* OTHER ROWS ON PRE_N AND MLRST
* Five data rows are not simulated; their P1 and reset gates and the vertical
* wire over nine rows stand here as capacitance.
cpre_rows pre_n 0 15f
crst_rows mlrst 0 10f

* SEARCH-LINE DRIVERS
* One driver per key value drives the columns of that value in all three word
* rows. The search lines stay still through the run, so the extra gate load
* moves no edge.
vkeyhi keyhi_src 0 {vdd}
rkeyhi keyhi_src keyhi 1k
vkeylo keylo_src 0 0
rkeylo keylo_src keylo 1k
vkeyen keyen_src 0 {vdd}
rkeyen keyen_src keyen 1k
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
xword sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo
+ slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss pre_n mlrst mlout vrow vss ml_row

* REFERENCE ROW
xref pre_n mlrst rmlout vdd vss ref_row

* MATCHING ROW, WORST LEAKAGE
* Every cell stores its key bit, so each of the 32 stacks has exactly one device off.
xmatch sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo
+ slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss pre_n mlrst mlout_match vrow vss ml_row

* TWO-BIT MISS ROW
* Cells 0 and 1 miss. With P1 above twice the miss current this word may pull
* MLOUT low during precharge, so it must come back high no later than the one-bit miss.
xtwo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo sl_hi sl_lo
+ slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo slb_hi slb_lo
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss pre_n mlrst mlout_two vrow vss ml_row

* MATCH LATCH AND SEARCH CONTROL
* Minimum inverters load MLOUT and RMLOUT until match_latch and search_control
* are placed here.
xmlp mlout_b mlout vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmln mlout_b mlout vss vss sg13_lv_nmos w=0.15u l=0.13u
xrmlp rmlout_b rmlout vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrmln rmlout_b rmlout vss vss sg13_lv_nmos w=0.15u l=0.13u
xmatchp mlout_match_b mlout_match vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmatchn mlout_match_b mlout_match vss vss sg13_lv_nmos w=0.15u l=0.13u
xtwop mlout_two_b mlout_two vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtwon mlout_two_b mlout_two vss vss sg13_lv_nmos w=0.15u l=0.13u
cmlout mlout 0 2f
cmlout_match mlout_match 0 2f
cmlout_two mlout_two 0 2f
crmlout rmlout 0 2f

* STORED WORDS
.ic v(xword.xc0.q0)=0 v(xword.xc0.q0b)={vdd} v(xword.xc0.q1)={vdd} v(xword.xc0.q1b)=0
+ v(xword.xc1.q0)=0 v(xword.xc1.q0b)={vdd} v(xword.xc1.q1)={vdd} v(xword.xc1.q1b)=0
+ v(xword.xc2.q0)={vdd} v(xword.xc2.q0b)=0 v(xword.xc2.q1)=0 v(xword.xc2.q1b)={vdd}
+ v(xword.xc3.q0)=0 v(xword.xc3.q0b)={vdd} v(xword.xc3.q1)={vdd} v(xword.xc3.q1b)=0
+ v(xword.xc4.q0)={vdd} v(xword.xc4.q0b)=0 v(xword.xc4.q1)=0 v(xword.xc4.q1b)={vdd}
+ v(xword.xc5.q0)=0 v(xword.xc5.q0b)={vdd} v(xword.xc5.q1)={vdd} v(xword.xc5.q1b)=0
+ v(xword.xc6.q0)={vdd} v(xword.xc6.q0b)=0 v(xword.xc6.q1)=0 v(xword.xc6.q1b)={vdd}
+ v(xword.xc7.q0)=0 v(xword.xc7.q0b)={vdd} v(xword.xc7.q1)={vdd} v(xword.xc7.q1b)=0
+ v(xword.xc8.q0)={vdd} v(xword.xc8.q0b)=0 v(xword.xc8.q1)=0 v(xword.xc8.q1b)={vdd}
+ v(xword.xc9.q0)=0 v(xword.xc9.q0b)={vdd} v(xword.xc9.q1)={vdd} v(xword.xc9.q1b)=0
+ v(xword.xc10.q0)={vdd} v(xword.xc10.q0b)=0 v(xword.xc10.q1)=0 v(xword.xc10.q1b)={vdd}
+ v(xword.xc11.q0)=0 v(xword.xc11.q0b)={vdd} v(xword.xc11.q1)={vdd} v(xword.xc11.q1b)=0
+ v(xword.xc12.q0)={vdd} v(xword.xc12.q0b)=0 v(xword.xc12.q1)=0 v(xword.xc12.q1b)={vdd}
+ v(xword.xc13.q0)=0 v(xword.xc13.q0b)={vdd} v(xword.xc13.q1)={vdd} v(xword.xc13.q1b)=0
+ v(xword.xc14.q0)={vdd} v(xword.xc14.q0b)=0 v(xword.xc14.q1)=0 v(xword.xc14.q1b)={vdd}
+ v(xword.xc15.q0)=0 v(xword.xc15.q0b)={vdd} v(xword.xc15.q1)={vdd} v(xword.xc15.q1b)=0

.ic v(xmatch.xc0.q0)={vdd} v(xmatch.xc0.q0b)=0 v(xmatch.xc0.q1)=0 v(xmatch.xc0.q1b)={vdd}
+ v(xmatch.xc1.q0)=0 v(xmatch.xc1.q0b)={vdd} v(xmatch.xc1.q1)={vdd} v(xmatch.xc1.q1b)=0
+ v(xmatch.xc2.q0)={vdd} v(xmatch.xc2.q0b)=0 v(xmatch.xc2.q1)=0 v(xmatch.xc2.q1b)={vdd}
+ v(xmatch.xc3.q0)=0 v(xmatch.xc3.q0b)={vdd} v(xmatch.xc3.q1)={vdd} v(xmatch.xc3.q1b)=0
+ v(xmatch.xc4.q0)={vdd} v(xmatch.xc4.q0b)=0 v(xmatch.xc4.q1)=0 v(xmatch.xc4.q1b)={vdd}
+ v(xmatch.xc5.q0)=0 v(xmatch.xc5.q0b)={vdd} v(xmatch.xc5.q1)={vdd} v(xmatch.xc5.q1b)=0
+ v(xmatch.xc6.q0)={vdd} v(xmatch.xc6.q0b)=0 v(xmatch.xc6.q1)=0 v(xmatch.xc6.q1b)={vdd}
+ v(xmatch.xc7.q0)=0 v(xmatch.xc7.q0b)={vdd} v(xmatch.xc7.q1)={vdd} v(xmatch.xc7.q1b)=0
+ v(xmatch.xc8.q0)={vdd} v(xmatch.xc8.q0b)=0 v(xmatch.xc8.q1)=0 v(xmatch.xc8.q1b)={vdd}
+ v(xmatch.xc9.q0)=0 v(xmatch.xc9.q0b)={vdd} v(xmatch.xc9.q1)={vdd} v(xmatch.xc9.q1b)=0
+ v(xmatch.xc10.q0)={vdd} v(xmatch.xc10.q0b)=0 v(xmatch.xc10.q1)=0 v(xmatch.xc10.q1b)={vdd}
+ v(xmatch.xc11.q0)=0 v(xmatch.xc11.q0b)={vdd} v(xmatch.xc11.q1)={vdd} v(xmatch.xc11.q1b)=0
+ v(xmatch.xc12.q0)={vdd} v(xmatch.xc12.q0b)=0 v(xmatch.xc12.q1)=0 v(xmatch.xc12.q1b)={vdd}
+ v(xmatch.xc13.q0)=0 v(xmatch.xc13.q0b)={vdd} v(xmatch.xc13.q1)={vdd} v(xmatch.xc13.q1b)=0
+ v(xmatch.xc14.q0)={vdd} v(xmatch.xc14.q0b)=0 v(xmatch.xc14.q1)=0 v(xmatch.xc14.q1b)={vdd}
+ v(xmatch.xc15.q0)=0 v(xmatch.xc15.q0b)={vdd} v(xmatch.xc15.q1)={vdd} v(xmatch.xc15.q1b)=0

.ic v(xtwo.xc0.q0)=0 v(xtwo.xc0.q0b)={vdd} v(xtwo.xc0.q1)={vdd} v(xtwo.xc0.q1b)=0
+ v(xtwo.xc1.q0)={vdd} v(xtwo.xc1.q0b)=0 v(xtwo.xc1.q1)=0 v(xtwo.xc1.q1b)={vdd}
+ v(xtwo.xc2.q0)={vdd} v(xtwo.xc2.q0b)=0 v(xtwo.xc2.q1)=0 v(xtwo.xc2.q1b)={vdd}
+ v(xtwo.xc3.q0)=0 v(xtwo.xc3.q0b)={vdd} v(xtwo.xc3.q1)={vdd} v(xtwo.xc3.q1b)=0
+ v(xtwo.xc4.q0)={vdd} v(xtwo.xc4.q0b)=0 v(xtwo.xc4.q1)=0 v(xtwo.xc4.q1b)={vdd}
+ v(xtwo.xc5.q0)=0 v(xtwo.xc5.q0b)={vdd} v(xtwo.xc5.q1)={vdd} v(xtwo.xc5.q1b)=0
+ v(xtwo.xc6.q0)={vdd} v(xtwo.xc6.q0b)=0 v(xtwo.xc6.q1)=0 v(xtwo.xc6.q1b)={vdd}
+ v(xtwo.xc7.q0)=0 v(xtwo.xc7.q0b)={vdd} v(xtwo.xc7.q1)={vdd} v(xtwo.xc7.q1b)=0
+ v(xtwo.xc8.q0)={vdd} v(xtwo.xc8.q0b)=0 v(xtwo.xc8.q1)=0 v(xtwo.xc8.q1b)={vdd}
+ v(xtwo.xc9.q0)=0 v(xtwo.xc9.q0b)={vdd} v(xtwo.xc9.q1)={vdd} v(xtwo.xc9.q1b)=0
+ v(xtwo.xc10.q0)={vdd} v(xtwo.xc10.q0b)=0 v(xtwo.xc10.q1)=0 v(xtwo.xc10.q1b)={vdd}
+ v(xtwo.xc11.q0)=0 v(xtwo.xc11.q0b)={vdd} v(xtwo.xc11.q1)={vdd} v(xtwo.xc11.q1b)=0
+ v(xtwo.xc12.q0)={vdd} v(xtwo.xc12.q0b)=0 v(xtwo.xc12.q1)=0 v(xtwo.xc12.q1b)={vdd}
+ v(xtwo.xc13.q0)=0 v(xtwo.xc13.q0b)={vdd} v(xtwo.xc13.q1)={vdd} v(xtwo.xc13.q1b)=0
+ v(xtwo.xc14.q0)={vdd} v(xtwo.xc14.q0b)=0 v(xtwo.xc14.q1)=0 v(xtwo.xc14.q1b)={vdd}
+ v(xtwo.xc15.q0)=0 v(xtwo.xc15.q0b)={vdd} v(xtwo.xc15.q1)={vdd} v(xtwo.xc15.q1b)=0

.control
set num_threads=1
save v(vdd) v(pre_n) v(mlrst) v(mlout) v(mlout_match) v(mlout_two) v(rmlout) v(xword.ml) v(xref.xrow.ml) v(xword.xsa.cs) v(xword.xsa.sn) v(xref.xrow.xsa.cs) v(xref.xrow.xsa.sn)
tran 2p 4200p 0 5p

let vh = 0.5*v(vdd)[0]
let t0 = 150e-12
let t1 = 2850e-12
let t2 = 4200e-12

* EDGE TIMES
* Each crossing is the window start plus the time spent on the far side of
* the 50% level, so a node that never switches gives a clipped time and no
* failed measure.
let pre_hi = v(pre_n) gt vh
let pre_lo = v(pre_n) lt vh
let mlout_hi = v(mlout) gt vh
let mlout_lo = v(mlout) lt vh
let rmlout_hi = v(rmlout) gt vh
let rmlout_lo = v(rmlout) lt vh
meas tran w_pre_fall integ pre_hi from=150p to=2850p
meas tran w_pre_rise integ pre_lo from=2850p to=4200p
meas tran w_rml_fall integ rmlout_hi from=150p to=2850p
meas tran w_word_fall integ mlout_hi from=150p to=2850p
meas tran w_word_rise integ mlout_lo from=2850p to=4200p
meas tran w_rml_rise integ rmlout_lo from=2850p to=4200p

let match_hi = v(mlout_match) gt vh
let two_lo = v(mlout_two) lt vh
meas tran w_match_fall integ match_hi from=150p to=2850p
meas tran match_peak max v(mlout_match) from=2850p to=4200p
meas tran w_two_rise integ two_lo from=2850p to=4200p

let pre_fall = t0 + w_pre_fall
let pre_rise = t1 + w_pre_rise
let precharge_ns = 1e9*(t0 + w_rml_fall - pre_fall)
let word_precharge_ns = 1e9*(t0 + w_word_fall - pre_fall)
let detect_ns = 1e9*(t1 + w_word_rise - pre_rise)
let ref_detect_ns = 1e9*(t1 + w_rml_rise - pre_rise)
let two_miss_detect_ns = 1e9*(t1 + w_two_rise - pre_rise)
let match_peak_v = match_peak

* A word or reference that has not precharged when PRE_N rises, or has not
* detected by the end of the window, counts as an error.
let errors = (w_rml_fall ge (t1 - t0 - 1p)) + (w_word_fall ge (t1 - t0 - 1p))
let errors = errors + (w_word_rise ge (t2 - t1 - 1p)) + (w_rml_rise ge (t2 - t1 - 1p))

* The leaky match must precharge and keep MLOUT under 10% of VDD to the end of
* the window. The two-bit miss must be high again no later than the one-bit miss.
let errors = errors + (w_match_fall ge (t1 - t0 - 1p)) + (match_peak gt 0.2*vh)
let errors = errors + (w_two_rise gt w_word_rise)

echo "detect_ns = $&detect_ns"
echo "ref_detect_ns = $&ref_detect_ns"
echo "precharge_ns = $&precharge_ns"
echo "word_precharge_ns = $&word_precharge_ns"
echo "two_miss_detect_ns = $&two_miss_detect_ns"
echo "match_mlout_peak_v = $&match_peak_v"
echo "detect_errors = $&errors"
.endc
.end
