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
VDDC ->| vt_arbiter       |----------->| vt_dff x11                   |
       | vt_ctrl (hd):    |            +---+-----------+----------+---+
       | gate, sleep/wake |    PRST        |           |          |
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
doc/crossings.rst, the controller's Icarus testbench in doc/ctrl_bench.rst, the controller's OpenROAD
flow and its constraints in doc/ctrl_flow.rst, the clock arbiter and its bench in doc/arbiter.rst,
the self-timer and its replica column in doc/self_timer.rst, and the read model in doc/model.rst.

## Results

The table below is from one run of `.ci/run` on a clean clone of commit 1794bf8 on this machine
(8 cores, empty HOME), which took 66 minutes. It ended SIGNOFF PASS for vt_slice and SIGNOFF FAIL
for vantram: every row was met, but the planted fault narrow_detector_pmos was not counted as
caught, because the model bench stopped at ss_m20C_1v62 on the faulty circuit (doc/failures.rst,
"Planted detector fault stopped the model at the slow corner"). That was mended in the next
commits, and the patched model bench at that corner then failed model_dv_sae_max as it should
(491 mV). The project's tests did not run in that CI run, because `make test` stops when a
configuration fails. A later run of `.ci/run` on a clean clone of 584148a, which changed only
documents, ended SIGNOFF PASS for both configurations with every row met and every planted fault
caught, and all 114 tests passed. It took 137 minutes and 633 CPU minutes on this machine, whose
benches ran 1.5 to 3 times slower that day than in the run of the table (the power bench 5.2
against 3.4 minutes, the arbitration bench 48 against 16 minutes a corner).

The table gives each row of both configurations at its worst point. Its Netlist column is the
sign-off command's: "schematic" for the macro configuration, whose benches simulate the drawn
slice vt_slice extracted inside an otherwise schematic macro (row slice_extracted counts the 345
wire capacitors of the simulated slice), and "layout" for the slice's own configuration; the rows
whose names start with model_ come from the Python model. The sense offset is untrimmed. The
run-time table is of the same run, from the run folders' file times (scripts/run_times.py). The
Makefile never runs more simulations than cores, so the wall times stand for CPU time: their sum,
312 minutes, is 25% over the budget of 250 CPU minutes, after the arbitration bench (32 minutes)
and the new sleep-entry cases (about 15) were added. The longest march, at 22.6 minutes, is over
the marches' 18 minutes, and the arbitration bench's 16.3 minutes is over the 16 of every other
run. These misses are listed in signoff/pending. The datasheet's per-corner tables and plots (doc/datasheet_figures.rst) are written
from the same run by `make plots`.

