* watchdog: search_control recovery from a stuck reference and from every power-up state

.include ../spice/search_control.spice

.param tedge=40p
.param stuckhigh=0 stucklow=0 clkfirst=1
.param gobit=0 prechargedbit=0 latchedbit=0
.param tclka=2n trelease=16.5n tclkb=17.5n
.param vseed=0.3

* SUPPLY
* VDD ramps from 0 over 1 ns. The latch nodes start from .ic at vseed or 0, so the
* seeded side wins as the supply comes up.
vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0

* CLOCK
* The first edge starts the stuck search. The power-up cases leave it out.
vclk clksrc 0 pwl(0 0 {tclka} 0 {tclka+tedge} {clkfirst*vdd} {tclka+0.5n} {clkfirst*vdd}
+ {tclka+0.5n+tedge} 0 {tclkb} 0 {tclkb+tedge} {vdd} {tclkb+0.5n} {vdd} {tclkb+0.5n+tedge} 0)
rclk clksrc clk 1k

* MARGIN CODES
* Code 3 gives the longest regular search the watchdog must not cut short.
vpm pmsrc 0 {vdd}
vlm lmsrc 0 {vdd}
rpm0 pmsrc pm0 1k
rpm1 pmsrc pm1 1k
rlm0 lmsrc lm0 1k
rlm1 lmsrc lm1 1k

* DEVICE UNDER TEST
xdut vdd vdd vdd vdd vdd vdd vdd vss clk rmlout pm0 pm1 lm0 lm1 keyen mlrst pre_n latch ready search_control

* REFERENCE REPLICA
* Same replica as the control bench, with its reset device. stuck_high holds rep_ml
* low (a reference that never precharges) and detects=0 leaves its miss open (one
* that never detects, which MLRST still resets), until trelease.
.param rep_cml={vdd < 1.14 ? 5.5e-15 : (vdd < 1.26 ? 5e-15 : 5e-15)}
.param rep_wmiss={vdd < 1.14 ? 0.6e-6 : (vdd < 1.26 ? 0.3e-6 : 0.5e-6)}
xrepch rep_ml pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrepmiss rep_ml pre_n rep_miss vss sg13_lv_nmos w={rep_wmiss} l=0.13u
xrepdet rep_miss rep_det vss vss sg13_lv_nmos w=1u l=0.13u
xreprst rep_ml mlrst vss vss sg13_lv_nmos w=0.6u l=0.13u
xrepsh rep_ml stuck_high vss vss sg13_lv_nmos w=1u l=0.13u
crepml rep_ml vss {rep_cml}
xrepcsp rep_cs rep_ml vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrepcsn rep_cs rep_ml vss vss sg13_lv_nmos w=0.6u l=0.13u
xrepsnp rep_sn rep_cs vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrepsnn rep_sn rep_cs vss vss sg13_lv_nmos w=0.6u l=0.13u
xrepop rmlout rep_sn vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xrepon rmlout rep_sn vss vss sg13_lv_nmos w=1.2u l=0.13u
crml rmlout 0 2f
vstuckhi stuckhisrc 0 pwl(0 {stuckhigh*vdd} {trelease} {stuckhigh*vdd} {trelease+tedge} 0)
vdet detsrc 0 pwl(0 {(1-stucklow)*vdd} {trelease} {(1-stucklow)*vdd} {trelease+tedge} {vdd})
rstuckhi stuckhisrc stuck_high 1k
rdet detsrc rep_det 1k

* LOADS
* Same as the control bench: sixteen key latches and wire on KEYEN, nine amplifiers
* on PRE_N and MLRST, eight match latches on LATCH.
xkey0 vss keyen ksl0 kslb0 vdd vss sl_driver
xkey1 vss keyen ksl1 kslb1 vdd vss sl_driver
xkey2 vss keyen ksl2 kslb2 vdd vss sl_driver
xkey3 vss keyen ksl3 kslb3 vdd vss sl_driver
xkey4 vss keyen ksl4 kslb4 vdd vss sl_driver
xkey5 vss keyen ksl5 kslb5 vdd vss sl_driver
xkey6 vss keyen ksl6 kslb6 vdd vss sl_driver
xkey7 vss keyen ksl7 kslb7 vdd vss sl_driver
xkey8 vss keyen ksl8 kslb8 vdd vss sl_driver
xkey9 vss keyen ksl9 kslb9 vdd vss sl_driver
xkey10 vss keyen ksl10 kslb10 vdd vss sl_driver
xkey11 vss keyen ksl11 kslb11 vdd vss sl_driver
xkey12 vss keyen ksl12 kslb12 vdd vss sl_driver
xkey13 vss keyen ksl13 kslb13 vdd vss sl_driver
xkey14 vss keyen ksl14 kslb14 vdd vss sl_driver
xkey15 vss keyen ksl15 kslb15 vdd vss sl_driver
ckeyen keyen 0 11.5f
xsa0 ml0 pre_n mlrst saout0 vdd vss srss_sa
xsa1 ml1 pre_n mlrst saout1 vdd vss srss_sa
xsa2 ml2 pre_n mlrst saout2 vdd vss srss_sa
xsa3 ml3 pre_n mlrst saout3 vdd vss srss_sa
xsa4 ml4 pre_n mlrst saout4 vdd vss srss_sa
xsa5 ml5 pre_n mlrst saout5 vdd vss srss_sa
xsa6 ml6 pre_n mlrst saout6 vdd vss srss_sa
xsa7 ml7 pre_n mlrst saout7 vdd vss srss_sa
xsa8 ml8 pre_n mlrst saout8 vdd vss srss_sa
cml0 ml0 0 45f
cml1 ml1 0 45f
cml2 ml2 0 45f
cml3 ml3 0 45f
cml4 ml4 0 45f
cml5 ml5 0 45f
cml6 ml6 0 45f
cml7 ml7 0 45f
cml8 ml8 0 45f
cpren pre_n 0 5.4f
cmlrst mlrst 0 5.4f
xml0 vss latch match0 vdd vss match_latch
xml1 vss latch match1 vdd vss match_latch
xml2 vss latch match2 vdd vss match_latch
xml3 vss latch match3 vdd vss match_latch
xml4 vss latch match4 vdd vss match_latch
xml5 vss latch match5 vdd vss match_latch
xml6 vss latch match6 vdd vss match_latch
xml7 vss latch match7 vdd vss match_latch
clatch latch 0 4.8f
cready ready 0 5f

