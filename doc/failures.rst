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
  a 2 ns maximum step and the simulator's own error control. A later sweep of
  the wake bench's maximum step from 16 ns down to 0.5 ns, at ss_m20C_1v62 and
  ff_085C_1v98, moved t_wake by at most 0.05 ns, because in the macro the
  truncation-error control follows the comparators' decisions; the wake bench
  keeps 8 ns.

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

Read no longer small-signal
  In the CI run the nominal cell's data-line differential at SAE was 425 to
  673 mV in the timer bench, and the 4-sigma weak cell's bitline differential
  at SAE was 771 to 1255 mV in the read bench. Two replica cells and a trip near
  half of VDD gave 0.16 to 0.32 ns of replica delay, and the trip to SAE took a
  further 0.09 to 0.18 ns. The data lines lag the bitlines through the mux, so
  they gain differential fastest after the trip (about 3 mV/ps at
  tt_025C_1v80). With the finer time step of the next entry, the untracked
  delay alone added 110 to 230 mV. The first
  resizing (four replica cells, a skewed NAND2 with 6 um devices and a 20 um
  SAE driver, the detector unchanged) brought the trip to SAE down to 53 to
  104 ps but still gave 375 to 560 mV, and the untracked share reached 0.50 at
  sf_085C_1v62. More replica cells shortened the replica delay about as much as
  they lowered the differential, so the untracked delay had to shrink further.
  The first SAE stage now has a 16 um DET device over a 32 um SEN device and
  drives a 40 um SAE pmos, and the detector's pmos is 16 um so that it can drive
  that stage. Its gate adds to RBL, which first took ten active replica cells;
  once the replica's capacitance was matched to a real column's (see below),
  eight. The trip to SAE is 32 to 60 ps, at most 0.40 of the replica delay, and
  the nominal differential at SAE is 208 to 256 mV, with the timer bench's
  bit 0 loaded as the drawn slice.

Timer bench steps as long as its edges
  With the default truncation tolerance the timer bench took 50 to 80 ps steps
  across edges of about 50 ps, and a differential read at the middle of SAE's
  rise came out 376 mV where 5 ps steps gave 486 mV. The bench now sets
  ``trtol=1``, which agrees with 5 ps steps within 1% at a fifth of their run
  time, and the CI figures of the old design rise to 467 to 780 mV with it. The
  read bench has the same step control and is not changed here. Rerun with
  ``trtol=1`` at tt_025C_1v80, fs_m20C_1v62 and ss_m20C_1v62, its weak-cell
  differential came out 17 to 27% higher and its trip-to-SAE stage 1.9 to 6.5
  times longer than it prints.

Word line outlasted the read
  At tt_025C_1v80 the word line fell 0.53 ns after DET (0.41 to 0.79 ns over
  the corners), because DET reached WLEN through the trip gate, the trip latch,
  GO, the WLEN NAND3 and its driver. Every bitline of the row whose cell held 0
  was pulled to VSS, about 40 mV below with the undershoot, on every read.
  Feeding DET into GO beside TRIP removed two stages and gave 0.38 ns, still
  with the bitlines at VSS. DET now pulls WLEN low itself through an 8 um
  device in series with a 10 um RD device, and the word line driver has a
  2.5 um WLEN pmos and a 2 um pull-down. DET to the word line falling takes
  0.11 to 0.18 ns, and the half-selected bitlines stop at 25 to 147 mV. They
  still swing most of VDD, because a cell discharges its bitline by 1.8 V in
  about 0.3 ns at tt_025C_1v80 and three gate stages lie between DET and the
  word line.

Sleep bench past its time limit on a slower machine
  On a machine of the same kind that ran 2.3 times slower, the sleep bench at
  ff_085C_1v98 had not finished after the sign-off command's default 30
  minutes. Its 4 us window kept the clock running, and each clock edge, seen
  only by the controller, set a burst of small time steps (1,351 of the run's
  2,961 progress reports fell inside the window). CLK is now held low through the
  window, as a hub that stops its clock in sleep would hold it; run side by side
  at ff_085C_1v98 the two versions took 608 s and more than 1,200 s, and the
  sleep current moved by 0.45% with the retention result unchanged. A larger
  maximum step alone (20 ns) saved nothing, because the clock's edges, not the
  step, bounded the time points. Every long bench now has a time limit of at
  least three times its measured run.

Extracted slice's storage nodes not found
  With the drawn slice listed, the wake and sleep benches stopped on an
  ``.ic syntax error``: the extracted vt_slice is flat, so the schematic's node
  ``xslice.xc00.q`` is the net ``xc00_q``, and the sign-off command renames such
  nodes only for a cell placed at the top of a deck, not inside the macro. The
  bench writer names the slice's storage nodes as the extracted slice does, and
  the read bench chooses the names from the netlist that it is given.