<!-- written by scripts/results_table.py from the CI run of 1794bf8; do not edit -->
| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt | at most 0 bits | 0 bits | tt_025C_1v80 | schematic | met |
| function | at most 0 bits | 0 bits | tt_025C_1v80 | schematic | met |
| tcq | at most 6 ns | 3.581 ns | ss_m20C_1v62 | schematic | met |
| tcq_stretch | at most 4 ns | 3.581 ns | ss_m20C_1v62 | schematic | stretch, met |
| bl_diff | at least 100 mV | 295.6 mV | fs_m20C_1v62 | schematic | met |
| offset | at most 10 mV | 4.921 mV | tt_025C_1v80, sigma of 30 samples | schematic | met |
| wake | at most 40 ns | 38.04 ns | ss_m20C_1v62 | schematic | met |
| sleep_current | at most 2 uA | 0.02839 uA | ff_085C_1v98 | schematic | met |
| sleep_retention | at most 0 bits | 0 bits | ff_085C_1v98 | schematic | met |
| active_power | at most 400 uW | 292.6 uW | tt_025C_1v80 | schematic | met |
| rsnm_stretch | at least 150 mV | 244 mV | sf_085C_1v62 | schematic | stretch, met |
| model_agreement | at most 15 % | 5.015 % | ff_085C_1v98 | schematic | met |
| logic_bench | at most 0 checks | 0 checks | tt_025C_1v80 | configured | met |
| logic_reset | at most 0 samples | 0 samples | tt_025C_1v80 | configured | met |
| flow_violations | at most 0 markers | 0 markers | tt_025C_1v80 | configured | met |
| flow_setup_slack | at least 0 ns | 1.11 ns | tt_025C_1v80 | configured | met |
| flow_hold_slack | at least 0 ns | 0.2586 ns | tt_025C_1v80 | configured | met |
| bitcell_leakage | at most 3.7 nA | 0.07435 nA | ff_085C_1v98 | schematic | met |
| bitcell_read_current | at least 20 uA | 83.94 uA | ss_m20C_1v62 | schematic | stretch, met |
| write_margin | at least 0 mV | 493.6 mV | fs_m20C_1v62 | schematic | met |
| write_flip | at most 1 ns | 0.1627 ns | fs_m20C_1v62 | schematic | stretch, met |
| replica_cap_match | at most 5 % | 3.042 % | ff_085C_1v98 | schematic | met |
| slice_extracted | at least 1 capacitors | 345 capacitors | tt_025C_1v80 | schematic | met |
| weak_cell_ratio | at most 0.9  | 0.7828  | ff_085C_1v98 | schematic | stretch, met |
| timer_read_errors | at most 0 bits | 0 bits | tt_025C_1v80 | schematic | met |
| timer_untracked_share | at most 0.5  | 0.4392  | sf_085C_1v62 | schematic | met |
| timer_dv_sae_row0_min | at least 150 mV | 213.4 mV | fs_m20C_1v62 | schematic | met |
| timer_dv_sae_row0_max | at most 400 mV | 244.2 mV | ff_085C_1v98 | schematic | met |
| timer_dv_sae_row15_min | at least 150 mV | 212.2 mV | fs_m20C_1v62 | schematic | met |
| timer_dv_sae_row15_max | at most 400 mV | 239.1 mV | ff_085C_1v98 | schematic | met |
| timer_mismatch_read_errors | at most 0 bits | 0 bits | fs_m20C_1v62 sample 1 | schematic | met |
| timer_rep_sigma_row0 | at most 0.013 ns | 0.006477 ns | fs_m20C_1v62, sigma of 30 samples | schematic | stretch, met |
| timer_rep_sigma_row15 | at most 0.013 ns | 0.009013 ns | fs_m20C_1v62, sigma of 30 samples | schematic | stretch, met |
| timer_dv_trip_row0 | at least 100 mV | 122.2 mV | fs_m20C_1v62 | schematic | stretch, met |
| timer_dv_sae_row0 | at least 180 mV | 213.4 mV | fs_m20C_1v62 | schematic | stretch, met |
| timer_dv_trip_row15 | at least 100 mV | 119.1 mV | fs_m20C_1v62 | schematic | stretch, met |
| timer_dv_sae_row15 | at least 180 mV | 212.2 mV | fs_m20C_1v62 | schematic | stretch, met |
| opposite_read_errors | at most 0 bits | 0 bits | tt_025C_1v80 | schematic | met |
| wake_gclk_pulse | at least 9 ns | 9.759 ns | fs_m20C_1v62 | schematic | met |
| wake_vvdd_min | at least 90 % | 97.45 % | ff_085C_1v98 | schematic | met |
| sleep_pin_current | at most 0.01 uA | 4.817e-05 uA | ff_085C_1v98 | schematic | met |
| sleep_settled | at most 5 % | 2.611 % | ff_085C_1v98 | schematic | met |
| sleep_entry_errors | at most 0 bits | 0 bits | ss_m20C_1v62 t_entry=-1n | schematic | met |
| sleep_entry_stopped_errors | at most 0 bits | 0 bits | ss_m20C_1v62 stopped=1 | schematic | met |
| address_errors | at most 0 bits | 0 bits | tt_025C_1v80 | schematic | met |
| input_setup | at most 1 ns | -0.252 ns | ff_085C_1v98 | schematic | met |
| input_hold | at most 1 ns | 0.6328 ns | ss_m20C_1v62 | schematic | met |
| powerup_errors | at most 0 bits | 0 bits | tt_025C_1v80 | schematic | met |
| model_dv_sae_min | at least 150 mV | 218.8 mV | fs_m20C_1v62 | schematic | met |
| model_dv_sae_max | at most 400 mV | 251.1 mV | ff_085C_1v98 | schematic | met |
| model_rep_sigma | at most 13 ps | 9.235 ps | ss_m20C_1v62 | schematic | stretch, met |
| model_offset_sigma | at most 10 mV | 5.829 mV | ff_085C_1v98 | schematic | stretch, met |
| model_noise_estimate | at most 1000 uV | 836.9 uV | ff_085C_1v98 | schematic | stretch, met |
| arbiter_split_captures | at most 0 runs | 0 runs | ss_m20C_1v62 | schematic | met |
| arbiter_runt_pulses | at most 0 pulses | 0 pulses | ss_m20C_1v62 | schematic | met |
| arbiter_entry_misses | at most 0 runs | 0 runs | ss_m20C_1v62 | schematic | met |
| slice_offset | at most 10 mV | 4.93 mV | tt_025C_1v80, sigma of 30 samples | layout | met |

