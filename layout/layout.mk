# csa_core layout: Magic script to GDS, and its picture

MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot

layout: build/layout/csa_core.gds

build/layout/csa_core.gds: layout/csa_core.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl < /dev/null

layout-plot: build/layout/csa_core.gds
	mkdir -p doc/figures
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/csa_core.gds doc/figures/csa_core_layout.png