Replica bitline heavier than a real column
  On the schematic the replica's sense capacitance (RBL with its data-line
  stub, 1 MHz AC) was 32.2 fF against 28.3 fF for bit 0's column 3 with its
  data line, 13.8% heavy, because RBL also carries the detector's input gates.
  Once the slice was drawn, bit 0's data line came out at 9.7 fF of wire
  against its 4 fF estimate and the replica was 5.7% light. Then the detector's
  pmos grew to 16 um for the self-timer, and with the dummy SA input still on
  the stub the replica was 24% heavy, which ten replica cells had been chosen
  to offset. The stub now ends at the write driver with no dummy SA input, the
  detector's input taking its place, and its 3.5 fF of wire centres the
  replica on a real column: 1.7 to 3.0% over the five corners, with eight
  replica cells.

Kept controller cells left off the power grid
  In the first routed controller the seven cells kept from the RTL had no
  supply connection. The flow's PDN step runs global_connect, which skips
  instances marked dont_touch (ODB-0383), so their VPWR, VGND, VPB and VNB
  pins stayed open in the DEF while routing and timing were clean. The cells
  are now released before the PDN step and marked again after it, and the
  timing script fails the run on any open supply pin.

Controller handshake missed setup at the slow corner
  With IDLE as an ideal clock rising 2.0 ns after CLK, request to acknowledge
  missed setup by 0.344 ns at ss_n40C_1v60. GCLK reached request 1.21 ns after
  CLK through the clock tree, the gate and gclk_driver, and the ideal IDLE edge
  carried none of that delay, although IDLE follows GCLK. The path is now held
  to 2.5 ns from request's clock pin (``set_max_delay -ignore_clock_latency``)
  against IDLE's earliest return of 2.69 ns at ff_085C_1v98, which leaves
  1.128 ns of slack at the slow corner.

Delay cells as the controller's port buffers
  The flow's buffer_ports chose clkdlybuf4s15_1 for SLEEP, VGOOD, RGOOD, READY
  and HDR_OFF, which delays READY's fall after SLEEP rises. The flow now names
  buf_2 as the port buffer.

Setup search lost its figures between runs
  The first setup and hold bench made its running worst cases with ``let`` after
  the first ``run``. Each ``reset`` and ``run`` opens a new plot, so those vectors
  were gone at the second search step and the bench stopped on an unknown
  vector. The worst cases are now declared before the first run, in the plot
  that every step shares.

Supply parameter read as text in the control section
  The setup and hold bench first set its thresholds as ``{vdd}`` fractions inside
  ``.control``, where parameters are not substituted, so the comparisons failed
  to parse. The bench now measures its bench rail once per run and sets the
  thresholds from that, as the macro benches do.

Failed measure in the model bench
  A measure that is never met leaves its vector unset, and the model could have
  gone on with a figure from an earlier run. The bench's runner stops on
  ngspice's ``Error: measure`` line, as it does on any error, and a test runs a
  deck with such a measure to show it.

Replica cells holding 1 hold RBL up
  With all 16 replica cells on RWL, the eight holding 1 on RBL conduct from Q
  into RBL once RBL is below about VDD less a threshold, so RBL stops 0.1 to
  0.35 V above VSS until RWL falls, and the detector's input never reaches
  VSS. At ss_m20C_1v62 in the macro this added 23 ps to WL15 to DET and 12 ps
  to DET to SAE, beside the 33 ps that the full RWL load was meant to add, and
  the timer bench's untracked share rose by 0.03 to 0.06 at every corner. The
  rows are still met, so no change was made; the cells' Q side is tied, not
  latched, because RBL at that level would write a latched 1.

Replica cells holding 1 with one gate on RWL rejected
  Keeping the RBL-side pass gate of the eight cells holding 1 at VSS, with
  only the other gate on RWL, leaves RBL alone, but RWL then led row 0's word
  line by 9 ps at ss_m20C_1v62 in the timer bench, against 2 ps with both
  gates on RWL, and the untracked share reached 0.48 at ff_085C_1v98 and
  sf_085C_1v62. Both gates stay on RWL.

Sleep current still falling after a real entry
  Entered from the awake macro, the gated rail was left to leak down: 4 us
  after entry at ff_085C_1v98 VVDD was still at 1.07 V and the sleep current
  fell from 130 to 67 nA between the window's second and last quarters. The
  header now pulls VVDD to VSS while HDR_OFF is high (a minimum nfet), which
  brought VVDD to 35 uV, but the bitlines and data lines, floating at about
  0.4 V after the precharges let go, leak down over microseconds and the
  junction charge of the wells around them still moved the current by 19%
  over a 4 us window. The window is now 16 us, over which the current moved
  by 2.6% (28 nA), and the run took 13 minutes.

Arbiter model's grants stayed unknown
  The first behavioural arbiter tested its two requests with ``$isunknown`` on
  their concatenation. Icarus 13 returns 1 for a concatenation whatever its
  bits, so the model took every change as an unknown request and both grants
  stayed unknown. Each request is now tested alone.

