write: bitline and word-line drivers writing 1, 0, X and invalid words into the array

.param tedge=40p

* SUPPLY
vdd vpwr 0 {vdd}
vss vss 0 0

.include ../spice/ml_row.spice
.include ../spice/ref_row.spice
.include ../spice/tcam_array.spice

* ARRAY
* Search lines sit at key 0 and every row idles with PRE_N and MLRST high, so each ML stays at VSS.
xarr vpwr vss vpwr vpwr rmlout mlout0 mlout1 mlout2 mlout3 mlout4 mlout5 mlout6 mlout7 wl0 wl1 wl2
+ wl3 wl4 wl5 wl6 wl7 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr bl0_0 bl0_1 bl0_2 bl0_3
+ bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1
+ bl0b_2 bl0b_3 bl0b_4 bl0b_5 bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14
+ bl0b_15 bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13
+ bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10
+ bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 tcam_array

* BITLINE DRIVERS
xbl0 wd0 wm0 we bl0_0 bl0b_0 bl1_0 bl1b_0 vpwr vss bl_driver
xbl1 wd1 wm1 we bl0_1 bl0b_1 bl1_1 bl1b_1 vpwr vss bl_driver
xbl2 wd2 wm2 we bl0_2 bl0b_2 bl1_2 bl1b_2 vpwr vss bl_driver
xbl3 wd3 wm3 we bl0_3 bl0b_3 bl1_3 bl1b_3 vpwr vss bl_driver
xbl4 wd4 wm4 we bl0_4 bl0b_4 bl1_4 bl1b_4 vpwr vss bl_driver
xbl5 wd5 wm5 we bl0_5 bl0b_5 bl1_5 bl1b_5 vpwr vss bl_driver
xbl6 wd6 wm6 we bl0_6 bl0b_6 bl1_6 bl1b_6 vpwr vss bl_driver
xbl7 wd7 wm7 we bl0_7 bl0b_7 bl1_7 bl1b_7 vpwr vss bl_driver
xbl8 wd8 wm8 we bl0_8 bl0b_8 bl1_8 bl1b_8 vpwr vss bl_driver
xbl9 wd9 wm9 we bl0_9 bl0b_9 bl1_9 bl1b_9 vpwr vss bl_driver
xbl10 wd10 wm10 we bl0_10 bl0b_10 bl1_10 bl1b_10 vpwr vss bl_driver
xbl11 wd11 wm11 we bl0_11 bl0b_11 bl1_11 bl1b_11 vpwr vss bl_driver
xbl12 wd12 wm12 we bl0_12 bl0b_12 bl1_12 bl1b_12 vpwr vss bl_driver
xbl13 wd13 wm13 we bl0_13 bl0b_13 bl1_13 bl1b_13 vpwr vss bl_driver
xbl14 wd14 wm14 we bl0_14 bl0b_14 bl1_14 bl1b_14 vpwr vss bl_driver
xbl15 wd15 wm15 we bl0_15 bl0b_15 bl1_15 bl1b_15 vpwr vss bl_driver

* WORD-LINE DRIVERS
xwl0 wlin0 we wl0 vpwr vss wl_driver
xwl1 wlin1 we wl1 vpwr vss wl_driver
xwl2 wlin2 we wl2 vpwr vss wl_driver
xwl3 wlin3 we wl3 vpwr vss wl_driver
xwl4 wlin4 we wl4 vpwr vss wl_driver
xwl5 wlin5 we wl5 vpwr vss wl_driver
xwl6 wlin6 we wl6 vpwr vss wl_driver
xwl7 wlin7 we wl7 vpwr vss wl_driver

* MATCH LATCHES, CLOSED
xml0 mlout0 vss match0 vpwr vss match_latch
xml1 mlout1 vss match1 vpwr vss match_latch
xml2 mlout2 vss match2 vpwr vss match_latch
xml3 mlout3 vss match3 vpwr vss match_latch
xml4 mlout4 vss match4 vpwr vss match_latch
xml5 mlout5 vss match5 vpwr vss match_latch
xml6 mlout6 vss match6 vpwr vss match_latch
xml7 mlout7 vss match7 vpwr vss match_latch
cmatch0 match0 0 10f
cmatch1 match1 0 10f
cmatch2 match2 0 10f
cmatch3 match3 0 10f
cmatch4 match4 0 10f
cmatch5 match5 0 10f
cmatch6 match6 0 10f
cmatch7 match7 0 10f

* WRITE ENABLE
* One 0.75 ns pulse per write, 0.2 ns after the word select and data settle.
vwe wesrc 0 pwl(0 0 0.50n 0 {0.50n+tedge} {vdd} 1.25n {vdd} {1.25n+tedge} 0
+ 1.75n 0 {1.75n+tedge} {vdd} 2.50n {vdd} {2.50n+tedge} 0
+ 3.00n 0 {3.00n+tedge} {vdd} 3.75n {vdd} {3.75n+tedge} 0
+ 4.25n 0 {4.25n+tedge} {vdd} 5.00n {vdd} {5.00n+tedge} 0)
rwe wesrc we 1k

* WORD SELECT
vwlin0 wlinsrc0 0 0
rwlin0 wlinsrc0 wlin0 1k
vwlin1 wlinsrc1 0 pwl(0 0 0.30n 0 {0.30n+tedge} {vdd} 1.40n {vdd} {1.40n+tedge} 0)
rwlin1 wlinsrc1 wlin1 1k
vwlin2 wlinsrc2 0 0
rwlin2 wlinsrc2 wlin2 1k
vwlin3 wlinsrc3 0 pwl(0 0 1.55n 0 {1.55n+tedge} {vdd} 2.65n {vdd} {2.65n+tedge} 0)
rwlin3 wlinsrc3 wlin3 1k
vwlin4 wlinsrc4 0 pwl(0 0 2.80n 0 {2.80n+tedge} {vdd} 3.90n {vdd} {3.90n+tedge} 0)
rwlin4 wlinsrc4 wlin4 1k
vwlin5 wlinsrc5 0 0
rwlin5 wlinsrc5 wlin5 1k
vwlin6 wlinsrc6 0 pwl(0 0 4.05n 0 {4.05n+tedge} {vdd} 5.15n {vdd} {5.15n+tedge} 0)
rwlin6 wlinsrc6 wlin6 1k
vwlin7 wlinsrc7 0 0
rwlin7 wlinsrc7 wlin7 1k

