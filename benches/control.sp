* control: search_control alone, reference replica on RMLOUT, margin codes 0/0, 3/3 and 0/3, a reference that never detects, and a start with the dummy line unequal to its input

.include ../spice/search_control.spice

.param tedge=40p
.param pmcode=0 lmcode=0 detects=1 unequal=0
.param vseed=0.3
.param tclka=6.5n tearly=7.3n tlate=13.0n tclkb=15.5n tsplit=15.4n tstop=26.0n

* SUPPLY
* VDD ramps up from 0, because the operating point at slow does not converge with
* the supply up. The block comes up in an arbitrary state and is idle by tclka.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* CLOCK
* The second edge comes while READY is low and CLK stays high until after the first
* search has ended, so neither the edge nor the held level may start a search, and
* READY must wait for CLK to fall. The third edge starts the timed search, late enough
* for a first search that only the watchdog ends.
vclk clksrc 0 pwl(0 0 {tclka} 0 {tclka+tedge} {vdd} {tclka+0.5n} {vdd} {tclka+0.5n+tedge} 0
+ {tearly} 0 {tearly+tedge} {vdd} {tlate} {vdd} {tlate+tedge} 0
+ {tclkb} 0 {tclkb+tedge} {vdd} {tclkb+0.5n} {vdd} {tclkb+0.5n+tedge} 0)
rclk clksrc clk 1k

* MARGIN CODES
vpm0 pm0src 0 {vdd*(pmcode-2*floor(pmcode/2))}
vpm1 pm1src 0 {vdd*floor(pmcode/2)}
vlm0 lm0src 0 {vdd*(lmcode-2*floor(lmcode/2))}
vlm1 lm1src 0 {vdd*floor(lmcode/2)}
rpm0 pm0src pm0 1k
rpm1 pm1src pm1 1k
rlm0 lm0src lm0 1k
rlm1 lm1src lm1 1k

* DEVICE UNDER TEST
xdut vdd vdd vdd vdd vdd vdd vdd vss clk rmlout pm0 pm1 lm0 lm1 keyen mlrst pre_n latch ready search_control

* REFERENCE REPLICA
* rep_ml charges through a weak PMOS while PRE_N is low. The miss NMOS pulls it down
* once PRE_N rises, and the reset NMOS holds it low while MLRST is high, as on the
* reference row. Three inverters give the buffered RMLOUT edge. The capacitor and
* the miss width are picked per corner (by vdd) so that the replica's precharge and
* detect come out near the reference row's budget (0.55 and 0.33 ns at slow), with
* a short detect at fast, where the precharge-end latch has least time to hold.
* detects=0 leaves the miss open, a reference that never detects.
.param rep_cml={vdd < 1.14 ? 5.5e-15 : (vdd < 1.26 ? 5e-15 : 5e-15)}
.param rep_wmiss={vdd < 1.14 ? 0.6e-6 : (vdd < 1.26 ? 0.3e-6 : 0.5e-6)}
xrepch rep_ml pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrepmiss rep_ml pre_n rep_miss vss sg13_lv_nmos w={rep_wmiss} l=0.13u
xrepdet rep_miss rep_det vss vss sg13_lv_nmos w=1u l=0.13u
xreprst rep_ml mlrst vss vss sg13_lv_nmos w=0.6u l=0.13u
crepml rep_ml vss {rep_cml}
xrepcsp rep_cs rep_ml vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrepcsn rep_cs rep_ml vss vss sg13_lv_nmos w=0.6u l=0.13u
xrepsnp rep_sn rep_cs vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrepsnn rep_sn rep_cs vss vss sg13_lv_nmos w=0.6u l=0.13u
xrepop rmlout rep_sn vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xrepon rmlout rep_sn vss vss sg13_lv_nmos w=1.2u l=0.13u
crml rmlout 0 2f
vdet detsrc 0 {detects*vdd}
rdet detsrc rep_det 1k

* LOADS
* KEYEN: sixteen key latches and their share of wire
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

* PRE_N and MLRST: nine sense amplifiers, each on a match line of about 45 fF that
* never misses, and 5.4 fF of wire on each net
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

