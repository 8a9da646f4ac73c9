PYTHON ?= python3

LAYOUT_GDS := build/layout/ldo_core.gds
LAYOUT_SOURCES := layout/ldo_core.py layout/kit.py layout/pcells.py \
	cells/ldo_core.spice cells/ldo_ea.spice cells/ldo_ncc.spice cells/ldo_assist.spice

.PHONY: layout layout-rules layout-plot

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(LAYOUT_SOURCES)
	$(PYTHON) layout/ldo_core.py

layout-rules: $(LAYOUT_GDS)
	$(PYTHON) layout/rule_margins.py $(LAYOUT_GDS)

layout-plot: $(LAYOUT_GDS)
	klayout -zz -r layout/plot.py -rd gds=$(LAYOUT_GDS) -rd png=doc/plots/ldo_core_layout.png