* DATA AND MASK
* Column c of write k stores state (c + k) mod 4 in the order 1, 0, X, invalid.
vwd0 wdsrc0 0 pwl(0 {vdd} 1.55n {vdd} {1.55n+tedge} 0 4.05n 0 {4.05n+tedge} {vdd})
rwd0 wdsrc0 wd0 1k
vwm0 wmsrc0 0 pwl(0 {vdd} 2.80n {vdd} {2.80n+tedge} 0)
rwm0 wmsrc0 wm0 1k
vwd1 wdsrc1 0 pwl(0 0 2.80n 0 {2.80n+tedge} {vdd})
rwd1 wdsrc1 wd1 1k
vwm1 wmsrc1 0 pwl(0 {vdd} 1.55n {vdd} {1.55n+tedge} 0 4.05n 0 {4.05n+tedge} {vdd})
rwm1 wmsrc1 wm1 1k
vwd2 wdsrc2 0 pwl(0 0 1.55n 0 {1.55n+tedge} {vdd} 4.05n {vdd} {4.05n+tedge} 0)
rwd2 wdsrc2 wd2 1k
vwm2 wmsrc2 0 pwl(0 0 2.80n 0 {2.80n+tedge} {vdd})
rwm2 wmsrc2 wm2 1k
vwd3 wdsrc3 0 pwl(0 {vdd} 2.80n {vdd} {2.80n+tedge} 0)
rwd3 wdsrc3 wd3 1k
vwm3 wmsrc3 0 pwl(0 0 1.55n 0 {1.55n+tedge} {vdd} 4.05n {vdd} {4.05n+tedge} 0)
rwm3 wmsrc3 wm3 1k
vwd4 wdsrc4 0 pwl(0 {vdd} 1.55n {vdd} {1.55n+tedge} 0 4.05n 0 {4.05n+tedge} {vdd})
rwd4 wdsrc4 wd4 1k
vwm4 wmsrc4 0 pwl(0 {vdd} 2.80n {vdd} {2.80n+tedge} 0)
rwm4 wmsrc4 wm4 1k
vwd5 wdsrc5 0 pwl(0 0 2.80n 0 {2.80n+tedge} {vdd})
rwd5 wdsrc5 wd5 1k
vwm5 wmsrc5 0 pwl(0 {vdd} 1.55n {vdd} {1.55n+tedge} 0 4.05n 0 {4.05n+tedge} {vdd})
rwm5 wmsrc5 wm5 1k
vwd6 wdsrc6 0 pwl(0 0 1.55n 0 {1.55n+tedge} {vdd} 4.05n {vdd} {4.05n+tedge} 0)
rwd6 wdsrc6 wd6 1k
vwm6 wmsrc6 0 pwl(0 0 2.80n 0 {2.80n+tedge} {vdd})
rwm6 wmsrc6 wm6 1k
vwd7 wdsrc7 0 pwl(0 {vdd} 2.80n {vdd} {2.80n+tedge} 0)
rwd7 wdsrc7 wd7 1k
vwm7 wmsrc7 0 pwl(0 0 1.55n 0 {1.55n+tedge} {vdd} 4.05n {vdd} {4.05n+tedge} 0)
rwm7 wmsrc7 wm7 1k
vwd8 wdsrc8 0 pwl(0 {vdd} 1.55n {vdd} {1.55n+tedge} 0 4.05n 0 {4.05n+tedge} {vdd})
rwd8 wdsrc8 wd8 1k
vwm8 wmsrc8 0 pwl(0 {vdd} 2.80n {vdd} {2.80n+tedge} 0)
rwm8 wmsrc8 wm8 1k
vwd9 wdsrc9 0 pwl(0 0 2.80n 0 {2.80n+tedge} {vdd})
rwd9 wdsrc9 wd9 1k
vwm9 wmsrc9 0 pwl(0 {vdd} 1.55n {vdd} {1.55n+tedge} 0 4.05n 0 {4.05n+tedge} {vdd})
rwm9 wmsrc9 wm9 1k
vwd10 wdsrc10 0 pwl(0 0 1.55n 0 {1.55n+tedge} {vdd} 4.05n {vdd} {4.05n+tedge} 0)
rwd10 wdsrc10 wd10 1k
vwm10 wmsrc10 0 pwl(0 0 2.80n 0 {2.80n+tedge} {vdd})
rwm10 wmsrc10 wm10 1k
vwd11 wdsrc11 0 pwl(0 {vdd} 2.80n {vdd} {2.80n+tedge} 0)
rwd11 wdsrc11 wd11 1k
vwm11 wmsrc11 0 pwl(0 0 1.55n 0 {1.55n+tedge} {vdd} 4.05n {vdd} {4.05n+tedge} 0)
rwm11 wmsrc11 wm11 1k
vwd12 wdsrc12 0 pwl(0 {vdd} 1.55n {vdd} {1.55n+tedge} 0 4.05n 0 {4.05n+tedge} {vdd})
rwd12 wdsrc12 wd12 1k
vwm12 wmsrc12 0 pwl(0 {vdd} 2.80n {vdd} {2.80n+tedge} 0)
rwm12 wmsrc12 wm12 1k
vwd13 wdsrc13 0 pwl(0 0 2.80n 0 {2.80n+tedge} {vdd})
rwd13 wdsrc13 wd13 1k
vwm13 wmsrc13 0 pwl(0 {vdd} 1.55n {vdd} {1.55n+tedge} 0 4.05n 0 {4.05n+tedge} {vdd})
rwm13 wmsrc13 wm13 1k
vwd14 wdsrc14 0 pwl(0 0 1.55n 0 {1.55n+tedge} {vdd} 4.05n {vdd} {4.05n+tedge} 0)
rwd14 wdsrc14 wd14 1k
vwm14 wmsrc14 0 pwl(0 0 2.80n 0 {2.80n+tedge} {vdd})
rwm14 wmsrc14 wm14 1k
vwd15 wdsrc15 0 pwl(0 {vdd} 2.80n {vdd} {2.80n+tedge} 0)
rwd15 wdsrc15 wd15 1k
vwm15 wmsrc15 0 pwl(0 0 1.55n 0 {1.55n+tedge} {vdd} 4.05n {vdd} {4.05n+tedge} 0)
rwm15 wmsrc15 wm15 1k

