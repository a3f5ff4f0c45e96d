* sl_path: KEY through sl_driver onto a loaded search line, latch hold while KEYEN is low

.param tedge=30p

* SUPPLY
* The driver has its own source, so its energy is read apart from the cells' latches.
vdd vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
vss vss 0 0

* KEY AND KEYEN SOURCES
vkey keysrc 0 pwl(0 0 300p 0 {300p+tedge} {vdd} 1200p {vdd} {1200p+tedge} 0
+ 2100p 0 {2100p+tedge} {vdd} 3150p {vdd} {3150p+tedge} 0 3900p 0 {3900p+tedge} {vdd}
+ 4500p {vdd} {4500p+tedge} 0 6150p 0 {6150p+tedge} {vdd})
rkey keysrc key 1k
vkeyen keyensrc 0 pwl(0 {vdd} 3000p {vdd} {3000p+tedge} 0 5100p 0 {5100p+tedge} {vdd}
+ 6000p {vdd} {6000p+tedge} 0 6900p 0 {6900p+tedge} {vdd})
rkeyen keyensrc keyen 1k

* DRIVER
xdrv key keyen sl slb vdd_drv vss sl_driver

* COLUMN OF EIGHT CELLS
* Each row's ML is held at VSS as in idle, when the search lines change.
xc0 vss sl slb vdd vdd vdd vdd vss vdd vss tcam_cell
xc1 vss sl slb vdd vdd vdd vdd vss vdd vss tcam_cell
xc2 vss sl slb vdd vdd vdd vdd vss vdd vss tcam_cell
xc3 vss sl slb vdd vdd vdd vdd vss vdd vss tcam_cell
xc4 vss sl slb vdd vdd vdd vdd vss vdd vss tcam_cell
xc5 vss sl slb vdd vdd vdd vdd vss vdd vss tcam_cell
xc6 vss sl slb vdd vdd vdd vdd vss vdd vss tcam_cell
xc7 vss sl slb vdd vdd vdd vdd vss vdd vss tcam_cell

* LINE LOAD PER ROW
* 0.6 fF of wire estimate that the array adds to each line at every row, and 1.5 fF that
* the drawn row's extraction gives its own stretch of the line (1.47 fF on SL0 and SLB0,
* mostly to BL1 and VSS).
csl0 sl 0 2.07f
csl1 sl 0 2.07f
csl2 sl 0 2.07f
csl3 sl 0 2.07f
csl4 sl 0 2.07f
csl5 sl 0 2.07f
csl6 sl 0 2.07f
csl7 sl 0 2.07f
cslb0 slb 0 2.07f
cslb1 slb 0 2.07f
cslb2 slb 0 2.07f
cslb3 slb 0 2.07f
cslb4 slb 0 2.07f
cslb5 slb 0 2.07f
cslb6 slb 0 2.07f
cslb7 slb 0 2.07f

* STORED PATTERN
* Alternate 1, 0, X and invalid so both compare stacks see both data states.
.ic v(xc0.q0)=0 v(xc0.q0b)={vdd} v(xc0.q1)={vdd} v(xc0.q1b)=0
+ v(xc1.q0)={vdd} v(xc1.q0b)=0 v(xc1.q1)=0 v(xc1.q1b)={vdd}
+ v(xc2.q0)=0 v(xc2.q0b)={vdd} v(xc2.q1)=0 v(xc2.q1b)={vdd}
+ v(xc3.q0)={vdd} v(xc3.q0b)=0 v(xc3.q1)={vdd} v(xc3.q1b)=0
+ v(xc4.q0)=0 v(xc4.q0b)={vdd} v(xc4.q1)={vdd} v(xc4.q1b)=0
+ v(xc5.q0)={vdd} v(xc5.q0b)=0 v(xc5.q1)=0 v(xc5.q1b)={vdd}
+ v(xc6.q0)=0 v(xc6.q0b)={vdd} v(xc6.q1)=0 v(xc6.q1b)={vdd}
+ v(xc7.q0)={vdd} v(xc7.q0b)=0 v(xc7.q1)={vdd} v(xc7.q1b)=0

.control
set num_threads=1
save v(vdd) v(key) v(keyen) v(xdrv.keyenb) v(sl) v(slb) i(vdrv)
tran 1p 7.8n 0 2p

let vh = 0.5*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]

* EDGE TIMES
* Each crossing is the window start plus the time spent on the far side of
* the 50% level, so a line that never switches gives a clipped time and no
* failed measure.
let key_lo = v(key) lt vh
let key_hi = v(key) gt vh
let sl_lo = v(sl) lt vh
let sl_hi = v(sl) gt vh
let slb_lo = v(slb) lt vh
let slb_hi = v(slb) gt vh
meas tran w_key_r integ key_lo from=225p to=1125p
meas tran w_sl_r integ sl_lo from=225p to=1125p
meas tran w_slb_f integ slb_hi from=225p to=1125p
meas tran w_key_f integ key_hi from=1125p to=2025p
meas tran w_sl_f integ sl_hi from=1125p to=2025p
meas tran w_slb_r integ slb_lo from=1125p to=2025p

