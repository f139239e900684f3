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

GCLK is CLK ANDed with enable and driven by gclk_driver (clkbuf_4). The awake
latch is the pair of NOR gates awake_q and awake_qn. The cells kept from the
RTL are awake_q, awake_qn, idle_isolation (lpflow_inputiso1p_1), gclk_driver
and the three inv_2 drivers of CLAMP, ISO and PRST. The routed block holds
these seven cells, eleven synthesised cells, seven clock-tree buffers, five
port buffers and one repair buffer (308 um^2, 21% of a 39.1 by 38.1 um core in
a 50 by 50 um die, sized so that one met4 and one met5 strap cross the core).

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

The generated clock is created only once the clock tree is built, and
``-combinational`` keeps its latency on the path through the AND gate instead
of through the enable flop. Before the tree is built, request is timed on clk
through the gate.

IDLE returns from the macro 2.69 to 2.71 ns after GCLK at ff_085C_1v98 (the
four accesses of the timer bench, printed one by one from that bench's deck)
and about 5.3 ns after it at ss_m20C_1v62. Acknowledge must take the request
toggled by the same GCLK edge. Because IDLE follows GCLK, whose delay through the gate
an ideal waveform does not carry, the path into the idle clock is held by
``set_max_delay 2.5 -ignore_clock_latency``, counted from request's own clock
pin. The slower return at the slow corner is not used.

Constraints
-----------

Inputs are driven by buf_2, as in the testbenches. The output loads are the
macro's gate loads and wires, rounded up: 0.05 pF on GCLK, ISO and PRST,
0.10 pF on CLAMP (17 clamp gates) and 0.01 pF on READY and HDR_OFF. READY has
an output delay of 4 ns to clk, because it is read at the rising edge after the
falling edge that sets it. The derate is ``set_timing_derate -early 0.95`` and
``-late 1.05`` on every cell and wire delay.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Exception
     - Reason
   * - ``set_disable_timing -from B -to Y [get_cells awake_qn]``
     - Opens the latch loop at the feedback from awake into awake_qn. Every
       path through awake is false, so where a timer cuts the loop changes no
       check. OpenSTA also cuts awake_q's A to Y arc as a loop edge.
   * - ``set_false_path -from [get_ports {SLEEP VGOOD RGOOD}]``
     - The inputs may change at any time. The enable flop takes SLEEP on the
       falling edge and has half a period to resolve, SLEEP reaches READY and
       HDR_OFF directly by design, and VGOOD and RGOOD reach only the latch.
   * - ``set_false_path -through [get_pins awake_q/Y]``
     - awake is the reset of all three flops. It rises only from the
       asynchronous inputs, so no clocked path can end a reset, and the clocked
       paths into the latch (the enable and the busy record) can only clear
       it. The sleep outputs follow the sequence, not a clock.
   * - ``set_max_delay 2.5 -ignore_clock_latency -to [get_clocks idle]``
     - The request to acknowledge handshake, as above.

The sleep outputs (CLAMP, ISO, PRST, HDR_OFF) have no output delay, GCLK is the
macro's clock, and the enable flop's D input is the SLEEP synchroniser, so
these six endpoints are unconstrained. The runner fails on any other
unconstrained endpoint. OpenSTA infers a clock gating check on the AND gate,
which times enable against both edges of CLK.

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
commit 8767a04:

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
     - 1.128
     - 2.135
     - min 0
   * - Worst hold slack (ns)
     - 0.960
     - 0.291
     - min 0

The bench prints ``route_violations = 0``, ``setup_slack_ns = 1.1276`` and
``hold_slack_ns = 0.2908``. The worst setup path is request to acknowledge
at the slow corner, and the worst hold path is request to itself at the fast
corner. The bench's runs took 69 and 83 s of wall time on an 8-core machine
(load average near 2 from other work) with NUM_CORES = 2, most of it on one
core (67 and 81 s of user time), and two runs of ``make flow`` took 77 and
79 s with the same figures. The bench has a limit of 5 minutes.
