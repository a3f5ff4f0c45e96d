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

* PART A: SEARCH_CONTROL ALONE
xdut clk rmlout pm0 pm1 lm0 lm1 keyen mlrst pre_n latch ready vdd vss search_control

* REFERENCE REPLICA
* Same replica as the control bench. stuck_high holds RMLOUT high (a reference that
* never precharges) and stuck_low holds it low (one that never detects), until
* trelease.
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
vstuckhi stuckhisrc 0 pwl(0 {stuckhigh*vdd} {trelease} {stuckhigh*vdd} {trelease+tedge} 0)
vstucklo stucklosrc 0 pwl(0 {stucklow*vdd} {trelease} {stucklow*vdd} {trelease+tedge} 0)
rstuckhi stuckhisrc stuck_high 1k
rstucklo stucklosrc stuck_low 1k

* LOADS
* Same values as the control bench: sixteen key latches and wire on KEYEN, nine
* amplifier gates and wire on PRE_N and MLRST, eight match latches on LATCH.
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
cpren pre_n 0 45f
cmlrst mlrst 0 36f
clatch latch 0 24f
cready ready 0 5f

* POWER-UP STATE
* A state that comes up with the search latch and the latched state both set has
* had its strobe already, so it must return to idle with no LATCH.
.ic v(xdut.go)={vseed*gobit} v(xdut.go_n)={vseed*(1-gobit)}
+ v(xdut.precharged)={vseed*prechargedbit} v(xdut.precharged_n)={vseed*(1-prechargedbit)}
+ v(xdut.latched)={vseed*latchedbit} v(xdut.latched_n)={vseed*(1-latchedbit)}

* PART B: WHOLE MACRO
* Reserved for the stuck reference and power-up cases on the macro itself.

.control
set num_threads=1
save v(vdd) v(clk) v(latch) v(ready) v(pre_n) v(mlrst) v(xdut.expired) v(xdut.go)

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
  tran 5p 27.5n 0 10p

  let vh = 0.5*v(vdd)[length(time)-1]
  let npts = length(time)
  let last = npts - 1
  let prev = npts - 2
  let tnext = time[1,$&last]
  let lat_hi = v(latch) gt vh
  let lat_up = (lat_hi[1,$&last] - lat_hi[0,$&prev]) gt 0.5
  let in_first = (tnext gt 1n)*(tnext lt 17n)
  let in_next = tnext gt 17n
  let latches_first = floor(mean(lat_up*in_first)*length(lat_up) + 0.5)
  let latches_next = floor(mean(lat_up*in_next)*length(lat_up) + 0.5)

  meas tran ready_first find v(ready) at=17n
  meas tran ready_next find v(ready) at=27.4n
  meas tran expired_next max v(xdut.expired) from=17.1n to=27.4n
  meas tran go_seed find v(xdut.go) at=1n

  let errors = (ready_first lt vh) + abs(latches_first - expect)
  let next_errors = (ready_next lt vh) + abs(latches_next - 1) + (expired_next gt vh)
  let watchdog_errors = watchdog_errors + errors + next_errors
  let next_search_errors = next_search_errors + next_errors
  let seeded = go_seed gt vh

  echo "latches_$name = $&latches_first"
  echo "recovery_errors_$name = $&errors"
  echo "next_search_errors_$name = $&next_errors"
  echo "go_at_1ns_$name = $&seeded"
end

echo "watchdog_errors = $&watchdog_errors"
echo "next_search_errors = $&next_search_errors"
.endc
.end
