* sa_loop: reference amplifier on its ML beside data rows, held precharge, device sweeps and precharge loop gain

.include ../spice/ml_row.spice
.include ../spice/ref_row.spice

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* HELD PRECHARGE CONTROLS
vpre pre_src 0 0
rpre pre_src pre_n 1k
vrst rst_src 0 0
rrst rst_src mlrst 1k

* REFERENCE ROW, ONE MISS
xref vdd vdd vss pre_n mlrst rmlout chk ref_row
crmlout rmlout 0 4f
cchk chk 0 14f

* MATCHING ROW, WORST LEAKAGE
* The data rows hold CHK low here, so no row cuts its precharge.
* Every cell stores 1 under key 1, so each SLB stack has its upper device off
* over a conducting data device and each SL stack has its data device off.
xml0 vdd vss pre_n mlrst vss vdd mlout0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd ml_row
cmlout0 mlout0 0 4f

* TWO-BIT MISS ROW
* Cells 0 and 1 store 0 under key 1, the rest store 1.
xml2 vdd vss pre_n mlrst vss vdd mlout2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd ml_row
cmlout2 mlout2 0 4f

* I1 AND I2 TRANSFER
* ML and SN follow one sweep, so N1 carries no current and P1 is off.
vsweep sweep 0 0
xtf sweep vdd vss vss mlout_tf vdd vss srss_sa
vtfsn xtf.sn sweep 0
cmlout_tf mlout_tf 0 4f
xtfref sweep vdd vss rmlout_tf chk_tf vdd vdd vss srss_ref
vtfrefsn xtfref.sn sweep 0
crmlout_tf rmlout_tf 0 4f

* N1 AND KEEPER
* ML, SN and CS are held by sources, so N1 drain current flows only from vn1sn
* and the keeper current only into vn1ml.
vn1ml n1ml 0 0.4
xn1 n1ml vdd vss vss mlout_n1 vdd vss srss_sa
vn1sn xn1.sn 0 {vdd}
vn1cs xn1.cs 0 {vdd}

* REFERENCE MISS CURRENT
* The reference ML is held with CS high, so only the compare stacks draw current.
xrefm vdd vdd vss vdd vss rmlout_m chk_m ref_row
vmiss xrefm.ml 0 0.4
vmisscs xrefm.xsa.cs 0 {vdd}

* ML0 LEAKAGE
xleak vdd vss vdd vss vss vdd mlout_leak vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd ml_row
vleak xleak.ml 0 0.4
vleakcs xleak.xsa_cs 0 {vdd}

* LOOP BREAK
* The loop cannot be opened inside the amplifier from here, so its two halves
* are taken in turn. A 1 F capacitor from an AC source holds CS, then ML, at AC
* ground while the DC bias of the held precharge stays. The loop gain is minus
* the product of the two transfers, with the keeper inside the CS-to-ML half.
vaccs accs 0 dc 0 ac 1
cbrkcs accs xref.xsa.cs 1e-18
vacml acml 0 dc 0 ac 1
cbrkml acml xref.ml 1e-18

.control
set num_threads=1

* HELD PRECHARGE
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
let x = v(xref.ml)
set settled_ml = "$&x"
let x = v(xref.xsa.cs)
set settled_cs = "$&x"
let x = v(xref.xsa.sn)
set settled_sn = "$&x"
let x = v(rmlout)
set settled_rmlout = "$&x"
let x = v(xml0.ml)
set ml0_ml = "$&x"
let x = v(xml0.xsa_cs)
set ml0_cs = "$&x"
let x = v(mlout0)
set ml0_mlout = "$&x"
let x = v(xml2.ml)
set ml2_ml = "$&x"
let x = v(xml2.xsa_sn)
set ml2_sn = "$&x"
let x = v(mlout2)
set ml2_mlout = "$&x"

* INVERTER THRESHOLDS
* 10 mV steps moved VM(I1) by 0.3 mV against 5 mV steps at slow.
dc vsweep 0 $vsupply 10m
let i1_gap = v(xtf.cs) - v(sweep)
let i2_gap = v(mlout_tf) - v(sweep)
let ref_i2_gap = v(xtfref.snb) - v(sweep)
let cut_gap = v(xtf.low) - v(sweep)
meas dc vm_i1 when i1_gap=0
meas dc vm_cut when cut_gap=0
meas dc vm_i2 when i2_gap=0
meas dc vm_ref_i2 when ref_i2_gap=0
set vm_i1 = "$&vm_i1"
set vm_i2 = "$&vm_i2"
set vm_ref_i2 = "$&vm_ref_i2"
set vm_cut = "$&vm_cut"

* N1, KEEPER AND STACK CURRENTS AT VM(I1)
alter vn1ml dc = $vm_i1
alter vmiss dc = $vm_i1
alter vleak dc = $vm_i1
* CS is swept well above the supply for the N1 threshold below. The currents
* are read at CS = VDD (N1) and CS = 0 (keeper).
let cs_top = $vsupply + 1.0
set cs_top = "$&cs_top"
dc vn1cs 0 $cs_top 20m
let sweep_cs = v(xn1.cs)
let id_n1 = -i(vn1sn)
let i_keeper = i(vn1ml)
let i_miss = -i(vmiss)
let i_leak = -i(vleak)
let last = length(id_n1) - 1
let kvdd = 0
let k = 0
while k le last
  if sweep_cs[k] le $vsupply + 1e-6
    let kvdd = k
  end
  let k = k + 1
