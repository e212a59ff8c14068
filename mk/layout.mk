LAYOUT_CELLS := piece_outer_neg piece_inner_neg piece_inner_pos piece_outer_pos segment_cmp steer
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_NETLISTS := $(LAYOUT_CELLS:%=build/netlists/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout netlists layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/draw.py layout/kit.py layout/netlist.py $(LAYOUT_CELLS:%=cells/%.spice) | $(PYTHON_READY)
	python3 layout/draw.py --out build/gds $(LAYOUT_CELLS)

netlists: $(LAYOUT_NETLISTS)

# magic writes one device a finger; the merge gives each bank back its schematic instance, and a piece's
# squarer stays an instance
build/netlists/%.spice: build/gds/%.gds cells/%.spice cells/squarer.spice layout/extract.tcl layout/netlist.py | $(PYTHON_READY)
	rm -rf build/magic/$*
	mkdir -p build/magic/$*
	cd build/magic/$* && CELL=$* GDS=$(abspath $<) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath layout/extract.tcl) > extract.log 2>&1
	python3 layout/netlist.py --schematic cells/$*.spice --extracted build/magic/$*/$*.spice --library cells/squarer.spice --out $@

comma := ,
layout-png: layout
	klayout -zz -r tools/plot_layout.py -rd gds=$(subst $() ,$(comma),$(LAYOUT_GDS)) -rd out=doc/core_layout.png \
		-rd width=900 -rd columns=3
	klayout -zz -r tools/plot_layout.py -rd gds=build/gds/piece_inner_pos.gds -rd out=doc/quad_layout.png \
		-rd width=1200 -rd window=0,9,252,41 -rd only=64/18,64/20,65/20,65/44,66/20
