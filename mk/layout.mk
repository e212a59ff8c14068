LAYOUT_CELLS := squarer
LAYOUT_GDS := $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds)

.PHONY: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/draw.py layout/kit.py | $(PYTHON_READY)
	python3 layout/draw.py --out build/gds $(LAYOUT_CELLS)
