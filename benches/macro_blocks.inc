* macro levels above the leaves, all but the reference row
.include ../spice/ml_row.spice
.include ../spice/tcam_array.spice
.include ../spice/search_control.spice
.include ../spice/wicketmatch.spice
