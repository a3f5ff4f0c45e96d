.subckt tcam_array VPWR VSS PRE_N MLRST RMLOUT MLOUT0 MLOUT1 MLOUT2 MLOUT3 MLOUT4 MLOUT5 MLOUT6
+ MLOUT7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12
+ SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14
+ SLB15 BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13
+ BL0_14 BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10
+ BL0B_11 BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8
+ BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6
+ BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15

* DATA ROWS
xrow0 VPWR VSS PRE_N MLRST WL0 MLOUT0 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow1 VPWR VSS PRE_N MLRST WL1 MLOUT1 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow2 VPWR VSS PRE_N MLRST WL2 MLOUT2 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow3 VPWR VSS PRE_N MLRST WL3 MLOUT3 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow4 VPWR VSS PRE_N MLRST WL4 MLOUT4 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow5 VPWR VSS PRE_N MLRST WL5 MLOUT5 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow6 VPWR VSS PRE_N MLRST WL6 MLOUT6 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row
xrow7 VPWR VSS PRE_N MLRST WL7 MLOUT7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13
+ SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14
+ BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11
+ BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9
+ BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7
+ BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15 ml_row

* REFERENCE ROW
xref VPWR VSS PRE_N MLRST RMLOUT ref_row

* CONTROL WIRE ESTIMATES
* PRE_N and MLRST run over the nine rows at 0.15 fF/um on a 4.0 um pitch, one share per row.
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

* COLUMN WIRE
* No estimate here: the drawn row carries its own share of every search line and bitline
* (about 1.5 fF of wire a row on a search line in its extraction).

.ends tcam_array
