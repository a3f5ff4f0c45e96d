.subckt tcam_array VPWR VCHK VSS PRE_N MLRST RMLOUT MLOUT0 MLOUT1 MLOUT2 MLOUT3 MLOUT4 MLOUT5 MLOUT6
+ MLOUT7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12
+ SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14
+ SLB15 BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13
+ BL0_14 BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10
+ BL0B_11 BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8
+ BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6
+ BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15

* DATA ROWS
xrow0 VPWR VSS PRE_N MLRST chk WL0 MLOUT0 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow1 VPWR VSS PRE_N MLRST chk WL1 MLOUT1 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow2 VPWR VSS PRE_N MLRST chk WL2 MLOUT2 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow3 VPWR VSS PRE_N MLRST chk WL3 MLOUT3 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow4 VPWR VSS PRE_N MLRST chk WL4 MLOUT4 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow5 VPWR VSS PRE_N MLRST chk WL5 MLOUT5 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow6 VPWR VSS PRE_N MLRST chk WL6 MLOUT6 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow7 VPWR VSS PRE_N MLRST chk WL7 MLOUT7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row

* REFERENCE ROW
xref VPWR VCHK VSS PRE_N MLRST RMLOUT chk ref_row

* CONTROL WIRE ESTIMATES
* PRE_N, MLRST and CHK run over the nine rows at 0.15 fF/um on a 4.0 um pitch, one share per row.
cpre_n_0 PRE_N VSS 0.6f
cpre_n_1 PRE_N VSS 0.6f
cpre_n_2 PRE_N VSS 0.6f
cpre_n_3 PRE_N VSS 0.6f
cpre_n_4 PRE_N VSS 0.6f
cpre_n_5 PRE_N VSS 0.6f
cpre_n_6 PRE_N VSS 0.6f
cpre_n_7 PRE_N VSS 0.6f
cpre_n_8 PRE_N VSS 0.6f
cmlrst_0 MLRST VSS 0.6f
cmlrst_1 MLRST VSS 0.6f
cmlrst_2 MLRST VSS 0.6f
cmlrst_3 MLRST VSS 0.6f
cmlrst_4 MLRST VSS 0.6f
cmlrst_5 MLRST VSS 0.6f
cmlrst_6 MLRST VSS 0.6f
cmlrst_7 MLRST VSS 0.6f
cmlrst_8 MLRST VSS 0.6f
cchk_0 chk VSS 0.6f
cchk_1 chk VSS 0.6f
cchk_2 chk VSS 0.6f
cchk_3 chk VSS 0.6f
cchk_4 chk VSS 0.6f
cchk_5 chk VSS 0.6f
cchk_6 chk VSS 0.6f
cchk_7 chk VSS 0.6f
cchk_8 chk VSS 0.6f

