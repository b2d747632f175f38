# ==============================================================================
# layout.mk   Signal core layout and its picture
# ==============================================================================

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot

layout: build/layout/ccia_core.gds

build/layout/ccia_core.gds: scripts/draw_ccia_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null

# Picture for the documents, outside CI
layout-plot: doc/img/ccia_core_layout.png

doc/img/ccia_core_layout.png: build/layout/ccia_core.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@