end
let n1_on = id_n1[kvdd]
let miss = i_miss[kvdd]
let leak = i_leak[0]
let keeper = i_keeper[0]
let n1_ratio = n1_on/miss
let keeper_leak_ratio = keeper/abs(leak)
let keeper_miss_ratio = miss/keeper

* N1 threshold by extrapolating the square root of the saturated drain current
* from its steepest point. The sweep runs past VDD, because an N1 whose
* threshold lies above VDD - VM(I1) would otherwise be extrapolated from the end
* of the sweep and always show positive headroom.
let root = sqrt(abs(id_n1))
let slope = deriv(root)
let smax = vecmax(slope)
let k = 0
let kmax = 0
while k le last
  if slope[k] ge smax
    let kmax = k
  end
  let k = k + 1
end
let vt_n1 = sweep_cs[kmax] - root[kmax]/slope[kmax] - $vm_i1
let headroom = 1e3*($vsupply - $vm_i1 - vt_n1)
set vt_n1 = "$&vt_n1"
set headroom = "$&headroom"
let x = 1e6*n1_on
set n1_ua = "$&x"
let x = 1e6*miss
set miss_ua = "$&x"
let x = 1e6*keeper
set keeper_ua = "$&x"
let x = 1e9*leak
set leak_na = "$&x"
set n1_ratio = "$&n1_ratio"
set keeper_leak_ratio = "$&keeper_leak_ratio"
set keeper_miss_ratio = "$&keeper_miss_ratio"

* LOOP GAIN
alter cbrkcs = 1
ac dec 40 1e6 1e12
let fwd = v(xref.ml)/v(xref.xsa.cs)
set fwdplot = "$curplot"
alter cbrkcs = 1e-18
alter cbrkml = 1
ac dec 40 1e6 1e12
let back = v(xref.xsa.cs)/v(xref.ml)
let loop = -1*back*{$fwdplot}.fwd
let gain = mag(loop)
let phase = 180/pi*cph(loop)
let freq = real(frequency)
let dc_gain_db = 20*log10(gain[0])

* Crossover by interpolation over the sweep. A loop whose gain never reaches
* unity has no phase margin to speak of, so it prints 0 degrees and fails.
let npts = length(gain)
let crossover = 0
let pm = 0
let found = 0
let k = 1
while k lt npts
  if found eq 0
    if gain[k] le 1
      if gain[k-1] gt 1
        let frac = log10(gain[k-1])/(log10(gain[k-1]) - log10(gain[k]))
        let crossover = freq[k-1]*(freq[k]/freq[k-1])^frac
        let pm = 180 + phase[k-1] + frac*(phase[k] - phase[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end

* FIGURES
let i2_above_i1_mv = 1e3*($vm_i2 - $vm_i1)
let ml_above_vm_mv = 1e3*($settled_ml - $vm_i1)
let ref_i2_above_i1_mv = 1e3*($vm_ref_i2 - $vm_i1)
let sn_above_vm_i2_mv = 1e3*($settled_sn - $vm_ref_i2)
echo "headroom_mv = $headroom"
echo "vm_i1_v = $vm_i1"
echo "vm_i2_v = $vm_i2"
echo "vm_ref_i2_v = $vm_ref_i2"
echo "vm_cut_v = $vm_cut"
echo "i2_above_i1_mv = $&i2_above_i1_mv"
echo "ref_i2_above_i1_mv = $&ref_i2_above_i1_mv"
echo "vt_n1_v = $vt_n1"
echo "n1_current_ratio = $n1_ratio"
echo "n1_current_ua = $n1_ua"
echo "miss_current_ua = $miss_ua"
echo "settled_ml_v = $settled_ml"
echo "settled_cs_v = $settled_cs"
echo "settled_sn_v = $settled_sn"
echo "ml_above_vm_i1_mv = $&ml_above_vm_mv"
echo "sn_above_vm_i2_mv = $&sn_above_vm_i2_mv"
echo "settled_rmlout_v = $settled_rmlout"
echo "ml0_ml_v = $ml0_ml"
echo "ml0_cs_v = $ml0_cs"
echo "ml0_mlout_v = $ml0_mlout"
echo "two_miss_ml_v = $ml2_ml"
echo "two_miss_sn_v = $ml2_sn"
echo "two_miss_mlout_v = $ml2_mlout"
echo "keeper_ua = $keeper_ua"
echo "leakage_na = $leak_na"
echo "keeper_leak_ratio = $keeper_leak_ratio"
echo "keeper_miss_ratio = $keeper_miss_ratio"
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_hz = $&crossover"
echo "phase_margin_deg = $&pm"
.endc
.end