* COLUMN WIRE ESTIMATES
* Search lines and bitlines run over the eight data rows only, 0.15 fF/um on a 4.0 um pitch, one share per row.
csl0_0 SL0 VSS 0.6f
csl0_1 SL0 VSS 0.6f
csl0_2 SL0 VSS 0.6f
csl0_3 SL0 VSS 0.6f
csl0_4 SL0 VSS 0.6f
csl0_5 SL0 VSS 0.6f
csl0_6 SL0 VSS 0.6f
csl0_7 SL0 VSS 0.6f
csl1_0 SL1 VSS 0.6f
csl1_1 SL1 VSS 0.6f
csl1_2 SL1 VSS 0.6f
csl1_3 SL1 VSS 0.6f
csl1_4 SL1 VSS 0.6f
csl1_5 SL1 VSS 0.6f
csl1_6 SL1 VSS 0.6f
csl1_7 SL1 VSS 0.6f
csl2_0 SL2 VSS 0.6f
csl2_1 SL2 VSS 0.6f
csl2_2 SL2 VSS 0.6f
csl2_3 SL2 VSS 0.6f
csl2_4 SL2 VSS 0.6f
csl2_5 SL2 VSS 0.6f
csl2_6 SL2 VSS 0.6f
csl2_7 SL2 VSS 0.6f
csl3_0 SL3 VSS 0.6f
csl3_1 SL3 VSS 0.6f
csl3_2 SL3 VSS 0.6f
csl3_3 SL3 VSS 0.6f
csl3_4 SL3 VSS 0.6f
csl3_5 SL3 VSS 0.6f
csl3_6 SL3 VSS 0.6f
csl3_7 SL3 VSS 0.6f
csl4_0 SL4 VSS 0.6f
csl4_1 SL4 VSS 0.6f
csl4_2 SL4 VSS 0.6f
csl4_3 SL4 VSS 0.6f
csl4_4 SL4 VSS 0.6f
csl4_5 SL4 VSS 0.6f
csl4_6 SL4 VSS 0.6f
csl4_7 SL4 VSS 0.6f
csl5_0 SL5 VSS 0.6f
csl5_1 SL5 VSS 0.6f
csl5_2 SL5 VSS 0.6f
csl5_3 SL5 VSS 0.6f
csl5_4 SL5 VSS 0.6f
csl5_5 SL5 VSS 0.6f
csl5_6 SL5 VSS 0.6f
csl5_7 SL5 VSS 0.6f
csl6_0 SL6 VSS 0.6f
csl6_1 SL6 VSS 0.6f
csl6_2 SL6 VSS 0.6f
csl6_3 SL6 VSS 0.6f
csl6_4 SL6 VSS 0.6f
csl6_5 SL6 VSS 0.6f
csl6_6 SL6 VSS 0.6f
csl6_7 SL6 VSS 0.6f
csl7_0 SL7 VSS 0.6f
csl7_1 SL7 VSS 0.6f
csl7_2 SL7 VSS 0.6f
csl7_3 SL7 VSS 0.6f
csl7_4 SL7 VSS 0.6f
csl7_5 SL7 VSS 0.6f
csl7_6 SL7 VSS 0.6f
csl7_7 SL7 VSS 0.6f
csl8_0 SL8 VSS 0.6f
csl8_1 SL8 VSS 0.6f
csl8_2 SL8 VSS 0.6f
csl8_3 SL8 VSS 0.6f
csl8_4 SL8 VSS 0.6f
csl8_5 SL8 VSS 0.6f
csl8_6 SL8 VSS 0.6f
csl8_7 SL8 VSS 0.6f
csl9_0 SL9 VSS 0.6f
csl9_1 SL9 VSS 0.6f
csl9_2 SL9 VSS 0.6f
csl9_3 SL9 VSS 0.6f
csl9_4 SL9 VSS 0.6f
csl9_5 SL9 VSS 0.6f
csl9_6 SL9 VSS 0.6f
csl9_7 SL9 VSS 0.6f
csl10_0 SL10 VSS 0.6f
csl10_1 SL10 VSS 0.6f
csl10_2 SL10 VSS 0.6f
csl10_3 SL10 VSS 0.6f
csl10_4 SL10 VSS 0.6f
csl10_5 SL10 VSS 0.6f
csl10_6 SL10 VSS 0.6f
csl10_7 SL10 VSS 0.6f
csl11_0 SL11 VSS 0.6f
csl11_1 SL11 VSS 0.6f
csl11_2 SL11 VSS 0.6f
csl11_3 SL11 VSS 0.6f
csl11_4 SL11 VSS 0.6f
csl11_5 SL11 VSS 0.6f
csl11_6 SL11 VSS 0.6f
csl11_7 SL11 VSS 0.6f
csl12_0 SL12 VSS 0.6f
csl12_1 SL12 VSS 0.6f
csl12_2 SL12 VSS 0.6f
csl12_3 SL12 VSS 0.6f
csl12_4 SL12 VSS 0.6f
csl12_5 SL12 VSS 0.6f
csl12_6 SL12 VSS 0.6f
csl12_7 SL12 VSS 0.6f
csl13_0 SL13 VSS 0.6f
csl13_1 SL13 VSS 0.6f
csl13_2 SL13 VSS 0.6f
csl13_3 SL13 VSS 0.6f
csl13_4 SL13 VSS 0.6f
csl13_5 SL13 VSS 0.6f
csl13_6 SL13 VSS 0.6f
csl13_7 SL13 VSS 0.6f
csl14_0 SL14 VSS 0.6f
csl14_1 SL14 VSS 0.6f
csl14_2 SL14 VSS 0.6f
csl14_3 SL14 VSS 0.6f
csl14_4 SL14 VSS 0.6f
csl14_5 SL14 VSS 0.6f
csl14_6 SL14 VSS 0.6f
csl14_7 SL14 VSS 0.6f
csl15_0 SL15 VSS 0.6f
csl15_1 SL15 VSS 0.6f
csl15_2 SL15 VSS 0.6f
csl15_3 SL15 VSS 0.6f
csl15_4 SL15 VSS 0.6f
csl15_5 SL15 VSS 0.6f
csl15_6 SL15 VSS 0.6f
csl15_7 SL15 VSS 0.6f
cslb0_0 SLB0 VSS 0.6f
cslb0_1 SLB0 VSS 0.6f
cslb0_2 SLB0 VSS 0.6f
cslb0_3 SLB0 VSS 0.6f
cslb0_4 SLB0 VSS 0.6f
cslb0_5 SLB0 VSS 0.6f
cslb0_6 SLB0 VSS 0.6f
cslb0_7 SLB0 VSS 0.6f
cslb1_0 SLB1 VSS 0.6f
cslb1_1 SLB1 VSS 0.6f
cslb1_2 SLB1 VSS 0.6f
cslb1_3 SLB1 VSS 0.6f
cslb1_4 SLB1 VSS 0.6f
cslb1_5 SLB1 VSS 0.6f
cslb1_6 SLB1 VSS 0.6f
cslb1_7 SLB1 VSS 0.6f
cslb2_0 SLB2 VSS 0.6f
cslb2_1 SLB2 VSS 0.6f
cslb2_2 SLB2 VSS 0.6f
cslb2_3 SLB2 VSS 0.6f
cslb2_4 SLB2 VSS 0.6f
cslb2_5 SLB2 VSS 0.6f
cslb2_6 SLB2 VSS 0.6f
cslb2_7 SLB2 VSS 0.6f
cslb3_0 SLB3 VSS 0.6f
cslb3_1 SLB3 VSS 0.6f
cslb3_2 SLB3 VSS 0.6f
cslb3_3 SLB3 VSS 0.6f
cslb3_4 SLB3 VSS 0.6f
cslb3_5 SLB3 VSS 0.6f
cslb3_6 SLB3 VSS 0.6f
cslb3_7 SLB3 VSS 0.6f
cslb4_0 SLB4 VSS 0.6f
cslb4_1 SLB4 VSS 0.6f
cslb4_2 SLB4 VSS 0.6f
cslb4_3 SLB4 VSS 0.6f
cslb4_4 SLB4 VSS 0.6f
cslb4_5 SLB4 VSS 0.6f
cslb4_6 SLB4 VSS 0.6f
cslb4_7 SLB4 VSS 0.6f
cslb5_0 SLB5 VSS 0.6f
cslb5_1 SLB5 VSS 0.6f
cslb5_2 SLB5 VSS 0.6f
cslb5_3 SLB5 VSS 0.6f
cslb5_4 SLB5 VSS 0.6f
cslb5_5 SLB5 VSS 0.6f
cslb5_6 SLB5 VSS 0.6f
cslb5_7 SLB5 VSS 0.6f
cslb6_0 SLB6 VSS 0.6f
cslb6_1 SLB6 VSS 0.6f
cslb6_2 SLB6 VSS 0.6f
cslb6_3 SLB6 VSS 0.6f
cslb6_4 SLB6 VSS 0.6f
cslb6_5 SLB6 VSS 0.6f
cslb6_6 SLB6 VSS 0.6f
cslb6_7 SLB6 VSS 0.6f
cslb7_0 SLB7 VSS 0.6f
cslb7_1 SLB7 VSS 0.6f
cslb7_2 SLB7 VSS 0.6f
cslb7_3 SLB7 VSS 0.6f
cslb7_4 SLB7 VSS 0.6f
cslb7_5 SLB7 VSS 0.6f
cslb7_6 SLB7 VSS 0.6f
cslb7_7 SLB7 VSS 0.6f
cslb8_0 SLB8 VSS 0.6f
cslb8_1 SLB8 VSS 0.6f
cslb8_2 SLB8 VSS 0.6f
cslb8_3 SLB8 VSS 0.6f
cslb8_4 SLB8 VSS 0.6f
cslb8_5 SLB8 VSS 0.6f
cslb8_6 SLB8 VSS 0.6f
cslb8_7 SLB8 VSS 0.6f
cslb9_0 SLB9 VSS 0.6f
cslb9_1 SLB9 VSS 0.6f
cslb9_2 SLB9 VSS 0.6f
cslb9_3 SLB9 VSS 0.6f
cslb9_4 SLB9 VSS 0.6f
cslb9_5 SLB9 VSS 0.6f
cslb9_6 SLB9 VSS 0.6f
cslb9_7 SLB9 VSS 0.6f
cslb10_0 SLB10 VSS 0.6f
cslb10_1 SLB10 VSS 0.6f
cslb10_2 SLB10 VSS 0.6f
cslb10_3 SLB10 VSS 0.6f
cslb10_4 SLB10 VSS 0.6f
cslb10_5 SLB10 VSS 0.6f
cslb10_6 SLB10 VSS 0.6f
cslb10_7 SLB10 VSS 0.6f
cslb11_0 SLB11 VSS 0.6f
cslb11_1 SLB11 VSS 0.6f
cslb11_2 SLB11 VSS 0.6f
cslb11_3 SLB11 VSS 0.6f
cslb11_4 SLB11 VSS 0.6f
cslb11_5 SLB11 VSS 0.6f
cslb11_6 SLB11 VSS 0.6f
cslb11_7 SLB11 VSS 0.6f
cslb12_0 SLB12 VSS 0.6f
cslb12_1 SLB12 VSS 0.6f
cslb12_2 SLB12 VSS 0.6f
cslb12_3 SLB12 VSS 0.6f
cslb12_4 SLB12 VSS 0.6f
cslb12_5 SLB12 VSS 0.6f
cslb12_6 SLB12 VSS 0.6f
cslb12_7 SLB12 VSS 0.6f
cslb13_0 SLB13 VSS 0.6f
cslb13_1 SLB13 VSS 0.6f
cslb13_2 SLB13 VSS 0.6f
cslb13_3 SLB13 VSS 0.6f
cslb13_4 SLB13 VSS 0.6f
cslb13_5 SLB13 VSS 0.6f
cslb13_6 SLB13 VSS 0.6f
cslb13_7 SLB13 VSS 0.6f
cslb14_0 SLB14 VSS 0.6f
cslb14_1 SLB14 VSS 0.6f
cslb14_2 SLB14 VSS 0.6f
cslb14_3 SLB14 VSS 0.6f
cslb14_4 SLB14 VSS 0.6f
cslb14_5 SLB14 VSS 0.6f
cslb14_6 SLB14 VSS 0.6f
cslb14_7 SLB14 VSS 0.6f
cslb15_0 SLB15 VSS 0.6f
cslb15_1 SLB15 VSS 0.6f
cslb15_2 SLB15 VSS 0.6f
cslb15_3 SLB15 VSS 0.6f
cslb15_4 SLB15 VSS 0.6f
cslb15_5 SLB15 VSS 0.6f
cslb15_6 SLB15 VSS 0.6f
cslb15_7 SLB15 VSS 0.6f
cbl0_0_0 BL0_0 VSS 0.6f
cbl0_0_1 BL0_0 VSS 0.6f
cbl0_0_2 BL0_0 VSS 0.6f
cbl0_0_3 BL0_0 VSS 0.6f
cbl0_0_4 BL0_0 VSS 0.6f
cbl0_0_5 BL0_0 VSS 0.6f
cbl0_0_6 BL0_0 VSS 0.6f
cbl0_0_7 BL0_0 VSS 0.6f
cbl0_1_0 BL0_1 VSS 0.6f
cbl0_1_1 BL0_1 VSS 0.6f
cbl0_1_2 BL0_1 VSS 0.6f
cbl0_1_3 BL0_1 VSS 0.6f
cbl0_1_4 BL0_1 VSS 0.6f
cbl0_1_5 BL0_1 VSS 0.6f
cbl0_1_6 BL0_1 VSS 0.6f
cbl0_1_7 BL0_1 VSS 0.6f
cbl0_2_0 BL0_2 VSS 0.6f
cbl0_2_1 BL0_2 VSS 0.6f
cbl0_2_2 BL0_2 VSS 0.6f
cbl0_2_3 BL0_2 VSS 0.6f
cbl0_2_4 BL0_2 VSS 0.6f
cbl0_2_5 BL0_2 VSS 0.6f
cbl0_2_6 BL0_2 VSS 0.6f
cbl0_2_7 BL0_2 VSS 0.6f
cbl0_3_0 BL0_3 VSS 0.6f
cbl0_3_1 BL0_3 VSS 0.6f
cbl0_3_2 BL0_3 VSS 0.6f
cbl0_3_3 BL0_3 VSS 0.6f
cbl0_3_4 BL0_3 VSS 0.6f
cbl0_3_5 BL0_3 VSS 0.6f
cbl0_3_6 BL0_3 VSS 0.6f
cbl0_3_7 BL0_3 VSS 0.6f
cbl0_4_0 BL0_4 VSS 0.6f
cbl0_4_1 BL0_4 VSS 0.6f
cbl0_4_2 BL0_4 VSS 0.6f
cbl0_4_3 BL0_4 VSS 0.6f
cbl0_4_4 BL0_4 VSS 0.6f
cbl0_4_5 BL0_4 VSS 0.6f
cbl0_4_6 BL0_4 VSS 0.6f
cbl0_4_7 BL0_4 VSS 0.6f
cbl0_5_0 BL0_5 VSS 0.6f
cbl0_5_1 BL0_5 VSS 0.6f
cbl0_5_2 BL0_5 VSS 0.6f
cbl0_5_3 BL0_5 VSS 0.6f
cbl0_5_4 BL0_5 VSS 0.6f
cbl0_5_5 BL0_5 VSS 0.6f
cbl0_5_6 BL0_5 VSS 0.6f
cbl0_5_7 BL0_5 VSS 0.6f
cbl0_6_0 BL0_6 VSS 0.6f
cbl0_6_1 BL0_6 VSS 0.6f
cbl0_6_2 BL0_6 VSS 0.6f
cbl0_6_3 BL0_6 VSS 0.6f
cbl0_6_4 BL0_6 VSS 0.6f
cbl0_6_5 BL0_6 VSS 0.6f
cbl0_6_6 BL0_6 VSS 0.6f
cbl0_6_7 BL0_6 VSS 0.6f
cbl0_7_0 BL0_7 VSS 0.6f
cbl0_7_1 BL0_7 VSS 0.6f
cbl0_7_2 BL0_7 VSS 0.6f
cbl0_7_3 BL0_7 VSS 0.6f
cbl0_7_4 BL0_7 VSS 0.6f
cbl0_7_5 BL0_7 VSS 0.6f
cbl0_7_6 BL0_7 VSS 0.6f
cbl0_7_7 BL0_7 VSS 0.6f
cbl0_8_0 BL0_8 VSS 0.6f
cbl0_8_1 BL0_8 VSS 0.6f
cbl0_8_2 BL0_8 VSS 0.6f
cbl0_8_3 BL0_8 VSS 0.6f
cbl0_8_4 BL0_8 VSS 0.6f
cbl0_8_5 BL0_8 VSS 0.6f
cbl0_8_6 BL0_8 VSS 0.6f
cbl0_8_7 BL0_8 VSS 0.6f
cbl0_9_0 BL0_9 VSS 0.6f
cbl0_9_1 BL0_9 VSS 0.6f
cbl0_9_2 BL0_9 VSS 0.6f
cbl0_9_3 BL0_9 VSS 0.6f
cbl0_9_4 BL0_9 VSS 0.6f
cbl0_9_5 BL0_9 VSS 0.6f
cbl0_9_6 BL0_9 VSS 0.6f
cbl0_9_7 BL0_9 VSS 0.6f
cbl0_10_0 BL0_10 VSS 0.6f
cbl0_10_1 BL0_10 VSS 0.6f
cbl0_10_2 BL0_10 VSS 0.6f
cbl0_10_3 BL0_10 VSS 0.6f
cbl0_10_4 BL0_10 VSS 0.6f
cbl0_10_5 BL0_10 VSS 0.6f
cbl0_10_6 BL0_10 VSS 0.6f
cbl0_10_7 BL0_10 VSS 0.6f
cbl0_11_0 BL0_11 VSS 0.6f
cbl0_11_1 BL0_11 VSS 0.6f
cbl0_11_2 BL0_11 VSS 0.6f
cbl0_11_3 BL0_11 VSS 0.6f
cbl0_11_4 BL0_11 VSS 0.6f
cbl0_11_5 BL0_11 VSS 0.6f
cbl0_11_6 BL0_11 VSS 0.6f
cbl0_11_7 BL0_11 VSS 0.6f
cbl0_12_0 BL0_12 VSS 0.6f
cbl0_12_1 BL0_12 VSS 0.6f
cbl0_12_2 BL0_12 VSS 0.6f
cbl0_12_3 BL0_12 VSS 0.6f
cbl0_12_4 BL0_12 VSS 0.6f
cbl0_12_5 BL0_12 VSS 0.6f
cbl0_12_6 BL0_12 VSS 0.6f
cbl0_12_7 BL0_12 VSS 0.6f
cbl0_13_0 BL0_13 VSS 0.6f
cbl0_13_1 BL0_13 VSS 0.6f
cbl0_13_2 BL0_13 VSS 0.6f
cbl0_13_3 BL0_13 VSS 0.6f
cbl0_13_4 BL0_13 VSS 0.6f
cbl0_13_5 BL0_13 VSS 0.6f
cbl0_13_6 BL0_13 VSS 0.6f
cbl0_13_7 BL0_13 VSS 0.6f
cbl0_14_0 BL0_14 VSS 0.6f
cbl0_14_1 BL0_14 VSS 0.6f
cbl0_14_2 BL0_14 VSS 0.6f
cbl0_14_3 BL0_14 VSS 0.6f
cbl0_14_4 BL0_14 VSS 0.6f
cbl0_14_5 BL0_14 VSS 0.6f
cbl0_14_6 BL0_14 VSS 0.6f
cbl0_14_7 BL0_14 VSS 0.6f
cbl0_15_0 BL0_15 VSS 0.6f
cbl0_15_1 BL0_15 VSS 0.6f
cbl0_15_2 BL0_15 VSS 0.6f
cbl0_15_3 BL0_15 VSS 0.6f
cbl0_15_4 BL0_15 VSS 0.6f
cbl0_15_5 BL0_15 VSS 0.6f
cbl0_15_6 BL0_15 VSS 0.6f
cbl0_15_7 BL0_15 VSS 0.6f
cbl0b_0_0 BL0B_0 VSS 0.6f
cbl0b_0_1 BL0B_0 VSS 0.6f
cbl0b_0_2 BL0B_0 VSS 0.6f
cbl0b_0_3 BL0B_0 VSS 0.6f
cbl0b_0_4 BL0B_0 VSS 0.6f
cbl0b_0_5 BL0B_0 VSS 0.6f
cbl0b_0_6 BL0B_0 VSS 0.6f
cbl0b_0_7 BL0B_0 VSS 0.6f
cbl0b_1_0 BL0B_1 VSS 0.6f
cbl0b_1_1 BL0B_1 VSS 0.6f
cbl0b_1_2 BL0B_1 VSS 0.6f
cbl0b_1_3 BL0B_1 VSS 0.6f
cbl0b_1_4 BL0B_1 VSS 0.6f
cbl0b_1_5 BL0B_1 VSS 0.6f
cbl0b_1_6 BL0B_1 VSS 0.6f
cbl0b_1_7 BL0B_1 VSS 0.6f
cbl0b_2_0 BL0B_2 VSS 0.6f
cbl0b_2_1 BL0B_2 VSS 0.6f
cbl0b_2_2 BL0B_2 VSS 0.6f
cbl0b_2_3 BL0B_2 VSS 0.6f
cbl0b_2_4 BL0B_2 VSS 0.6f
cbl0b_2_5 BL0B_2 VSS 0.6f
cbl0b_2_6 BL0B_2 VSS 0.6f
cbl0b_2_7 BL0B_2 VSS 0.6f
cbl0b_3_0 BL0B_3 VSS 0.6f
cbl0b_3_1 BL0B_3 VSS 0.6f
cbl0b_3_2 BL0B_3 VSS 0.6f
cbl0b_3_3 BL0B_3 VSS 0.6f
cbl0b_3_4 BL0B_3 VSS 0.6f
cbl0b_3_5 BL0B_3 VSS 0.6f
cbl0b_3_6 BL0B_3 VSS 0.6f
cbl0b_3_7 BL0B_3 VSS 0.6f
cbl0b_4_0 BL0B_4 VSS 0.6f
cbl0b_4_1 BL0B_4 VSS 0.6f
cbl0b_4_2 BL0B_4 VSS 0.6f
cbl0b_4_3 BL0B_4 VSS 0.6f
cbl0b_4_4 BL0B_4 VSS 0.6f
cbl0b_4_5 BL0B_4 VSS 0.6f
cbl0b_4_6 BL0B_4 VSS 0.6f
cbl0b_4_7 BL0B_4 VSS 0.6f
cbl0b_5_0 BL0B_5 VSS 0.6f
cbl0b_5_1 BL0B_5 VSS 0.6f
cbl0b_5_2 BL0B_5 VSS 0.6f
cbl0b_5_3 BL0B_5 VSS 0.6f
cbl0b_5_4 BL0B_5 VSS 0.6f
cbl0b_5_5 BL0B_5 VSS 0.6f
cbl0b_5_6 BL0B_5 VSS 0.6f
cbl0b_5_7 BL0B_5 VSS 0.6f
cbl0b_6_0 BL0B_6 VSS 0.6f
cbl0b_6_1 BL0B_6 VSS 0.6f
cbl0b_6_2 BL0B_6 VSS 0.6f
cbl0b_6_3 BL0B_6 VSS 0.6f
cbl0b_6_4 BL0B_6 VSS 0.6f
cbl0b_6_5 BL0B_6 VSS 0.6f
cbl0b_6_6 BL0B_6 VSS 0.6f
cbl0b_6_7 BL0B_6 VSS 0.6f
cbl0b_7_0 BL0B_7 VSS 0.6f
cbl0b_7_1 BL0B_7 VSS 0.6f
cbl0b_7_2 BL0B_7 VSS 0.6f
cbl0b_7_3 BL0B_7 VSS 0.6f
cbl0b_7_4 BL0B_7 VSS 0.6f
cbl0b_7_5 BL0B_7 VSS 0.6f
cbl0b_7_6 BL0B_7 VSS 0.6f
cbl0b_7_7 BL0B_7 VSS 0.6f
cbl0b_8_0 BL0B_8 VSS 0.6f
cbl0b_8_1 BL0B_8 VSS 0.6f
cbl0b_8_2 BL0B_8 VSS 0.6f
cbl0b_8_3 BL0B_8 VSS 0.6f
cbl0b_8_4 BL0B_8 VSS 0.6f
cbl0b_8_5 BL0B_8 VSS 0.6f
cbl0b_8_6 BL0B_8 VSS 0.6f
cbl0b_8_7 BL0B_8 VSS 0.6f
cbl0b_9_0 BL0B_9 VSS 0.6f
cbl0b_9_1 BL0B_9 VSS 0.6f
cbl0b_9_2 BL0B_9 VSS 0.6f
cbl0b_9_3 BL0B_9 VSS 0.6f
cbl0b_9_4 BL0B_9 VSS 0.6f
cbl0b_9_5 BL0B_9 VSS 0.6f
cbl0b_9_6 BL0B_9 VSS 0.6f
cbl0b_9_7 BL0B_9 VSS 0.6f
cbl0b_10_0 BL0B_10 VSS 0.6f
cbl0b_10_1 BL0B_10 VSS 0.6f
cbl0b_10_2 BL0B_10 VSS 0.6f
cbl0b_10_3 BL0B_10 VSS 0.6f
cbl0b_10_4 BL0B_10 VSS 0.6f
cbl0b_10_5 BL0B_10 VSS 0.6f
cbl0b_10_6 BL0B_10 VSS 0.6f
cbl0b_10_7 BL0B_10 VSS 0.6f
cbl0b_11_0 BL0B_11 VSS 0.6f
cbl0b_11_1 BL0B_11 VSS 0.6f
cbl0b_11_2 BL0B_11 VSS 0.6f
cbl0b_11_3 BL0B_11 VSS 0.6f
cbl0b_11_4 BL0B_11 VSS 0.6f
cbl0b_11_5 BL0B_11 VSS 0.6f
cbl0b_11_6 BL0B_11 VSS 0.6f
cbl0b_11_7 BL0B_11 VSS 0.6f
cbl0b_12_0 BL0B_12 VSS 0.6f
cbl0b_12_1 BL0B_12 VSS 0.6f
cbl0b_12_2 BL0B_12 VSS 0.6f
cbl0b_12_3 BL0B_12 VSS 0.6f
cbl0b_12_4 BL0B_12 VSS 0.6f
cbl0b_12_5 BL0B_12 VSS 0.6f
cbl0b_12_6 BL0B_12 VSS 0.6f
cbl0b_12_7 BL0B_12 VSS 0.6f
cbl0b_13_0 BL0B_13 VSS 0.6f
cbl0b_13_1 BL0B_13 VSS 0.6f
cbl0b_13_2 BL0B_13 VSS 0.6f
cbl0b_13_3 BL0B_13 VSS 0.6f
cbl0b_13_4 BL0B_13 VSS 0.6f
cbl0b_13_5 BL0B_13 VSS 0.6f
cbl0b_13_6 BL0B_13 VSS 0.6f
cbl0b_13_7 BL0B_13 VSS 0.6f
cbl0b_14_0 BL0B_14 VSS 0.6f
cbl0b_14_1 BL0B_14 VSS 0.6f
cbl0b_14_2 BL0B_14 VSS 0.6f
cbl0b_14_3 BL0B_14 VSS 0.6f
cbl0b_14_4 BL0B_14 VSS 0.6f
cbl0b_14_5 BL0B_14 VSS 0.6f
cbl0b_14_6 BL0B_14 VSS 0.6f
cbl0b_14_7 BL0B_14 VSS 0.6f
cbl0b_15_0 BL0B_15 VSS 0.6f
cbl0b_15_1 BL0B_15 VSS 0.6f
cbl0b_15_2 BL0B_15 VSS 0.6f
cbl0b_15_3 BL0B_15 VSS 0.6f
cbl0b_15_4 BL0B_15 VSS 0.6f
cbl0b_15_5 BL0B_15 VSS 0.6f
cbl0b_15_6 BL0B_15 VSS 0.6f
cbl0b_15_7 BL0B_15 VSS 0.6f
cbl1_0_0 BL1_0 VSS 0.6f
cbl1_0_1 BL1_0 VSS 0.6f
cbl1_0_2 BL1_0 VSS 0.6f
cbl1_0_3 BL1_0 VSS 0.6f
cbl1_0_4 BL1_0 VSS 0.6f
cbl1_0_5 BL1_0 VSS 0.6f
cbl1_0_6 BL1_0 VSS 0.6f
cbl1_0_7 BL1_0 VSS 0.6f
cbl1_1_0 BL1_1 VSS 0.6f
cbl1_1_1 BL1_1 VSS 0.6f
cbl1_1_2 BL1_1 VSS 0.6f
cbl1_1_3 BL1_1 VSS 0.6f
cbl1_1_4 BL1_1 VSS 0.6f
cbl1_1_5 BL1_1 VSS 0.6f
cbl1_1_6 BL1_1 VSS 0.6f
cbl1_1_7 BL1_1 VSS 0.6f
cbl1_2_0 BL1_2 VSS 0.6f
cbl1_2_1 BL1_2 VSS 0.6f
cbl1_2_2 BL1_2 VSS 0.6f
cbl1_2_3 BL1_2 VSS 0.6f
cbl1_2_4 BL1_2 VSS 0.6f
cbl1_2_5 BL1_2 VSS 0.6f
cbl1_2_6 BL1_2 VSS 0.6f
cbl1_2_7 BL1_2 VSS 0.6f
cbl1_3_0 BL1_3 VSS 0.6f
cbl1_3_1 BL1_3 VSS 0.6f
cbl1_3_2 BL1_3 VSS 0.6f
cbl1_3_3 BL1_3 VSS 0.6f
cbl1_3_4 BL1_3 VSS 0.6f
cbl1_3_5 BL1_3 VSS 0.6f
cbl1_3_6 BL1_3 VSS 0.6f
cbl1_3_7 BL1_3 VSS 0.6f
cbl1_4_0 BL1_4 VSS 0.6f
cbl1_4_1 BL1_4 VSS 0.6f
cbl1_4_2 BL1_4 VSS 0.6f
cbl1_4_3 BL1_4 VSS 0.6f
cbl1_4_4 BL1_4 VSS 0.6f
cbl1_4_5 BL1_4 VSS 0.6f
cbl1_4_6 BL1_4 VSS 0.6f
cbl1_4_7 BL1_4 VSS 0.6f
cbl1_5_0 BL1_5 VSS 0.6f
cbl1_5_1 BL1_5 VSS 0.6f
cbl1_5_2 BL1_5 VSS 0.6f
cbl1_5_3 BL1_5 VSS 0.6f
cbl1_5_4 BL1_5 VSS 0.6f
cbl1_5_5 BL1_5 VSS 0.6f
cbl1_5_6 BL1_5 VSS 0.6f
cbl1_5_7 BL1_5 VSS 0.6f
cbl1_6_0 BL1_6 VSS 0.6f
cbl1_6_1 BL1_6 VSS 0.6f
cbl1_6_2 BL1_6 VSS 0.6f
cbl1_6_3 BL1_6 VSS 0.6f
cbl1_6_4 BL1_6 VSS 0.6f
cbl1_6_5 BL1_6 VSS 0.6f
cbl1_6_6 BL1_6 VSS 0.6f
cbl1_6_7 BL1_6 VSS 0.6f
cbl1_7_0 BL1_7 VSS 0.6f
cbl1_7_1 BL1_7 VSS 0.6f
cbl1_7_2 BL1_7 VSS 0.6f
cbl1_7_3 BL1_7 VSS 0.6f
cbl1_7_4 BL1_7 VSS 0.6f
cbl1_7_5 BL1_7 VSS 0.6f
cbl1_7_6 BL1_7 VSS 0.6f
cbl1_7_7 BL1_7 VSS 0.6f
cbl1_8_0 BL1_8 VSS 0.6f
cbl1_8_1 BL1_8 VSS 0.6f
cbl1_8_2 BL1_8 VSS 0.6f
cbl1_8_3 BL1_8 VSS 0.6f
cbl1_8_4 BL1_8 VSS 0.6f
cbl1_8_5 BL1_8 VSS 0.6f
cbl1_8_6 BL1_8 VSS 0.6f
cbl1_8_7 BL1_8 VSS 0.6f
cbl1_9_0 BL1_9 VSS 0.6f
cbl1_9_1 BL1_9 VSS 0.6f
cbl1_9_2 BL1_9 VSS 0.6f
cbl1_9_3 BL1_9 VSS 0.6f
cbl1_9_4 BL1_9 VSS 0.6f
cbl1_9_5 BL1_9 VSS 0.6f
cbl1_9_6 BL1_9 VSS 0.6f
cbl1_9_7 BL1_9 VSS 0.6f
cbl1_10_0 BL1_10 VSS 0.6f
cbl1_10_1 BL1_10 VSS 0.6f
cbl1_10_2 BL1_10 VSS 0.6f
cbl1_10_3 BL1_10 VSS 0.6f
cbl1_10_4 BL1_10 VSS 0.6f
cbl1_10_5 BL1_10 VSS 0.6f
cbl1_10_6 BL1_10 VSS 0.6f
cbl1_10_7 BL1_10 VSS 0.6f
cbl1_11_0 BL1_11 VSS 0.6f
cbl1_11_1 BL1_11 VSS 0.6f
cbl1_11_2 BL1_11 VSS 0.6f
cbl1_11_3 BL1_11 VSS 0.6f
cbl1_11_4 BL1_11 VSS 0.6f
cbl1_11_5 BL1_11 VSS 0.6f
cbl1_11_6 BL1_11 VSS 0.6f
cbl1_11_7 BL1_11 VSS 0.6f
cbl1_12_0 BL1_12 VSS 0.6f
cbl1_12_1 BL1_12 VSS 0.6f
cbl1_12_2 BL1_12 VSS 0.6f
cbl1_12_3 BL1_12 VSS 0.6f
cbl1_12_4 BL1_12 VSS 0.6f
cbl1_12_5 BL1_12 VSS 0.6f
cbl1_12_6 BL1_12 VSS 0.6f
cbl1_12_7 BL1_12 VSS 0.6f
cbl1_13_0 BL1_13 VSS 0.6f
cbl1_13_1 BL1_13 VSS 0.6f
cbl1_13_2 BL1_13 VSS 0.6f
cbl1_13_3 BL1_13 VSS 0.6f
cbl1_13_4 BL1_13 VSS 0.6f
cbl1_13_5 BL1_13 VSS 0.6f
cbl1_13_6 BL1_13 VSS 0.6f
cbl1_13_7 BL1_13 VSS 0.6f
cbl1_14_0 BL1_14 VSS 0.6f
cbl1_14_1 BL1_14 VSS 0.6f
cbl1_14_2 BL1_14 VSS 0.6f
cbl1_14_3 BL1_14 VSS 0.6f
cbl1_14_4 BL1_14 VSS 0.6f
cbl1_14_5 BL1_14 VSS 0.6f
cbl1_14_6 BL1_14 VSS 0.6f
cbl1_14_7 BL1_14 VSS 0.6f
cbl1_15_0 BL1_15 VSS 0.6f
cbl1_15_1 BL1_15 VSS 0.6f
cbl1_15_2 BL1_15 VSS 0.6f
cbl1_15_3 BL1_15 VSS 0.6f
cbl1_15_4 BL1_15 VSS 0.6f
cbl1_15_5 BL1_15 VSS 0.6f
cbl1_15_6 BL1_15 VSS 0.6f
cbl1_15_7 BL1_15 VSS 0.6f
cbl1b_0_0 BL1B_0 VSS 0.6f
cbl1b_0_1 BL1B_0 VSS 0.6f
cbl1b_0_2 BL1B_0 VSS 0.6f
cbl1b_0_3 BL1B_0 VSS 0.6f
cbl1b_0_4 BL1B_0 VSS 0.6f
cbl1b_0_5 BL1B_0 VSS 0.6f
cbl1b_0_6 BL1B_0 VSS 0.6f
cbl1b_0_7 BL1B_0 VSS 0.6f
cbl1b_1_0 BL1B_1 VSS 0.6f
cbl1b_1_1 BL1B_1 VSS 0.6f
cbl1b_1_2 BL1B_1 VSS 0.6f
cbl1b_1_3 BL1B_1 VSS 0.6f
cbl1b_1_4 BL1B_1 VSS 0.6f
cbl1b_1_5 BL1B_1 VSS 0.6f
cbl1b_1_6 BL1B_1 VSS 0.6f
cbl1b_1_7 BL1B_1 VSS 0.6f
cbl1b_2_0 BL1B_2 VSS 0.6f
cbl1b_2_1 BL1B_2 VSS 0.6f
cbl1b_2_2 BL1B_2 VSS 0.6f
cbl1b_2_3 BL1B_2 VSS 0.6f
cbl1b_2_4 BL1B_2 VSS 0.6f
cbl1b_2_5 BL1B_2 VSS 0.6f
cbl1b_2_6 BL1B_2 VSS 0.6f
cbl1b_2_7 BL1B_2 VSS 0.6f
cbl1b_3_0 BL1B_3 VSS 0.6f
cbl1b_3_1 BL1B_3 VSS 0.6f
cbl1b_3_2 BL1B_3 VSS 0.6f
cbl1b_3_3 BL1B_3 VSS 0.6f
cbl1b_3_4 BL1B_3 VSS 0.6f
cbl1b_3_5 BL1B_3 VSS 0.6f
cbl1b_3_6 BL1B_3 VSS 0.6f
cbl1b_3_7 BL1B_3 VSS 0.6f
cbl1b_4_0 BL1B_4 VSS 0.6f
cbl1b_4_1 BL1B_4 VSS 0.6f
cbl1b_4_2 BL1B_4 VSS 0.6f
cbl1b_4_3 BL1B_4 VSS 0.6f
cbl1b_4_4 BL1B_4 VSS 0.6f
cbl1b_4_5 BL1B_4 VSS 0.6f
cbl1b_4_6 BL1B_4 VSS 0.6f
cbl1b_4_7 BL1B_4 VSS 0.6f
cbl1b_5_0 BL1B_5 VSS 0.6f
cbl1b_5_1 BL1B_5 VSS 0.6f
cbl1b_5_2 BL1B_5 VSS 0.6f
cbl1b_5_3 BL1B_5 VSS 0.6f
cbl1b_5_4 BL1B_5 VSS 0.6f
cbl1b_5_5 BL1B_5 VSS 0.6f
cbl1b_5_6 BL1B_5 VSS 0.6f
cbl1b_5_7 BL1B_5 VSS 0.6f
cbl1b_6_0 BL1B_6 VSS 0.6f
cbl1b_6_1 BL1B_6 VSS 0.6f
cbl1b_6_2 BL1B_6 VSS 0.6f
cbl1b_6_3 BL1B_6 VSS 0.6f
cbl1b_6_4 BL1B_6 VSS 0.6f
cbl1b_6_5 BL1B_6 VSS 0.6f
cbl1b_6_6 BL1B_6 VSS 0.6f
cbl1b_6_7 BL1B_6 VSS 0.6f
cbl1b_7_0 BL1B_7 VSS 0.6f
cbl1b_7_1 BL1B_7 VSS 0.6f
cbl1b_7_2 BL1B_7 VSS 0.6f
cbl1b_7_3 BL1B_7 VSS 0.6f
cbl1b_7_4 BL1B_7 VSS 0.6f
cbl1b_7_5 BL1B_7 VSS 0.6f
cbl1b_7_6 BL1B_7 VSS 0.6f
cbl1b_7_7 BL1B_7 VSS 0.6f
cbl1b_8_0 BL1B_8 VSS 0.6f
cbl1b_8_1 BL1B_8 VSS 0.6f
cbl1b_8_2 BL1B_8 VSS 0.6f
cbl1b_8_3 BL1B_8 VSS 0.6f
cbl1b_8_4 BL1B_8 VSS 0.6f
cbl1b_8_5 BL1B_8 VSS 0.6f
cbl1b_8_6 BL1B_8 VSS 0.6f
cbl1b_8_7 BL1B_8 VSS 0.6f
cbl1b_9_0 BL1B_9 VSS 0.6f
cbl1b_9_1 BL1B_9 VSS 0.6f
cbl1b_9_2 BL1B_9 VSS 0.6f
cbl1b_9_3 BL1B_9 VSS 0.6f
cbl1b_9_4 BL1B_9 VSS 0.6f
cbl1b_9_5 BL1B_9 VSS 0.6f
cbl1b_9_6 BL1B_9 VSS 0.6f
cbl1b_9_7 BL1B_9 VSS 0.6f
cbl1b_10_0 BL1B_10 VSS 0.6f
cbl1b_10_1 BL1B_10 VSS 0.6f
cbl1b_10_2 BL1B_10 VSS 0.6f
cbl1b_10_3 BL1B_10 VSS 0.6f
cbl1b_10_4 BL1B_10 VSS 0.6f
cbl1b_10_5 BL1B_10 VSS 0.6f
cbl1b_10_6 BL1B_10 VSS 0.6f
cbl1b_10_7 BL1B_10 VSS 0.6f
cbl1b_11_0 BL1B_11 VSS 0.6f
cbl1b_11_1 BL1B_11 VSS 0.6f
cbl1b_11_2 BL1B_11 VSS 0.6f
cbl1b_11_3 BL1B_11 VSS 0.6f
cbl1b_11_4 BL1B_11 VSS 0.6f
cbl1b_11_5 BL1B_11 VSS 0.6f
cbl1b_11_6 BL1B_11 VSS 0.6f
cbl1b_11_7 BL1B_11 VSS 0.6f
cbl1b_12_0 BL1B_12 VSS 0.6f
cbl1b_12_1 BL1B_12 VSS 0.6f
cbl1b_12_2 BL1B_12 VSS 0.6f
cbl1b_12_3 BL1B_12 VSS 0.6f
cbl1b_12_4 BL1B_12 VSS 0.6f
cbl1b_12_5 BL1B_12 VSS 0.6f
cbl1b_12_6 BL1B_12 VSS 0.6f
cbl1b_12_7 BL1B_12 VSS 0.6f
cbl1b_13_0 BL1B_13 VSS 0.6f
cbl1b_13_1 BL1B_13 VSS 0.6f
cbl1b_13_2 BL1B_13 VSS 0.6f
cbl1b_13_3 BL1B_13 VSS 0.6f
cbl1b_13_4 BL1B_13 VSS 0.6f
cbl1b_13_5 BL1B_13 VSS 0.6f
cbl1b_13_6 BL1B_13 VSS 0.6f
cbl1b_13_7 BL1B_13 VSS 0.6f
cbl1b_14_0 BL1B_14 VSS 0.6f
cbl1b_14_1 BL1B_14 VSS 0.6f
cbl1b_14_2 BL1B_14 VSS 0.6f
cbl1b_14_3 BL1B_14 VSS 0.6f
cbl1b_14_4 BL1B_14 VSS 0.6f
cbl1b_14_5 BL1B_14 VSS 0.6f
cbl1b_14_6 BL1B_14 VSS 0.6f
cbl1b_14_7 BL1B_14 VSS 0.6f
cbl1b_15_0 BL1B_15 VSS 0.6f
cbl1b_15_1 BL1B_15 VSS 0.6f
cbl1b_15_2 BL1B_15 VSS 0.6f
cbl1b_15_3 BL1B_15 VSS 0.6f
cbl1b_15_4 BL1B_15 VSS 0.6f
cbl1b_15_5 BL1B_15 VSS 0.6f
cbl1b_15_6 BL1B_15 VSS 0.6f
cbl1b_15_7 BL1B_15 VSS 0.6f
.ends tcam_array
