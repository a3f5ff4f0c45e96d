.subckt ref_row PRE_N MLRST RMLOUT VPWR VSS

* Every cell sees SL high and SLB low. Cell 0 stores 0 (Q0=0, Q1=1) and misses through its SL stack.
* Cells 1 to 15 store X (Q0=Q1=0). WL is tied high, so the latches follow the tied bitlines from power-up.

* SEARCH LINES
xrow VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
* BITLINES
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
* WL AND CONTROL
* The supply is named VPWR here because ngspice replaces a node from the hundredth
* on of an instance line by a global parameter of the same name, and the 101st
* node of ml_row would otherwise read as the bench parameter vdd.
+ VPWR PRE_N MLRST RMLOUT VPWR VSS ml_row
.ends ref_row
