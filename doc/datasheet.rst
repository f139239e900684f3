Vantram datasheet
=================

Vantram is a 64-word by 4-bit single-port SRAM macro on SKY130. It reads by
small-signal sensing, with the sense enable timed by a replica bitline, and it
sleeps with its array powered and its periphery cut off by a PMOS header.
Figures in this document are from the schematic with estimated wire loads; the
read slice is not drawn yet, so no figure is from an extracted layout, and the
macro's area is not known yet.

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
line and the replica word line rise together. Two replica cells discharge the
replica bitline, which carries the whole load of a selected bitline's sense
path. When the replica bitline crosses about half of VDD the detector raises
DET, which fires the sense amplifiers and ends the word line pulse of a read.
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
