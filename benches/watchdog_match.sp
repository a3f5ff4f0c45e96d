Wicketmatch Sense: reference row held as a match, so it never detects
.param vlogic={vdd}
vdd vdd 0 {vdd}
.include macro_blocks.inc

* STUCK REFERENCE
* The supply is VPWR because ngspice reads an instance node from the hundredth on as the
* parameter of the same name, and the supply is the 101st node of ml_row.
* Every cell stores X, so no stack conducts.
.subckt ref_row PRE_N MLRST RMLOUT VPWR VSS
xrow VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR PRE_N MLRST RMLOUT VPWR VSS ml_row
.ends ref_row

.include macro_instance.inc
.include ../build/stimulus/watchdog_macro.inc
.include macro_run.inc
.end