* LATCH: eight match latches and their wire. Half of them see a match in the first
* search and a miss in the second, the other half the reverse, so every latch must
* flip in each strobe.
vmla mlasrc 0 pwl(0 0 15.0n 0 15.05n {vdd})
vmlb mlbsrc 0 pwl(0 {vdd} 15.0n {vdd} 15.05n 0)
rmla mlasrc mlout_a 1k
rmlb mlbsrc mlout_b 1k
xml0 mlout_a latch match0 vdd vss match_latch
xml1 mlout_a latch match1 vdd vss match_latch
xml2 mlout_a latch match2 vdd vss match_latch
xml3 mlout_a latch match3 vdd vss match_latch
xml4 mlout_b latch match4 vdd vss match_latch
xml5 mlout_b latch match5 vdd vss match_latch
xml6 mlout_b latch match6 vdd vss match_latch
xml7 mlout_b latch match7 vdd vss match_latch
clatch latch 0 4.8f

* READY: synchroniser input and wire
cready ready 0 5f

* POWER-UP STATE
* With unequal set, the search latch comes up set, KEYEN closed and the dummy line
* unequal to its input, the state of a search cut short by the supply. The block must
* run that search out and raise READY exactly once before the first CLK edge.
.ic v(xdut.go)={vseed*unequal} v(xdut.go_n)={vseed*(1-unequal)}
+ v(xdut.latched)=0 v(xdut.latched_n)={vseed*unequal}
+ v(xdut.toggle)={vseed*unequal} v(xdut.toggle_n)=0 v(xdut.dummy_sl)=0 v(xdut.dummy_slb)={vseed*unequal}

.control
set num_threads=1
save v(vdd) v(clk) v(keyen) v(mlrst) v(pre_n) v(latch) v(ready) v(rmlout) v(xdut.dummy_sl) v(xdut.toggle) v(xdut.expired)
+ v(match0) v(match4) v(ml0) v(xsa0.sn)

