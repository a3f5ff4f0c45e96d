# DRAWN ROW
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout: build/layout/ml_row.mag build/layout/ml_row_lvs.spice

build/layout/ml_row.mag: layout/ml_row.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ml_row.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^use srss_sa' $@ || { echo "magic drew no ml_row"; cat build/layout/magic.log; exit 1; }

build/layout/ml_row_lvs.spice: spice/ml_row.spice build/xschem/tcam_cell.spice build/xschem/srss_sa.spice
	@mkdir -p build/layout
	cat $^ > $@

# The PNG is committed, so it is remade only on request.
layout-png: build/layout/ml_row.mag
	klayout -zz -r layout/ml_row_png.py -rd gds=build/layout/ml_row.gds -rd png=doc/ml_row_layout.png
