# Vantram

Vantram is a 256-bit (64 words by 4 bits) single-port SRAM macro on SKY130 for the always-on
sensor hub of a wearable heart-rate chip. It reads by small-signal sensing, with the sense enable
timed by a replica bitline, and it sleeps with its array powered and its periphery cut off by a
PMOS header. It runs from one rail of 1.62 to 1.98 V over -20 to 85 C at 50 MHz. Every block is
hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, and the controller is SystemVerilog
synthesised to sky130_fd_sc_hd cells and simulated as transistors in every macro testbench.

```
             CLK  SLEEP                            A[5:0]  D[3:0]  WE
              |     |                                  |
       +------v-----v-----+   GCLK     +---------------v--------------+
VDDC ->| vt_ctrl (hd)     |----------->| vt_dff x11                   |
       | clock gate,      |            +---+-----------+----------+---+
       | sleep and wake   |    PRST        |           |          |
       +-+----+----+---+--+-------+   vt_predec x2  vt_coldec   D, WEQ
 HDR_OFF |    |    |   ^ IDLE     |        |           |          |
         |  CLAMP ISO  |          +--> vt_timer <--- DET ---------+-------+
   +-----v----+----+---+--+            |  PRE_B WLEN SAE WEN LAT  |       |
   | vt_header | vt_pgood |  VVDD      |                          |       |
   | vt_clamps (WL, RWL)  |----->  vt_wldrv x16 + replica    vt_detector  |
   +----------------------+            |  WL[15:0], RWL           |       |
                                       v                          |       |
      +----------------------------------------------------------+--+    |
      | 16 x 16 vt_bitcell: bit 3 | bit 2 | bit 1 | bit 0 | RBL (8 of 16 active)
      +----------------------------------------------------------+--+
        vt_precharge x4, vt_colmux, vt_sa per bit; vt_wdrv per bit
                                       |
                      vt_dout x4: latch on VVDD, Q driver on VDD
                                       |
                                    Q[3:0]
```

The read slice, vt_slice (bit 0's four precharges, its column mux and sense amplifier, the replica
detector and a 2 by 2 tile of bitcells), is drawn in Magic by layout/vt_slice.tcl and
layout/vt_sense.tcl on the kit's device generators. It is 15.75 by 41.48 um (653.3 um^2), passes
DRC in the kit's KLayout deck and Magic's full rules, and matches its schematic in LVS. Its own
configuration, signoff/vt_slice.toml, holds the sense offset of the extracted slice alone, and
every macro bench simulates the extracted slice with the rest of the array as schematic and
estimated wire loads.

![layout of vt_slice](doc/vt_slice_layout.png)

The pins, the access and the sleep sequences are described in doc/datasheet.rst. The findings of
the design reviews and their tests are in doc/design_review.rst, the failures met on the way in
doc/failures.rst, the runs at the crossings of the specification's ranges in
doc/crossings.rst, the controller's Icarus testbench in doc/ctrl_bench.rst, and the controller's OpenROAD
flow and its constraints in doc/ctrl_flow.rst.

## Results

The latest run of `.ci/run` on a clean clone (commit 7228a87, this machine, 8 cores, empty HOME)
took 41 minutes and ended SIGNOFF PASS for both configurations, with the project's 102 tests
passing and an empty pending list (the row on the plan's stale sleep-entry sentence was added
after it). It met
model_agreement (worst 5.2% at ff_085C_1v98), logic_bench and logic_reset (0 and 0), the three flow
rows (0 markers, 1.13 ns setup, 0.29 ns hold slack) and the new rows input_setup and input_hold,
and caught all four planted faults. The datasheet's plots and per-corner tables
(doc/datasheet_figures.rst) are written from that run by `make plots`. The tables below are from the
earlier run of 61ab429 and are kept for the reruns and run times that they describe.

The figures below come from one run of `.ci/run` on a clean clone of commit 61ab429 on this
machine (8 cores), with an empty HOME. The read slice is simulated extracted in every macro bench
and the rest of the macro from its schematic with estimated wire loads, so a figure marked
"extracted" is from the macro with the extracted slice; the Python model is not built yet, so no
figure is from the model. The sense offset is untrimmed.

