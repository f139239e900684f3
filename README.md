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

The table below is from one run of `.ci/run` on a clean clone of commit CICOMMIT on this machine
(8 cores, empty HOME), which took CIMINUTES minutes and ended CIVERDICT, with the project's CITESTS
tests passing and an empty pending list. It gives each row of both configurations at its worst
point; the Netlist column says whether the figure comes from the schematic or from a netlist with
an extracted cell (the read slice, vt_slice), and the Python model's rows come from the model bench.
The sense offset is untrimmed. The run-time table is of the same run, from the run folders' file
times (scripts/run_times.py), with other runs sharing the machine, so a run's wall time overstates
its CPU time. The datasheet's per-corner tables and plots (doc/datasheet_figures.rst) are written
from the same run by `make plots`.

RESULTSTABLE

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
  rule that A, D and WE stay until CLK falls after an edge that SLEEP may meet covers it.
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
