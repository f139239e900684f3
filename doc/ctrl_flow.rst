Controller flow
===============

The controller (``rtl/vt_ctrl.sv``) is placed and routed by the kit's stock
OpenROAD flow scripts on sky130hd. Synthesis reads the SystemVerilog through
the flow's slang front end and keeps the cells that the RTL instantiates by
hand. The routed design is then timed once at a slow and once at a fast
Liberty corner, each corner loaded alone with the extracted parasitics and a
5% derate. The flow lives in ``flow/vt_ctrl`` and is run by
``scripts/ctrl_flow.py``, both from ``make flow`` (into ``build/flow``) and
from the ``ctrl_flow`` bench (into the bench's own run folder), so nothing is
written into the flow's installation or the repository.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Register
     - Clock
     - Reset and data
   * - enable
     - CLK, falling edge
     - reset by awake low, takes not SLEEP
   * - request
     - GCLK, rising edge
     - reset by awake low, toggles on every GCLK pulse
   * - acknowledge
     - idle_iso (IDLE through the isolation cell), rising edge
     - reset by awake low, takes request
   * - done
     - idle_iso, rising edge
     - reset while CLK_GRANT is low, takes CLK_GRANT

GCLK is CLK ANDed with CLK_GRANT and enable and driven by gclk_driver
(clkbuf_4). CLK_GRANT and STOP_GRANT come from the transistor arbiter
vt_arbiter outside the block. The awake latch is the pair of NOR gates awake_q
and awake_qn. The cells kept from the RTL are awake_q, awake_qn,
idle_isolation (lpflow_inputiso1p_1), gclk_driver and the three inv_2 drivers
of CLAMP, ISO and PRST. The routed block holds these seven cells, 15
synthesised cells, 11 clock-tree buffers, seven port buffers and one repair
buffer (412 um^2, 28% of a 39.1 by 38.1 um core in a 50 by 50 um die, sized so
that one met4 and one met5 strap cross the core). Three of the tree buffers
are delay buffers that CTS puts on the enable flop's clock to balance it
against the gate. The routed netlist (``6_final.v``) still holds awake_q and
awake_qn as nor2_1 and idle_isolation as lpflow_inputiso1p_1, with their
instance names and connections of the RTL, and the timing script checks the
seven kept cells and their masters in the routed database.

Clocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Clock
     - Source
     - Waveform
   * - clk
     - port CLK
     - 20 ns, high from 0 to 10 ns (50 MHz)
   * - gclk
     - gclk_driver/X, generated from CLK, -combinational
     - that of clk, defined once the tree is built
   * - idle
     - port IDLE
     - 20 ns, rising at 2.5 ns
   * - grant
     - port CLK_GRANT, once the tree is built
     - that of clk, with a source latency of 0.10 ns early and 0.33 ns late

The generated clock is created only once the clock tree is built, and
``-combinational`` keeps its latency on the path through the AND gate instead
of through the enable flop. Before the tree is built, request is timed on clk
through the gate.

CLK_GRANT rises 0.10 to 0.33 ns after CLK rises (the arbiter's CLK to grant
delay at ff_085C_1v98 and ss_m20C_1v62) and falls after CLK falls, so GCLK's
rising edge comes from it. The grant clock is also created only once
the tree is built, because CTS would otherwise build a tree on the grant net
and delay that edge. Until then the port has a buf_2 port buffer like the other
inputs. The grant clock stops at gclk_driver's input
(``set_sense -stop_propagation``), so that past the gate only gclk clocks
request. It times the done flop's D and reset into the idle clock and the
enable at the gate against the grant. The enable is also checked at the gate
against CLK, and that check is the one that matters, because CLK in the gate
keeps a rising enable from passing while the grant is still falling.

IDLE returns from the macro 2.69 to 2.71 ns after GCLK at ff_085C_1v98 (the
four accesses of the timer bench, printed one by one from that bench's deck)
and about 5.3 ns after it at ss_m20C_1v62. Acknowledge must take the request
toggled by the same GCLK edge. Because IDLE follows GCLK, whose delay through the gate
an ideal waveform does not carry, the path from request into the idle clock is
held by ``set_max_delay 2.5 -ignore_clock_latency``, counted from request's own
clock pin. The slower return at the slow corner is not used. The done flop's
D is timed by an ordinary setup check from the grant clock, whose late edge at
0.33 ns leaves 2.17 ns before the idle clock.

Constraints
-----------

Inputs, the grants among them, are driven by buf_2, as in the testbenches. The
output loads are the macro's gate loads and wires, rounded up: 0.05 pF on GCLK,
ISO and PRST, 0.10 pF on CLAMP (17 clamp gates) and 0.01 pF on READY and
HDR_OFF. READY has an output delay of 4 ns to clk, because it is read at the
rising edge after the falling edge that sets it. The derate is
``set_timing_derate -early 0.95`` and ``-late 1.05`` on every cell and wire
delay.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Exception
     - Reason
   * - ``set_disable_timing -from B -to Y [get_cells awake_qn]``
     - Opens the latch loop at the feedback from awake into awake_qn. Every
       path through awake is false, so where a timer cuts the loop changes no
       check. OpenSTA also cuts awake_q's A to Y arc as a loop edge.
   * - ``set_false_path -from [get_ports {SLEEP STOP_GRANT VGOOD RGOOD}]``
     - The inputs may change at any time. The enable flop takes SLEEP on the
       falling edge and has half a period to resolve, SLEEP reaches READY and
       HDR_OFF directly by design, STOP_GRANT only clears the enable and joins
       the latch's reset, and VGOOD and RGOOD reach only the latch.
   * - ``set_false_path -through [get_pins awake_q/Y]``
     - awake is the reset of the enable, request and acknowledge flops. It
       rises only from the asynchronous inputs, so no clocked path can end a
       reset, and the clocked paths into the latch (the enable, the busy
       record and done) can only clear it. The sleep outputs follow the
       sequence, not a clock.
   * - ``set_max_delay 2.5 -ignore_clock_latency -from [get_cells request*]
       -to [get_clocks idle]``
     - The request to acknowledge handshake, as above.
   * - ``set_sense -type clock -stop_propagation`` on gclk_driver/A for grant
     - GCLK is clocked from CLK alone past the gate, as above.

The sleep outputs (CLAMP, ISO, PRST, HDR_OFF) have no output delay, GCLK is the
macro's clock, and the enable flop's D input is the SLEEP synchroniser, so
these six endpoints are unconstrained. The runner fails on any other
unconstrained endpoint. OpenSTA infers a clock gating check on the AND gate,
which times enable against both edges of CLK and, once the tree is built, of
the grant.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Setting
     - Value
   * - CORNERS
     - slow fast
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_n40C_1v60.lib
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns
   * - SKIP_CTS_REPAIR_TIMING
     - 1, with POST_CTS_TCL (``post_cts.tcl``) setting ``::clock_tree_built``,
       sourcing the SDC again from CTRL_SDC, then repair_timing and
       detailed placement
   * - POST_SYNTH_TCL, POST_PDN_TCL
     - ``kept_cells.tcl``, dont_touch on the cells kept from the RTL
   * - PRE_PDN_TCL
     - ``release_cells.tcl``, because global_connect skips dont_touch cells
   * - PRE_DETAIL_PLACE_TCL, PRE_REPAIR_TIMING_POST_PLACE_TCL,
       PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL
     - ``padding.tcl``, one site of padding each side of conb_1 before every
       legalisation
   * - BUFFER_PORTS_ARGS
     - ``-buffer_cell sky130_fd_sc_hd__buf_2``

The kit has no hd Liberty at 1.62 V or -20 C, so each corner is taken just
beyond the specification's range. On the first routed design, ss_n40C_1v60 gave less
setup slack than ss_100C_1v60 (1.187 against 1.329 ns) and ff_n40C_1v95 less
hold slack than ff_100C_1v95 (0.328 against 0.338 ns), so the cold files are
used at both ends.

The timing script (``signoff_sta.tcl``) reads ``6_final.odb``, one Liberty
file, the SDC and ``6_final.spef``, and also checks that every supply pin is
connected and that the seven kept cells are still there with their masters.

Results
-------

From ``signoff sim signoff/vantram.toml ctrl_flow --corner tt_025C_1v80`` on
commit 046e02e:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Row
   * - Detailed routing violations
     - 0
     -
     - max 0
   * - Worst setup slack (ns)
     - 1.110
     - 2.131
     - min 0
   * - Worst hold slack (ns)
     - 0.968
     - 0.259
     - min 0

The bench prints ``route_violations = 0``, ``setup_slack_ns = 1.1104`` and
``hold_slack_ns = 0.2586``. The worst setup path is request to acknowledge at
the slow corner. The worst hold check is the enable at the gate against the
grant's falling edge at the fast corner, taken with the late grant latency,
and the next is request to itself (0.293 ns). The six endpoints listed as
unconstrained are the expected ones, and the done flop's D is constrained.
The bench's run took 68 s of wall time and 68 s of user CPU time (12 s of
system time) on an 8-core AMD EPYC machine (load average near 3.5 from other
work) with NUM_CORES = 2. One run of ``python3 scripts/ctrl_flow.py
build/flow`` (the command of ``make flow``) on the same commit took 79 s of
wall time (81 s of user time) and gave the same figures. The bench has a
limit of 5 minutes.
