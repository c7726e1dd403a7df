# Rectifier core layout, drawn by a Magic script into build/gds

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout

CORE_SCHEMATICS := ip/rect_core.sp ip/rect_bridge.sp ip/cmp_cg.sp ip/trim_dac.sp

.PHONY: layout layout-png

layout: build/gds/rect_core.gds build/extracted/rect_core_merged.spice

# The script writes ../gds from its own folder; Magic exits 0 after a Tcl error, so the GDS is checked.
build/gds/rect_core.gds: layout/rect_core.tcl
	@mkdir -p $(LAYOUT_BUILD) build/gds
	@rm -f $(LAYOUT_BUILD)/*.mag $@
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rect_core.tcl > magic.log 2>&1
	@grep -E '^(strap|rect_core:|Error)' $(LAYOUT_BUILD)/magic.log
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# Magic's flat netlist of the core, matched against its schematic
build/extracted/rect_core.spice: build/gds/rect_core.gds $(CORE_SCHEMATICS) signoff/rect_core.toml
	signoff extract signoff/rect_core.toml rect_core

# The same netlist with parallel fingers as one device each, which the whole-circuit benches simulate
build/extracted/rect_core_merged.spice: build/extracted/rect_core.spice scripts/merge_extracted.py
	$(PYTHON) scripts/merge_extracted.py

# Picture of the core for the documents
layout-png: build/gds/rect_core.gds
	$(PYTHON_EXE) scripts/layout_png.py
