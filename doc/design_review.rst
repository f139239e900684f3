Design review
=============

The plan was reviewed before design work by reading and hand calculation,
with each finding checked against the kit's files or the sign-off command
before the plan was changed. A second reading of the plan added the cases
R1 to R4. Each row names the failing case, its severity, the fix (or the
reason for none) and the test or run that covers it. A pending key means
that the covering part is not built yet and stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A write of 0 leaves a data line near 0 V at ss cold; the next read of
       a 1 in another column of the bit shares that charge with its bitline,
       which drops about 0.4 V, and the SA reads 0. After sleep both data
       lines start near 0 V.
     - serious
     - Data lines are precharged and equalised on PRE_B, and held on by
       PRST during wake (vt_colmux).
     - power bench, ``power.errors`` (row ``opposite_read_errors``, every
       corner); the wake bench's first read
   * - 2
     - A ready signal landing inside the clock gate's setup window gives a
       runt or late GCLK, and some registers capture while others do not.
     - serious
     - READY and the gate's enable come from one flop on CLK falling, so
       every GCLK pulse is whole; the wake budget is 4 + 30 + 5 ns.
     - wake bench, phase sweep at every corner, shortest GCLK pulse printed
       (row ``wake_gclk_pulse``)
   * - 3
     - SLEEP closing the clock gate at once cuts a started GCLK pulse below
       a register's minimum width.
     - serious
     - The enable changes only at the falling-edge flop; ISO forces GCLK off
       once entry is done; READY still falls at once.
     - Icarus sweep of SLEEP across CLK in 10 ps steps (``ctrl_bench``, row
       ``logic_bench``); the sleep-entry sweep on transistors (row
       ``sleep_entry_errors``)
   * - 4
     - SLEEP 2.7 ns after a write edge at fs cold clamps the word line in
       mid-flip; the word reads back wrong after wake.
     - serious
     - A busy record in the controller, set by each GCLK pulse and cleared
       when IDLE has fallen and risen again; entry waits for it unless VGOOD
       is low. VGOOD (rail) and RGOOD (replica bitline) are separate.
     - sleep-entry sweep at 0.3, 1, 2, 2.7 and 3.5 ns at ss and fs cold
       (row ``sleep_entry_errors``); Icarus with IDLE lagging GCLK
       (``ctrl_bench``, row ``logic_bench``)
   * - 5
     - The weak-cell shift had the wrong sign, and setting delvto dropped the
       corner's own shift, so the "weak" cell was 4 sigma strong.
     - serious
     - dVt_i = -4 s_i^2 g_i / sigma_I is added to the device's own delvto;
       the read bench prints the shifts and the current ratio.
     - ``tests/test_weak_cell.py`` (known answer, sign, factor of 2); read
       bench prints the ratio at every corner
   * - 6
     - The kit's skewed sections are the reverse of the names' usual meaning,
       so the write extension was sized at the easiest write corner.
     - serious
     - Corners fs_m20C_1v62 (write, cell current) and sf_085C_1v62 (read
       stability); write sizes and extension taken at fs cold.
     - march and rsnm at every corner; write-margin bench at fs cold (row
       ``write_margin``)
   * - 7
     - The march does not fit its CPU budget: about 16,000 unknowns and up
       to 175,000 time points, 37 to 130 minutes a corner.
     - serious
     - The march is measured early and its minutes set with margin; sleep
       and wake start the array by .ic; faults only on short benches.
     - CPU times in the README's results
   * - 8
     - The replica bitline lacked the data line and SA gate, so it tripped
       early and untracked delay set most of the differential.
     - moderate
     - RBL carries the whole sense-path load; k is chosen with the
       differential it gives; trip-to-SAE is kept well below the replica
       delay.
     - self-timer bench prints the differential at the trip and at SAE for
       rows 0 and 15; model comparison (pending ``model``)
   * - 9
     - Clock-to-Q budget of 4.0 ns was short for hd-cell delays at ss cold.
     - moderate
     - Budget 5.0 ns; 4 ns stays a stretch goal.
     - read bench stage times
   * - 10
     - The wake bench could time the first read at ISO release when Q
       already matched.
     - moderate
     - The output latch is cleared by PRST; the first read after wake holds
       1111.
     - planted fault ``no_first_load`` must fail the wake row
   * - 11
     - Ready could rise before the header carries an access, and the first
       access droops VVDD about 20%.
     - moderate
     - VGOOD waits for the header's last soft-start stage.
     - wake bench prints the VVDD minimum of the first access (row
       ``wake_vvdd_min``)
   * - 12
     - Power-up with SLEEP low left READY unknown.
     - moderate
     - The awake latch is cleared whenever VGOOD is low; wake starts on the
       level.
     - power-up bench with SLEEP low, a write and a read (row
       ``powerup_errors``); Icarus reset test (``ctrl_bench``, row
       ``logic_reset``)
   * - 13
     - A pin held high in sleep could back-power the gated rail through a
       transmission-gate input.
     - moderate
     - Pins and always-on signals reach gated logic only at gates; IDLE
       enters through an isolation cell.
     - sleep bench holds A, D and WE high and sums the current into those
       pins (row ``sleep_pin_current``)
   * - 14
     - The pfet's mismatch was overstated in the kit notes.
     - moderate
     - Notes corrected.
     - none needed; ``tests/test_weak_cell.py`` checks the pfet sigma

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CLK falls with READY high, so the enable flop is set, and SLEEP rises
       0.3 ns before the next rising edge. If sleep entry needed only the busy
       record, CLAMP, ISO and HDR_OFF would rise as GCLK starts a write.
     - serious
     - Entry waits until both the enable flop and the busy record are clear,
       so that access is performed and completes. This fix needed a falling
       CLK edge after SLEEP rose; the arbiter of finding C1 replaced it, and
       entry now waits on the arbiter's decision and the busy record.
     - sleep-entry sweep on transistors (row ``sleep_entry_errors``);
       Icarus sweep of SLEEP across CLK (``ctrl_bench``, row
       ``logic_bench``)
   * - R2
     - The enable flop left set through a sleep with a stopped clock gives a
       false READY and an access without a CLK edge at wake; so does a
       power-up with the flop at 1.
     - serious
     - The awake latch clears when sleep entry raises ISO and whenever VGOOD
       is low, and the enable flop and the busy record are held clear
       asynchronously while it is clear.
     - power-up bench with SLEEP low (row ``powerup_errors``); stopped-clock
       and power-up cases with the flop at 1 in Icarus (``ctrl_bench``, rows
       ``logic_bench`` and ``logic_reset``)
   * - R3
     - In a physical checkerboard the data depends only on A2 and A0, so a
       decoder that aliases words (A5 tied low, say) passes the march.
     - serious
     - A bench of the project's own writes each row's number into one word of
       that row and four distinct values into the four columns of one row,
       then reads them back.
     - address bench (row ``address_errors``)
   * - R4
     - Sleep current taken before VVDD and the bitlines have moved hides the
       header's leakage and the cells' leakage into discharged bitlines.
     - moderate
     - The sleep bench starts VVDD, the bitlines and the data lines at 0 V,
       which puts the whole supply across the header and the pass gates, so
       the current can only fall towards its settled value; it is taken in
       the last quarter of an 800 ns window and compared with the second
       quarter, and the retention check wakes from that state.
     - sleep bench (rows ``sleep_current``, ``sleep_settled``,
       ``sleep_retention``)

