Controller testbench
====================

The controller, vt_ctrl (``rtl/vt_ctrl.sv``), is simulated in Icarus Verilog
by ``benches/ctrl/vt_ctrl_tb.sv`` beside a behavioural model of its clock
arbiter, and compared with a reference of its sleep and wake sequences that is
written in the testbench. The hd cells that the RTL instantiates (the awake
latch's two NOR gates, the IDLE isolation cell, the GCLK buffer and the three
sleep-output inverters) are the kit's Verilog models, compiled in place from
the PDK with ``FUNCTIONAL`` defined and ``UNIT_DELAY`` set to 1 ps. The same
testbench then runs on the netlist that ``scripts/synth_ctrl.tcl`` writes,
which is the netlist that every macro bench simulates as transistors.
``benches/ctrl_bench.py`` runs both passes and is the ``ctrl_bench`` command
bench of ``signoff/vantram.toml``. It exits non-zero when Icarus, vvp or Yosys
is missing or fails, or when a pass ends without its summary.

Arbiter model
-------------

``cells/vt_arbiter.v`` models the transistor leaf vt_arbiter with the same
ports (CLK, STOP, CLK_GRANT, STOP_GRANT, no supplies). Only this testbench
reads it. In the testbench STOP is SLEEP, as in the macro.

The first request to rise takes the mutex, and its grant shows GRANT_DELAY
later. A grant is held while its request is high and falls RELEASE_DELAY after
the request falls. A request that finds the other side holding the mutex waits,
and takes the mutex when the other request falls, so that its grant shows
GRANT_DELAY after that fall. Two requests that rise less than WINDOW apart
leave the pair undecided. Neither grant shows until RESOLVE_TIME after the
later rise, and then the pair goes to the clock and to the stop in turn,
starting with the side named by FIRST_PICK. If one request falls while the
pair is undecided, the other takes the mutex at once. A request that falls
before its grant has shown leaves no grant. The grants are unknown while
either request is unknown.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 39

   * - Parameter
     - slow
     - fast
     - long
     - Basis
   * - GRANT_DELAY (ns)
     - 0.33
     - 0.10
     - 0.33
     - CLK to CLK_GRANT of the transistor leaf at ss_m20C_1v62 and
       ff_085C_1v98
   * - RELEASE_DELAY (ns)
     - 0.25
     - 0.08
     - 0.25
     - under GRANT_DELAY, because the falling grant passes one gate fewer
   * - WINDOW (ns)
     - 0.05
     - 0.02
     - 0.05
     - a few resolution time constants (134 ps at ss cold, 17 ps at ff hot)
   * - RESOLVE_TIME (ns)
     - 1.5
     - 0.3
     - 6.0 or 12.0
     - about 11 and 18 time constants; the long settings stand for a rare
       slow decision, the 12 ns one past CLK's high time

Environment
-----------

The testbench models the macro around the controller. CLK runs at 50 MHz with
a 10 ns high time, except where a case stops it or changes its period. The
gated rail comes up 2 ns after HDR_OFF falls and goes down 3 ns after it rises.
VGOOD follows the rail, and RGOOD rises 1.5 ns after the rail and falls with
it. Each GCLK pulse starts an access, in which IDLE and RGOOD fall after a lag
(1 ns unless the case sets it) and rise again when the restore ends (5 ns after
GCLK rises unless the case sets it). IDLE is unknown while the rail is down.

Reference
---------

The reference is written from the pin rules and the sequences of the design,
not from the RTL. It reads the arbiter model's grants.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Signal or state
     - Reference
   * - gate
     - Opens at a falling edge of CLK if the controller is awake, SLEEP is
       low and the stop does not hold the arbiter. Closes when the stop's
       grant rises.
   * - GCLK
     - Rises when the clock's grant rises with CLK high and the gate open,
       and falls with CLK.
   * - READY
     - The open gate with SLEEP low.
   * - busy record
     - Set by a GCLK pulse, clear once IDLE has fallen and risen again.
   * - decided
     - The stop holds the arbiter, or the clock holds it with the gate closed
       (no access behind its edge), or IDLE has ended an access while the
       clock still holds it.
   * - awake
     - Lost at once while VGOOD is low, or when SLEEP is high, the arbiter
       has decided and the busy record is clear. Gained when SLEEP is low with
       VGOOD and RGOOD high. Losing it closes the gate, clears the busy record
       and ends a GCLK pulse.
   * - CLAMP, ISO, PRST
     - High while the controller is not awake.
   * - HDR_OFF
     - High while the controller is not awake and SLEEP is high.

Checks
------

