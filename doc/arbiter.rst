Clock arbiter
=============

The clock gate of Vantram is a mutual-exclusion arbiter, vt_arbiter
(``cells/vt_arbiter.spice``, transistors on VDDC), in front of the AND gate of
the controller, vt_ctrl. The arbiter decides between CLK rising, a request for
a clock grant, and SLEEP high, a request to stop. A GCLK pulse is CLK while the
clock holds its grant, so an edge that meets SLEEP rising starts a whole access
or none, and the macro enters sleep without waiting for a clock edge.

Arbiter
-------

Two cross-coupled NAND2 gates form the mutual-exclusion element, both halves
alike so that neither request is favoured. A grant's filter pmos takes its
source from the other half, so it conducts only once the halves differ by more
than a pmos threshold, and its nmos holds the grant low meanwhile. Neither
grant shows while the pair is undecided. Two inverters buffer each grant. A
grant holds while its request is high.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Dir
     - Function
   * - CLK
     - in
     - request for a clock grant, the CLK pin
   * - STOP
     - in
     - request to stop, the SLEEP pin
   * - CLK_GRANT
     - out
     - high while the clock holds the grant
   * - STOP_GRANT
     - out
     - high while the stop holds the grant
   * - VDDC, VSS
     -
     - controller supply and ground

Gate and sleep entry
--------------------

GCLK is CLK ANDed with CLK_GRANT and the enable flop, through a clkbuf_4. The
enable flop takes not SLEEP at each falling CLK edge and is cleared at once
while the macro is not awake or the stop holds its grant. READY is enable
ANDed with not SLEEP. The busy record is set by each GCLK pulse and cleared
when IDLE rises. A done flop is set when IDLE rises while the clock holds its
grant and is cleared when the grant falls. The arbitration is decided once the
stop holds its grant, or the clock holds it with the enable clear, or done is
set. Once it is decided and the busy record is clear, the awake latch is
cleared, which raises CLAMP, ISO and HDR_OFF and clears the enable, so a GCLK
pulse still high ends there. With the clock stopped high this is how GCLK falls
after the last access.

Arbiter bench
-------------

``benches/block/arbiter.sp`` (bench ``arbiter``) simulates vt_arbiter and the
synthesised vt_ctrl on VDDC, supplied through 1 ohm. GCLK is loaded by the
eleven input registers (vt_dff on VVDD, supplied through 1 ohm) and 15 fF of
wire. CLK, SLEEP and the registers' data come from buf_2 drivers on a bench
rail with 0.1 ns source edges, and VGOOD and RGOOD are held high by buf_2
drivers, so the macro is awake until it enters sleep. The timer's GCLK input
is not loaded.

IDLE comes from a stand-in for the self-timer built from hd cells: a dfrtp_1
set at GCLK rising clears itself through four clkdlybuf4s50_1 cells, each
loaded with 60 fF, and a NAND2. IDLE falls just after GCLK rises and rises
7.6 ns after it at ss_m20C_1v62 and 3.3 ns after it at ff_085C_1v98, whatever
the width of GCLK. The hd cells' delay differs about 2.2 times between the two
corners, so no one chain returns IDLE within a few nanoseconds of the same time
at both. The chain was sized so that IDLE rises before CLK falls at the slow
corner, with room for a late grant.

Every run starts with CLK high, which falls at 0.5 ns and sets the enable. A
warm-up edge at 3 ns starts one access with the registers' data low. The data
rises at 17 ns, so after the edge under test the eleven registers read either
all 1 (the edge was taken) or all 0 (it was not).

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Sweep
     - Clock
     - SLEEP
   * - 1
     - running at 50 MHz, edge under test at 23 ns
     - rises at 23 ns plus d, d from -0.5 to 0.5 ns in 10 ps steps (101 runs)
   * - 2
     - stopped low from 13 ns, restarted at 33 ns plus d and running on
     - rises at 33 ns, d as in sweep 1 (101 runs)
   * - 3
     - stopped high after the edge at 23 ns
     - rises at 40 ns, after that edge's access has ended (1 run)
   * - 4
     - stopped high after the edge at 23 ns
     - rises at 24 ns, during that edge's access (1 run)