Findings of the slice and corner work
-------------------------------------

These came from a clean-clone CI run on a slower machine, from the macro's
read and self-timer benches, and from the work of drawing the slice. Each was
checked by a run before the design or the benches were changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A clean clone on an 8-core machine of the same kind took 66 minutes and
       462 CPU minutes, against 29 and 197 here, and the sleep bench at
       ff_085C_1v98 ran past the sign-off command's 30-minute default, so the
       run failed.
     - serious
     - Every long bench has a time limit of at least three times its measured
       run; the sleep bench holds CLK low through its sleep window (608 s
       against more than 1,200 s, run side by side at ff_085C_1v98); the two
       configurations run side by side within the memory bound.
     - the CI run's times in the README (``scripts/run_times.py``), against a
       budget of 300 CPU minutes and a longest run of 25 minutes
   * - S2
     - The wake figures could depend on the 2 ns maximum step, because
       vt_pgood's latch comparators decide in about 0.1 ns and a coarse step
       moved their threshold by up to 8% of VDD in their block bench.
     - moderate
     - The wake bench was run with maximum steps from 16 ns to 0.5 ns at
       ss_m20C_1v62 and ff_085C_1v98. No halving moved t_wake by more than
       0.05 ns, because the truncation-error control, not the maximum step,
       follows the comparators' decisions in the macro; the bench keeps 8 ns.
     - wake bench (row ``wake``); the comparison is recorded in the README
   * - S3
     - Dropping the drawn slice's wire estimates whole would lighten bit 0's
       bitlines by the 14 rows that lie outside the slice, and the replica,
       whose column is not drawn, would no longer match a real column.
     - serious
     - Each estimate on a port of the slice keeps the share that lies outside
       it; the replica's data-line stub carries the drawn data line less what
       RBL carries beyond a bitline.
     - read bench prints the capacitance of BL3, DL0, RBL and the stub from
       the netlist that it simulates (rows ``replica_cap_match``, within 5%,
       and ``slice_extracted``, every corner)
   * - S4
     - The read was no longer small-signal: 425 to 673 mV of nominal
       differential at SAE, and the word line outlasted the sense by about
       0.5 ns, so every half-selected bitline of the row whose cell held 0 fell
       to VSS on every read.
     - serious
     - DET drives a wide first SAE stage directly, through a 16 um detector
       pmos, and pulls WLEN low itself on a read; eight replica cells; the
       replica's stub ends at the detector's input instead of a dummy SA.
     - timer bench at every corner (rows ``timer_untracked_share``,
       ``timer_dv_sae_row0_min`` and ``_max``, ``timer_dv_sae_row15_min`` and
       ``_max``); read bench (row ``bl_diff`` on the extracted slice)

