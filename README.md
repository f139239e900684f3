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
      | 16 x 16 vt_bitcell: bit 3 | bit 2 | bit 1 | bit 0 | RBL (2 of 16 active)
      +----------------------------------------------------------+--+
        vt_precharge x4, vt_colmux, vt_sa per bit; vt_wdrv per bit
                                       |
                      vt_dout x4: latch on VVDD, Q driver on VDD
                                       |
                                    Q[3:0]
```

The pins, the access and the sleep sequences are described in doc/datasheet.rst. The findings of
the design review and their tests are in doc/design_review.rst, and the failures met on the way in
doc/failures.rst.

## Results

RESULTS

## Commands

| Command | What it does |
|---|---|
| `make` | builds the controller's netlist, the macro and its benches, and runs the march at tt_025C_1v80 |
| `make test` | the CI: builds everything, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs the project's own tests |

The sign-off command `signoff` is a tool the project needs. It is installed on the build machines
and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its best
figure and its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf subcircuit a file, each device with the reason for its size |
| macro/ | the levels above the leaves: vt_slice, vt_colgroup, vt_array and vantram, with the estimated wire loads; vt_array and vantram are written by scripts/gen_macro.py |
| rtl/ | the controller, vt_ctrl.sv |
| benches/ | the macro benches (written by scripts/gen_benches.py, except read.py, offset.sp, rsnm.sp, wmargin.sp and bitcell.sp), and block benches under benches/block/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| scripts/ | synthesis, the netlist writer, the generators, the weak-cell shift and the run-time report |
| tests/ | the project's own tests, and the planted faults under tests/faults/ |
