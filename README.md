# Vantram

Vantram is a 256-bit (64 words by 4 bits) single-port SRAM macro on SKY130 for the always-on
sensor hub of a wearable heart-rate chip. It reads by small-signal sensing, timed by a replica
bitline, and sleeps with its array powered and its periphery cut off by a PMOS header. It runs
from one rail of 1.62 to 1.98 V over -20 to 85 C at 50 MHz. Every block is hand-written SPICE on
the kit's nfet_01v8 and pfet_01v8, and the controller is SystemVerilog synthesised to
sky130_fd_sc_hd cells and simulated as transistors in every macro testbench.

```
            CLK SLEEP                      A[5:0] D[3:0] WE
              |   |                              |
        +-----v---v------+   GCLK   +------------v-----------+
VDDC -->| vt_ctrl (hd)   |--------->| vt_dff x11 (A, D, WE)  |
        | clock gate,    |          +--+---------+-------+---+
        | sleep, wake    |   PRST     |         |       |
        +--+--+--+--+----+----------+ |         |       |
   HDR_OFF |  |  |  | IDLE        | | vt_predec x2   vt_coldec
           |  |  |  +--<----------+-+-----+   |       |
   +-------v--+--+---+             |       |   |       | RSEL_B, WSEL
   | vt_header       | VVDD        |  vt_timer <-- DET -------------+
   | vt_pgood (VGOOD,|-------->    |  PRE_B WLEN SAE WEN LAT         |
   |   RGOOD)        |             |       |                         |
   | vt_clamps (WL)  |        vt_wldrv x16 + replica    vt_detector (RBL)
   +-----------------+             |  WL[15:0]  RWL            |
                                   v                           |
            +------------------------------------------------+-+--+
            | 16 x 16 vt_bitcell, bit 3 | bit 2 | bit 1 | bit 0 |RBL|
            +-----------------+-------+-------+-------+-------+---+
                  vt_precharge x4, vt_colmux, vt_sa, vt_wdrv per bit
                                   |
                         vt_dout x4 (latch on VVDD, Q driver on VDD, ISO)
                                   |
                                Q[3:0]
```

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make` | builds the controller's netlist, the macro and its benches, and runs the march at tt_025C_1v80 |
| `make test` | the CI: builds everything, runs `signoff run` on each configuration in signoff/, prints signoff/pending and runs the project's own tests |

The sign-off command `signoff` is a tool the project needs; it is installed on the build
machines and is not part of this repository. Its last line is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