| Configuration | Bench | Runs | Longest run (min) | All runs (CPU min) |
|---|---|---|---|---|
| vantram | address | 2 | 7.3 | 14.3 |
| vantram | arbiter | 2 | 16.3 | 31.6 |
| vantram | bitcell | 5 | 0.0 | 0.0 |
| vantram | ctrl_bench | 1 | 0.9 | 0.9 |
| vantram | ctrl_flow | 1 | 1.2 | 1.2 |
| vantram | march | 5 | 22.6 | 106.2 |
| vantram | model | 5 | 1.3 | 6.1 |
| vantram | offset | 30 | 0.2 | 3.8 |
| vantram | power | 5 | 3.4 | 16.2 |
| vantram | powerup | 5 | 2.2 | 10.0 |
| vantram | read | 5 | 2.8 | 13.4 |
| vantram | rsnm | 5 | 0.0 | 0.1 |
| vantram | setup_hold | 5 | 3.1 | 14.6 |
| vantram | sleep | 1 | 14.1 | 14.1 |
| vantram | sleep_entry | 16 | 2.5 | 37.2 |
| vantram | timer | 5 | 1.0 | 4.7 |
| vantram | timer_mc | 30 | 0.7 | 14.6 |
| vantram | wake | 5 | 2.8 | 13.4 |
| vantram | wmargin | 1 | 0.8 | 0.8 |
| vt_slice | offset | 30 | 0.4 | 8.3 |
| all | | | | 312 |

### Known limits of these figures

- The slice is extracted for capacitance only, and only the slice is drawn: the other 14 rows of
  bitline, bits 1 to 3, the replica column and the periphery carry estimated wire loads.
- The weak-cell shift is applied to the product cell at row 15 of the array, outside the drawn
  slice.
- The replica's capacitance is matched at 1 MHz with RBL at VDD, where the detector's pmos is off;
  during the swing its gate takes more charge (design review, finding T3).
- The replica's eight cells holding 1 pull RBL up once it falls a threshold below VDD, which a
  real bitline does not see; the timer rows are met with it (design review, finding C5).
- The arbitration bench steps SLEEP against CLK by 10 ps. The arbiter's resolution below that
  step, whose delay grows without bound as the two edges meet, is not simulated; the datasheet's
  rule that A, D and WE change only while CLK is low covers it.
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
| `python3 scripts/results_table.py signoff/*.toml --label ...` | the README's results and run-time tables from the runs in build/signoff
| `make plots LABEL=...` | the datasheet's plots and per-corner tables (scripts/plot_datasheet.py) from the figures of a whole run in build/signoff/vantram, or RUN=folder, named by LABEL |

The sign-off command `signoff` is a tool the project needs. It is installed on the build machines
and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its best
figure and its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, each device with the reason for its size, and vt_arbiter.v, the clock arbiter's behavioural model for the controller's Icarus testbench |
| macro/ | the levels above the leaves: vt_slice, vt_colgroup, vt_array, vt_replica and vantram, with the estimated wire loads; vt_array, vt_replica and vantram are written by scripts/gen_macro.py |
| layout/ | the Magic scripts that draw vt_slice and its sense cell; no GDS is kept |
| rtl/ | the controller, vt_ctrl.sv |
| model/ | the read model, read_model.py, whose command bench is benches/model_bench.py |
| flow/ | the controller's OpenROAD flow configuration, its SDC and the flow's hook scripts |
| benches/ | the macro benches (written by scripts/gen_benches.py, except read.py, sense_cap.py, rsnm.py, offset.sp, wmargin.sp and bitcell.sp), block benches under benches/block/, and the controller's Icarus testbench under benches/ctrl/ with its runner ctrl_bench.py |
| signoff/ | the locked limits, the project's two configurations and the pending list |
| scripts/ | synthesis, the flow runner, the netlist writer, the generators, the weak-cell shift, the crossings runner, the layout picture, the area estimate, the datasheet's plots and the run-time report |
| doc/ | the datasheet with its plots and per-corner tables (written by scripts/plot_datasheet.py), the read model, the design review, the failures, the crossings, the controller's testbench and flow, and the picture of the slice (written by scripts/plot_layout.py) |
| tests/ | the project's own tests, and the planted faults under tests/faults/ |
