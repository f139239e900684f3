Vantram datasheet
=================

Vantram is a 64-word by 4-bit single-port SRAM macro on SKY130. It reads by
small-signal sensing, with the sense enable timed by a replica bitline, and it
sleeps with its array powered and its periphery cut off by a PMOS header.
The read slice (bit 0's precharges, column mux and sense amplifier, the
replica detector and a 2 by 2 tile of bitcells) is drawn and extracted; the
rest of the macro is simulated from its schematic with estimated wire loads.
The macro's area is not known yet.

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
     - A rising edge starts one access (a read when WE is low) if READY was
       high at the falling edge before it.
   * - A[5:0]
     - in
     - A[5:2] selects one of 16 rows, A[1:0] one column of each bit's 4:1 mux.
   * - D[3:0], WE
     - in
     - Write data and write enable, sampled with A at the rising edge.
   * - SLEEP
     - in
     - High requests sleep. It may change at any time. CLK must fall once
       after SLEEP rises before the clock may stop.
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

A, D and WE change while CLK is low and meet setup and hold around the rising
edge. With the clock running, SLEEP stops accesses from the rising edge after
the next falling edge, so one access can still be performed after SLEEP rises,
and it completes normally. The array powers up holding random data, and the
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

Sleep entry waits until no access is enabled or in flight, then raises the
word line clamps and the isolation, then turns the header off. Wake turns the
header on with a soft start while the periphery is held idle with both
precharges on and the output latches cleared; the macro is awake once VVDD is
above 90% of VDD with the header's last stage on and the replica bitline is
precharged. READY rises at the next falling edge of CLK.

Sense offset
------------

The sense amplifier's offset is untrimmed.

Layout
------

The read slice is drawn in Magic from the kit's device generators
(``layout/vt_slice.tcl`` and ``layout/vt_sense.tcl``, ``make layout``). It is
15.75 um wide and 41.48 um tall (653.3 um^2). The bitcells are drawn under logic
rules at a 2.20 um column pitch, and the precharges and the column mux are
pitch-matched to them. The sense amplifier's input pair is a cross quad with a
dummy at each end, its latch pairs are interdigitated, and the wiring of each
differential pair mirrors about the amplifier's axis.

.. image:: vt_slice_layout.png
   :width: 300