let sl_rise = 1e12*(w_sl_r - w_key_r)
let sl_fall = 1e12*(w_sl_f - w_key_f)
let slb_fall = 1e12*(w_slb_f - w_key_r)
let slb_rise = 1e12*(w_slb_r - w_key_f)
let sl_delay = sl_rise
if sl_fall gt sl_delay
  let sl_delay = sl_fall
end
let slb_delay = slb_rise
if slb_fall gt slb_delay
  let slb_delay = slb_fall
end
let skew = abs(sl_rise - slb_fall)
if abs(sl_fall - slb_rise) gt skew
  let skew = abs(sl_fall - slb_rise)
end

* HOLD WHILE KEYEN IS LOW
meas tran h1_sl_min min v(sl) from=3000p to=5100p
meas tran h1_slb_max max v(slb) from=3000p to=5100p
meas tran h2_sl_max max v(sl) from=6000p to=6900p
meas tran h2_slb_min min v(slb) from=6000p to=6900p
meas tran o1_sl find v(sl) at=5850p
meas tran o2_sl find v(sl) at=7725p
let hold_errors = (h1_sl_min lt vhi) + (h1_slb_max gt vlo) + (h2_sl_max gt vlo) + (h2_slb_min lt vhi)
let hold_errors = hold_errors + (o1_sl gt vlo) + (o2_sl lt vhi)

* KEYEN OPENING ON A WAITING KEY
* The key changed while the latch was closed, so the lines move only once KEYEN rises.
let keyen_lo = v(keyen) lt vh
let keyen_hi = v(keyen) gt vh
meas tran w_keyen_o1 integ keyen_lo from=4950p to=5850p
meas tran w_sl_o1 integ sl_hi from=4950p to=5850p
meas tran w_slb_o1 integ slb_lo from=4950p to=5850p
meas tran w_keyen_o2 integ keyen_lo from=6750p to=7725p
meas tran w_sl_o2 integ sl_lo from=6750p to=7725p
meas tran w_slb_o2 integ slb_hi from=6750p to=7725p
let keyen_to_line = 1e12*(w_sl_o1 - w_keyen_o1)
if 1e12*(w_slb_o1 - w_keyen_o1) gt keyen_to_line
  let keyen_to_line = 1e12*(w_slb_o1 - w_keyen_o1)
end
if 1e12*(w_sl_o2 - w_keyen_o2) gt keyen_to_line
  let keyen_to_line = 1e12*(w_sl_o2 - w_keyen_o2)
end
if 1e12*(w_slb_o2 - w_keyen_o2) gt keyen_to_line
  let keyen_to_line = 1e12*(w_slb_o2 - w_keyen_o2)
end

* LATCH CLOSING
* The latch is closed once KEYEN is below 10 % and its complement inside the driver above
* 90 % of VDD, since the input PMOS stays open until the complement rises.
let keyen_open = v(keyen) gt vlo
let keyenb_open = v(xdrv.keyenb) lt vhi
meas tran w_keyen_c1 integ keyen_open from=2850p to=3750p
meas tran w_keyenb_c1 integ keyenb_open from=2850p to=3750p
meas tran w_keyen_c2 integ keyen_open from=5850p to=6750p
meas tran w_keyenb_c2 integ keyenb_open from=5850p to=6750p
meas tran w_keyen_f1 integ keyen_hi from=2850p to=3750p
meas tran w_keyen_f2 integ keyen_hi from=5850p to=6750p
let keyen_close = 1e12*(w_keyen_c1 - w_keyen_f1)
if 1e12*(w_keyenb_c1 - w_keyen_f1) gt keyen_close
  let keyen_close = 1e12*(w_keyenb_c1 - w_keyen_f1)
end
if 1e12*(w_keyen_c2 - w_keyen_f2) gt keyen_close
  let keyen_close = 1e12*(w_keyen_c2 - w_keyen_f2)
end
if 1e12*(w_keyenb_c2 - w_keyen_f2) gt keyen_close
  let keyen_close = 1e12*(w_keyenb_c2 - w_keyen_f2)
end

* DRIVER ENERGY
* Three key edges with the latch open, then the latch closed over three held edges.
let drawn = -v(vdd)*i(vdrv)
meas tran e_open integ drawn from=225p to=2925p
meas tran e_held integ drawn from=2925p to=5025p
let toggle_fj = 1e15*e_open/3
let held_fj = 1e15*e_held

echo "sl_delay_ps = $&sl_delay"
echo "slb_delay_ps = $&slb_delay"
echo "sl_rise_ps = $&sl_rise"
echo "sl_fall_ps = $&sl_fall"
echo "slb_rise_ps = $&slb_rise"
echo "slb_fall_ps = $&slb_fall"
echo "sl_skew_ps = $&skew"
echo "hold_errors = $&hold_errors"
echo "keyen_to_line_ps = $&keyen_to_line"
echo "keyen_close_ps = $&keyen_close"
echo "toggle_fj = $&toggle_fj"
echo "held_fj = $&held_fj"
.endc
.end
