# copixeltanh: build, tests and sign-off

SHELL := /bin/bash
CONFIG := signoff/copixeltanh.toml
TRANSFER_RUN := build/signoff/copixeltanh.sim.transfer/spec/transfer/tt

.PHONY: all test transfer-tt signoff clean

all: cosim gmid fit size

include mk/logic.mk
include mk/design.mk

test: cosim
	python3 -m pytest -q tests

# the main job: the whole circuit at the typical corner, and its curve
transfer-tt: cosim
	signoff sim $(CONFIG) transfer --corner tt --samples 0
	python3 tools/plot_transfer.py $(TRANSFER_RUN)/transfer.dat --run "signoff sim transfer, tt, schematic" \
		--start 4105e-6 --stop 8100e-6 --out build/transfer_tt.png

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
