Wicketmatch Sense: reference row held as a match, so it never detects
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_blocks.inc

* STUCK REFERENCE
* Every cell stores X, so no stack conducts.
.subckt ref_row VPWR VSS PRE_N MLRST RMLOUT
xrow VPWR VSS PRE_N MLRST VPWR RMLOUT VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR ml_row
.ends ref_row

.include macro_instance.inc
.include ../build/stimulus/watchdog_macro.inc
.include macro_run.inc
.end
