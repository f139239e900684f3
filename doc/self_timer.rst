Self-timer
==========

The self-timer ends each read from a replica bitline. RWL rises with the
selected word line, the active replica cells discharge RBL, and the detector's
trip raises DET, which starts SAE and the end of the word-line pulse. The
replica delay from the row's word line to DET sets most of the data-line
differential at SAE, so RWL must rise as a real word line does and RBL must
carry a real bitline's load.

Replica column
--------------

The replica column holds 16 cells on RBL, and every one takes RWL on its pass
gates. Eight are vt_rbitcell, which always reads 0 onto RBL. The other eight
are vt_rbitcell_off, the same six devices at the same sizes with QB tied to
VSS, so Q holds 1 on the RBL side. RWL is driven by a copy of vt_wldrv whose
predecode inputs are held selected, on the same WLEN as the row drivers.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Load
     - RWL
     - Row word line (WL2 to WL15)
   * - Cells
     - 8 vt_rbitcell, 8 vt_rbitcell_off
     - 16 vt_bitcell
   * - Wire estimate
     - 8 fF
     - 8 fF
   * - Clamp
     - one 3 um NMOS in vt_clamps
     - one 3 um NMOS in vt_clamps

``scripts/gen_macro.py`` writes the column and RWL's wire as the subcircuit
vt_replica in ``macro/vt_replica.spice``. The macro instances it beside
vt_array, and the timer block benches (``benches/block/timer.sp`` and
``benches/block/timer_mc.sp``) include the same file and vt_clamps with CLAMP
held low. The model's block runs use the same file, and for the run in which a
sink stands in for the active cells' current they write a copy from the same
function with the active cells' bitline side at VDD.

A cell holding 1 cannot be a latch. RBL falls below the static write margin
(494 mV at fs_m20C_1v62 in the CI run of 7228a87) while RWL is high, so QB is
tied to VSS and Q is held by the left pull-up.

Cells holding 1 on RBL
----------------------

Once RBL falls below about VDD less a threshold, the pass gates of the eight
cells holding 1 conduct from Q into RBL. They hold RBL 0.1 to 0.35 V above
VSS until RWL falls, where it came within 16 mV of VSS before (RBL read when
RWL falls through 90% of VDD, by measures added to copies of the timer runs
below, run with ngspice outside signoff). The
detector's input then stops short of VSS, so DET rises more slowly, and the
rising edge of RWL couples through those eight pass gates onto RBL. A
real bitline has neither effect, because its unselected cells keep their word
lines low.

The two effects add to the intended one. A copy of the read run at
ss_m20C_1v62 (commit 9c140c4) was run with ngspice outside signoff, with the
eight cells' left pass gates on a node at VDD and eight cells with their word
line low keeping the drains on RBL. Its stage from WL15 to DET took 198 ps,
against 166 ps before the change and 221 ps after it. The full RWL load
accounts for the first 33 ps, and the cells holding 1 add 23 ps to it and
12 ps to the stage from DET to SAE.

Timer rows before and after
---------------------------

Each row comes from ``signoff sim signoff/vantram.toml timer --corner C`` on
an 8-core, 23 GB Linux machine, one ngspice thread a run. Before is commit
60f0747, in which RWL carried the 8 active cells, 15 bitcells and 8 fF with
no clamp in the timer bench. After is commit 9c140c4. Differentials are in
mV, t_rep in ps, and read errors were 0 at every corner in both.

.. list-table:: Before (60f0747)
   :header-rows: 1

   * - Corner
     - dv_sae row 0
     - dv_sae row 15
     - dv_trip row 0
     - dv_trip row 15
     - t_rep
     - untracked_share
   * - tt_025C_1v80
     - 236.3
     - 233.1
     - 141.3
     - 135.9
     - 113.8
     - 0.361
   * - ss_m20C_1v62
     - 210.4
     - 208.4
     - 133.1
     - 128.8
     - 182.2
     - 0.331
   * - ff_085C_1v98
     - 256.5
     - 250.7
     - 150.2
     - 145.3
     - 81.5
     - 0.393
   * - fs_m20C_1v62
     - 217.1
     - 215.1
     - 135.4
     - 131.1
     - 156.0
     - 0.323
   * - sf_085C_1v62
     - 216.5
     - 211.6
     - 127.3
     - 122.1
     - 127.4
     - 0.395

.. list-table:: After (9c140c4)
   :header-rows: 1

   * - Corner
     - dv_sae row 0
     - dv_sae row 15
     - dv_trip row 0
     - dv_trip row 15
     - t_rep
     - untracked_share
   * - tt_025C_1v80
     - 235.6
     - 232.6
     - 132.4
     - 127.6
     - 111.4
     - 0.404
   * - ss_m20C_1v62
     - 222.6
     - 220.7
     - 131.0
     - 127.1
     - 184.5
     - 0.393
   * - ff_085C_1v98
     - 244.2
     - 239.1
     - 135.9
     - 131.7
     - 77.7
     - 0.426
   * - fs_m20C_1v62
     - 213.4
     - 212.2
     - 122.2
     - 119.1
     - 151.3
     - 0.375
   * - sf_085C_1v62
     - 224.1
     - 219.6
     - 125.5
     - 120.6
     - 128.1
     - 0.439

Every timer row is met at every corner in both. The untracked share rises at
every corner, by 0.03 to 0.06, because the slower DET lengthens the stage from
the trip to SAE (33 to 72 ps after, 32 to 60 ps before) while t_rep changes
little in the block bench. There RWL carried 23 cells before, heavier than a
row's 17, and the row word lines now carry their clamps as well, so the
bench's t_rep moves less than the macro's.

In the macro the change is larger. The read bench at ss_m20C_1v62 (extracted
slice, same machine) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - 60f0747
     - 9c140c4
   * - tcq (ns)
     - 3.218
     - 3.296
   * - weak cell's bitline differential at SAE, bl_diff (mV)
     - 285.7
     - 390.6
   * - weak cell's data-line differential at SAE (mV)
     - 82.1
     - 140.7
   * - WL15 to DET (ps)
     - 165.7
     - 220.8
   * - DET to SAE (ps)
     - 63.9
     - 76.6
   * - replica_mismatch_pct
     - 2.925
     - 2.925
