Controller testbench
====================

The controller, vt_ctrl (``rtl/vt_ctrl.sv``), is simulated in Icarus Verilog
by ``benches/ctrl/vt_ctrl_tb.sv`` and compared with a behavioural reference of
its sleep and wake sequences that is written in the testbench. The hd cells
that the RTL instantiates (the awake latch's two NOR gates, the IDLE isolation
cell, the GCLK buffer and the three sleep-output inverters) are the kit's
Verilog models, compiled in place from the PDK with ``FUNCTIONAL`` defined and
``UNIT_DELAY`` set to 1 ps. The same testbench then runs on the netlist that
``scripts/synth_ctrl.tcl`` writes, which is the netlist that every macro bench
simulates as transistors. ``benches/ctrl_bench.py`` runs both passes and is the
``ctrl_bench`` command bench of ``signoff/vantram.toml``. It exits non-zero
when Icarus, vvp or Yosys is missing or fails, or when a pass ends without its
summary. The testbench compiles under Icarus 12 and 13.

Environment
-----------

The testbench models the macro around the controller. CLK runs at 50 MHz with
a 10 ns high time, except where a case stops it or changes its period. The
gated rail comes up 2 ns after HDR_OFF falls and goes down 3 ns after it rises.
VGOOD follows the rail, and RGOOD rises 1.5 ns after the rail and falls with
it. Each GCLK pulse starts an access, in which IDLE and RGOOD fall after a lag
(1 ns unless the case sets it) and rise again when the restore ends (5 ns after
GCLK unless the case sets it). IDLE is unknown while the rail is down.

Reference
---------

The reference is written from the datasheet's Pins and Operation sections and
the sequences of the plan, not from the RTL.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Signal or state
     - Reference
   * - gate
     - Opens at a falling edge of CLK if the controller is awake and SLEEP is
       low, and closes at a falling edge with SLEEP high.
   * - GCLK
     - CLK while the gate is open.
   * - READY
     - The open gate with SLEEP low.
   * - busy record
     - Set by a GCLK pulse, clear once IDLE has fallen and risen again.
   * - awake
     - Lost at once while VGOOD is low, or when SLEEP is high with the gate
       closed and the busy record clear. Gained when SLEEP is low with VGOOD
       and RGOOD high. Losing it closes the gate, clears the busy record and
       ends a GCLK pulse.
   * - CLAMP, ISO, PRST
     - High while the controller is not awake.
   * - HDR_OFF
     - High while the controller is not awake and SLEEP is high.

Checks
------

Each of the six outputs is compared with the reference 3 ps after any change
of either, which lets the netlist's flops settle. A mismatch is counted once
each time an output departs from the reference, and printed with its time. A
GCLK pulse must rise with a rising edge of CLK and fall with the next falling
edge, unless VGOOD falls during the pulse. At every rising edge of CLK, GCLK
must be high exactly when READY was high just after the falling edge before
and VGOOD has not fallen since. Each of these counts in ``failures``.

Every case starts with all inputs, the awake latch, the enable flop and the
busy record unknown (Icarus's default), and the testbench checks at 0.5 ns
that the latch and the flops not forced to 1 are unknown. At 1 ns the inputs become defined
with the rail down, so VGOOD is low, and the supply comes up at 40 ns. From
5 ns on, each output is sampled every nanosecond, and every unknown sample
counts in ``unknown_outputs``.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Case
     - Stimulus
     - Trials
   * - powerup (seven cases)
     - Power-up with SLEEP low and with SLEEP high, the clock running,
       stopped low or stopped high until 150 ns, and with the enable flop and
       the busy record forced to 1 until 0.5 ns. Where SLEEP was high it
       falls after 300 ns. SLEEP rises ten cycles later.
     - 1 each
   * - sleep_sweep
     - SLEEP rises from 5 ps to 19.995 ns after a rising edge of CLK in 10 ps
       steps, and three cycles later falls at the same phase. RGOOD then rises
       3.5 ns after SLEEP falls, so it lands at every phase too.
     - 2,000
   * - stopped_clock
     - SLEEP rises at 20 phases, CLK falls once and then stops low, or high
       after one more rising edge. SLEEP falls 100 ns later with the clock
       stopped, and the clock restarts 60 ns after that. The restore lasts 5 or
       12 ns.
     - 80
   * - idle_lag
     - IDLE lag and restore of 1 and 5, 1 and 12, 1 and 18, 0.3 and 11, and 4
       and 16 ns at 50 MHz, and 1 and 6 ns at 125 MHz, with SLEEP rising at 40
       phases of each. A restore longer than CLK's high time leaves IDLE low
       at the falling edge that closes the gate.
     - 240
   * - vgood_drop
     - VGOOD falls for 1.5 or 25 ns at 40 phases, with SLEEP low and with
       SLEEP risen 0.1 ns before.
     - 160
   * - sleep_pulse
     - SLEEP pulses high for 0.3 to 24 ns while awake, and low for 0.3 to
       24 ns while asleep (a wake that is aborted or completes), at 20 phases.
     - 240

In the netlist pass the flops are the kit's primitives, whose state the
testbench cannot set, so the cases with the flop at 1 start from unknown as
the others do, and only the latch is checked to be unknown at the start.

READY rises again when a SLEEP pulse ends between two falling edges of CLK,
because the gate has not closed. The next rising edge then starts an access,
which agrees with the rule of the CLK pin, although the datasheet's READY row
mentions only the rise at a falling edge. The reference gives READY this way
because the plan describes READY as the enable flop ANDed with SLEEP low.

Results
-------

The clean figures below come from ``signoff sim signoff/vantram.toml
ctrl_bench --corner tt_025C_1v80``, and those with the planted fault from
``python3 benches/ctrl_bench.py`` in a scratch copy with the patch applied. Each pass simulates 360 us and checks
13,829 GCLK pulses, in about 6 s of vvp.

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
     - 960
     - 0
   * - Yosys netlist with the patch
     - 960
     - 0

The planted fault drops the busy record from the condition of sleep entry.
Its 960 mismatches are all in idle_lag (800) and stopped_clock (160), the
trials in which IDLE is still low at the falling edge that closes the gate.
In a scratch run, 16 single changes of the RTL were also simulated. Fourteen
failed the bench. The other two do not change the outputs in any sequence: a
CLAMP driven from the latch's other net, and IDLE entering without its
isolation, whose unknown value while asleep reaches only the acknowledge flop
while its reset is held.