Review of the changed self-timer
--------------------------------

The self-timer was changed while the read was made small-signal again: a
16 um detector pmos driving the first SAE stage and the end of the word line
directly, more replica cells, and the replica's stub ending at the detector's
input. The change was reviewed by reading and hand calculation, with only the
specification and the changed plan, which then had ten replica cells and the
dummy SA input still in the stub. Each finding was checked against the
netlists and the benches below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With a matched replica the tracked differential is the swing to the
       trip divided by k: at 1.62 V and a trip at 0.63 of VDD, ten cells give
       60 mV, and even with the untracked delay the 4-sigma weak cell stays
       under 100 mV.
     - serious
     - The bound omits the detector's own delay and the charge of its gate
       during the swing, but ten cells were also chosen against a replica 24%
       heavier than a real column. The replica's capacitance was matched
       (dummy SA dropped, stub 3.5 fF) and k set to 8. The timer bench gives
       208 to 256 mV of nominal differential at SAE at every corner, and the
       read bench 236 to 409 mV of weak-cell bitline differential on the
       extracted slice. The proposed k = 4 would roughly double the
       differential, past the 400 mV bound.
     - timer bench rows ``timer_dv_sae_row0_min`` to
       ``timer_dv_sae_row15_max``; row ``bl_diff`` on the extracted slice;
       timer mismatch run at fs cold (row ``timer_mismatch_read_errors``)
   * - T2
     - If DET ends WLEN by fighting its pull-up, WLEN may not fall at fs cold,
       and once RBL is restored and DET falls, WLEN could rise again and
       re-open the word line in a loop.
     - moderate
     - None needed: the WLEN driver is complementary (the DET and read
       qualifier pmos lie in series with its pull-up, so there is no fight),
       and GO, set by the trip latch, holds WLEN low after DET falls.
     - timer bench: DET to the word line falling (0.11 to 0.18 ns), the
       lowest half-selected bitline, and no glitch on the other word lines
   * - T3
     - The 1 MHz AC match sees the detector's pmos gate with RBL at VDD, where
       the pmos is off; during the swing its inversion and Miller charge slow
       the replica by 5 to 10%, varying with the corner.
     - minor
     - Accepted for the capacitance row, whose error is in the safe direction
       for the differential. The model must take the charge from VDD to the
       trip from a transient block run, not from the AC figure.
     - row ``replica_cap_match``; the model's block runs (pending ``model``)

Review of the arbitrated clock gate and the replica word line
-------------------------------------------------------------

