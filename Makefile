HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/vantram.toml
# each macro run of ngspice holds about 2.5 GB, so the runs at once are bounded by memory as well as cores
JOBS := $(shell python3 -c "import os; gb = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int((gb - 2) // 2.6))))")

.PHONY: all ctrl macro benches march mismatch-ss test clean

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

# the timer block's mismatch run of CI, at the slow corner instead of fs cold
mismatch-ss:
	signoff sim -j $(JOBS) --out build/signoff/mismatch-ss $(CONFIG) timer_mc --corner ss_m20C_1v62 --samples 30

test: ctrl macro benches
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run -j $(JOBS) $$config; done
	@echo "signoff/pending:"; cat signoff/pending
	python3 -m pytest -q tests

clean:
	rm -rf build