That run did not end green. Other simulations ran on the machine beside it, and the kernel killed
the read bench's runs at ff_085C_1v98 and fs_m20C_1v62 for lack of memory, so the rows of the read
bench had no value at those two corners and `signoff run signoff/vantram.toml` ended SIGNOFF FAIL.
Those two runs were repeated alone in the same clone (`signoff sim signoff/vantram.toml read`) and
their figures are in the tables, marked "rerun". Every other check of the run passed or stands on
the pending list; the project's tests, run in the same clone, passed (39 tests).
`signoff run signoff/vt_slice.toml` ended SIGNOFF PASS: DRC clean in the kit's KLayout deck and
Magic's full rules, LVS matching (69 devices, 29 ports), the row slice_offset met and the planted
layout fault caught.

| Row of the specification | Limit | Result | Worst corner | From | Status |
|---|---|---|---|---|---|
| function_tt: march, bits wrong or not read | 0 | 0 of 256 | tt_025C_1v80 | extracted | met |
| function: march at every corner | 0 | 0 of 256 at each corner | all five | extracted | met |
| tcq: clock to valid Q | 6 ns | 3.22 ns | ss_m20C_1v62 | extracted | met |
| tcq_stretch | 4 ns | 3.22 ns | ss_m20C_1v62 | extracted | stretch, met |
| bl_diff: bitline differential of the 4-sigma weak cell at SAE | 100 mV | 236 mV (rerun) | fs_m20C_1v62 | extracted | met |
| offset: sense offset sigma, 30 samples, tt | 10 mV | 4.92 mV | tt_025C_1v80 | extracted | met |
| wake: SLEEP falling to the first correct read | 40 ns | 36.1 ns | sf_085C_1v62 | extracted | met |
| sleep_current | 2 uA | 0.030 uA | ff_085C_1v98 | extracted | met |
| sleep_retention | 0 | 0 bits | ff_085C_1v98 | extracted | met |
| active_power | 400 uW | 254 uW | tt_025C_1v80 | extracted | met |
| rsnm_stretch | 150 mV | 244 mV | sf_085C_1v62 | schematic cell | stretch, met |
| slice_offset (the slice's own configuration) | 10 mV | 4.93 mV | tt_025C_1v80 | extracted slice alone | met |
| model_agreement | 15% | none | | | pending: model not built |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown samples (`signoff sim` of ctrl_bench, not from the CI run) | tt_025C_1v80 | RTL and Yosys netlist in Icarus | met |
| flow_violations, flow setup and hold slack | 0, 0 ns | not in that run; 0 markers, 1.128 ns setup, 0.291 ns hold from `signoff sim signoff/vantram.toml ctrl_flow` on 8767a04 | slow (setup), fast (hold) | routed controller, extracted | met |

Rows of the project's own, from the same run:

| Row | Bound | Result | Worst corner |
|---|---|---|---|
| replica_cap_match (replica's sense capacitance against column 3 with its data line, 1 MHz AC) | 5% | 3.0% (rerun) | ff_085C_1v98 |
| slice_extracted (wire capacitors inside the simulated vt_slice) | at least 1 | 345 | every corner |
| timer_untracked_share (trip to SAE over WL rise to trip) | 0.5 | 0.39 | sf_085C_1v62 |
| timer_dv_sae_row0 and row15, min and max (nominal cell, data lines) | 150 to 400 mV | 208 to 256 mV | ss and ff |
| timer_read_errors (self-timer block bench) | 0 | 0 bits | every corner |
| timer_mismatch_read_errors (30 samples at fs_m20C_1v62) | 0 | 0 bits in every sample | fs_m20C_1v62 |
| opposite_read_errors (power bench, each read of the opposite data, another column) | 0 | 0 bits | every corner |
| sleep_entry_errors (SLEEP 0.3, 1, 2, 2.7 and 3.5 ns after a write edge) | 0 | 0 bits | ss and fs cold |
| address_errors (row numbers, and four values in one row) | 0 | 0 bits | tt and ss cold |
| powerup_errors (supplies ramped with SLEEP low, then writes and reads) | 0 | 0 bits | every corner |
| wake_gclk_pulse (shortest GCLK pulse after wake) | 9 ns | 10.01 ns | fs_m20C_1v62 |
| wake_vvdd_min (VVDD during the first access after wake) | 90% | 97.3% | ff_085C_1v98 |
| sleep_settled (drift of the sleep current over its 4 us window) | 5% | 3.8% | ff_085C_1v98 |
| sleep_pin_current (A, D and WE held high in sleep) | 10 nA | 8 pA | ff_085C_1v98 |
| write_margin (static, fs cold) | 0 mV | 494 mV | fs_m20C_1v62 |
| bitcell_leakage | 3.7 nA | 0.074 nA | ff_085C_1v98 |

The pins A, D and WE, held high in sleep, drew 8 pA together. So small a figure looks to the
sign-off tool like one printed without its unit prefix, so the sleep bench tells the tool that it
is printed as meant. The weak cell's read current is 0.62 to 0.78 of the nominal cell's (the
linearised figure is printed beside it).

The read is small-signal: the nominal cell's data-line differential at SAE is 208 to 256 mV over
the five corners in the self-timer bench, against 425 to 673 mV before the self-timer was reworked,
and the word line of a read falls 0.11 to 0.18 ns after the detector's trip. The weak cell's
bitline differential at SAE is larger than its data-line differential (82 to 101 mV at tt, ss
and sf, 80 and 113 mV in the reruns at fs and ff), because the column mux lies between them.

### Mismatch of the self-timer

The timer's 30-sample mismatch run at fs_m20C_1v62 is part of CI; `make mismatch-ss` runs the same
at ss_m20C_1v62. Every sample read rows 0 and 15 right in both.

| Figure | fs_m20C_1v62 (CI run) | ss_m20C_1v62 (`make mismatch-ss`, commit f7d2567) |
|---|---|---|
| replica delay, row 0: mean, sigma | 155 ps, 6.5 ps | 181 ps, 8.3 ps |
| replica delay, row 15: mean, sigma | 155 ps, 8.8 ps | 181 ps, 10.5 ps |
| nominal differential at SAE, row 0: mean, sigma | 227 mV, 28.3 mV | 221 mV, 23.9 mV |
| nominal differential at SAE, row 15: mean, sigma | 220 mV, 21.7 mV | 217 mV, 18.8 mV |

### Time step of the wake bench

The latch comparators of vt_pgood decide in about 0.1 ns, so the wake bench was run with maximum
steps from 16 ns down to 0.5 ns (scratch runs of benches/wake.sp through scripts/ngrun, with KLU,
before the slice was drawn). No halving moved t_wake by as much as 0.2 ns, because the
truncation-error control, not the maximum step, follows the comparators' decisions in the macro; a
16 ns step gave the same run as 8 ns, since the clock's edges bind it. The wake bench keeps 8 ns.

| Maximum step | t_wake, ss_m20C_1v62 (ns) | t_wake, ff_085C_1v98 (ns) |
|---|---|---|
| 16 ns | 35.771 | 33.477 |
| 8 ns | 35.771 | 33.477 |
| 4 ns | 35.785 | 33.468 |
| 2 ns | 35.788 | 33.454 |
| 1 ns | 35.738 | 33.459 |
| 0.5 ns | 35.753 | 33.433 |

The other macro benches keep a 2 ns maximum step; their figures are error counts, currents and
powers, not times. The read bench and the self-timer bench tighten the truncation tolerance
(`trtol=1`), because the default stepped across the 50 ps edges of the sense path.

### Run time

In the run above, `make test` took 58 minutes of wall time on 8 cores, with both configurations
side by side. These are the wall times of each bench's runs, from scripts/run_times.py. Each run
of ngspice is single-threaded, but in this run other simulations shared the machine, so runs
outnumbered cores for much of it and a run's wall time overstates its CPU time: the march at
tt_025C_1v80, run alone with the same netlist earlier, took 19.2 minutes, against the 35.8 minutes
of its longest run here, and the sleep bench 11 minutes against 15.3.

| Bench | Runs | Longest run (min) | All runs (min) |
|---|---|---|---|
| march | 5 | 35.8 | 170.4 |
| sleep_entry | 10 | 3.3 | 30.1 |
| timer_mc | 30 | 1.2 | 27.5 |
| wake | 5 | 4.5 | 21.3 |
| read | 5 | 6.3 | 20.1 |
| power | 5 | 4.1 | 19.6 |
| address | 2 | 8.5 | 16.8 |
| sleep | 1 | 15.3 | 15.3 |
| powerup | 5 | 2.8 | 12.4 |
| offset (macro configuration) | 30 | 0.3 | 6.3 |
| timer | 5 | 1.3 | 6.0 |
| wmargin, rsnm, bitcell | 11 | 0.9 | 1.0 |
| offset (slice configuration, beside DRC, LVS and its fault) | 30 | 3.0 | 20.3 |
| planted fault no_first_load (wake bench, five corners) | 5 | | 3.5 (wall time of all five) |

From runs alone on this machine (march 19.2 minutes a corner, sleep 11, the others as in the
table's longest runs or less), the whole of CI needs about 235 CPU minutes, the march being the
longest run. A machine of the same kind has been 2.3 times slower, so every long bench has a time
limit of at least three times its run here. Each macro run of ngspice holds about 2.5 GB, so the
Makefile bounds the parallel runs by memory as well as by cores, and nothing else may run beside
the checks.

### Known limits of these figures

- The slice is extracted for capacitance only, and only the slice is drawn: the other 14 rows of
  bitline, bits 1 to 3, the replica column and the periphery carry estimated wire loads.
- The weak-cell shift is applied to the product cell at row 15 of the array, outside the drawn
  slice.
- The replica's capacitance is matched at 1 MHz with RBL at VDD, where the detector's pmos is off;
  during the swing its gate takes more charge (design review, finding T3).
- The VGOOD comparator of vt_pgood trips at 87 to 91% of VDD over the corners in its block bench
  (doc/crossings.rst), not at 90% exactly; the wake bench's row on VVDD during the first access
  holds at 97% or more.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the controller's netlist, the macro and its benches, and runs the march at tt_025C_1v80 |
| `make test` | the CI: builds everything, runs `signoff run` on each configuration in signoff/ side by side, prints signoff/pending and runs the project's own tests |
| `make layout` | draws the read slice in Magic into build/layout/vt_slice.gds |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI (scripts/crossings.py), into build/crossings/report.md |
| `make mismatch-ss` | the self-timer's 30-sample mismatch run at ss_m20C_1v62, outside CI |
| `make flow` | the controller through the kit's OpenROAD flow and its timing at the slow and fast corners, into build/flow (the ctrl_flow bench's run) |
| `make area` | the macro's area estimated from the drawn slice (scripts/area_estimate.py, run with $PYTHON_EXE for its klayout module) |
| `make plots LABEL=...` | the datasheet's plots and per-corner tables (scripts/plot_datasheet.py) from the figures of a whole run in build/signoff/vantram, or RUN=folder, named by LABEL |

The sign-off command `signoff` is a tool the project needs. It is installed on the build machines
and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its best
figure and its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, each device with the reason for its size |
| macro/ | the levels above the leaves: vt_slice, vt_colgroup, vt_array and vantram, with the estimated wire loads; vt_array and vantram are written by scripts/gen_macro.py |
| layout/ | the Magic scripts that draw vt_slice and its sense cell; no GDS is kept |
| rtl/ | the controller, vt_ctrl.sv |
| model/ | the read model, read_model.py, whose command bench is benches/model_bench.py |
| flow/ | the controller's OpenROAD flow configuration, its SDC and the flow's hook scripts |
| benches/ | the macro benches (written by scripts/gen_benches.py, except read.py, sense_cap.py, rsnm.py, offset.sp, wmargin.sp and bitcell.sp), block benches under benches/block/, and the controller's Icarus testbench under benches/ctrl/ with its runner ctrl_bench.py |
| signoff/ | the locked limits, the project's two configurations and the pending list |
| scripts/ | synthesis, the flow runner, the netlist writer, the generators, the weak-cell shift, the crossings runner, the layout picture, the area estimate, the datasheet's plots and the run-time report |
| doc/ | the datasheet with its plots and per-corner tables (written by scripts/plot_datasheet.py), the read model, the design review, the failures, the crossings, the controller's testbench and flow, and the picture of the slice (written by scripts/plot_layout.py) |
| tests/ | the project's own tests, and the planted faults under tests/faults/ |
