.subckt ref_row PRE_N MLRST RMLOUT VDD VSS

* Every cell sees SL high and SLB low. Cell 0 stores 0 (Q0=0, Q1=1) and misses through its SL stack.
* Cells 1 to 15 store X (Q0=Q1=0). WL is tied high, so the latches follow the tied bitlines from power-up.

* SEARCH LINES
xrow VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
* BITLINES
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
* WL AND CONTROL
+ VDD PRE_N MLRST RMLOUT VDD VSS ml_row
.ends ref_row
