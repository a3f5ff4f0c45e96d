* row_detect: the drawn ml_row alone at a one-bit miss, PRE_N rising to MLOUT rising

.include ../build/xschem/match_latch.spice

.param tedge=40p
.param tstart=300p
.param tprecharge=1500p

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROL DRIVERS
* PRE_N and MLRST come from inverters of the kit's devices, driven from PWL sources
* through 1 kOhm. Both inputs rise at tstart, so MLRST falls and precharge begins,
* and the PRE_N input falls again after tprecharge.
.subckt row_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends row_inverter

vpre pre_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+tprecharge} {vdd} {tstart+tprecharge+tedge} 0)
rpre pre_src pre_in 1k
xpre pre_in pre_n vdd vss row_inverter
vrst rst_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
rrst rst_src rst_in 1k
xrst rst_in mlrst vdd vss row_inverter

* ROW UNDER TEST
* CHK is held low, so the row never cuts its precharge.
* The stored pattern is the reference row's. Every cell sees SL high and SLB low, cell 0
* (the farthest from the amplifier) stores 0 and misses through its SL stack, and cells 1
* to 15 store X. WL is tied high, so the latches follow the tied bitlines.
xrow vdd vss pre_n mlrst vss vdd mlout
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ ml_row

* NEXT STAGE
xlatch mlout vss match vdd vss match_latch
cmatch match 0 10f

.control
set num_threads=1
save v(vdd) v(pre_n) v(mlout)
tran 5p 3000p
let vhalf = v(vdd)[0] / 2
let tstop = time[length(time) - 1]

* A one-bit miss that never detects prints the whole evaluate window.
meas tran pre_rise when v(pre_n)=$&vhalf rise=1
let mlout_rise = -1
meas tran mlout_rise when v(mlout)=$&vhalf rise=1 from=$&pre_rise
let detect_ns = (tstop - pre_rise) * 1e9
if mlout_rise > 0
  let detect_ns = (mlout_rise - pre_rise) * 1e9
end
echo "detect_ns = $&detect_ns"
.endc
.end
