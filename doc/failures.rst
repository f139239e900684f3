Design failures
===============

Each entry is a failure met while designing, with its cause and its fix.

Macro operating point did not converge
  The first short march at tt_025C_1v80 spent over six minutes in dynamic gmin
  stepping before its transient started. The macro holds about 3,000
  transistors, cross-coupled bitcells and the controller's latches, and a DC
  solution from 0 V had to find every latch's state at once. Every macro bench
  now starts its transient from initial conditions (``uic``): the controller's
  awake latch, the array and VVDD are set by ``.ic`` and every other node starts
  at 0 V, which the supplies settle within the first nanoseconds.

Sense amplifier offset above the limit
  The first sizing of vt_sa (input pair 4/0.5, latch NMOS 2/0.25) gave 11.2 mV of
  offset sigma at tt_025C_1v80 in a 30-seed scratch run, above the
  specification's 10 mV. With both inputs near VDD the latch NMOS threshold
  mismatch reaches the input almost one to one. The latch NMOS became 10/0.2 and
  the pair 6/0.5, which gave 5.0 mV.

Sense amplifier memory after a short reset
  With only 1 ns of SAE low at ss_m20C_1v62 the larger latch kept 2 to 3 mV of
  offset from its previous decision. It is gone after 4 ns, and the access
  sequence leaves more than 10 ns between evaluations, so no change was made.

Short read pulse through the bench driver
  A 0.2 ns word line pulse from a buf_2 was a runt at ss cold in the column
  bench (2 mV of differential, 4 read errors). The column bench keeps a 0.7 ns
  pulse; in the macro the self-timer sets the pulse.

Untracked delay set most of the differential
  In the first self-timer, RBL crossing to SAE took 0.46 ns at ss cold against
  0.16 ns of replica discharge, because a minimum-size detector drove DET and a
  NAND3 with a wide PMOS stack drove SAE. The detector became a 1.5/3.0
  inverter, SAE a NAND2 of DET and a read qualifier settled before the trip
  followed by a 4/8 driver, and DET's fanout was lightened, bringing DET to SAE
  to 0.18 ns.

Late LAT and WLEN
  LAT rose 1.0 ns after the sense amplifier output at ss cold, and WLEN came
  0.62 ns after the predecode settled. Both delay chains were shortened.

Detector on the replica data line rejected
  Sensing RBL after a mux device was tried. With three active replica cells at
  ff_085C_1v98 it gave 0.51 ns of replica delay and 1.08 V at the trip, so no
  count of two to four cells made it work, and the detector stays on RBL.

Comparisons written as redirections
  In ngspice's control language ``>`` redirects output, so an expression such as
  ``q > half`` wrote a file instead of comparing. Every bench uses ``gt`` and
  ``lt``.

A let vector lost at the next analysis
  The read bench stored a device's threshold shift in a ``let`` vector and used
  it after an ``op``; each analysis starts a new plot, so the vector was gone. The
  shift is now undone from the device's own parameter.

Planted fault caught nothing at first
  The first version of the planted output-latch fault set its guard as soon as
  the sense amplifier resolved, before LAT rose, so the first read after wake
  still loaded and the wake row passed. The guard now waits for a whole LAT
  pulse, and the wake bench then reads 55 ns at tt_025C_1v80 against the 40 ns
  limit.