Each check below counts in ``failures`` and is printed with its time.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Check
     - Rule
   * - reference
     - Each of the six outputs equals the reference 3 ps after any change of
       either, which lets the netlist's flops settle. A mismatch is counted
       once each time an output departs from the reference.
   * - access per edge
     - A rising edge of CLK with READY low at the edge gives no GCLK pulse,
       and one with READY high gives a pulse unless VGOOD falls during the
       high phase. An edge within WINDOW of SLEEP rising meets SLEEP and may
       give a pulse or none.
   * - pulse start
     - GCLK rises only with CLK high and within 3 ps of the clock's grant.
   * - whole pulse
     - GCLK falls within 3 ps of CLK falling, or after IDLE has risen at the
       end of the access that the pulse started, or after VGOOD fell. A
       whole pulse is therefore CLK's high time less the grant's delay.
   * - entry
     - HDR_OFF has risen 20 ns after SLEEP rises, where SLEEP stays high for
       20 ns or more. Shorter high pulses are not judged.
   * - wake
     - CLAMP is low 5 ns after SLEEP falls, where SLEEP stays low that long
       with the supply up and no VGOOD drop since SLEEP fell.
   * - arbiter
     - The two grants are never high together.

The 20 ns bound is the minimum SLEEP high time of the SLEEP pin. The
longest access that the testbench models ends 18 ns after GCLK, and even a
1.5 ns decision ahead of it leaves the entry inside the bound.

Every case starts with all inputs, the awake latch, the flops and the arbiter
model's grants unknown (Icarus's default), and the testbench checks at 0.5 ns
that the latch and the flops not forced to 1 are unknown. At 1 ns the inputs
become defined with the rail down, so VGOOD is low, and the supply comes up at
40 ns. From 5 ns on, each output is sampled every nanosecond, and every
unknown sample counts in ``unknown_outputs``.

In the netlist pass the flops are the kit's primitives, whose state the
testbench cannot set, so the cases with the flop at 1 start from unknown as
the others do, and only the latch is checked to be unknown at the start.

Cases
-----

The arbiter is the slow setting with FIRST_PICK 0 unless the case names
another. No stimulus comes within 5 ps of a clock edge.

.. list-table::
   :header-rows: 1
   :widths: 27 61 12

   * - Case
     - Stimulus
     - Trials
   * - powerup (seven cases)
     - Power-up with SLEEP low and with SLEEP high, the clock running,
       stopped low or stopped high until 150 ns, and with the enable flop and
       the busy record forced to 1 until 0.5 ns. Where SLEEP was high it
       falls after 300 ns. SLEEP rises ten cycles later. With SLEEP and CLK
       both high at 1 ns the arbiter starts undecided.
     - 1 each
   * - sleep_sweep
     - SLEEP rises from 5 ps to 19.995 ns after a rising edge of CLK in 10 ps
       steps, and three cycles later falls at the same phase. RGOOD then rises
       3.5 ns after SLEEP falls, so it lands at every phase too.
     - 2,000
   * - edge_sweep
     - SLEEP rises from 1.005 ns before to 0.995 ns after a rising edge of CLK
       in 10 ps steps, with the clock running, and falls three cycles later at
       the same phase. Six cases: slow and fast arbiter, each with FIRST_PICK
       0 and 1, and the long settings of 6 and 12 ns.
     - 201 each
   * - stopped_low_before_sleep
     - CLK stops low after the falling edge that ends an access (restore 5 or
       12 ns). SLEEP rises 5 ps, 20 ps, 50 ps, 0.1, 0.3, 1, 2, 5, 10, 20, 40 or
       60 ns later, and the clock restarts with a rising edge 5 ps, 1, 3, 10 or
       100 ns after SLEEP, during entry or in sleep. SLEEP falls at least 40 ns
       later.
     - 120
   * - stopped_high_before_sleep
     - CLK stops high after a rising edge that started an access still in
       flight when SLEEP rises (restore 12 ns), or one already over (restore
       5 ns), or an edge with READY low (the first edge after a wake with the
       clock stopped). SLEEP rises after the same twelve delays, and the clock
       restarts with a falling edge after the same five.
     - 180
   * - restart_sweep
     - CLK stopped low for 30 ns restarts with a rising edge from 1.005 ns
       before to 0.995 ns after SLEEP rises, in 10 ps steps. Two cases, with
       FIRST_PICK 0 and 1.
     - 201 each
   * - restart_in_wake
     - Asleep with CLK stopped low or high, SLEEP falls and the clock restarts
       from 5 ps to 1.005 ns later in 10 ps steps, across the release of the
       stop's grant, and at 1.5, 2, 3, 3.5, 4, 5, 10 and 20 ns, across the
       wake.
     - 218
   * - stopped_clock
     - SLEEP rises at 20 phases, CLK falls once and then stops low, or high
       after one more rising edge. SLEEP falls 100 ns later with the clock
       stopped, and the clock restarts 60 ns after that. The restore lasts 5 or
       12 ns.
     - 80
   * - idle_lag
     - IDLE lag and restore of 1 and 5, 1 and 12, 1 and 18, 0.3 and 11, and 4
       and 16 ns at 50 MHz, and 1 and 6 ns at 125 MHz, with SLEEP rising at 40
       phases of each.
     - 240
   * - vgood_drop
     - VGOOD falls for 1.5 or 25 ns at 40 phases, with SLEEP low and with
       SLEEP risen 0.1 ns before.
     - 160
   * - sleep_pulse
     - SLEEP pulses high for 0.3, 1.7, 3.2, 6, 11, 20 and 24 ns while awake,
       and low for the same widths while asleep (a wake that is aborted or
       completes), at 20 phases. High pulses under 20 ns break the SLEEP pin's
       rule and are kept for the logic alone.
     - 280

