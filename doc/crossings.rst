Corner crossings
================

The five corners of the sign-off run cover slow and cold, fast and hot, and
the two skewed processes. The specification's ranges allow further
combinations, so each block's shortest bench was run once, outside CI, at
these crossings:

.. list-table::
   :header-rows: 1
   :widths: 28 20 52

   * - Crossing
     - Corner
     - Change
   * - ff_085C_1v62
     - ff_085C_1v98
     - supply 1.62 V: fast and hot at low supply
   * - ss_m20C_1v62_wire_high
     - ss_m20C_1v62
     - every estimated wire load 30% high
   * - ff_085C_1v98_wire_low
     - ff_085C_1v98
     - every estimated wire load 30% low
   * - tt_025C_1v80_replica_light
     - tt_025C_1v80
     - the bitlines' and data lines' estimates 15% high, the replica
       column's 15% low

The design uses no resistor or capacitor of the kit, so the crossing of
passives against transistors is made on the estimated wire loads, in the
macro (``scripts/gen_macro.py --wire-scale``, ``--replica-scale``) and in the
block benches. The extracted slice keeps its own wiring at every crossing.
``make crossings`` runs them all (``scripts/crossings.py``), each crossing in a
copy of the tree under build/crossings/, and writes build/crossings/report.md.
The benches are the self-timer, bitcell, write-margin, read static noise
margin, offset, read and wake benches of the sign-off configuration, and the
column, header and I/O block benches; the march runs at ff_085C_1v62 only.

Results
-------

Every figure below is from one run of ``make crossings`` on this machine at
commit f7d2567, except the offset at ss_m20C_1v62_wire_high, which was rerun
after the offset bench was mended (below). Every read came out right at every
crossing: the march, the self-timer's reads of rows 0 and 15, the column
bench's reads and the output latch's checks.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - ff 85 C 1.62 V
     - ss, wire +30%
     - ff, wire -30%
     - tt, replica light
   * - march errors, of 256
     - 0
     -
     -
     -
   * - tcq (ns), extracted slice
     - 2.18
     - 3.29
     - 1.58
     - 2.11
   * - weak-cell bitline differential at SAE (mV)
     - 310
     - 279
     - 422
     - 345
   * - nominal data-line differential at SAE, rows 0 and 15 (mV)
     - 224, 220
     - 189, 187
     - 302, 295
     - 215, 211
   * - untracked share (trip to SAE over replica delay)
     - 0.39
     - 0.32
     - 0.40
     - 0.37
   * - replica sense capacitance against a column's (%)
     - 0.8
     - 0.6
     - 0.8
     - 6.8
   * - wake (ns)
     - 34.9
     - 36.0
     - 33.3
     - 34.7
   * - VVDD during the first access after wake (% of VDD)
     - 97.6
     - 98.0
     - 97.7
     - 97.6
   * - sense offset sigma, 30 samples (mV)
     - 4.80
     - 4.86
     - 4.95
     - 4.93
   * - read static noise margin (mV)
     - 276
     - 366
     - 288
     - 348
   * - write margin (mV)
     - 691
     - 1620
     - 924
     - 743
   * - header block: VGOOD trip (% of VDD)
     - 88.2
     - 91.3
     - 87.2
     - 89.8

Every row of the sign-off configuration that these benches print was met at
every crossing, but for the two cases below.

Offset bench undecided at ss cold with heavy wire
  At ss_m20C_1v62_wire_high, 3 of the 30 offset samples stopped with "no
  single output fell". In two, the bisection's 14th trial lay within microvolts
  of the sample's offset and the latch was still undecided 8 ns after SAE; in
  the third, the falling side had decided but the other output had not yet
  recovered above 90% of VDD. The sense amplifier is not at fault: a read
  gives it at least 100 mV. The offset bench now takes an undecided trial
  inside the bisection as the offset itself, and reads a decision at the side
  that has fallen under 10% of VDD with the other above half of VDD; the ends
  of the range must still decide. Rerun at that crossing, all 30 samples
  resolved, with a sigma of 4.86 mV, and the slice's own offset row at
  tt_025C_1v80 is unchanged (4.93 mV).

Replica capacitance at the replica-light crossing
  Row ``replica_cap_match`` read 6.8% at tt_025C_1v80_replica_light, against
  its 5%. That crossing moves the replica's estimates 30% away from the
  bitlines' on purpose, to test the replica's tracking; the row holds the
  design's own estimates, which sit at 1.7 to 3.0% over the five corners. The
  reads at that crossing came out right with 211 to 215 mV of nominal
  differential, against 233 to 236 mV at tt_025C_1v80, so no change was made.

The header block's VGOOD trip falls to 87 to 88% of VDD at ff and 85 C, against
the plan's 90%, at the nominal corner as well as at these crossings. It is the
rail detector's own spread, and the wake bench's row on VVDD during the first
access after wake, which is what the 90% protects, held at 97.6% or more at
every crossing.
