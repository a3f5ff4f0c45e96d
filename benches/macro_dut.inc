* whole macro
.include macro_blocks.inc
.include ../spice/ref_row.spice
.include macro_instance.inc
