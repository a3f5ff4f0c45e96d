* control: search_control alone, reference replica on RMLOUT, margin codes 0/0, 3/3 and 0/3

.include ../spice/search_control.spice

.param tedge=40p
.param pmcode=0 lmcode=0
.param tclka=6.5n tearly=7.3n tlate=13.0n tclkb=15.0n

* SUPPLY
* VDD ramps up from 0, because the operating point at slow does not converge with
* the supply up. The block comes up in an arbitrary state and is idle by tclka.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* CLOCK
* The second edge comes while READY is low and CLK stays high until after READY
* has risen, so neither the edge nor the held level may start a search.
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
xdut clk rmlout pm0 pm1 lm0 lm1 keyen mlrst pre_n latch ready vdd vss search_control

* REFERENCE REPLICA
* rep_ml charges while PRE_N is low and is cleared at once when it rises. The
* output stage copies I2 of the amplifier, a 1 um PMOS over two stacked minimum
* NMOS. The two capacitors are picked per corner (by vdd) so that PRE_N to RMLOUT
* comes out as the reference row gives it: precharge 0.49, 0.32 and 0.23 ns and
* detect 0.26, 0.13 and 0.11 ns at slow, typ and fast. stuck_high holds rep_ml low
* (a reference that never precharges) and stuck_low holds rep_cs low (one that
* never detects).
.param rep_cml={vdd < 1.14 ? 1.5e-15 : (vdd < 1.26 ? 3e-15 : 4e-15)}
.param rep_csn={vdd < 1.14 ? 2e-15 : (vdd < 1.26 ? 0 : 2e-15)}
xrepch rep_ml pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrepcl rep_ml pre_n vss vss sg13_lv_nmos w=1u l=0.13u
xrepsh rep_ml stuck_high vss vss sg13_lv_nmos w=1u l=0.13u
crepml rep_ml vss {rep_cml}
xrepcsp rep_cs rep_ml vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xrepcsn rep_cs rep_ml vss vss sg13_lv_nmos w=1.2u l=0.13u
xrepsl rep_cs stuck_low vss vss sg13_lv_nmos w=1u l=0.13u
xrepsnp rep_sn rep_cs vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrepsnn rep_sn rep_cs vss vss sg13_lv_nmos w=0.9u l=0.13u
crepsn rep_sn vss {rep_csn}
xrepop rmlout rep_sn vdd vdd sg13_lv_pmos w=1u l=0.13u
xrepon1 rmlout rep_sn rep_stack vss sg13_lv_nmos w=0.15u l=0.13u
xrepon2 rep_stack rep_sn vss vss sg13_lv_nmos w=0.15u l=0.13u
vstuckhi stuckhisrc 0 0
vstucklo stucklosrc 0 0
rstuckhi stuckhisrc stuck_high 1k
rstucklo stucklosrc stuck_low 1k

* LOADS
* KEYEN: sixteen key latches and 16 x 4.8 um of wire at 0.15 fF/um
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
* PRE_N: nine P1 gates of about 3 um at 1.45 fF/um, plus 9 x 4.0 um of wire
cpren pre_n 0 45f
* MLRST: nine reset NMOS gates of about 2 um at 1.7 fF/um, plus the same wire
cmlrst mlrst 0 36f
* LATCH: eight match latches and 8 x 4.0 um of wire. Half of them see a match in
* the first search and a miss in the second, the other half the reverse, so every
* latch must flip in each strobe.
vmla mlasrc 0 pwl(0 0 13.5n 0 13.55n {vdd})
vmlb mlbsrc 0 pwl(0 {vdd} 13.5n {vdd} 13.55n 0)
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

.control
set num_threads=1
save v(vdd) v(clk) v(keyen) v(mlrst) v(pre_n) v(latch) v(ready) v(rmlout) v(xdut.dummy_sl)
+ v(xdut.dummy_slb) v(match0) v(match4)

