GMID_DEVICES := nfet_01v8_lvt pfet_01v8_lvt pfet_01v8 nfet_01v8
GMID_CORNERS := tt ss ff
GMID_TABLES := $(foreach device,$(GMID_DEVICES),$(foreach corner,$(GMID_CORNERS),build/gmid/$(device)_$(corner).csv))

.PHONY: gmid fit size budget dcmatch

gmid: $(GMID_TABLES)

$(GMID_TABLES) &: design/gmid.py measure/wrdata.py | $(PYTHON_READY)
	python3 -m design.gmid --out build/gmid

fit: build/fit.json build/fit_halves.json

build/fit.json: design/fit.py | $(PYTHON_READY)
	python3 -m design.fit --out $@

build/fit_halves.json: design/fit.py | $(PYTHON_READY)
	python3 -m design.fit --ranges halves --out $@

size: build/fit.json $(GMID_TABLES)
	python3 -m design.size


budget: | $(PYTHON_READY)
	for corner in tt ss ff; do python3 -m design.mismatch --corner $$corner || exit 1; done

# about two minutes on one thread: a dc sweep of 440 devices at each of 13 inputs
dcmatch: | $(PYTHON_READY)
	mkdir -p build/dcmatch
	python3 -m design.dcmatch --corner tt | tee build/dcmatch/tt.txt
