.subckt ref_row VPWR VSS PRE_N MLRST RMLOUT

* Every cell sees SL high and SLB low. Cell 0 stores 0 (Q0=0, Q1=1) and misses through its SL stack.
* Cells 1 to 15 store X (Q0=Q1=0). WL is tied high, so the latches follow the tied bitlines from power-up.

* SUPPLY, CONTROL, WL AND OUTPUT
xrow VPWR VSS PRE_N MLRST VPWR RMLOUT
* SEARCH LINES
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
* BITLINES
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ ml_row
.ends ref_row
