HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/vantram.toml
# each macro run of ngspice holds about 2.5 GB, so the runs at once are bounded by memory as well as cores
JOBS := $(shell python3 -c "import os; gb = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int((gb - 2) // 2.6))))")

.PHONY: all ctrl flow macro benches march layout mismatch-ss test crossings area plots clean

all: march

ctrl: build/ctrl/vt_ctrl.spice

build/ctrl/vt_ctrl.json: rtl/vt_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c scripts/synth_ctrl.tcl -- build/ctrl

build/ctrl/vt_ctrl.spice: build/ctrl/vt_ctrl.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(HD_SPICE) --top vt_ctrl -o $@

# the controller through the kit's OpenROAD flow, the same run as the ctrl_flow bench
flow:
	python3 scripts/ctrl_flow.py build/flow

macro: macro/vt_array.spice macro/vt_replica.spice macro/vantram.spice

macro/vt_array.spice macro/vt_replica.spice macro/vantram.spice &: scripts/gen_macro.py
	python3 scripts/gen_macro.py

benches: benches/march.sp

benches/march.sp: scripts/gen_benches.py
	python3 scripts/gen_benches.py

march: ctrl macro benches layout
	signoff sim $(CONFIG) march --corner tt_025C_1v80

layout: build/layout/vt_slice.gds

build/layout/vt_slice.gds: $(wildcard layout/*.tcl)
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vt_slice.tcl < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	test -f $@

# configurations run side by side; the small ones take one job slot each and the macro the rest
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO_JOBS := $(shell echo $$(( $(JOBS) > $(words $(CONFIGS)) ? $(JOBS) - $(words $(CONFIGS)) + 1 : 1 )))

test: ctrl macro benches layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=1; \
	  if [ $$name = vantram ]; then jobs=$(MACRO_JOBS); fi; \
	  signoff run -j $$jobs $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status
	@echo "signoff/pending:"; cat signoff/pending
	python3 -m pytest -q tests

# the timer block's mismatch run of CI, at the slow corner instead of fs cold
mismatch-ss: ctrl macro benches layout
	signoff sim -j $(JOBS) --out build/signoff/mismatch-ss $(CONFIG) timer_mc --corner ss_m20C_1v62 --samples 30

# each block's shortest bench at the crossings of the ranges, outside CI; results in build/crossings/report.md
crossings: ctrl macro benches layout
	python3 scripts/crossings.py --jobs $(JOBS)

# the macro's area, estimated from the drawn slice; $(PYTHON_EXE) has the klayout module
area: ctrl macro layout
	$(PYTHON_EXE) scripts/area_estimate.py | tee build/area.txt

# the datasheet's plots, from the figures of a whole run (RUN, by default this checkout's) named by LABEL
RUN ?= build/signoff/vantram
plots:
	@test -n "$(LABEL)" || (echo "name the run: make plots LABEL='CI run of ...'"; exit 1)
	python3 scripts/plot_datasheet.py --run $(RUN) --label "$(LABEL)" --out doc

clean:
	rm -rf build
