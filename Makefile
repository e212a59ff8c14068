# copixeltanh: build, tests and sign-off

SHELL := /bin/bash
CONFIG := signoff/copixeltanh.toml
TRANSFER_RUN := build/signoff/copixeltanh.sim.transfer/spec/transfer/tt
# the ramp after calibration, the window of the transfer bench's post
CALIBRATED_RAMP := --start 4105e-6 --stop 8100e-6
RUN := build/signoff/copixeltanh
RUN_NAME := whole sign-off run, drawn leaves extracted

VENV := build/venv
PYTHON_READY := $(VENV)/installed

# recipes and the post scripts of the benches run the venv's python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all python test transfer-tt plots plots-halves signoff clean

all: python cosim model gmid fit size layout netlists

python: $(PYTHON_READY)

$(PYTHON_READY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

include mk/logic.mk
include mk/design.mk
include mk/layout.mk
include mk/model.mk

test: python cosim
	python3 -m pytest -q tests

# the main job: the whole circuit at the typical corner, and its curve; the drawn leaves run as their
# extracted netlists, so the layout is drawn and extracted first
transfer-tt: python cosim netlists
	signoff sim $(CONFIG) transfer --corner tt --samples 0
	python3 tools/plot_transfer.py $(TRANSFER_RUN)/transfer.dat --run "signoff sim transfer, tt, drawn leaves extracted" \
		$(CALIBRATED_RAMP) --out build/transfer_tt.png

# the datasheet's plots from the run folders of a whole sign-off run
plots: python
	python3 tools/plot_datasheet.py $(RUN) --run "$(RUN_NAME)" $(CALIBRATED_RAMP) --out doc

# the fourth revision's mismatch plot from three run folders of signoff sim transfer_halves --samples 10,
# one a corner (HALVES_RUNS), named in the caption by HALVES_RUN_NAME
plots-halves: python
	python3 tools/plot_halves.py $(HALVES_RUNS) --run "$(HALVES_RUN_NAME)" $(CALIBRATED_RAMP) --out doc/halves_mismatch.png

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