* STARTING CONTENTS
* Rows 1, 3, 4 and 6 start in the opposite state to what they will be written, so every latch node
* flips. Rows 0, 2, 5 and 7 are never addressed and must keep (c + r) mod 4.
.ic v(xarr.xrow0.xc0_q0)={vdd} v(xarr.xrow0.xc0_q0b)=0 v(xarr.xrow0.xc0_q1)=0
+ v(xarr.xrow0.xc0_q1b)={vdd} v(xarr.xrow0.xc1_q0)=0 v(xarr.xrow0.xc1_q0b)={vdd}
+ v(xarr.xrow0.xc1_q1)={vdd} v(xarr.xrow0.xc1_q1b)=0 v(xarr.xrow0.xc2_q0)=0
+ v(xarr.xrow0.xc2_q0b)={vdd} v(xarr.xrow0.xc2_q1)=0 v(xarr.xrow0.xc2_q1b)={vdd}
+ v(xarr.xrow0.xc3_q0)={vdd} v(xarr.xrow0.xc3_q0b)=0 v(xarr.xrow0.xc3_q1)={vdd}
+ v(xarr.xrow0.xc3_q1b)=0 v(xarr.xrow0.xc4_q0)={vdd} v(xarr.xrow0.xc4_q0b)=0 v(xarr.xrow0.xc4_q1)=0
+ v(xarr.xrow0.xc4_q1b)={vdd} v(xarr.xrow0.xc5_q0)=0 v(xarr.xrow0.xc5_q0b)={vdd}
+ v(xarr.xrow0.xc5_q1)={vdd} v(xarr.xrow0.xc5_q1b)=0 v(xarr.xrow0.xc6_q0)=0
+ v(xarr.xrow0.xc6_q0b)={vdd} v(xarr.xrow0.xc6_q1)=0 v(xarr.xrow0.xc6_q1b)={vdd}
+ v(xarr.xrow0.xc7_q0)={vdd} v(xarr.xrow0.xc7_q0b)=0 v(xarr.xrow0.xc7_q1)={vdd}
+ v(xarr.xrow0.xc7_q1b)=0 v(xarr.xrow0.xc8_q0)={vdd} v(xarr.xrow0.xc8_q0b)=0 v(xarr.xrow0.xc8_q1)=0
+ v(xarr.xrow0.xc8_q1b)={vdd} v(xarr.xrow0.xc9_q0)=0 v(xarr.xrow0.xc9_q0b)={vdd}
+ v(xarr.xrow0.xc9_q1)={vdd} v(xarr.xrow0.xc9_q1b)=0 v(xarr.xrow0.xc10_q0)=0
+ v(xarr.xrow0.xc10_q0b)={vdd} v(xarr.xrow0.xc10_q1)=0 v(xarr.xrow0.xc10_q1b)={vdd}
+ v(xarr.xrow0.xc11_q0)={vdd} v(xarr.xrow0.xc11_q0b)=0 v(xarr.xrow0.xc11_q1)={vdd}
+ v(xarr.xrow0.xc11_q1b)=0 v(xarr.xrow0.xc12_q0)={vdd} v(xarr.xrow0.xc12_q0b)=0
+ v(xarr.xrow0.xc12_q1)=0 v(xarr.xrow0.xc12_q1b)={vdd} v(xarr.xrow0.xc13_q0)=0
+ v(xarr.xrow0.xc13_q0b)={vdd} v(xarr.xrow0.xc13_q1)={vdd} v(xarr.xrow0.xc13_q1b)=0
+ v(xarr.xrow0.xc14_q0)=0 v(xarr.xrow0.xc14_q0b)={vdd} v(xarr.xrow0.xc14_q1)=0
+ v(xarr.xrow0.xc14_q1b)={vdd} v(xarr.xrow0.xc15_q0)={vdd} v(xarr.xrow0.xc15_q0b)=0
+ v(xarr.xrow0.xc15_q1)={vdd} v(xarr.xrow0.xc15_q1b)=0 v(xarr.xrow1.xc0_q0)=0
+ v(xarr.xrow1.xc0_q0b)={vdd} v(xarr.xrow1.xc0_q1)={vdd} v(xarr.xrow1.xc0_q1b)=0
+ v(xarr.xrow1.xc1_q0)={vdd} v(xarr.xrow1.xc1_q0b)=0 v(xarr.xrow1.xc1_q1)=0
+ v(xarr.xrow1.xc1_q1b)={vdd} v(xarr.xrow1.xc2_q0)={vdd} v(xarr.xrow1.xc2_q0b)=0
+ v(xarr.xrow1.xc2_q1)={vdd} v(xarr.xrow1.xc2_q1b)=0 v(xarr.xrow1.xc3_q0)=0
+ v(xarr.xrow1.xc3_q0b)={vdd} v(xarr.xrow1.xc3_q1)=0 v(xarr.xrow1.xc3_q1b)={vdd}
+ v(xarr.xrow1.xc4_q0)=0 v(xarr.xrow1.xc4_q0b)={vdd} v(xarr.xrow1.xc4_q1)={vdd}
+ v(xarr.xrow1.xc4_q1b)=0 v(xarr.xrow1.xc5_q0)={vdd} v(xarr.xrow1.xc5_q0b)=0 v(xarr.xrow1.xc5_q1)=0
+ v(xarr.xrow1.xc5_q1b)={vdd} v(xarr.xrow1.xc6_q0)={vdd} v(xarr.xrow1.xc6_q0b)=0
+ v(xarr.xrow1.xc6_q1)={vdd} v(xarr.xrow1.xc6_q1b)=0 v(xarr.xrow1.xc7_q0)=0
+ v(xarr.xrow1.xc7_q0b)={vdd} v(xarr.xrow1.xc7_q1)=0 v(xarr.xrow1.xc7_q1b)={vdd}
+ v(xarr.xrow1.xc8_q0)=0 v(xarr.xrow1.xc8_q0b)={vdd} v(xarr.xrow1.xc8_q1)={vdd}
+ v(xarr.xrow1.xc8_q1b)=0 v(xarr.xrow1.xc9_q0)={vdd} v(xarr.xrow1.xc9_q0b)=0 v(xarr.xrow1.xc9_q1)=0
+ v(xarr.xrow1.xc9_q1b)={vdd} v(xarr.xrow1.xc10_q0)={vdd} v(xarr.xrow1.xc10_q0b)=0
+ v(xarr.xrow1.xc10_q1)={vdd} v(xarr.xrow1.xc10_q1b)=0 v(xarr.xrow1.xc11_q0)=0
+ v(xarr.xrow1.xc11_q0b)={vdd} v(xarr.xrow1.xc11_q1)=0 v(xarr.xrow1.xc11_q1b)={vdd}
+ v(xarr.xrow1.xc12_q0)=0 v(xarr.xrow1.xc12_q0b)={vdd} v(xarr.xrow1.xc12_q1)={vdd}
+ v(xarr.xrow1.xc12_q1b)=0 v(xarr.xrow1.xc13_q0)={vdd} v(xarr.xrow1.xc13_q0b)=0
+ v(xarr.xrow1.xc13_q1)=0 v(xarr.xrow1.xc13_q1b)={vdd} v(xarr.xrow1.xc14_q0)={vdd}
+ v(xarr.xrow1.xc14_q0b)=0 v(xarr.xrow1.xc14_q1)={vdd} v(xarr.xrow1.xc14_q1b)=0
+ v(xarr.xrow1.xc15_q0)=0 v(xarr.xrow1.xc15_q0b)={vdd} v(xarr.xrow1.xc15_q1)=0
+ v(xarr.xrow1.xc15_q1b)={vdd} v(xarr.xrow2.xc0_q0)=0 v(xarr.xrow2.xc0_q0b)={vdd}
+ v(xarr.xrow2.xc0_q1)=0 v(xarr.xrow2.xc0_q1b)={vdd} v(xarr.xrow2.xc1_q0)={vdd}
+ v(xarr.xrow2.xc1_q0b)=0 v(xarr.xrow2.xc1_q1)={vdd} v(xarr.xrow2.xc1_q1b)=0
+ v(xarr.xrow2.xc2_q0)={vdd} v(xarr.xrow2.xc2_q0b)=0 v(xarr.xrow2.xc2_q1)=0
+ v(xarr.xrow2.xc2_q1b)={vdd} v(xarr.xrow2.xc3_q0)=0 v(xarr.xrow2.xc3_q0b)={vdd}
+ v(xarr.xrow2.xc3_q1)={vdd} v(xarr.xrow2.xc3_q1b)=0 v(xarr.xrow2.xc4_q0)=0
+ v(xarr.xrow2.xc4_q0b)={vdd} v(xarr.xrow2.xc4_q1)=0 v(xarr.xrow2.xc4_q1b)={vdd}
+ v(xarr.xrow2.xc5_q0)={vdd} v(xarr.xrow2.xc5_q0b)=0 v(xarr.xrow2.xc5_q1)={vdd}
+ v(xarr.xrow2.xc5_q1b)=0 v(xarr.xrow2.xc6_q0)={vdd} v(xarr.xrow2.xc6_q0b)=0 v(xarr.xrow2.xc6_q1)=0
+ v(xarr.xrow2.xc6_q1b)={vdd} v(xarr.xrow2.xc7_q0)=0 v(xarr.xrow2.xc7_q0b)={vdd}
+ v(xarr.xrow2.xc7_q1)={vdd} v(xarr.xrow2.xc7_q1b)=0 v(xarr.xrow2.xc8_q0)=0
+ v(xarr.xrow2.xc8_q0b)={vdd} v(xarr.xrow2.xc8_q1)=0 v(xarr.xrow2.xc8_q1b)={vdd}
+ v(xarr.xrow2.xc9_q0)={vdd} v(xarr.xrow2.xc9_q0b)=0 v(xarr.xrow2.xc9_q1)={vdd}
+ v(xarr.xrow2.xc9_q1b)=0 v(xarr.xrow2.xc10_q0)={vdd} v(xarr.xrow2.xc10_q0b)=0
+ v(xarr.xrow2.xc10_q1)=0 v(xarr.xrow2.xc10_q1b)={vdd} v(xarr.xrow2.xc11_q0)=0
+ v(xarr.xrow2.xc11_q0b)={vdd} v(xarr.xrow2.xc11_q1)={vdd} v(xarr.xrow2.xc11_q1b)=0
+ v(xarr.xrow2.xc12_q0)=0 v(xarr.xrow2.xc12_q0b)={vdd} v(xarr.xrow2.xc12_q1)=0
+ v(xarr.xrow2.xc12_q1b)={vdd} v(xarr.xrow2.xc13_q0)={vdd} v(xarr.xrow2.xc13_q0b)=0
+ v(xarr.xrow2.xc13_q1)={vdd} v(xarr.xrow2.xc13_q1b)=0 v(xarr.xrow2.xc14_q0)={vdd}
+ v(xarr.xrow2.xc14_q0b)=0 v(xarr.xrow2.xc14_q1)=0 v(xarr.xrow2.xc14_q1b)={vdd}
+ v(xarr.xrow2.xc15_q0)=0 v(xarr.xrow2.xc15_q0b)={vdd} v(xarr.xrow2.xc15_q1)={vdd}
+ v(xarr.xrow2.xc15_q1b)=0 v(xarr.xrow3.xc0_q0)={vdd} v(xarr.xrow3.xc0_q0b)=0 v(xarr.xrow3.xc0_q1)=0
+ v(xarr.xrow3.xc0_q1b)={vdd} v(xarr.xrow3.xc1_q0)={vdd} v(xarr.xrow3.xc1_q0b)=0
+ v(xarr.xrow3.xc1_q1)={vdd} v(xarr.xrow3.xc1_q1b)=0 v(xarr.xrow3.xc2_q0)=0
+ v(xarr.xrow3.xc2_q0b)={vdd} v(xarr.xrow3.xc2_q1)=0 v(xarr.xrow3.xc2_q1b)={vdd}
+ v(xarr.xrow3.xc3_q0)=0 v(xarr.xrow3.xc3_q0b)={vdd} v(xarr.xrow3.xc3_q1)={vdd}
+ v(xarr.xrow3.xc3_q1b)=0 v(xarr.xrow3.xc4_q0)={vdd} v(xarr.xrow3.xc4_q0b)=0 v(xarr.xrow3.xc4_q1)=0
+ v(xarr.xrow3.xc4_q1b)={vdd} v(xarr.xrow3.xc5_q0)={vdd} v(xarr.xrow3.xc5_q0b)=0
+ v(xarr.xrow3.xc5_q1)={vdd} v(xarr.xrow3.xc5_q1b)=0 v(xarr.xrow3.xc6_q0)=0
+ v(xarr.xrow3.xc6_q0b)={vdd} v(xarr.xrow3.xc6_q1)=0 v(xarr.xrow3.xc6_q1b)={vdd}
+ v(xarr.xrow3.xc7_q0)=0 v(xarr.xrow3.xc7_q0b)={vdd} v(xarr.xrow3.xc7_q1)={vdd}
+ v(xarr.xrow3.xc7_q1b)=0 v(xarr.xrow3.xc8_q0)={vdd} v(xarr.xrow3.xc8_q0b)=0 v(xarr.xrow3.xc8_q1)=0
+ v(xarr.xrow3.xc8_q1b)={vdd} v(xarr.xrow3.xc9_q0)={vdd} v(xarr.xrow3.xc9_q0b)=0
+ v(xarr.xrow3.xc9_q1)={vdd} v(xarr.xrow3.xc9_q1b)=0 v(xarr.xrow3.xc10_q0)=0
+ v(xarr.xrow3.xc10_q0b)={vdd} v(xarr.xrow3.xc10_q1)=0 v(xarr.xrow3.xc10_q1b)={vdd}
+ v(xarr.xrow3.xc11_q0)=0 v(xarr.xrow3.xc11_q0b)={vdd} v(xarr.xrow3.xc11_q1)={vdd}
+ v(xarr.xrow3.xc11_q1b)=0 v(xarr.xrow3.xc12_q0)={vdd} v(xarr.xrow3.xc12_q0b)=0
+ v(xarr.xrow3.xc12_q1)=0 v(xarr.xrow3.xc12_q1b)={vdd} v(xarr.xrow3.xc13_q0)={vdd}
+ v(xarr.xrow3.xc13_q0b)=0 v(xarr.xrow3.xc13_q1)={vdd} v(xarr.xrow3.xc13_q1b)=0
+ v(xarr.xrow3.xc14_q0)=0 v(xarr.xrow3.xc14_q0b)={vdd} v(xarr.xrow3.xc14_q1)=0
+ v(xarr.xrow3.xc14_q1b)={vdd} v(xarr.xrow3.xc15_q0)=0 v(xarr.xrow3.xc15_q0b)={vdd}
+ v(xarr.xrow3.xc15_q1)={vdd} v(xarr.xrow3.xc15_q1b)=0 v(xarr.xrow4.xc0_q0)={vdd}
+ v(xarr.xrow4.xc0_q0b)=0 v(xarr.xrow4.xc0_q1)={vdd} v(xarr.xrow4.xc0_q1b)=0 v(xarr.xrow4.xc1_q0)=0
+ v(xarr.xrow4.xc1_q0b)={vdd} v(xarr.xrow4.xc1_q1)=0 v(xarr.xrow4.xc1_q1b)={vdd}
+ v(xarr.xrow4.xc2_q0)=0 v(xarr.xrow4.xc2_q0b)={vdd} v(xarr.xrow4.xc2_q1)={vdd}
+ v(xarr.xrow4.xc2_q1b)=0 v(xarr.xrow4.xc3_q0)={vdd} v(xarr.xrow4.xc3_q0b)=0 v(xarr.xrow4.xc3_q1)=0
+ v(xarr.xrow4.xc3_q1b)={vdd} v(xarr.xrow4.xc4_q0)={vdd} v(xarr.xrow4.xc4_q0b)=0
+ v(xarr.xrow4.xc4_q1)={vdd} v(xarr.xrow4.xc4_q1b)=0 v(xarr.xrow4.xc5_q0)=0
+ v(xarr.xrow4.xc5_q0b)={vdd} v(xarr.xrow4.xc5_q1)=0 v(xarr.xrow4.xc5_q1b)={vdd}
+ v(xarr.xrow4.xc6_q0)=0 v(xarr.xrow4.xc6_q0b)={vdd} v(xarr.xrow4.xc6_q1)={vdd}
+ v(xarr.xrow4.xc6_q1b)=0 v(xarr.xrow4.xc7_q0)={vdd} v(xarr.xrow4.xc7_q0b)=0 v(xarr.xrow4.xc7_q1)=0
+ v(xarr.xrow4.xc7_q1b)={vdd} v(xarr.xrow4.xc8_q0)={vdd} v(xarr.xrow4.xc8_q0b)=0
+ v(xarr.xrow4.xc8_q1)={vdd} v(xarr.xrow4.xc8_q1b)=0 v(xarr.xrow4.xc9_q0)=0
+ v(xarr.xrow4.xc9_q0b)={vdd} v(xarr.xrow4.xc9_q1)=0 v(xarr.xrow4.xc9_q1b)={vdd}
+ v(xarr.xrow4.xc10_q0)=0 v(xarr.xrow4.xc10_q0b)={vdd} v(xarr.xrow4.xc10_q1)={vdd}
+ v(xarr.xrow4.xc10_q1b)=0 v(xarr.xrow4.xc11_q0)={vdd} v(xarr.xrow4.xc11_q0b)=0
+ v(xarr.xrow4.xc11_q1)=0 v(xarr.xrow4.xc11_q1b)={vdd} v(xarr.xrow4.xc12_q0)={vdd}
+ v(xarr.xrow4.xc12_q0b)=0 v(xarr.xrow4.xc12_q1)={vdd} v(xarr.xrow4.xc12_q1b)=0
+ v(xarr.xrow4.xc13_q0)=0 v(xarr.xrow4.xc13_q0b)={vdd} v(xarr.xrow4.xc13_q1)=0
+ v(xarr.xrow4.xc13_q1b)={vdd} v(xarr.xrow4.xc14_q0)=0 v(xarr.xrow4.xc14_q0b)={vdd}
+ v(xarr.xrow4.xc14_q1)={vdd} v(xarr.xrow4.xc14_q1b)=0 v(xarr.xrow4.xc15_q0)={vdd}
+ v(xarr.xrow4.xc15_q0b)=0 v(xarr.xrow4.xc15_q1)=0 v(xarr.xrow4.xc15_q1b)={vdd}
+ v(xarr.xrow5.xc0_q0)=0 v(xarr.xrow5.xc0_q0b)={vdd} v(xarr.xrow5.xc0_q1)={vdd}
+ v(xarr.xrow5.xc0_q1b)=0 v(xarr.xrow5.xc1_q0)=0 v(xarr.xrow5.xc1_q0b)={vdd} v(xarr.xrow5.xc1_q1)=0
+ v(xarr.xrow5.xc1_q1b)={vdd} v(xarr.xrow5.xc2_q0)={vdd} v(xarr.xrow5.xc2_q0b)=0
+ v(xarr.xrow5.xc2_q1)={vdd} v(xarr.xrow5.xc2_q1b)=0 v(xarr.xrow5.xc3_q0)={vdd}
+ v(xarr.xrow5.xc3_q0b)=0 v(xarr.xrow5.xc3_q1)=0 v(xarr.xrow5.xc3_q1b)={vdd} v(xarr.xrow5.xc4_q0)=0
+ v(xarr.xrow5.xc4_q0b)={vdd} v(xarr.xrow5.xc4_q1)={vdd} v(xarr.xrow5.xc4_q1b)=0
+ v(xarr.xrow5.xc5_q0)=0 v(xarr.xrow5.xc5_q0b)={vdd} v(xarr.xrow5.xc5_q1)=0
+ v(xarr.xrow5.xc5_q1b)={vdd} v(xarr.xrow5.xc6_q0)={vdd} v(xarr.xrow5.xc6_q0b)=0
+ v(xarr.xrow5.xc6_q1)={vdd} v(xarr.xrow5.xc6_q1b)=0 v(xarr.xrow5.xc7_q0)={vdd}
+ v(xarr.xrow5.xc7_q0b)=0 v(xarr.xrow5.xc7_q1)=0 v(xarr.xrow5.xc7_q1b)={vdd} v(xarr.xrow5.xc8_q0)=0
+ v(xarr.xrow5.xc8_q0b)={vdd} v(xarr.xrow5.xc8_q1)={vdd} v(xarr.xrow5.xc8_q1b)=0
+ v(xarr.xrow5.xc9_q0)=0 v(xarr.xrow5.xc9_q0b)={vdd} v(xarr.xrow5.xc9_q1)=0
+ v(xarr.xrow5.xc9_q1b)={vdd} v(xarr.xrow5.xc10_q0)={vdd} v(xarr.xrow5.xc10_q0b)=0
+ v(xarr.xrow5.xc10_q1)={vdd} v(xarr.xrow5.xc10_q1b)=0 v(xarr.xrow5.xc11_q0)={vdd}
+ v(xarr.xrow5.xc11_q0b)=0 v(xarr.xrow5.xc11_q1)=0 v(xarr.xrow5.xc11_q1b)={vdd}
+ v(xarr.xrow5.xc12_q0)=0 v(xarr.xrow5.xc12_q0b)={vdd} v(xarr.xrow5.xc12_q1)={vdd}
+ v(xarr.xrow5.xc12_q1b)=0 v(xarr.xrow5.xc13_q0)=0 v(xarr.xrow5.xc13_q0b)={vdd}
+ v(xarr.xrow5.xc13_q1)=0 v(xarr.xrow5.xc13_q1b)={vdd} v(xarr.xrow5.xc14_q0)={vdd}
+ v(xarr.xrow5.xc14_q0b)=0 v(xarr.xrow5.xc14_q1)={vdd} v(xarr.xrow5.xc14_q1b)=0
+ v(xarr.xrow5.xc15_q0)={vdd} v(xarr.xrow5.xc15_q0b)=0 v(xarr.xrow5.xc15_q1)=0
+ v(xarr.xrow5.xc15_q1b)={vdd} v(xarr.xrow6.xc0_q0)=0 v(xarr.xrow6.xc0_q0b)={vdd}
+ v(xarr.xrow6.xc0_q1)=0 v(xarr.xrow6.xc0_q1b)={vdd} v(xarr.xrow6.xc1_q0)=0
+ v(xarr.xrow6.xc1_q0b)={vdd} v(xarr.xrow6.xc1_q1)={vdd} v(xarr.xrow6.xc1_q1b)=0
+ v(xarr.xrow6.xc2_q0)={vdd} v(xarr.xrow6.xc2_q0b)=0 v(xarr.xrow6.xc2_q1)=0
+ v(xarr.xrow6.xc2_q1b)={vdd} v(xarr.xrow6.xc3_q0)={vdd} v(xarr.xrow6.xc3_q0b)=0
+ v(xarr.xrow6.xc3_q1)={vdd} v(xarr.xrow6.xc3_q1b)=0 v(xarr.xrow6.xc4_q0)=0
+ v(xarr.xrow6.xc4_q0b)={vdd} v(xarr.xrow6.xc4_q1)=0 v(xarr.xrow6.xc4_q1b)={vdd}
+ v(xarr.xrow6.xc5_q0)=0 v(xarr.xrow6.xc5_q0b)={vdd} v(xarr.xrow6.xc5_q1)={vdd}
+ v(xarr.xrow6.xc5_q1b)=0 v(xarr.xrow6.xc6_q0)={vdd} v(xarr.xrow6.xc6_q0b)=0 v(xarr.xrow6.xc6_q1)=0
+ v(xarr.xrow6.xc6_q1b)={vdd} v(xarr.xrow6.xc7_q0)={vdd} v(xarr.xrow6.xc7_q0b)=0
+ v(xarr.xrow6.xc7_q1)={vdd} v(xarr.xrow6.xc7_q1b)=0 v(xarr.xrow6.xc8_q0)=0
+ v(xarr.xrow6.xc8_q0b)={vdd} v(xarr.xrow6.xc8_q1)=0 v(xarr.xrow6.xc8_q1b)={vdd}
+ v(xarr.xrow6.xc9_q0)=0 v(xarr.xrow6.xc9_q0b)={vdd} v(xarr.xrow6.xc9_q1)={vdd}
+ v(xarr.xrow6.xc9_q1b)=0 v(xarr.xrow6.xc10_q0)={vdd} v(xarr.xrow6.xc10_q0b)=0
+ v(xarr.xrow6.xc10_q1)=0 v(xarr.xrow6.xc10_q1b)={vdd} v(xarr.xrow6.xc11_q0)={vdd}
+ v(xarr.xrow6.xc11_q0b)=0 v(xarr.xrow6.xc11_q1)={vdd} v(xarr.xrow6.xc11_q1b)=0
+ v(xarr.xrow6.xc12_q0)=0 v(xarr.xrow6.xc12_q0b)={vdd} v(xarr.xrow6.xc12_q1)=0
+ v(xarr.xrow6.xc12_q1b)={vdd} v(xarr.xrow6.xc13_q0)=0 v(xarr.xrow6.xc13_q0b)={vdd}
+ v(xarr.xrow6.xc13_q1)={vdd} v(xarr.xrow6.xc13_q1b)=0 v(xarr.xrow6.xc14_q0)={vdd}
+ v(xarr.xrow6.xc14_q0b)=0 v(xarr.xrow6.xc14_q1)=0 v(xarr.xrow6.xc14_q1b)={vdd}
+ v(xarr.xrow6.xc15_q0)={vdd} v(xarr.xrow6.xc15_q0b)=0 v(xarr.xrow6.xc15_q1)={vdd}
+ v(xarr.xrow6.xc15_q1b)=0 v(xarr.xrow7.xc0_q0)={vdd} v(xarr.xrow7.xc0_q0b)=0
+ v(xarr.xrow7.xc0_q1)={vdd} v(xarr.xrow7.xc0_q1b)=0 v(xarr.xrow7.xc1_q0)={vdd}
+ v(xarr.xrow7.xc1_q0b)=0 v(xarr.xrow7.xc1_q1)=0 v(xarr.xrow7.xc1_q1b)={vdd} v(xarr.xrow7.xc2_q0)=0
+ v(xarr.xrow7.xc2_q0b)={vdd} v(xarr.xrow7.xc2_q1)={vdd} v(xarr.xrow7.xc2_q1b)=0
+ v(xarr.xrow7.xc3_q0)=0 v(xarr.xrow7.xc3_q0b)={vdd} v(xarr.xrow7.xc3_q1)=0
+ v(xarr.xrow7.xc3_q1b)={vdd} v(xarr.xrow7.xc4_q0)={vdd} v(xarr.xrow7.xc4_q0b)=0
+ v(xarr.xrow7.xc4_q1)={vdd} v(xarr.xrow7.xc4_q1b)=0 v(xarr.xrow7.xc5_q0)={vdd}
+ v(xarr.xrow7.xc5_q0b)=0 v(xarr.xrow7.xc5_q1)=0 v(xarr.xrow7.xc5_q1b)={vdd} v(xarr.xrow7.xc6_q0)=0
+ v(xarr.xrow7.xc6_q0b)={vdd} v(xarr.xrow7.xc6_q1)={vdd} v(xarr.xrow7.xc6_q1b)=0
+ v(xarr.xrow7.xc7_q0)=0 v(xarr.xrow7.xc7_q0b)={vdd} v(xarr.xrow7.xc7_q1)=0
+ v(xarr.xrow7.xc7_q1b)={vdd} v(xarr.xrow7.xc8_q0)={vdd} v(xarr.xrow7.xc8_q0b)=0
+ v(xarr.xrow7.xc8_q1)={vdd} v(xarr.xrow7.xc8_q1b)=0 v(xarr.xrow7.xc9_q0)={vdd}
+ v(xarr.xrow7.xc9_q0b)=0 v(xarr.xrow7.xc9_q1)=0 v(xarr.xrow7.xc9_q1b)={vdd} v(xarr.xrow7.xc10_q0)=0
+ v(xarr.xrow7.xc10_q0b)={vdd} v(xarr.xrow7.xc10_q1)={vdd} v(xarr.xrow7.xc10_q1b)=0
+ v(xarr.xrow7.xc11_q0)=0 v(xarr.xrow7.xc11_q0b)={vdd} v(xarr.xrow7.xc11_q1)=0
+ v(xarr.xrow7.xc11_q1b)={vdd} v(xarr.xrow7.xc12_q0)={vdd} v(xarr.xrow7.xc12_q0b)=0
+ v(xarr.xrow7.xc12_q1)={vdd} v(xarr.xrow7.xc12_q1b)=0 v(xarr.xrow7.xc13_q0)={vdd}
+ v(xarr.xrow7.xc13_q0b)=0 v(xarr.xrow7.xc13_q1)=0 v(xarr.xrow7.xc13_q1b)={vdd}
+ v(xarr.xrow7.xc14_q0)=0 v(xarr.xrow7.xc14_q0b)={vdd} v(xarr.xrow7.xc14_q1)={vdd}
+ v(xarr.xrow7.xc14_q1b)=0 v(xarr.xrow7.xc15_q0)=0 v(xarr.xrow7.xc15_q0b)={vdd}
+ v(xarr.xrow7.xc15_q1)=0 v(xarr.xrow7.xc15_q1b)={vdd}