let control_errors = 0
foreach run 0 1 2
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
  alterparam pmcode = $pm
  alterparam lmcode = $lm
  reset
  tran 2p 23n 0 5p

  let vh = 0.5*v(vdd)[length(time)-1]
  let tstart = 6.3n
  let tsplit = 14.9n

  * PULSE EDGES
  * Each pulse's edges come from its width and centroid over the search window,
  * so a missing or doubled pulse gives a wrong time and never a failed measure.
  * A missing pulse is caught by the counts below.
  let clk_lo = v(clk) lt vh
  meas tran w_clk integ clk_lo from=$&tstart to=6.9n
  let t_clk = tstart + w_clk

  let keyen_lo = v(keyen) lt vh
  let keyen_lot = keyen_lo*time
  meas tran w_keyen integ keyen_lo from=$&tstart to=$&tsplit
  meas tran m_keyen integ keyen_lot from=$&tstart to=$&tsplit
  let c_keyen = m_keyen/(w_keyen + 1e-15)
  let t_keyen_f = c_keyen - w_keyen/2

  let dsl_hi = v(xdut.dummy_sl) gt vh
  let dsl_hit = dsl_hi*time
  meas tran w_dsl integ dsl_hi from=$&tstart to=$&tsplit
  meas tran m_dsl integ dsl_hit from=$&tstart to=$&tsplit
  let t_arrival = m_dsl/(w_dsl + 1e-15) - w_dsl/2

  * The line has arrived once both rails have switched.
  let dslb_lo = v(xdut.dummy_slb) lt vh
  let dslb_lot = dslb_lo*time
  meas tran w_dslb integ dslb_lo from=$&tstart to=$&tsplit
  meas tran m_dslb integ dslb_lot from=$&tstart to=$&tsplit
  let t_arrival_b = m_dslb/(w_dslb + 1e-15) - w_dslb/2
  if t_arrival_b gt t_arrival
    let t_arrival = t_arrival_b
  end

  let mlrst_lo = v(mlrst) lt vh
  let mlrst_lot = mlrst_lo*time
  meas tran w_mlrst integ mlrst_lo from=$&tstart to=$&tsplit
  meas tran m_mlrst integ mlrst_lot from=$&tstart to=$&tsplit
  let c_mlrst = m_mlrst/(w_mlrst + 1e-15)
  let t_mlrst_f = c_mlrst - w_mlrst/2
  let t_mlrst_r = c_mlrst + w_mlrst/2

  let pren_lo = v(pre_n) lt vh
  let pren_lot = pren_lo*time
  meas tran w_pren integ pren_lo from=$&tstart to=$&tsplit
  meas tran m_pren integ pren_lot from=$&tstart to=$&tsplit
  let c_pren = m_pren/(w_pren + 1e-15)
  let t_pren_f = c_pren - w_pren/2
  let t_pren_r = c_pren + w_pren/2

  let rml_lo = v(rmlout) lt vh
  let rml_lot = rml_lo*time
  meas tran w_rml integ rml_lo from=$&tstart to=$&tsplit
  meas tran m_rml integ rml_lot from=$&tstart to=$&tsplit
  let c_rml = m_rml/(w_rml + 1e-15)
  let t_rml_f = c_rml - w_rml/2
  let t_rml_r = c_rml + w_rml/2

  let lat_hi = v(latch) gt vh
  let lat_hit = lat_hi*time
  meas tran w_lat integ lat_hi from=$&tstart to=$&tsplit
  meas tran m_lat integ lat_hit from=$&tstart to=$&tsplit
  let t_lat_r = m_lat/(w_lat + 1e-15) - w_lat/2

  let rdy_lo = v(ready) lt vh
  let rdy_lot = rdy_lo*time
  meas tran w_rdy integ rdy_lo from=$&tstart to=$&tsplit
  meas tran m_rdy integ rdy_lot from=$&tstart to=$&tsplit
  let t_ready_r = m_rdy/(w_rdy + 1e-15) + w_rdy/2

  * PULSE COUNTS
  let npts = length(time)
  let last = npts - 1
  let prev = npts - 2
  let tnext = time[1,$&last]
  let in_a = (tnext gt tstart)*(tnext lt tsplit)
  let in_b = tnext gt tsplit
  let lat_up = (lat_hi[1,$&last] - lat_hi[0,$&prev]) gt 0.5
  let rdy_down = (rdy_lo[1,$&last] - rdy_lo[0,$&prev]) gt 0.5
  let latch_count_a = floor(mean(lat_up*in_a)*length(lat_up) + 0.5)
  let latch_count_b = floor(mean(lat_up*in_b)*length(lat_up) + 0.5)
  let ready_falls_a = floor(mean(rdy_down*in_a)*length(rdy_down) + 0.5)
  let ready_falls_b = floor(mean(rdy_down*in_b)*length(rdy_down) + 0.5)

  * EARLY CLOCK
  meas tran ready_at_early find v(ready) at=7.35n
  meas tran ready_at_start find v(ready) at=$&tstart
  let powerup_errors = ready_at_start lt vh
  let early_clk_errors = (ready_at_early gt vh) + abs(ready_falls_a - 1) + abs(latch_count_a - 1)
  let early_clk_errors = early_clk_errors + abs(ready_falls_b - 1) + abs(latch_count_b - 1)

  * LATCH CAPTURE
  * The first search stores a match in latches 0 to 3 and a miss in 4 to 7, the
  * second the reverse.
  meas tran match_a1 find v(match0) at=$&tsplit
  meas tran match_b1 find v(match4) at=$&tsplit
  meas tran match_a2 find v(match0) at=22.9n
  meas tran match_b2 find v(match4) at=22.9n
  let capture_errors = (match_a1 lt vh) + (match_b1 gt vh) + (match_a2 gt vh) + (match_b2 lt vh)

  * early_clk_errors already holds both latch counts
  let control_errors = control_errors + early_clk_errors + powerup_errors + capture_errors

  * FIGURES
  let clk_to_keyen = 1e12*(t_keyen_f - t_clk)
  let clk_to_arrival = 1e12*(t_arrival - t_clk)
  let prechg_start = t_mlrst_f
  if t_pren_f gt prechg_start
    let prechg_start = t_pren_f
  end
  let arrival_to_prechg = 1e12*(prechg_start - t_arrival)
  let rmlout_to_pren = 1e12*(t_pren_r - t_rml_f)
  let rmlout_to_latch = 1e12*(t_lat_r - t_rml_r)
  let latch_width = 1e12*w_lat
  let mlrst_to_ready = 1e12*(t_ready_r - t_mlrst_r)
  let clk_to_ready = 1e9*(t_ready_r - t_clk)
  let prechg_width = 1e12*w_pren
  let rep_precharge = 1e12*(t_rml_f - t_pren_f)
  let rep_detect = 1e12*(t_rml_r - t_pren_r)

  echo "latch_count_c$pm$lm = $&latch_count_a"
  echo "latch_count_next_c$pm$lm = $&latch_count_b"
  echo "clk_to_keyen_ps_c$pm$lm = $&clk_to_keyen"
  echo "clk_to_arrival_ps_c$pm$lm = $&clk_to_arrival"
  echo "arrival_to_prechg_ps_c$pm$lm = $&arrival_to_prechg"
  echo "prechg_width_ps_c$pm$lm = $&prechg_width"
  echo "rmlout_to_pren_ps_c$pm$lm = $&rmlout_to_pren"
  echo "rmlout_to_latch_ps_c$pm$lm = $&rmlout_to_latch"
  echo "latch_width_ps_c$pm$lm = $&latch_width"
  echo "mlrst_to_ready_ps_c$pm$lm = $&mlrst_to_ready"
  echo "clk_to_ready_ns_c$pm$lm = $&clk_to_ready"
  echo "early_clk_errors_c$pm$lm = $&early_clk_errors"
  echo "capture_errors_c$pm$lm = $&capture_errors"
  echo "replica_precharge_ps_c$pm$lm = $&rep_precharge"
  echo "replica_detect_ps_c$pm$lm = $&rep_detect"
  echo "powerup_errors_c$pm$lm = $&powerup_errors"
end

echo "control_errors = $&control_errors"
.endc
.end
