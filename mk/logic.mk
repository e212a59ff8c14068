cosim_dir := build/cosim
cosim_lib := $(cosim_dir)/trim_search_cosim.so
cosim_sources := rtl/trim_search_cosim.sv rtl/trim_search.sv

.PHONY: cosim logic-bench flow

cosim: $(cosim_lib)

# vlnggen names its library after a *.v argument, so with *.sv sources it writes .so and is renamed here
$(cosim_lib): $(cosim_sources)
	rm -rf $(cosim_dir)
	mkdir -p $(cosim_dir)
	cd $(cosim_dir) && ngspice vlnggen -- --top-module trim_search_cosim $(abspath $(cosim_sources))
	mv $(cosim_dir)/.so $@

logic-bench:
	python3 tests/logic/run.py

flow:
	flow/run.sh
