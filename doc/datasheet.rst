Vantram datasheet
=================

Vantram is a 64-word by 4-bit single-port SRAM macro on SKY130 for always-on
logic. It reads by small-signal sensing, with the sense enable timed by a
replica bitline, and it sleeps with its array powered and its periphery cut
off by a PMOS header. It reads and writes at 50 MHz from 1.62 to 1.98 V and
from -20 to 85 C.

The read slice (bit 0's precharges, column mux and sense amplifier, the
replica detector and a 2 by 2 tile of bitcells) is drawn and extracted; the
rest of the macro is simulated from its schematic with estimated wire loads.
Every figure below says whether it comes from the macro with the extracted
slice, from a block bench on the schematic, or from the model, and names the
run that made it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 8 80

   * - Pin
     - Dir
     - Function
   * - CLK
     - in
     - A rising edge starts one access (a read when WE is low) only if READY
       is high at that edge. An edge that meets SLEEP rising starts a whole
       access or none.
   * - A[5:0]
     - in
     - A[5:2] selects one of 16 rows, A[1:0] one column of each bit's 4:1 mux.
   * - D[3:0], WE
     - in
     - Write data and write enable, sampled with A at the rising edge.
   * - SLEEP
     - in
     - High requests sleep. It may rise or fall at any time, with the clock
       running or stopped low or high. Once raised, it must stay high for at
       least one clock period (20 ns).
   * - Q[3:0]
     - out
     - Data of the last read, held through writes, valid until SLEEP rises,
       low while the periphery is isolated.
   * - READY
     - out
     - Falls at once when SLEEP rises; rises at a falling edge of CLK once a
       read would be right.
   * - VDD, VSS
     -
     - The rail, 1.62 to 1.98 V.
   * - VDDC
     -
     - The controller's supply, on the same rail as VDD, a pin of its own so
       that its current can be measured apart.

A, D and WE must change only while CLK is low, so that they are steady through
the setup and hold around the rising edge. An access that has started always
completes. SLEEP and the clock meet in an arbiter, which decides between CLK
rising and the stop: if SLEEP rises well before an edge, the edge starts no
access, and if it rises well after, the edge's access is performed and
completes normally. Within the arbitration window between the two (SLEEP from
19 ps before to 3 ps after the edge at the pins, found in 10 ps steps at
ss_m20C_1v62 and ff_085C_1v98 by the arbiter bench on commit 9644f69), the edge
starts a whole access or none, and the access, where there is one, may start
late while the arbiter resolves (GCLK rose up to 0.89 ns after CLK at
ss_m20C_1v62 in that run, against 0.65 ns with SLEEP clear of the edge), which
the rule for A, D and WE above already covers. The host must not count on an
edge after it raises SLEEP. The array powers up holding random data, and the
macro wakes by itself if SLEEP is low at power-up.

Operation
---------

An access starts when the gated clock rises. The registers take A, D and WE,
the precharges turn off and the row predecode settles. The word line enable
rises after a copy of the register and predecode delay, so the selected word
line and the replica word line rise together. Eight replica cells discharge the
replica bitline, whose capacitance matches that of a selected bitline with its
data line and sense amplifier input. When the replica bitline falls to 0.49 to
0.63 of VDD (over the corners) the detector raises DET, which fires the sense
amplifiers and, on a read, ends the word line pulse within 0.2 ns, so that the
bitlines keep a small-signal swing.
The output latches load on LAT, the precharges return, and IDLE rises once the
replica bitline is restored. A write holds the word line for the replica delay
plus an extension of at least three times the cell's flip time at
fs_m20C_1v62, and does not fire the sense amplifiers.

All 16 cells of the selected row are read on every access, and the mux passes
one column of each bit. On a write the other 12 columns of the row see a read.

Sleep and wake
--------------

When SLEEP rises, READY falls at once. The clock gate is a mutual-exclusion
arbiter on VDDC (``vt_arbiter``) between CLK rising and the stop request: a
GCLK pulse is CLK while the clock holds the arbiter's grant, so it is whole or
absent, and a metastability filter shows neither grant while the arbiter is
undecided. Once the stop holds the grant, no edge passes until wake. Entry
needs no clock edge. Once the arbiter has decided (the stop holds the grant,
or the clock holds it with no access behind it, or the access of the clock's
grant has ended) and no access is in flight (the controller's busy record is
clear), or at once if VGOOD is low, the controller raises CLAMP (word line
clamps on) and ISO (Q low, GCLK forced off), then HDR_OFF, which turns the
header off. With the clock stopped high, GCLK therefore falls once the access
of its edge is over. The header then pulls VVDD to VSS through a small nfet,
so the periphery sits at known levels and the sleep current settles.