.control
set num_threads=1
save v(vpwr) v(we) v(wl1) v(wl3) v(wl4) v(wl6)
foreach r 0 1 2 3 4 5 6 7
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xarr.xrow{$r}.xc{$col}_q0) v(xarr.xrow{$r}.xc{$col}_q0b) v(xarr.xrow{$r}.xc{$col}_q1) v(xarr.xrow{$r}.xc{$col}_q1b)
  end
end
* A 10 ps step gives the same write times as 2 ps within 2 ps (typical) in half the run time.
* The run starts from the initial conditions (uic): the operating point with every cell
* forced did not converge in 30 minutes at slow. At typical the uic run gave the write times
* of the run from the operating point within 2 ps.
tran 5p 5.4n 0 10p uic

let vh = 0.5*v(vpwr)[0]
let vhi = 0.9*v(vpwr)[0]
let vlo = 0.1*v(vpwr)[0]
let last = length(time) - 1
let write_errors = 0
let write_ns = 0

* EXPECTED STATE
* State index s is 0 for 1, 1 for 0, 2 for X and 3 for invalid.

* ADDRESSED ROWS
* Each flip time is the window start plus the time the node spends on its old side, so a latch that
* never flips gives the window end instead of a failed measure.
let k = 0
foreach r 1 3 4 6
  let t0 = 0.3e-9 + 1.25e-9*k
  let start = t0 + 0.1e-9
  let win = (time ge start) and (time le t0 + 0.9e-9)
  let area = integ((v(wl{$r}) lt vh) * win)
  let wl_rise = start + area[last]
  let flip_last = wl_rise
  let column = 0
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let s = column + k
    while s ge 4
      let s = s - 4
    end
    let q0_want = (s eq 0) or (s eq 3)
    let q1_want = (s eq 1) or (s eq 3)
    let q0 = v(xarr.xrow{$r}.xc{$col}_q0)
    let q0b = v(xarr.xrow{$r}.xc{$col}_q0b)
    let q1 = v(xarr.xrow{$r}.xc{$col}_q1)
    let q1b = v(xarr.xrow{$r}.xc{$col}_q1b)
    if q0_want
      let area = integ((q0 lt vh) * win)
      let flip = start + area[last]
      let write_errors = write_errors + (q0[last] lt vhi) + (q0b[last] gt vlo)
    else
      let area = integ((q0 gt vh) * win)
      let flip = start + area[last]
      let write_errors = write_errors + (q0[last] gt vlo) + (q0b[last] lt vhi)
    end
    if flip gt flip_last
      let flip_last = flip
    end
    if q1_want
      let area = integ((q1 lt vh) * win)
      let flip = start + area[last]
      let write_errors = write_errors + (q1[last] lt vhi) + (q1b[last] gt vlo)
    else
      let area = integ((q1 gt vh) * win)
      let flip = start + area[last]
      let write_errors = write_errors + (q1[last] gt vlo) + (q1b[last] lt vhi)
    end
    if flip gt flip_last
      let flip_last = flip
    end
    let column = column + 1
  end
  let t_write = 1e9*(flip_last - wl_rise)
  echo "write_row{$r}_ns = $&t_write"
  if t_write gt write_ns
    let write_ns = t_write
  end
  let k = k + 1
end

* UNADDRESSED ROWS
foreach r 0 2 5 7
  let column = 0
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let s = column + $r
    while s ge 4
      let s = s - 4
    end
    let q0_want = (s eq 0) or (s eq 3)
    let q1_want = (s eq 1) or (s eq 3)
    let q0 = v(xarr.xrow{$r}.xc{$col}_q0)
    let q0b = v(xarr.xrow{$r}.xc{$col}_q0b)
    let q1 = v(xarr.xrow{$r}.xc{$col}_q1)
    let q1b = v(xarr.xrow{$r}.xc{$col}_q1b)
    let q0_bad = (vecmin(q0) lt vh) or (vecmax(q0b) gt vh)
    if q0_want eq 0
      let q0_bad = (vecmax(q0) gt vh) or (vecmin(q0b) lt vh)
    end
    let q1_bad = (vecmin(q1) lt vh) or (vecmax(q1b) gt vh)
    if q1_want eq 0
      let q1_bad = (vecmax(q1) gt vh) or (vecmin(q1b) lt vh)
    end
    let write_errors = write_errors + q0_bad + q1_bad
    let column = column + 1
  end
end

echo "write_errors = $&write_errors"
echo "write_ns = $&write_ns"
.endc
.end
