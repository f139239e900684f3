Read model
==========

The read model (``model/read_model.py``) predicts the data-line differential
at sense enable for the nominal cell of rows 0 and 15, the replica delay and
its spread, and the sense offset, at one corner. The command bench ``model``
(``benches/model_bench.py``) runs the block simulations that give the model its
parameters at that corner, evaluates the model, runs a short transistor read to
compare with, and prints the error. Nothing is cached between corners or shared
with another bench.

Equations
---------

The selected bitline discharges through the cell, and the column mux passes
the charge on from the data line:

.. math::

   \frac{dQ_{BL}}{dt} = I_{cell}(V_{WL}, V_{BL}) - I_{mux}(V_{DL}, V_{BL}),
   \qquad \frac{dQ_{DL}}{dt} = I_{mux}(V_{DL}, V_{BL})

where each node's voltage comes from its own charge curve :math:`Q(\Delta V)`
from VDD, so the bitline's slew follows the cell current and the load as the
swing grows. The replica bitline discharges through k = 8 replica cells,

.. math::

   \frac{dQ_R}{dt} = k\, I_{rep}(V_{RWL}, V_{RBL}),

until it reaches the detector's trip point. With the detector's delay this
gives t_rep, counted from the row word line's 50% point. The cell then runs
until t_rep + t_u, where t_u is the untracked delay from the trip to SAE, and
the word line's own fall ends the cell current, so its tail is counted once.
With constant current and capacitance this reduces to
t_rep = C_S dV_trip / (k I_cell) and dV = I_cell (t_rep + t_u) / C_S.

The replica delay's sigma is the root sum of squares of each device's
threshold sigma times its sensitivity: the replica cells' pass gate and pull
down (one cell's share is a k-th of that of all cells shifted at once), the
detector's two devices, and the word-line drivers of row 0 and of the replica,
whose skew moves the replica's start against the row's. The offset sigma comes
the same way from the sense amplifier's input pair and latch, each device's
response referred to the input by the response to 1 mV of input. The
threshold sigmas are the kit's mismatch terms for each device's W and L, read
from the simulated netlist. The model draws no mismatch samples of its own.

Parameters and where they come from
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run (at the same corner, through the header and netlist of the run)
   * - I_cell, I_rep, I_mux
     - nested DC sweeps of a bitcell holding 0, a replica cell and a selected
       mux over word-line (or data-line) and bitline voltage, and of the
       replica cell with each device's threshold stepped
   * - trip point
     - DC sweep of the detector, and with each device stepped
   * - Q(dV) of the replica bitline, t_u, word-line shapes
     - the timer's column group read once, with the active replica cells'
       current replaced by a sink that draws k times the measured replica
       current, while a copy of the generated replica column keeps every
       cell's gates on RWL; the sink's charge against RBL's drop from VDD to
       the trip includes the detector's gate charge and the current that the
       cells holding 1 feed back into RBL during the swing
   * - Q(dV) of the bitline and data line
     - sinks draining BL3 and DL of bit 0's column from VDD towards VSS,
       integrated into charge curves
   * - word-line skew gains
     - row 0's and the replica's word-line drivers on that run's WLEN, each
       device stepped
   * - offset gains
     - the sense amplifier biased at the data lines' level at SAE, each
       device stepped
   * - SA device sizes
     - the simulated netlist's vt_sa

The transistor read that the model is compared with is bit 0's column group
with the drawn slice's loads, as in the timer bench, reading rows 0 and 15 once
each.

Sense noise estimate
--------------------

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the sense noise is an estimate: the input-referred noise of a
.noise analysis of the sense amplifier with SAE high and both outputs still
near VDD, before the latch regenerates, integrated from 1 MHz to 1/(2 t_s),
where t_s is the time from SAE to the outputs' decision in the transistor
read. KLU gives wrong .noise results, and the
project's configuration sets KLU for every run, so the noise deck asks for the
sparse solver. The bench runs the same deck once more with a header that sets
no solver (ngspice's default) and prints both figures; they were equal at
every corner.

Results
-------

The figures are in the datasheet's tables, from the CI run named there. The
model's error on the differential at SAE is the worse of rows 0 and 15 and is
held to 15% by the specification at every corner. The planted fault
``narrow_detector_pmos`` (the detector's pmos entered as 1.6 um instead of
16 um) lowers the trip point from 0.99 to 0.86 V at tt_025C_1v80, and the
model's differential rises from 242 to 552 mV, past the 400 mV ceiling of row
model_dv_sae_max, while the model still agrees with the transistors within
1% (``signoff sim`` of the model bench on a patched copy).

The model computes one differential for both rows, from row 0's word line
in the timer's block run, and compares it with the transistor read of each
row. The model therefore does not follow the few millivolts by which row 15's
read differs from row 0's, and that difference shows as the gap between ``dv_err_row0_pct`` and
``dv_err_row15_pct``, both printed. At tt_025C_1v80 (``signoff sim`` of the
model bench on commit 9c140c4, this machine) the model gave 242.9 mV against
243.9 mV for row 0 and 235.1 mV for row 15, errors of 0.4% and 3.3%, so the
shared word line accounts for about 3 points of the 3.3% that the row
judges.

The model bench takes 75 to 96 s of CPU a corner on this machine, most of it
in the transistor read and the timer's block run.

Tests
-----

``tests/test_model.py`` checks the model's code alone: known answers of the
equations, a factor of 2 and a swapped sign caught, the worse of two rows in
both orders, and missing or garbled block-run outputs, which must raise.