A run ends 12 ns after the later of the edge and SLEEP's rise. A run whose
HDR_OFF is not high by then is run again up to its entry deadline. Each run
changes the sources in place (``alter``) rather than the parameters, because
a reset expands the kit's models again and costs about 2.7 s a run.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - split_captures
     - runs whose register count after the edge under test is neither 0
       nor 11
   * - runt_pulses
     - GCLK pulses, found at 10% of the rail, that never reach 90%, or that
       are shorter than 9 ns at 50% and fall before IDLE rises at the end of
       the access they started
   * - entry_misses
     - runs in which HDR_OFF is not high 30 ns after the later of SLEEP's rise
       and the end of the last access, or in which an access never ends
   * - gclk_min_ns
     - shortest GCLK pulse that ended within its run
   * - grant_delay_max_ns
     - longest delay from CLK rising to GCLK rising (50% at the pins) of a
       taken edge under test
   * - window_none_ns, window_taken_ns
     - sweep 1: SLEEP's rise less CLK's rise at the pins (negative when SLEEP
       rises first), latest with the edge not taken and earliest with it taken
   * - restart_window_none_ns, restart_window_taken_ns
     - the same for sweep 2

A measure that finds no crossing leaves a preset value that the bench reads
on purpose (a pulse past the run's end, an access that never ended), and those
measures are listed in the bench's ``may_fail``. A window edge that no run
reached is not printed.

Step control
~~~~~~~~~~~~

The solver runs with ``trtol=1`` and a 1 ns maximum step. SLEEP's source
carries a flat point every 10 ps from 50 ps before the earlier of the two
edges to 1 ns after the later, and every point is a breakpoint, so the step is
at most 10 ps while the arbiter decides and GCLK rises and free elsewhere.
These points hold 44% of a run's time points. The check was sweep 1 run with a
5 ps maximum step everywhere at the seven steps from d = -40 to +20 ps (five
at ff_085C_1v98), with the bench as it stood before its clock fall was
corrected, which is 10 ns after anything compared here. Where the edge was
taken, the grant delays agreed with the bench's within 0.5 ps at ff_085C_1v98
and 3 ps at ss_m20C_1v62. At ff_085C_1v98 the outcome changed between the same
pair of steps. At ss_m20C_1v62 the step at d = -30 ps lies within a few
picoseconds of the balance point: the reference left that edge untaken (SLEEP
8.6 ps ahead at the pins) and the bench took it late (6.3 ps ahead, 0.89 ns to
GCLK). Without the points the grant delays came out 4 to 15 ps long. With the
solver's default ``trtol`` and no points, one step spanned several gate
transitions and gave false runts.
Device bypass changed no figure and saves a third of the time.

Results
-------

Bench ``arbiter`` of commit 9644f69 (later commits change only its comments),
run by ``signoff sim signoff/vantram.toml arbiter --corner ss_m20C_1v62`` and
the same at ff_085C_1v98 (the latter with ``--out build/signoff/arbiter-ff``),
side by side on an 8-core AMD EPYC machine with one thread each. The three counts are rows of the project
at both corners, with a limit of 0. The other figures are printed only.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss_m20C_1v62
     - ff_085C_1v98
   * - split_captures
     - 0
     - 0
   * - runt_pulses
     - 0
     - 0
   * - entry_misses
     - 0
     - 0
   * - gclk_min_ns
     - 9.31
     - 4.08
   * - grant_delay_max_ns
     - 0.893
     - 0.363
   * - window_none_ns
     - -0.0186
     - -0.0078
   * - window_taken_ns
     - -0.0063
     - 0.0028
   * - restart_window_none_ns
     - -0.0186
     - -0.0078
   * - restart_window_taken_ns
     - -0.0063
     - 0.0028
   * - CPU time of the bench
     - 1,071 s
     - 1,016 s

Every run took the edge or left it whole. The outcome changed once in each
sweep, within one 10 ps step. In these runs SLEEP rising 19 ps or more before
CLK rising at the pins started no access at either corner, and SLEEP rising
3 ps or more after it always started one. Both sweeps give the same window,
because the clock's stop before the restart does not change the arbiter's
state. No run was run again for its entry.

Near the window the grant comes late. An edge taken with SLEEP 6 ps ahead of
it at ss_m20C_1v62 reached GCLK after 0.893 ns, against 0.648 ns with SLEEP
17 ns after the edge. At ff_085C_1v98 the longest was 0.363 ns against
0.324 ns. With the clock running, entry ends a taken pulse once IDLE has risen
(7.6 ns after GCLK at ss_m20C_1v62 and 3.3 ns at ff_085C_1v98) and the awake
latch has cleared the enable, which at both corners comes before CLK falls.
These are the shortest pulses (gclk_min_ns), and no pulse ended before its
access.

With the clock stopped high, HDR_OFF rose 0.43 ns (ss_m20C_1v62) or 0.22 ns
(ff_085C_1v98) after SLEEP when the access was over, and 1.07 ns or 0.49 ns
after IDLE when SLEEP came during the access. GCLK fell 0.7 ns (ss_m20C_1v62)
and 0.35 ns (ff_085C_1v98) after HDR_OFF rose.
