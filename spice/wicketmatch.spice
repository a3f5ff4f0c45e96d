.subckt wicketmatch CLK KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ PM0 PM1 LM0 LM1 WE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WM0 WM1 WM2 WM3 WM4 WM5 WM6 WM7 WM8 WM9 WM10 WM11 WM12 WM13 WM14 WM15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 READY VDD VSS

* SUPPLY RAILS
* Estimated rail resistance until the macro is drawn. The three branches also let a bench
* split the supply current between the key path, the array and the control.
rsl VDD vdd_sl 0.2
rarray VDD vdd_array 0.2
rctl VDD vdd_ctl 0.2
rchk VDD vdd_chk 0.2

* CONTROL
xctl CLK rmlout PM0 PM1 LM0 LM1 keyen mlrst pre_n latch READY vdd_ctl VSS search_control

* SEARCH-LINE DRIVERS
xsl0 KEY0 keyen sl0 slb0 vdd_sl VSS sl_driver
xsl1 KEY1 keyen sl1 slb1 vdd_sl VSS sl_driver
xsl2 KEY2 keyen sl2 slb2 vdd_sl VSS sl_driver
xsl3 KEY3 keyen sl3 slb3 vdd_sl VSS sl_driver
xsl4 KEY4 keyen sl4 slb4 vdd_sl VSS sl_driver
xsl5 KEY5 keyen sl5 slb5 vdd_sl VSS sl_driver
xsl6 KEY6 keyen sl6 slb6 vdd_sl VSS sl_driver
xsl7 KEY7 keyen sl7 slb7 vdd_sl VSS sl_driver
xsl8 KEY8 keyen sl8 slb8 vdd_sl VSS sl_driver
xsl9 KEY9 keyen sl9 slb9 vdd_sl VSS sl_driver
xsl10 KEY10 keyen sl10 slb10 vdd_sl VSS sl_driver
xsl11 KEY11 keyen sl11 slb11 vdd_sl VSS sl_driver
xsl12 KEY12 keyen sl12 slb12 vdd_sl VSS sl_driver
xsl13 KEY13 keyen sl13 slb13 vdd_sl VSS sl_driver
xsl14 KEY14 keyen sl14 slb14 vdd_sl VSS sl_driver
xsl15 KEY15 keyen sl15 slb15 vdd_sl VSS sl_driver

* BITLINE DRIVERS
xbl0 WD0 WM0 WE bl0_0 bl0b_0 bl1_0 bl1b_0 vdd_array VSS bl_driver
xbl1 WD1 WM1 WE bl0_1 bl0b_1 bl1_1 bl1b_1 vdd_array VSS bl_driver
xbl2 WD2 WM2 WE bl0_2 bl0b_2 bl1_2 bl1b_2 vdd_array VSS bl_driver
xbl3 WD3 WM3 WE bl0_3 bl0b_3 bl1_3 bl1b_3 vdd_array VSS bl_driver
xbl4 WD4 WM4 WE bl0_4 bl0b_4 bl1_4 bl1b_4 vdd_array VSS bl_driver
xbl5 WD5 WM5 WE bl0_5 bl0b_5 bl1_5 bl1b_5 vdd_array VSS bl_driver
xbl6 WD6 WM6 WE bl0_6 bl0b_6 bl1_6 bl1b_6 vdd_array VSS bl_driver
xbl7 WD7 WM7 WE bl0_7 bl0b_7 bl1_7 bl1b_7 vdd_array VSS bl_driver
xbl8 WD8 WM8 WE bl0_8 bl0b_8 bl1_8 bl1b_8 vdd_array VSS bl_driver
xbl9 WD9 WM9 WE bl0_9 bl0b_9 bl1_9 bl1b_9 vdd_array VSS bl_driver
xbl10 WD10 WM10 WE bl0_10 bl0b_10 bl1_10 bl1b_10 vdd_array VSS bl_driver
xbl11 WD11 WM11 WE bl0_11 bl0b_11 bl1_11 bl1b_11 vdd_array VSS bl_driver
xbl12 WD12 WM12 WE bl0_12 bl0b_12 bl1_12 bl1b_12 vdd_array VSS bl_driver
xbl13 WD13 WM13 WE bl0_13 bl0b_13 bl1_13 bl1b_13 vdd_array VSS bl_driver
xbl14 WD14 WM14 WE bl0_14 bl0b_14 bl1_14 bl1b_14 vdd_array VSS bl_driver
xbl15 WD15 WM15 WE bl0_15 bl0b_15 bl1_15 bl1b_15 vdd_array VSS bl_driver