let control_errors = 0
foreach run 0 1 2 3 4
  set det = 1
  set uneq = 0
  if $run = 0
    set pm = 0
    set lm = 0
  end
  if $run = 1
    set pm = 3
    set lm = 3
  end
  if $run = 2
    set pm = 0
    set lm = 3
  end
  if $run = 3
    set pm = 0
    set lm = 0
    set det = 0
  end
  if $run = 4
    set pm = 0
    set lm = 0
    set uneq = 1
  end
  set case = c$pm$lm
  if $det = 0
    set case = never_detects
  end
  if $uneq = 1
    set case = unequal_start
  end
  alterparam pmcode = $pm
  alterparam lmcode = $lm
  alterparam detects = $det
  alterparam unequal = $uneq
  reset
  tran 5p 26n 0 20p

  let vfull = v(vdd)[length(time)-1]
  let vh = 0.5*vfull
  let vrunt = 0.1*vfull
  let tstart = 6.3n
  let tsplit = 15.4n
  let tend = 25.9n

  * PULSE EDGES
  * Each pulse's edges come from its width and centroid over the timed search's
  * window, so a missing or doubled pulse gives a wrong time and never a failed
  * measure. A missing or doubled pulse is caught by the counts below.
  let clk_lo = v(clk) lt vh
  meas tran w_clk integ clk_lo from=$&tsplit to=15.9n
  let t_clk = tsplit + w_clk

  * The dummy line differs from its input from the toggle at the launch until the
  * line follows it after the reset.
  let dsl_ne = abs((v(xdut.dummy_sl) gt vh) - (v(xdut.toggle) gt vh))
  let dsl_net = dsl_ne*time
  meas tran w_dsl integ dsl_ne from=$&tsplit to=$&tend
  meas tran m_dsl integ dsl_net from=$&tsplit to=$&tend
  let t_toggle = m_dsl/(w_dsl + 1e-15) - w_dsl/2
  let t_back = m_dsl/(w_dsl + 1e-15) + w_dsl/2

  let mlrst_lo = v(mlrst) lt vh
  let mlrst_lot = mlrst_lo*time
  meas tran w_mlrst integ mlrst_lo from=$&tsplit to=$&tend
  meas tran m_mlrst integ mlrst_lot from=$&tsplit to=$&tend
  let t_mlrst_f = m_mlrst/(w_mlrst + 1e-15) - w_mlrst/2
  let t_mlrst_r = m_mlrst/(w_mlrst + 1e-15) + w_mlrst/2

  let pren_lo = v(pre_n) lt vh
  let pren_lot = pren_lo*time
  meas tran w_pren integ pren_lo from=$&tsplit to=$&tend
  meas tran m_pren integ pren_lot from=$&tsplit to=$&tend
  let t_pren_f = m_pren/(w_pren + 1e-15) - w_pren/2
  let t_pren_r = m_pren/(w_pren + 1e-15) + w_pren/2

  let rml_lo = v(rmlout) lt vh
  let rml_lot = rml_lo*time
  meas tran w_rml integ rml_lo from=$&tsplit to=$&tend
  meas tran m_rml integ rml_lot from=$&tsplit to=$&tend
  let t_rml_f = m_rml/(w_rml + 1e-15) - w_rml/2
  let t_rml_r = m_rml/(w_rml + 1e-15) + w_rml/2

  let lat_hi = v(latch) gt vh
  let lat_hit = lat_hi*time
  meas tran w_lat integ lat_hi from=$&tsplit to=$&tend
  meas tran m_lat integ lat_hit from=$&tsplit to=$&tend
  let t_lat_r = m_lat/(w_lat + 1e-15) - w_lat/2
  let t_lat_f = m_lat/(w_lat + 1e-15) + w_lat/2

  * The reset ends when the slowest of ML and SN has fallen below 10 % of VDD.
  let ml_hi = v(ml0) gt vrunt
  let ml_hit = ml_hi*time
  meas tran w_ml integ ml_hi from=$&tsplit to=$&tend
  meas tran m_ml integ ml_hit from=$&tsplit to=$&tend
  let t_ml_reset = m_ml/(w_ml + 1e-15) + w_ml/2
  let sn_hi = v(xsa0.sn) gt vrunt
  let sn_hit = sn_hi*time
  meas tran w_sn integ sn_hi from=$&tsplit to=$&tend
  meas tran m_sn integ sn_hit from=$&tsplit to=$&tend
  let t_reset = m_sn/(w_sn + 1e-15) + w_sn/2
  if t_ml_reset gt t_reset
    let t_reset = t_ml_reset
  end

  let rdy_lo = v(ready) lt vh
  let rdy_lot = rdy_lo*time
  meas tran w_rdy integ rdy_lo from=$&tsplit to=$&tend
  meas tran m_rdy integ rdy_lot from=$&tsplit to=$&tend
  let t_ready_r = m_rdy/(w_rdy + 1e-15) + w_rdy/2

  * PULSE COUNTS
  * Every rise of LATCH through 10 % of VDD counts as an excursion, so a runt that
  * never reaches mid-rail still shows, and only the strobes themselves may rise.
  let npts = length(time)
  let last = npts - 1
  let prev = npts - 2
  let tnext = time[1,$&last]
  let in_a = (tnext gt tstart)*(tnext lt tsplit)
  let in_b = (tnext gt tsplit)*(tnext lt tend)
  let lat_up = (lat_hi[1,$&last] - lat_hi[0,$&prev]) gt 0.5
  let lat_runt = v(latch) gt vrunt
  let runt_up = (lat_runt[1,$&last] - lat_runt[0,$&prev]) gt 0.5
  let rdy_down = (rdy_lo[1,$&last] - rdy_lo[0,$&prev]) gt 0.5
  let rdy_up = (rdy_lo[0,$&prev] - rdy_lo[1,$&last]) gt 0.5
  let in_power = (tnext gt 1n)*(tnext lt tstart)
  let latch_count_a = floor(mean(lat_up*in_a)*length(lat_up) + 0.5)
  let latch_count_b = floor(mean(lat_up*in_b)*length(lat_up) + 0.5)
  let excursions = floor(mean(runt_up*(in_a + in_b))*length(runt_up) + 0.5)
  let ready_falls_a = floor(mean(rdy_down*in_a)*length(rdy_down) + 0.5)
  let ready_falls_b = floor(mean(rdy_down*in_b)*length(rdy_down) + 0.5)
  let ready_rises_a = floor(mean(rdy_up*in_a)*length(rdy_up) + 0.5)
  let ready_rises_b = floor(mean(rdy_up*in_b)*length(rdy_up) + 0.5)
  let ready_rises_power = floor(mean(rdy_up*in_power)*length(rdy_up) + 0.5)
  let latch_errors = abs(latch_count_a - 1) + abs(latch_count_b - 1) + abs(excursions - 2)

  * EARLY CLOCK
  * READY must still be low just before CLK falls at tlate, because the held CLK
  * keeps the accept latch unarmed, and high again before the timed search.
  meas tran ready_at_early find v(ready) at=7.35n
  meas tran ready_at_held find v(ready) at=12.95n
  meas tran ready_at_start find v(ready) at=$&tstart
  meas tran ready_at_split find v(ready) at=$&tsplit
  let powerup_errors = ready_at_start lt vh
  let early_clk_errors = (ready_at_early gt vh) + (ready_at_held gt vh) + (ready_at_split lt vh)
  let early_clk_errors = early_clk_errors + abs(ready_falls_a - 1) + abs(ready_falls_b - 1)
  let ready_errors = abs(ready_rises_a - 1) + abs(ready_rises_b - 1) + (ready_rises_power gt 1)

  * LATCH CAPTURE
  * The first search stores a match in latches 0 to 3 and a miss in 4 to 7, the
  * second the reverse.
  meas tran match_a1 find v(match0) at=$&tsplit
  meas tran match_b1 find v(match4) at=$&tsplit
  meas tran match_a2 find v(match0) at=$&tend
  meas tran match_b2 find v(match4) at=$&tend
  let capture_errors = (match_a1 lt vh) + (match_b1 gt vh) + (match_a2 gt vh) + (match_b2 lt vh)

  * A regular search must end before the watchdog expires. In the first search the
  * held CLK keeps READY low after the reset, and the watchdog may then expire
  * harmlessly, so that search is checked only up to its LATCH fall.
  let in_first = (time gt tstart)*(time lt tsplit)
  let lat_hi_first = lat_hi*in_first
  let lat_hit_first = lat_hi_first*time
  meas tran w_lat_first integ lat_hi_first from=$&tstart to=$&tsplit
  meas tran m_lat_first integ lat_hit_first from=$&tstart to=$&tsplit
  let t_lat_f_first = m_lat_first/(w_lat_first + 1e-15) + w_lat_first/2
  if t_lat_f_first lt tstart + 0.1n
    let t_lat_f_first = tstart + 0.1n
  end
  meas tran expired_first max v(xdut.expired) from=$&tstart to=$&t_lat_f_first
  meas tran expired_max max v(xdut.expired) from=$&tsplit to=$&tend
  let watchdog_errors = ((expired_first gt vh) + (expired_max gt vh))*$det
  let errors = latch_errors + early_clk_errors + ready_errors + powerup_errors + capture_errors + watchdog_errors
  let control_errors = control_errors + errors

  * STEP TIMES OF THE TIMED SEARCH
  let prechg_start = t_mlrst_f
  if t_pren_f gt prechg_start
    let prechg_start = t_pren_f
  end
  let launch_ps = 1e12*(prechg_start - t_clk)
  let clk_to_toggle_ps = 1e12*(t_toggle - t_clk)
  let precharge_end_ps = 1e12*(t_pren_r - t_rml_f)
  let latch_ps = 1e12*(t_lat_f - t_rml_r)
  let latch_width_ps = 1e12*w_lat
  let mlrst_ps = 1e12*(t_mlrst_r - t_lat_f)
  let reset_ps = 1e12*(t_reset - t_lat_f)
  let ready_ps = 1e12*(t_ready_r - t_reset)
  let latch_to_ready_ps = 1e12*(t_ready_r - t_lat_f)
  let back_to_ready_ps = 1e12*(t_ready_r - t_back)
  let clk_to_ready_ns = 1e9*(t_ready_r - t_clk)
  let replica_precharge_ps = 1e12*(t_rml_f - t_pren_f)
  let replica_detect_ps = 1e12*(t_rml_r - t_pren_r)

  echo "latch_count_$case = $&latch_count_a"
  echo "latch_count_next_$case = $&latch_count_b"
  echo "latch_excursions_$case = $&excursions"
  echo "launch_ps_$case = $&launch_ps"
  echo "clk_to_toggle_ps_$case = $&clk_to_toggle_ps"
  echo "ready_rises_$case = $&ready_rises_a"
  echo "ready_rises_next_$case = $&ready_rises_b"
  echo "ready_rises_powerup_$case = $&ready_rises_power"
  echo "precharge_end_ps_$case = $&precharge_end_ps"
  echo "latch_ps_$case = $&latch_ps"
  echo "latch_width_ps_$case = $&latch_width_ps"
  echo "latch_to_mlrst_ps_$case = $&mlrst_ps"
  echo "reset_ps_$case = $&reset_ps"
  echo "ready_ps_$case = $&ready_ps"
  echo "latch_to_ready_ps_$case = $&latch_to_ready_ps"
  echo "back_to_ready_ps_$case = $&back_to_ready_ps"
  echo "clk_to_ready_ns_$case = $&clk_to_ready_ns"
  echo "replica_precharge_ps_$case = $&replica_precharge_ps"
  echo "replica_detect_ps_$case = $&replica_detect_ps"
  echo "errors_$case = $&errors"
end

echo "control_errors = $&control_errors"
.endc
.end