* POWER-UP STATE
* A state that comes up with the search latch and the latched state both set has
* had its strobe already, so it must return to idle with no LATCH. The strobe's inputs
* are seeded high too, because the latched state is set by the strobe copy, which
* otherwise rises with the supply and sets it during the ramp.
.ic v(xdut.go)={vseed*gobit} v(xdut.go_n)={vseed*(1-gobit)}
+ v(xdut.precharged)={vseed*prechargedbit} v(xdut.precharged_n)={vseed*(1-prechargedbit)}
+ v(xdut.latched)={vseed*latchedbit} v(xdut.latched_n)={vseed*(1-latchedbit)}
+ v(xdut.latch_fast_n)={vseed} v(xdut.latch_slow_n)={vseed} v(xdut.strobe)=0

.control
set num_threads=1
save v(vdd) v(clk) v(latch) v(ready) v(pre_n) v(mlrst) v(rmlout) v(xdut.expired) v(xdut.go)

let watchdog_errors = 0
let next_search_errors = 0
foreach case 0 1 2 3 4 5 6 7 8 9
  if $case = 0
    alterparam stuckhigh = 1
    alterparam stucklow = 0
    alterparam clkfirst = 1
    alterparam gobit = 0
    alterparam prechargedbit = 0
    alterparam latchedbit = 0
    set name = never_precharges
    let expect = 1
    let gob = 0
    let pcb = 0
    let ltb = 0
  end
  if $case = 1
    alterparam stuckhigh = 0
    alterparam stucklow = 1
    set name = never_detects
    let expect = 1
  end
  if $case ge 2
    let bits = $case - 2
    let gob = floor(bits/4)
    let pcb = floor(bits/2) - 2*gob
    let ltb = bits - 2*floor(bits/2)
    alterparam stuckhigh = 0
    alterparam stucklow = 0
    alterparam clkfirst = 0
    alterparam gobit = $&gob
    alterparam prechargedbit = $&pcb
    alterparam latchedbit = $&ltb
    set name = powerup_$&gob$&pcb$&ltb
    let expect = gob*(1 - ltb)
  end
  reset
  tran 5p 27.5n 0 20p

  let vfull = v(vdd)[length(time)-1]
  let vh = 0.5*vfull
  let vrunt = 0.1*vfull
  let npts = length(time)
  let last = npts - 1
  let prev = npts - 2
  let tnext = time[1,$&last]
  let lat_hi = v(latch) gt vh
  let lat_up = (lat_hi[1,$&last] - lat_hi[0,$&prev]) gt 0.5
  let lat_runt = v(latch) gt vrunt
  let runt_up = (lat_runt[1,$&last] - lat_runt[0,$&prev]) gt 0.5
  let in_first = (tnext gt 1n)*(tnext lt 17n)
  let in_next = tnext gt 17n
  let latches_first = floor(mean(lat_up*in_first)*length(lat_up) + 0.5)
  let latches_next = floor(mean(lat_up*in_next)*length(lat_up) + 0.5)

  * Every rise of LATCH through 10 % of VDD after power-up counts, so a runt shows
  * even when it never reaches mid-rail.
  let excursions = floor(mean(runt_up*(tnext gt 1n))*length(runt_up) + 0.5)

  meas tran ready_first find v(ready) at=17n
  meas tran ready_next find v(ready) at=27.4n
  meas tran expired_next max v(xdut.expired) from=17.1n to=27.4n
  meas tran go_seed find v(xdut.go) at=1n

  * A power-up state that is already precharged may make its one LATCH while VDD
  * still ramps, before the count starts, so the first window allows one LATCH less
  * than expected there, but never more. Every counted excursion must be a strobe.
  let errors = (ready_first lt vh) + (latches_first gt expect) + (latches_first lt expect - pcb*gob*(1 - ltb))
  let next_errors = (ready_next lt vh) + abs(latches_next - 1) + (expired_next gt vh)
  let next_errors = next_errors + abs(excursions - latches_first - 1)
  let watchdog_errors = watchdog_errors + errors + next_errors
  let next_search_errors = next_search_errors + next_errors
  let seeded = go_seed gt vh

  * WATCHDOG TIME
  * From READY falling to expired rising in the stuck search. The power-up cases
  * leave it at 0.
  let rdy_lo = v(ready) lt vh
  let rdy_lot = rdy_lo*time
  meas tran w_rdy integ rdy_lo from=1.9n to=16.4n
  meas tran m_rdy integ rdy_lot from=1.9n to=16.4n
  let exp_hi = v(xdut.expired) gt vh
  let exp_hit = exp_hi*time
  meas tran w_exp integ exp_hi from=1.9n to=16.4n
  meas tran m_exp integ exp_hit from=1.9n to=16.4n
  let watchdog_ns = 1e9*(m_exp/(w_exp + 1e-15) - w_exp/2 - m_rdy/(w_rdy + 1e-15) + w_rdy/2)*(w_exp gt 0)

  * STEP TIMES OF THE NEXT SEARCH, AT CODE 3
  let clk_lo = v(clk) lt vh
  meas tran w_clk integ clk_lo from=17.4n to=18n
  let t_clk = 17.4n + w_clk
  let mlrst_lo = v(mlrst) lt vh
  let mlrst_lot = mlrst_lo*time
  meas tran w_mlrst integ mlrst_lo from=17.4n to=27.4n
  meas tran m_mlrst integ mlrst_lot from=17.4n to=27.4n
  let t_mlrst_f = m_mlrst/(w_mlrst + 1e-15) - w_mlrst/2
  let t_mlrst_r = m_mlrst/(w_mlrst + 1e-15) + w_mlrst/2
  let pren_lo = v(pre_n) lt vh
  let pren_lot = pren_lo*time
  meas tran w_pren integ pren_lo from=17.4n to=27.4n
  meas tran m_pren integ pren_lot from=17.4n to=27.4n
  let t_pren_f = m_pren/(w_pren + 1e-15) - w_pren/2
  let t_pren_r = m_pren/(w_pren + 1e-15) + w_pren/2
  let rml_lo = v(rmlout) lt vh
  let rml_lot = rml_lo*time
  meas tran w_rml integ rml_lo from=17.4n to=27.4n
  meas tran m_rml integ rml_lot from=17.4n to=27.4n
  let t_rml_f = m_rml/(w_rml + 1e-15) - w_rml/2
  let t_rml_r = m_rml/(w_rml + 1e-15) + w_rml/2
  let lat_hit = lat_hi*time
  meas tran w_lat integ lat_hi from=17.4n to=27.4n
  meas tran m_lat integ lat_hit from=17.4n to=27.4n
  let t_lat_f = m_lat/(w_lat + 1e-15) + w_lat/2
  let rdy_lot = rdy_lo*time
  meas tran w_rdyb integ rdy_lo from=17.4n to=27.4n
  meas tran m_rdyb integ rdy_lot from=17.4n to=27.4n
  let t_ready_r = m_rdyb/(w_rdyb + 1e-15) + w_rdyb/2
  let prechg_start = t_mlrst_f
  if t_pren_f gt prechg_start
    let prechg_start = t_pren_f
  end
  let launch_ps = 1e12*(prechg_start - t_clk)
  let precharge_end_ps = 1e12*(t_pren_r - t_rml_f)
  let latch_ps = 1e12*(t_lat_f - t_rml_r)
  let mlrst_ps = 1e12*(t_mlrst_r - t_lat_f)
  let ready_ps = 1e12*(t_ready_r - t_mlrst_r)
  let clk_to_latch_ns = 1e9*(t_lat_f - t_clk)

  echo "latches_$name = $&latches_first"
  echo "latch_excursions_$name = $&excursions"
  echo "recovery_errors_$name = $&errors"
  echo "next_search_errors_$name = $&next_errors"
  echo "go_at_1ns_$name = $&seeded"
  echo "watchdog_ns_$name = $&watchdog_ns"
  echo "code3_launch_ps_$name = $&launch_ps"
  echo "code3_precharge_end_ps_$name = $&precharge_end_ps"
  echo "code3_latch_ps_$name = $&latch_ps"
  echo "code3_latch_to_mlrst_ps_$name = $&mlrst_ps"
  echo "code3_mlrst_to_ready_ps_$name = $&ready_ps"
  echo "code3_clk_to_latch_ns_$name = $&clk_to_latch_ns"
end

echo "watchdog_errors = $&watchdog_errors"
echo "next_search_errors = $&next_search_errors"
.endc
.end