Behaviour seen
--------------

When SLEEP rises while CLK holds the grant of an edge that started an access,
the stop waits, and entry completes as soon as that access ends. GCLK then
falls with the rest of the gate before CLK does. The testbench counts these
pulses as ended by entry. An edge that meets SLEEP within the window can start
an access although READY fell a few picoseconds before it, as the rule for an
edge that meets SLEEP rising allows. The rule that an edge starts an access
only if READY is high at it therefore holds outside the arbiter's window.

Results
-------

From ``signoff sim signoff/vantram.toml ctrl_bench --corner tt_025C_1v80`` on
commit 046e02e, on an 8-core AMD EPYC machine shared with other work. Each
pass has 23 cases and 4,893 trials, simulates 360.2 us and checks 23,955 GCLK
pulses, 2,126 of them ended by entry. The bench took 57 s of CPU time, of
which vvp took about 26 s for the RTL pass and 22 s for the netlist pass.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Pass
     - failures
     - unknown_outputs
   * - RTL
     - 0
     - 0
   * - Yosys netlist
     - 0
     - 0
   * - RTL with ``tests/faults/entry_ignores_busy.patch``
     - 928
     - 0
   * - Yosys netlist with the patch
     - 928
     - 0

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Case (both passes)
     - shortest whole pulse (ns)
     - longest entry (ns)
   * - sleep_sweep
     - 9.670
     - 6.535
   * - edge_sweep_fast
     - 9.900
     - 5.315
   * - idle_lag (125 MHz, then the 18 ns restore)
     - 3.670
     - 18.080
   * - stopped_low_before_sleep
     - 8.500
     - 13.505
   * - stopped_high_before_sleep
     - 8.450
     - 13.500
   * - edge_sweep_resolve_6ns
     - 3.965
     - 11.045
   * - edge_sweep_resolve_12ns
     - 9.670
     - 10.375

A whole pulse under 9.670 ns follows a late grant after a tie, or the 4 ns high
time at 125 MHz. The longest wake is 3.5 ns in every case, the rail's 2 ns and
RGOOD's 1.5 ns. Each slow sweep of 201 steps meets 10 ties and each fast one 4.
Half are decided for the clock, except with the 12 ns decision, where CLK falls
first and the stop takes every tie.

The figures with the planted fault come from ``python3 benches/ctrl_bench.py``
in a scratch copy with the patch applied by ``patch -p1``. The fault lets entry
follow a decided arbiter without waiting for the busy record. Its 928 failures
are in idle_lag (576), stopped_low_before_sleep (128),
stopped_high_before_sleep (108), stopped_clock (96) and edge_sweep_resolve_6ns
(20), the trials in which an access is still in flight when the arbiter
decides.

In a scratch run on the RTL, 13 single changes were simulated. Eleven failed
the bench: the fault above, GCLK without the clock's grant, GCLK without CLK,
entry without done, entry on the enable alone, any clock grant counted as
decided, done cleared by awake instead of the grant, READY without SLEEP, the
wake set without SLEEP low, the latch not cleared by VGOOD, and HDR_OFF without
SLEEP. Two changes do not alter the outputs in any sequence the testbench
drives: no clear of the enable by the stop's grant, and the enable's D input
tied high instead of not SLEEP. With SLEEP high at a falling edge the stop is
granted within GRANT_DELAY and clears the enable before the next rising edge,
and once the stop is granted the awake latch falls unless an access is in
flight. The clear by the stop's grant is needed only where the stop's grant is
released with CLK high while the controller is still awake, which takes a SLEEP
pulse shorter than the pin's 20 ns minimum and an access that lasts into the
next clock period. Neither occurs in the testbench.
