.subckt ref_row VPWR VSS PRE_N MLRST RMLOUT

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
xsa ml PRE_N MLRST RMLOUT VPWR VSS srss_ref

* WIRE ESTIMATES
* The same ML and WL shares as ml_row, until the row is drawn.
cml0 ml VSS 1.2f
cml1 ml VSS 1.2f
cml2 ml VSS 1.2f
cml3 ml VSS 1.2f
cml4 ml VSS 1.2f
cml5 ml VSS 1.2f
cml6 ml VSS 1.2f
cml7 ml VSS 1.2f
cml8 ml VSS 1.2f
cml9 ml VSS 1.2f
cml10 ml VSS 1.2f
cml11 ml VSS 1.2f
cml12 ml VSS 1.2f
cml13 ml VSS 1.2f
cml14 ml VSS 1.2f
cml15 ml VSS 1.2f
cwl0 VPWR VSS 0.72f
cwl1 VPWR VSS 0.72f
cwl2 VPWR VSS 0.72f
cwl3 VPWR VSS 0.72f
cwl4 VPWR VSS 0.72f
cwl5 VPWR VSS 0.72f
cwl6 VPWR VSS 0.72f
cwl7 VPWR VSS 0.72f
cwl8 VPWR VSS 0.72f
cwl9 VPWR VSS 0.72f
cwl10 VPWR VSS 0.72f
cwl11 VPWR VSS 0.72f
cwl12 VPWR VSS 0.72f
cwl13 VPWR VSS 0.72f
cwl14 VPWR VSS 0.72f
cwl15 VPWR VSS 0.72f
.ends ref_row