Held-out runs of the landed macro found that sleep entry waited for a falling
CLK edge, and a reading of the changed plan found the races of a gate latch,
the pin rule that arbitration breaks, Icarus's silent timing checks and the
light replica word line (rows C1 to C5). The clock gate chosen (a
mutual-exclusion arbiter on VDDC, ``cells/vt_arbiter.spice``, beside the
synthesised controller) was then reviewed by reading, hand calculation and a
few small decks, with only the specification and the changed plan (rows A1 to
A7). Each finding was checked before the design was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With CLK stopped low 60 ns before SLEEP rose and SLEEP high for 1.5 us
       at ff_085C_1v98, HDR_OFF and CLAMP stayed low and VDD drew 9.35 uA,
       because the enable flop moved only at a falling CLK edge and entry
       waited for it. With CLK stopped high the same, with GCLK held high.
     - serious
     - Entry waits on the arbiter's decision, not on a clock edge: the stop's
       grant, or the clock's grant with no access behind it, or the end of
       the access of the grant now held (a flop set by IDLE's return while
       the clock holds the grant).
     - sleep bench entering from the awake macro with the clock stopped
       (rows ``sleep_current``, ``sleep_retention``, ``sleep_settled``);
       row ``sleep_entry_stopped_errors``; the Icarus cases with the clock
       stopped low and high (``ctrl_bench``, row ``logic_bench``)
   * - C2
     - A gate latch with a stated setup, a timeout or entry on a clear busy
       record lets a rising edge meet the gate's closing: at ss cold SLEEP
       0.1 ns before an edge gives a runt GCLK and some of the eleven
       registers capture.
     - serious
     - A mutual-exclusion element decides between CLK rising and the stop
       request, with a filter so that neither grant shows while it is
       undecided; GCLK is CLK and the clock's grant and the enable.
     - arbiter bench at ss_m20C_1v62 and ff_085C_1v98, SLEEP in 10 ps steps
       across a running and a restarted edge and the clock stopped high
       (rows ``arbiter_split_captures``, ``arbiter_runt_pulses``,
       ``arbiter_entry_misses``, 0 at both corners on commit 9644f69)
   * - C3
     - The pin rule promised an access for an edge with READY high at the
       falling edge before it, which arbitration may drop.
     - moderate
     - An edge starts an access only if READY is high at that edge; an edge
       that meets SLEEP rising starts a whole access or none (datasheet,
       Pins).
     - row ``sleep_entry_errors`` with SLEEP 1 ns and 0.1 ns before a write
       edge, and write edges through entry and sleep
   * - C4
     - Icarus ignores ``$setup`` and ``$hold``, so a behavioural view could not
       rely on them to flag a change inside the window.
     - moderate
     - None yet: the behavioural view is not built. Its window check is to be
       in its own code, with the datasheet's signed setup and hold.
     - none yet
   * - C5
     - RWL carried only the eight active replica cells and led a real word
       line by about 17 ps at ss cold; the timer bench's RWL carried 23 cells
       and no clamp.
     - moderate
     - All 16 replica cells take RWL, the eight inactive ones holding 1 on
       the RBL side (``cells/vt_rbitcell_off.spice``), and one generated
       replica column (``macro/vt_replica.spice``) loads RWL in the macro,
       the timer benches and the model's block runs, with the clamp. The
       cells holding 1 pull RBL up once it falls a threshold below VDD, which
       the plan did not expect: the trip came 23 ps later at ss cold and the
       untracked share rose by 0.03 to 0.06, with every row still met.
     - timer bench rows at every corner (before and after in the self-timer
       reference); read bench (``tcq``, ``bl_diff``); model bench
   * - A1
     - The enable flop rises at a falling CLK edge while the clock's grant is
       still falling; with the grant's net loaded, a deck showed a partial
       GCLK pulse at ff hot.
     - serious
     - CLK is an input of the gate (GCLK is CLK and the grant and the
       enable), so a late grant's fall is masked.
     - wake bench over clock phases at every corner (row
       ``wake_gclk_pulse``); arbiter bench
   * - A2
     - A grant that comes late while the mutex resolves clocks the registers
       after the pins' hold time; at ss cold a 1 ps meet delays the grant by
       0.69 ns.
     - serious
     - The datasheet's rule: A, D and WE change only while CLK is low. A
       grant later than CLK's fall is lost, so no access starts.
     - arbiter bench prints the longest grant delay (``grant_delay_max_ns``,
       0.89 ns at ss_m20C_1v62 against 0.65 ns clear of the edge, commit
       9644f69); the resolution below its 10 ps step is not simulated
   * - A3
     - A SLEEP pulse about as short as the awake latch's switching time gives
       its reset a runt, which can leave the busy record's two flops
       different.
     - moderate
     - The datasheet requires SLEEP, once raised, to stay high for at least
       one clock period, longer than an access, so entry always completes.
     - Icarus SLEEP pulses (``ctrl_bench``)
   * - A4
     - The stock flow could merge the awake latch's NOR pair and map the
       isolation cell to a plain gate.
     - moderate
     - The latch and the isolation cell are instantiated cells kept through
       synthesis and the flow; IDLE's isolated clock is constrained.
     - controller flow (rows ``flow_violations`` and the slack rows)
   * - A5
     - The enable flop's clear is released asynchronously near a falling
       edge.
     - moderate
     - Accepted: the flop then has half a period to resolve before CLK
       rises, and CLK in the gate masks it while CLK is low.
     - wake bench phases 0.05 ns before and 0.8 ns and 2.5 ns after a
       falling edge, every corner
   * - A6
     - READY returns high without a falling edge when a SLEEP pulse ends
       before the stop is granted.
     - minor
     - Covered by the minimum SLEEP high time of A3, after which entry has
       cleared the enable.
     - Icarus SLEEP pulses (``ctrl_bench``)
   * - A7
     - CLAMP and ISO are not ordered before HDR_OFF.
     - minor
     - Accepted: the header now pulls VVDD to VSS through a minimum nfet,
       which takes tens of nanoseconds, against a gate delay between the
       three signals.
     - sleep-entry rows; sleep bench

