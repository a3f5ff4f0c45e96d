.subckt ref_row VPWR VCHK VSS PRE_N MLRST RMLOUT CHK

* Every cell sees SL high and SLB low. Cell 0 stores 0 (Q0=0, Q1=1) and misses through its SL stack.
* Cells 1 to 15 store X (Q0=Q1=0). WL is tied high, so the latches follow the tied bitlines from power-up.

* CELLS, xc0 at the west end
xc0 ml VPWR VSS VSS VPWR VPWR VSS VPWR VPWR VSS tcam_cell
xc1 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc2 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc3 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc4 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc5 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc6 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc7 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc8 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc9 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc10 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc11 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc12 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc13 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc14 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell
xc15 ml VPWR VSS VSS VPWR VSS VPWR VPWR VPWR VSS tcam_cell

* REFERENCE AMPLIFIER
xsa ml PRE_N MLRST RMLOUT CHK VPWR VCHK VSS srss_ref

* WIRE ESTIMATES
* The drawn data row's extracted ML (27 fF) and WL (31 fF), one share per cell, until this row is drawn.
cml0 ml VSS 1.69f
cml1 ml VSS 1.69f
cml2 ml VSS 1.69f
cml3 ml VSS 1.69f
cml4 ml VSS 1.69f
cml5 ml VSS 1.69f
cml6 ml VSS 1.69f
cml7 ml VSS 1.69f
cml8 ml VSS 1.69f
cml9 ml VSS 1.69f
cml10 ml VSS 1.69f
cml11 ml VSS 1.69f
cml12 ml VSS 1.69f
cml13 ml VSS 1.69f
cml14 ml VSS 1.69f
cml15 ml VSS 1.69f
cwl0 VPWR VSS 1.94f
cwl1 VPWR VSS 1.94f
cwl2 VPWR VSS 1.94f
cwl3 VPWR VSS 1.94f
cwl4 VPWR VSS 1.94f
cwl5 VPWR VSS 1.94f
cwl6 VPWR VSS 1.94f
cwl7 VPWR VSS 1.94f
cwl8 VPWR VSS 1.94f
cwl9 VPWR VSS 1.94f
cwl10 VPWR VSS 1.94f
cwl11 VPWR VSS 1.94f
cwl12 VPWR VSS 1.94f
cwl13 VPWR VSS 1.94f
cwl14 VPWR VSS 1.94f
cwl15 VPWR VSS 1.94f
.ends ref_row