When SLEEP falls, HDR_OFF falls and VVDD soft-starts while CLAMP, ISO and PRST
hold the periphery idle with both precharges on and the output latches
cleared. VGOOD rises when VVDD passes 87 to 91% of VDD (over the corners) with
the header's last stage on, and RGOOD when the replica bitline is precharged.
The controller then sets its awake latch and releases CLAMP, ISO and PRST.
READY rises at the next falling edge of CLK, and the access edge after it is
the first that the macro takes. The worst clock phase costs 1.5 periods from
RGOOD to that edge. The wake time t_wake runs from SLEEP falling to valid Q of
the first read.

.. image:: plot_wake.png
   :width: 420

The plot shows the wake bench's first clock phase at tt_025C_1v80 in the macro
with the extracted slice; the run is named on the plot.

Timing and electrical figures
-----------------------------

The per-corner figures are in the tables below, written by
``scripts/plot_datasheet.py`` from the figures of one whole sign-off run. The
setup and hold of A, D and WE are taken at a 10% push-out of the input
register's clock-to-Q, for both data edges, from the start of the data
source's 100 ps ramp to the middle of the clock source's ramp, so the listed
hold is 50 ps shorter than a half-rail to half-rail figure and the setup 50 ps
longer. The arbiter and the clock gate delay GCLK by about 0.65 ns at
ss_m20C_1v62, so the register still captures data that changes shortly
after CLK rises: a negative setup is the true figure. The controller's cells
in that bench come from the kit's standard-cell netlists, which carry no
junction areas or cell wiring, so GCLK comes later on silicon and the hold
there is longer than listed. A host must therefore keep to the pin rule above
and not time its data to the listed hold. tcq is the worst read of both data
values from the CLK pin to Q at half the rail.

.. include:: datasheet_figures.rst

.. image:: plot_tcq.png
   :width: 420

.. image:: plot_dv_sae.png
   :width: 420

Sense margin
------------

The sense amplifier's offset is untrimmed. Its sigma comes from 30 fixed-seed
mismatch samples of the extracted slice at tt_025C_1v80; the model predicts it
at every corner from the input pair's and the latch's sensitivities and the
kit's mismatch. The differential at sense enable of the nominal cell comes
from the self-timer's block bench, and that of a cell 4 sigma weak in read
current from the macro with the extracted slice. The sense noise is an
estimate: ngspice has no periodic noise analysis, so it is the input-referred
noise of a .noise analysis of the amplifier biased as at sense enable, before
the latch regenerates.

Area
----

The read slice is 15.75 um wide and 41.48 um tall (653.3 um^2). The rest of
the macro is not drawn, so its area is an estimate (``make area`` on commit
9adbd9d,
``scripts/area_estimate.py``): the array at the drawn tile's pitch, each bit's
column periphery at the drawn slice's area, the undrawn periphery from its
gate width at two densities (the kit's standard cells and the drawn slice),
and the controller's standard cells at half density. The estimate does not
count the wiring between blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Part
     - Area (um^2, estimate)
     - Basis
   * - array
     - 2,162
     - 272 cells at 7.95 um^2 (2.20 by 3.60 um)
   * - column periphery
     - 2,359
     - 4 bits at the slice's 589.7 um^2 outside its tile
   * - other periphery
     - 2,315 to 9,620
     - 1,481 um of gate width at 1.56 to 6.50 um^2 per um
   * - controller
     - 393
     - 22 standard cells
   * - macro
     - 7,229 to 14,534
     - sum of the above, without the wiring between blocks

Layout
------

The read slice is drawn in Magic from the kit's device generators
(``layout/vt_slice.tcl`` and ``layout/vt_sense.tcl``, ``make layout``). The
bitcells are drawn under logic rules at a 2.20 um column pitch, and the
precharges and the column mux are pitch-matched to them. The sense
amplifier's input pair is a cross quad with a dummy at each end, its latch
pairs are interdigitated, and the wiring of each differential pair mirrors
about the amplifier's axis.

.. image:: vt_slice_layout.png
   :width: 300
