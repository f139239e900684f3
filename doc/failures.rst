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
