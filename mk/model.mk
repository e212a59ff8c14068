MODEL_OSDI := build/model/copixeltanh.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/copixeltanh.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the model bench at every corner, and at 50 mV either side of its supply, then the model's long sweeps
MODEL_RUNS := build/model/runs
MODEL_SUPPLIES := tt:1.8 ss:1.62 ff:1.98

.PHONY: model-sweeps

model-sweeps: all
	rm -rf $(MODEL_RUNS)
	mkdir -p $(MODEL_RUNS)
	for entry in $(MODEL_SUPPLIES); do \
		corner=$${entry%%:*}; vdd=$${entry##*:}; \
		echo "$$corner $$corner"; \
		echo "$$corner $${corner}_high --at vdd=$$(python3 -c "print(round($$vdd + 0.05, 3))")"; \
		echo "$$corner $${corner}_low --at vdd=$$(python3 -c "print(round($$vdd - 0.05, 3))")"; \
	done | xargs -P $$(nproc) -L 1 bash -c \
		'signoff sim $(CONFIG) model --corner $$0 --samples 0 --out $(MODEL_RUNS)/$$1 "$${@:2}" > $(MODEL_RUNS)/$$1.log 2>&1 || { cat $(MODEL_RUNS)/$$1.log; exit 1; }'
	python3 -m model.sweeps $(MODEL_RUNS) --out doc/model_sweeps.md --commit "$$(git describe --always --dirty)"