* WORD-LINE DRIVERS
xwl0 WL0 WE wordline0 vdd_array VSS wl_driver
xwl1 WL1 WE wordline1 vdd_array VSS wl_driver
xwl2 WL2 WE wordline2 vdd_array VSS wl_driver
xwl3 WL3 WE wordline3 vdd_array VSS wl_driver
xwl4 WL4 WE wordline4 vdd_array VSS wl_driver
xwl5 WL5 WE wordline5 vdd_array VSS wl_driver
xwl6 WL6 WE wordline6 vdd_array VSS wl_driver
xwl7 WL7 WE wordline7 vdd_array VSS wl_driver

* ARRAY
xarr vdd_array vdd_chk VSS pre_n mlrst rmlout mlout0 mlout1 mlout2 mlout3 mlout4 mlout5 mlout6 mlout7
+ wordline0 wordline1 wordline2 wordline3 wordline4 wordline5 wordline6 wordline7 sl0 sl1 sl2 sl3
+ sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7
+ slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7
+ bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15 bl0b_0 bl0b_1 bl0b_2 bl0b_3 bl0b_4 bl0b_5
+ bl0b_6 bl0b_7 bl0b_8 bl0b_9 bl0b_10 bl0b_11 bl0b_12 bl0b_13 bl0b_14 bl0b_15 bl1_0 bl1_1 bl1_2
+ bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1
+ bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14
+ bl1b_15 tcam_array

* MATCH LATCHES
xml0 mlout0 latch MATCH0 vdd_ctl VSS match_latch
xml1 mlout1 latch MATCH1 vdd_ctl VSS match_latch
xml2 mlout2 latch MATCH2 vdd_ctl VSS match_latch
xml3 mlout3 latch MATCH3 vdd_ctl VSS match_latch
xml4 mlout4 latch MATCH4 vdd_ctl VSS match_latch
xml5 mlout5 latch MATCH5 vdd_ctl VSS match_latch
xml6 mlout6 latch MATCH6 vdd_ctl VSS match_latch
xml7 mlout7 latch MATCH7 vdd_ctl VSS match_latch

* CONTROL WIRE ESTIMATES
* 0.15 fF/um, one share per key driver on KEYEN (4.8 um) and per match latch on
* LATCH (4.0 um), and about 13 um from the reference row's output to the control on RMLOUT.
ckeyen0 keyen VSS 0.72f
ckeyen1 keyen VSS 0.72f
ckeyen2 keyen VSS 0.72f
ckeyen3 keyen VSS 0.72f
ckeyen4 keyen VSS 0.72f
ckeyen5 keyen VSS 0.72f
ckeyen6 keyen VSS 0.72f
ckeyen7 keyen VSS 0.72f
ckeyen8 keyen VSS 0.72f
ckeyen9 keyen VSS 0.72f
ckeyen10 keyen VSS 0.72f
ckeyen11 keyen VSS 0.72f
ckeyen12 keyen VSS 0.72f
ckeyen13 keyen VSS 0.72f
ckeyen14 keyen VSS 0.72f
ckeyen15 keyen VSS 0.72f
clatch0 latch VSS 0.6f
clatch1 latch VSS 0.6f
clatch2 latch VSS 0.6f
clatch3 latch VSS 0.6f
clatch4 latch VSS 0.6f
clatch5 latch VSS 0.6f
clatch6 latch VSS 0.6f
clatch7 latch VSS 0.6f
crmlout rmlout VSS 2f
.ends
