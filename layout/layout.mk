# Rectifier core layout, drawn by a Magic script into build/gds

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout

.PHONY: layout layout-png

layout: build/gds/rect_core.gds

# The script writes ../gds from its own folder; Magic exits 0 after a Tcl error, so the GDS is checked.
build/gds/rect_core.gds: layout/rect_core.tcl
	@mkdir -p $(LAYOUT_BUILD) build/gds
	@rm -f $(LAYOUT_BUILD)/*.mag $@
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rect_core.tcl > magic.log 2>&1
	@grep -E '^(strap|rect_core:|Error)' $(LAYOUT_BUILD)/magic.log
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# Picture of the core for the documents
layout-png: build/gds/rect_core.gds
	$(PYTHON_EXE) scripts/layout_png.py