Arbiter model granted both sides
  The first model scheduled each grant's fall in a ``fork ... join_none`` inside
  an automatic task. Icarus 13 did not keep the task's arguments for the forked
  thread once the task returned, so the stop grant's fall landed on the clock
  grant, and the clock grant then rose with the stop grant still high (132
  failures in sleep_sweep and idle_lag, in both passes). Every delayed event is
  now a nonblocking assignment with a delay, and a grant shows only if the
  ticket it carries is still the latest.

Arbiter model did not elaborate under Icarus 12
  With /usr/bin first on PATH, the controller's testbench ran the
  distribution's Icarus 12, which rejects the model's array assignment
  patterns (``'{0, 0}``) and stopped with 69 elaboration errors. The arrays
  now start at their default zero and are cleared one element at a time. The
  testbench printed the same lines under Icarus 12 and 13 at tt_025C_1v80.
  CI also failed there before the testbench, because the distribution's
  python3 refuses pip installs, so .ci/run now installs into a venv of its
  own.

Controller's done flop unconstrained
  After the arbiter's grants became inputs, ctrl_flow stopped on
  ``done$_DFF_PN0_/D`` as an unconstrained endpoint, because CLK_GRANT had no
  clock or input delay. CLK_GRANT is now the grant clock, with the arbiter's
  0.10 to 0.33 ns after CLK as its source latency, and STOP_GRANT is
  asynchronous like SLEEP.

Grant clock from the start of the flow
  Declared before CTS, the grant clock reached request through the gate beside
  clk and gave a false request-to-request setup of -0.87 ns from clk to grant,
  and CTS built a tree of three clkbuf_8 on CLK_GRANT, which delays GCLK's
  rising edge. The grant clock is now declared with gclk once the tree is
  built and stopped at gclk_driver's input. A single waveform at 0.33 ns would
  also have left the setup check of the enable at the gate and the hold check
  of done's D optimistic by the 0.23 ns earlier grant at ff, so the grant takes
  a source latency range instead.

Stand-in delay cells stopped the slow corner
  The first stand-in for the self-timer in the arbiter bench was a chain of
  dlygate4sd3_1 cells. Their 0.42/0.5 pfet_01v8_hvt failed the BSIM4
  parameter check of the kit's ss models (negative Dsub and Pclm, a fatal
  error) before the transient started. The stand-in is built from
  clkdlybuf4s50_1 cells, whose devices load at both corners.

Arbiter bench too slow with a reset per run
  The first arbiter bench changed its stimulus with ``alterparam``, which needs
  a ``reset`` that expands the netlist and the kit's models again (2.7 s), and
  simulated 84 ns with a 20 ps maximum step (17.5 s). About 20 s a run made
  over an hour a corner. The sources are now changed in place with ``alter``,
  a run ends 12 ns after the later of the edge and SLEEP, the stand-in's chain
  is four loaded cells instead of twelve, and device bypass is on, which brings
  a run to 6 to 7 s.

False runts from long solver steps
  With the default ``trtol`` and a 1 ns maximum step, a run at ff_085C_1v98
  with SLEEP 24 ps after CLK took steps of 240 and 200 ps while the stand-in
  cleared itself. Within one step the IDLE isolation output, the acknowledge
  and done flops and the awake latch all switched while IDLE was still low,
  so GCLK fell 0.2 ns before IDLE rose and the run counted a runt (0.7 ns
  early at ss_m20C_1v62). Runs with a 5 ps maximum step show neither runt. The
  bench now runs with ``trtol=1`` and a breakpoint every 10 ps while the
  arbiter decides.

Breakpoint list overran its vector
  The arbiter bench's list of 10 ps points on SLEEP's source spanned the 17 ns
  from the edge to SLEEP in a stopped-high run, wrote past the end of its
  vector and crashed ngspice (corrupted double-linked list). The points are
  now placed only in the two swept cases, where SLEEP and the edge are at most
  0.5 ns apart.

Clock held high in the running sweeps
  The first whole runs of the arbiter bench took the clock's level after the
  edge under test from an inverted flag, so the running and restarted sweeps
  held CLK high after that edge and the stopped-high runs let it fall. The
  stopped-high lines of the log showed GCLK falling 10 ns after the edge with
  SLEEP still low. The flag was corrected, and the figures under Clock
  arbiter, Results, come from the corrected bench.

Planted detector fault stopped the model at the slow corner
  With the replica word line loaded as a word line, the planted narrow
  detector pmos made the read at ss_m20C_1v62 drain the bitline to its charge
  curve's floor, 0.05 V above VSS, and the model refused a read past its
  curves, so the CI run of 1794bf8 found no figure there and counted the fault
  as not caught. A node whose curve ends within 0.1 V of VSS is now held at
  its floor, as the circuit holds it, and a curve that ends higher still
  stops the model. The patched model bench then gave 491 mV at that corner,
  past the 400 mV ceiling, with the model within 4.5% of the transistors; the
  unpatched bench gave the same 232.2 mV as in that CI run.
