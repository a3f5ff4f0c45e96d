.subckt ml_row VDD VSS PRE_N MLRST CHK WL MLOUT SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12
+ SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14
+ SLB15 BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13
+ BL0_14 BL0_15 BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10
+ BL0B_11 BL0B_12 BL0B_13 BL0B_14 BL0B_15 BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8
+ BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15 BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6
+ BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15

* CELLS, xc0 at the west end
xc0 ml SL0 SLB0 BL0_0 BL0B_0 BL1_0 BL1B_0 WL VDD VSS tcam_cell
xc1 ml SL1 SLB1 BL0_1 BL0B_1 BL1_1 BL1B_1 WL VDD VSS tcam_cell
xc2 ml SL2 SLB2 BL0_2 BL0B_2 BL1_2 BL1B_2 WL VDD VSS tcam_cell
xc3 ml SL3 SLB3 BL0_3 BL0B_3 BL1_3 BL1B_3 WL VDD VSS tcam_cell
xc4 ml SL4 SLB4 BL0_4 BL0B_4 BL1_4 BL1B_4 WL VDD VSS tcam_cell
xc5 ml SL5 SLB5 BL0_5 BL0B_5 BL1_5 BL1B_5 WL VDD VSS tcam_cell
xc6 ml SL6 SLB6 BL0_6 BL0B_6 BL1_6 BL1B_6 WL VDD VSS tcam_cell
xc7 ml SL7 SLB7 BL0_7 BL0B_7 BL1_7 BL1B_7 WL VDD VSS tcam_cell
xc8 ml SL8 SLB8 BL0_8 BL0B_8 BL1_8 BL1B_8 WL VDD VSS tcam_cell
xc9 ml SL9 SLB9 BL0_9 BL0B_9 BL1_9 BL1B_9 WL VDD VSS tcam_cell
xc10 ml SL10 SLB10 BL0_10 BL0B_10 BL1_10 BL1B_10 WL VDD VSS tcam_cell
xc11 ml SL11 SLB11 BL0_11 BL0B_11 BL1_11 BL1B_11 WL VDD VSS tcam_cell
xc12 ml SL12 SLB12 BL0_12 BL0B_12 BL1_12 BL1B_12 WL VDD VSS tcam_cell
xc13 ml SL13 SLB13 BL0_13 BL0B_13 BL1_13 BL1B_13 WL VDD VSS tcam_cell
xc14 ml SL14 SLB14 BL0_14 BL0B_14 BL1_14 BL1B_14 WL VDD VSS tcam_cell
xc15 ml SL15 SLB15 BL0_15 BL0B_15 BL1_15 BL1B_15 WL VDD VSS tcam_cell

* SENSE AMPLIFIER
xsa ml PRE_N MLRST CHK MLOUT VDD VSS srss_sa

.ends ml_row
