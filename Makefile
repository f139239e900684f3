HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/vantram.toml

.PHONY: all ctrl macro benches march test clean

all: march

ctrl: build/ctrl/vt_ctrl.spice

build/ctrl/vt_ctrl.json: rtl/vt_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c scripts/synth_ctrl.tcl -- build/ctrl

build/ctrl/vt_ctrl.spice: build/ctrl/vt_ctrl.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(HD_SPICE) --top vt_ctrl -o $@

macro: macro/vt_array.spice macro/vantram.spice

macro/vt_array.spice macro/vantram.spice &: scripts/gen_macro.py
	python3 scripts/gen_macro.py

benches: benches/march.sp

benches/march.sp: scripts/gen_benches.py
	python3 scripts/gen_benches.py

march: ctrl macro benches
	signoff sim $(CONFIG) march --corner tt_025C_1v80

test: ctrl macro benches
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done
	@echo "signoff/pending:"; cat signoff/pending
	python3 -m pytest -q tests

clean:
	rm -rf build
