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

Rail comparator too slow
  The first rail detector in vt_pgood was a long-channel current comparator,
  and VGOOD came 30 to 60 ns after the header's last stage, because of the
  transit time of 8 to 24 um channels and the small net current of a ratio
  comparator at 10% overdrive. It was replaced by a self-timed latch comparator
  on VDD that retries while its result is low.

Width ratio did not move the comparator's threshold
  A wider sense device also added drain capacitance, so the trip sat at 96 to
  98% of VDD. The devices are now of equal width, with the reference device
  longer (1.2 times for 90%, 1.45 times for 80%).

Retried evaluations tripped low
  The comparator's floating tail started each evaluation at a level that
  depended on how long it had been precharged, so retries tripped 5 to 10%
  lower than the first evaluation. The tail is now precharged to VDD and the
  retry delay is longer.

Comparator decisions depend on the time step
  The latch comparators in vt_pgood decide in about 0.1 ns, and a 0.5 ns
  maximum step moved their threshold by up to 8% of VDD in the block bench,
  which now runs wake and bursts with a 20 ps step. The macro benches run with
  a 2 ns maximum step and the simulator's own error control; their wake figures
  carry this uncertainty in the VGOOD threshold, which is listed in the README.

Header leakage at ff 85 C
  A 0.15 um pfet leaks about 52 nA/um at ff_085C_1v98, so a header of a few
  hundred microns would have taken the whole sleep budget. Every header finger
  is 0.2 um long (0.13 nA/um) and every pull-up that is off in sleep is
  0.25 um long.

Wake phase missed the enable flop's recovery window
  The wake bench first placed the awake latch 0.8 ns after a falling edge of
  CLK to find the longest wait. At ss_m20C_1v62 the enable flop still took that
  edge, because its reset recovery window reaches further, so the bench
  reported 22.4 ns there, not the worst phase. The sweep now also places the
  latch 2.5 ns after the edge.

Macro runs killed for memory
  In the first whole run of the checks, runs of the address, power-up,
  sleep-entry and wake benches were killed by the kernel for lack of memory: each
  macro run of ngspice holds about 2.5 GB, and eight of them ran beside other
  simulations on a 24 GB machine. The Makefile now bounds the parallel runs by
  memory as well as by cores, and nothing else runs beside the checks.

Sleep current still falling at 800 ns
  The sleep bench starts VVDD and the bitlines at 0 V. Over an 800 ns window
  the current fell by 36% between the second and the last quarter, so it had
  not settled, although 0.031 uA is far under the 2 uA limit and can only fall
  further. The window is now 4 us.
