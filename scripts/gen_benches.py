#!/usr/bin/env python3
"""Write the macro benches whose stimulus is too long to type (march, power, address and kin).

Every bench drives the pins of benches/harness.spice. Inputs change at falling
edges of CLK, so each rising edge sees a half period of setup and hold.
"""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

PERIOD = 20e-9
EDGE = 100e-12
WORDS, BITS = 64, 4
PINS = [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(BITS)] + ["we"]
INPUTS = PINS + ["sleep"]
STROBE = 15e-9
SAVED = "v(q0) v(q1) v(q2) v(q3) v(xdut.lat) v(clk) v(ready) v(sleep) v(xdut.vvdd) v(vsup) v(vbench) i(vsupply) i(vcontrol) i(vbench)"
HEADER = "* written by scripts/gen_benches.py; do not edit"


def checkerboard(word):
    """Physical checkerboard: column parity is A0 and row parity is A2."""
    return 0b1111 * ((word & 1) ^ ((word >> 2) & 1))


def cell_nodes(word, bit, flat_slice=True):
    """The storage nodes Q and QB of a word's bit, as nodes of the harness.

    The slice is simulated as extracted, a flat netlist in which the schematic's
    xc00/q is the net xc00_q; signoff renames such nodes only in a cell placed at
    the top of a deck, so the macro benches name them as the extracted slice does.
    """
    row, select = word >> 2, word & 3
    column = 4 * bit + select
    if row < 2 and select < 2:
        cell = f"xc{row}{select}"
        if bit == 0:
            joint = "_" if flat_slice else "."
            return f"xdut.xslice.{cell}{joint}q", f"xdut.xslice.{cell}{joint}qb"
        return f"xdut.xgroup{bit}.{cell}.q", f"xdut.xgroup{bit}.{cell}.qb"
    return f"xdut.xarray.xc{row}_{column}.q", f"xdut.xarray.xc{row}_{column}.qb"


def level(value):
    return "{vdd}" if value else "0"


@dataclass
class Schedule:
    """Piecewise-linear levels (0 or 1) of every input pin, and the reads to check."""

    cycles: int = 0
    clock_start: int = 0  # the clock stays low until this cycle's rising edge
    # cycles whose rising edge is left out, {cycle: level}: "0" stops the clock low there,
    # a brace expression of the deck's parameters stops it in some runs only
    clock_gaps: dict = field(default_factory=dict)
    levels: dict = field(default_factory=lambda: {name: [("0", 0)] for name in INPUTS})
    reads: list = field(default_factory=list)  # (rising edge time, word, expected data)
    writes: list = field(default_factory=list)  # rising edge times

    def rising(self, cycle=None):
        return ((self.cycles if cycle is None else cycle) + 1) * PERIOD

    def set(self, name, time, value):
        """time is seconds, or a brace expression of the deck's parameters."""
        points = self.levels[name]
        if points[-1][1] != value:
            start = f"{time:.6g}" if isinstance(time, float) else time
            end = f"{time + EDGE:.6g}" if isinstance(time, float) else time[:-1] + f"+{EDGE:g}}}"
            points.append((start, points[-1][1]))
            points.append((end, value))

    def access(self, word, write, data=0, expect=None):
        """One access at the next rising edge; its inputs change at the falling edge before it."""
        edge = self.rising()
        change = edge - PERIOD / 2
        for bit in range(6):
            self.set(f"a{bit}", change, (word >> bit) & 1)
        self.set("we", change, int(write))
        if write:
            for bit in range(BITS):
                self.set(f"d{bit}", change, (data >> bit) & 1)
            self.writes.append(edge)
        else:
            self.reads.append((edge, word, expect))
        self.cycles += 1

    def idle(self, cycles):
        self.set("we", self.rising() - PERIOD / 2, 0)
        self.cycles += cycles

    def hold_inputs(self, value):
        """All of A, D and WE to one level at the next falling edge; no access follows while asleep."""
        change = self.rising() - PERIOD / 2
        for name in PINS:
            self.set(name, change, value)

    def sleep(self, start, cycles):
        """SLEEP high from start (seconds or a brace expression) for cycles periods; the schedule goes on after it.

        WE falls at the falling edge after the last access, so the access that may
        still follow SLEEP is a read.
        """
        self.set("we", self.rising() - PERIOD / 2, 0)
        self.set("sleep", start, 1)
        if isinstance(start, float):
            self.set("sleep", start + cycles * PERIOD, 0)
        else:
            self.set("sleep", start[:-1] + f"+{cycles * PERIOD:g}}}", 0)
        self.cycles += cycles + 1

    def stop_clock(self, first, last, level="0"):
        """No rising edge from cycle first to cycle last; the clock stays low from the falling edge before."""
        for cycle in range(first, last + 1):
            self.clock_gaps[cycle] = level

    def clock(self):
        start = self.rising(self.clock_start) - EDGE / 2
        if not self.clock_gaps:
            return f"vs_clk s_clk 0 pulse(0 {{vdd}} {start:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})"
        points = ["0 0"]
        for cycle in range(self.clock_start, self.cycles + 1):
            high = self.clock_gaps.get(cycle, "{vdd}")
            if high == "0":
                continue
            rise = self.rising(cycle) - EDGE / 2
            for time, value in ((rise, "0"), (rise + EDGE, high), (rise + PERIOD / 2, high), (rise + PERIOD / 2 + EDGE, "0")):
                points.append(f"{time:.6g} {value}")
        return f"vs_clk s_clk 0 pwl({' '.join(points)})"

    def sources(self):
        lines = [self.clock()]
        for name in INPUTS:
            points = " ".join(f"{time} {level(value)}" for time, value in self.levels[name])
            lines.append(f"vs_{name} s_{name} 0 pwl({points})")
        return lines

    @property
    def stop(self):
        return self.rising()


def supplies(ramp=None):
    if ramp is None:
        return ["vsupply vsup 0 {vdd}", "vcontrol vsupc 0 {vdd}"]
    return [f"vsupply vsup 0 pwl(0 0 {ramp:g} {{vdd}})", f"vcontrol vsupc 0 pwl(0 0 {ramp:g} {{vdd}})"]


def array_state(pattern, flat_slice=True):
    """.ic lines for the array holding pattern(word) in every word."""
    lines = []
    for word in range(WORDS):
        nodes = []
        for bit in range(BITS):
            q, qb = cell_nodes(word, bit, flat_slice)
            value = (pattern(word) >> bit) & 1
            nodes.append(f"v({q})={level(value)} v({qb})={level(not value)}")
        lines.append(".ic " + " ".join(nodes))
    return lines


POWER_UP = ".ic v(xdut.xctrl.awake)=0 v(xdut.xctrl.awake_n)={vdd} v(xdut.vvdd)=0"
ASLEEP = ".ic v(xdut.xctrl.awake)=0 v(xdut.xctrl.awake_n)={vdd}"


def read_checks(schedule):
    """.control lines that count the bits read wrong or never strobed into errors."""
    lines = ["let errors = 0"]
    for index, (edge, word, expect) in enumerate(schedule.reads):
        lines.append(f"meas tran lat{index} max v(xdut.lat) from={edge:.6g} to={edge + STROBE:.6g}")
        lines.append(f"let errors = errors + {BITS} * (lat{index} lt half)")
        for bit in range(BITS):
            lines.append(f"meas tran q{index}_{bit} find v(q{bit}) at={edge + STROBE:.6g}")
            test = f"q{index}_{bit} lt half" if (expect >> bit) & 1 else f"q{index}_{bit} gt half"
            lines.append(f"let errors = errors + ({test})")
    return lines


def deck(title, schedule, initial, checks, ramp=None, params=(), saved=()):
    """Every run starts from its .ic nodes and 0 V elsewhere (uic): the macro's operating point takes
    longer to solve than the run, and a failed one leaves latches metastable."""
    lines = [title, HEADER, ".include benches/harness.spice", ""]
    lines += [f".param {name}={value}" for name, value in params]
    lines += supplies(ramp) + schedule.sources() + [""] + initial + [""]
    lines.append(f".tran 2n {schedule.stop:.6g} uic")
    lines += [".control", f"save {SAVED}"] + [f"save {' '.join(saved[i:i + 16])}" for i in range(0, len(saved), 16)]
    lines += ["run", "meas tran rail find v(vbench) at=1n", "let half = rail / 2"]
    lines += checks + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def march(words=WORDS):
    """words below 64 gives the short march that estimates the whole one's CPU time."""
    schedule = Schedule()
    schedule.idle(3)
    for word in range(words):
        schedule.access(word, True, checkerboard(word))
    schedule.sleep(schedule.rising() - PERIOD / 2 + 2e-9, 6)
    schedule.idle(3)
    for word in range(words):
        schedule.access(word, False, expect=checkerboard(word))
    schedule.idle(1)
    initial = [POWER_UP] + array_state(lambda word: 0b1111 ^ checkerboard(word))
    return deck("vantram march: checkerboard written to all 64 words, sleep, wake, all 64 read back",
                schedule, initial, read_checks(schedule) + ["print errors"])


POWER_PAIRS = [(0, 0b0000), (13, 0b1111), (18, 0b1010), (39, 0b0101), (44, 0b1111), (57, 0b0000), (50, 0b0110), (27, 0b1001)]


def power():
    """Reads and writes alternating, each read of the opposite data to the write before it, in another column."""
    schedule = Schedule()
    schedule.idle(3)
    held = {}
    for written, data in POWER_PAIRS:
        read = written ^ 0b000101
        held[read] = 0b1111 ^ data
        schedule.access(written, True, data)
        schedule.access(read, False, expect=held[read])
    schedule.idle(1)
    first, last = schedule.writes[0], schedule.rising(schedule.cycles - 1)
    initial = [POWER_UP] + array_state(lambda word: held.get(word, 0))
    checks = read_checks(schedule) + [
        f"meas tran i_core avg i(vsupply) from={first:.6g} to={last:.6g}",
        f"meas tran i_control avg i(vcontrol) from={first:.6g} to={last:.6g}",
        "let p_active_uw = -rail * (i_core + i_control) * 1e6",
        "let p_control_uw = -rail * i_control * 1e6",
        "print p_active_uw p_control_uw errors"]
    return deck("vantram power: reads and writes alternating at 50 MHz, each read of the opposite data", schedule, initial, checks)


ENTRY_WORD, ENTRY_DATA = 63, 0b1010
ENTRY_ROW = {60: 0b0110, 61: 0b1001, 62: 0b0011, 63: 0b0101}


def sleep_entry():
    """A write edge with SLEEP rising t_entry after it (before it where negative), then wake and read the row.

    WE stays high with the write's address and data until SLEEP has fallen, so every
    edge in entry and in sleep is a write edge that must not land. With stopped at 1,
    the clock stops low at the falling edge before the write edge and restarts two
    edges later, in sleep. The word must read as written where SLEEP rose after the
    edge, as before where it rose 1 ns or more before the edge or the clock was
    stopped, and whole (one or the other) where the two meet.
    """
    schedule = Schedule()
    schedule.idle(3)
    edge = schedule.rising()
    schedule.stop_clock(3, 5, "{vdd*(1-stopped)}")
    schedule.access(ENTRY_WORD, True, ENTRY_DATA)
    sleep_time = f"{{{edge:.6g}+t_entry}}"
    schedule.set("sleep", sleep_time, 1)
    schedule.set("sleep", sleep_time[:-1] + f"+{5 * PERIOD:g}}}", 0)
    schedule.cycles += 6
    schedule.set("we", schedule.rising() - 1.5 * PERIOD, 0)
    schedule.idle(3)
    old = ENTRY_ROW[ENTRY_WORD]
    for word in sorted(ENTRY_ROW):
        schedule.access(word, False, expect=ENTRY_DATA if word == ENTRY_WORD else ENTRY_ROW[word])
    schedule.idle(1)
    entry_read = next(index for index, (_, word, _) in enumerate(schedule.reads) if word == ENTRY_WORD)
    checks = read_checks(schedule)
    checks += ["let errors_new = 0", "let errors_old = 0"]
    for bit in range(BITS):
        for name, data in (("new", ENTRY_DATA), ("old", old)):
            test = f"q{entry_read}_{bit} lt half" if (data >> bit) & 1 else f"q{entry_read}_{bit} gt half"
            checks.append(f"let errors_{name} = errors_{name} + ({test})")
    checks += ["let want_new = (t_entry gt 0) * (1 - stopped)",
               "let want_old = ((t_entry lt -0.5e-9) + stopped) gt 0",
               "let either = min(errors_new, errors_old)",
               "let errors = errors - errors_new + want_new * errors_new + want_old * errors_old"
               " + (1 - want_new) * (1 - want_old) * either",
               "meas tran t_sleep when v(sleep)=$&half rise=1",
               "meas tran t_header when v(xdut.hdr_off)=$&half rise=1",
               "let t_entry_done_ns = (t_header - t_sleep) * 1e9",
               "let written = errors_new eq 0",
               "print errors t_entry_done_ns written"]
    initial = [POWER_UP] + array_state(lambda word: ENTRY_ROW.get(word, 0))
    title = "vantram sleep entry: SLEEP t_entry from a write edge, or with the clock stopped, then wake and read the row"
    text = deck(title, schedule, initial, checks, params=[("t_entry", "2.7n"), ("stopped", "0")],
                saved=["v(xdut.hdr_off)"])
    return text.replace(".tran ", ".csparam t_entry={t_entry} stopped={stopped}\n.tran ", 1)


ROW_TEST_ROW, ROW_TEST_DATA = 10, [0b1001, 0b0110, 0b1100, 0b0011]


def address():
    """Each row's number into one word of that row, then four values into the columns of one row."""
    schedule = Schedule()
    schedule.idle(3)
    rows = {4 * row + (row & 3): row for row in range(16)}
    for word, data in rows.items():
        schedule.access(word, True, data)
    for word, data in rows.items():
        schedule.access(word, False, expect=data)
    columns = {4 * ROW_TEST_ROW + column: data for column, data in enumerate(ROW_TEST_DATA)}
    for word, data in columns.items():
        schedule.access(word, True, data)
    for word, data in columns.items():
        schedule.access(word, False, expect=data)
    schedule.idle(1)
    initial = [POWER_UP] + array_state(lambda word: 0b1111 ^ (word >> 2))
    return deck("vantram address: row numbers into one word a row, then four values in one row", schedule, initial,
                read_checks(schedule) + ["print errors"])


def powerup():
    """Both supplies ramp from 0 with SLEEP low and the clock running; then a write and a read of two words."""
    schedule = Schedule()
    schedule.idle(6)
    schedule.access(5, True, 0b1010)
    schedule.access(58, True, 0b0101)
    schedule.access(5, False, expect=0b1010)
    schedule.access(58, False, expect=0b0101)
    schedule.idle(1)
    return deck("vantram power-up: supplies ramp with SLEEP low, then writes and reads", schedule, [],
                read_checks(schedule) + ["print errors"], ramp=20e-9)


WAKE_WORD = 23
WAKE_FALL = 41e-9
WAKE_SPAN = 130e-9
# Halving this step moved t_wake by 0.014 ns at ss cold and 0.009 ns at ff hot, and a 16 ns step gives
# the same run, because the clock's edges every 10 ns bind it; the comparators' decisions in vt_pgood
# are followed by the truncation-error control, not by the maximum step.
WAKE_STEP = 8e-9
# waveforms of the first phase, in the run folder, for the datasheet's wake plot
WAKE_WAVES = "wake_waves.txt"


def wake():
    """SLEEP falls with VVDD collapsed; reads of a word holding 1111 at every edge; three clock phases.

    The first run finds when the awake latch sets after SLEEP falls. The next
    three move SLEEP so that it sets 0.8 ns and 2.5 ns after a falling edge of
    the CLK source and 0.05 ns before one. The enable flop's reset recovery
    window reaches past 0.8 ns at ss cold, so the longest wait needs the
    second of these; the last is the flop's closest call.
    """
    lines = ["vantram wake: SLEEP falling to the first correct read, over clock phases", HEADER,
             ".include benches/harness.spice", "", ".param phase=0"]
    lines += supplies()
    lines.append(f"vs_clk s_clk 0 pulse(0 {{vdd}} {PERIOD - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
    for bit in range(6):
        lines.append(f"vs_a{bit} s_a{bit} 0 {level((WAKE_WORD >> bit) & 1)}")
    lines += [f"vs_d{bit} s_d{bit} 0 0" for bit in range(BITS)] + ["vs_we s_we 0 0"]
    lines.append(f"vs_sleep s_sleep 0 pwl(0 {{vdd}} {{{WAKE_FALL:.6g}+phase}} {{vdd}} {{{WAKE_FALL:.6g}+phase+{EDGE:g}}} 0)")
    lines += ["", ASLEEP, ".ic v(xdut.vvdd)=0"] + array_state(lambda word: 0b1111 if word == WAKE_WORD else 0)
    lines += ["", f".tran 2n {WAKE_SPAN:.6g} 0 {WAKE_STEP:g} uic", ".control",
              f"save {SAVED} v(xdut.gclk) v(xdut.xctrl.awake) v(xdut.hdr_off) v(xdut.vgood) v(xdut.rgood) v(xdut.iso)",
              "let t_wake = 0", "let gclk_min = 1", "let vvdd_min = 2", "let tries = 0",
              "let phase = 0",
              "while tries < 4",
              "  alterparam phase = $&phase",
              "  reset",
              "  run",
              "  meas tran rail find v(vbench) at=1n",
              "  let half = rail / 2",
              f"  let fall = {WAKE_FALL:.6g} + phase",
              "  meas tran t_awake when v(xdut.xctrl.awake)=$&half rise=1 from=$&fall",
              "  meas tran t_q0 when v(q0)=$&half rise=1 from=$&fall",
              "  meas tran t_q1 when v(q1)=$&half rise=1 from=$&fall",
              "  meas tran t_q2 when v(q2)=$&half rise=1 from=$&fall",
              "  meas tran t_q3 when v(q3)=$&half rise=1 from=$&fall",
              "  meas tran g_rise when v(xdut.gclk)=$&half rise=1 from=$&fall",
              "  meas tran g_fall when v(xdut.gclk)=$&half fall=1 from=$&g_rise",
              "  meas tran g_next when v(xdut.gclk)=$&half rise=1 from=$&g_fall",
              "  meas tran g_second when v(xdut.gclk)=$&half fall=1 from=$&g_next",
              "  let access_end = g_rise + 10e-9",
              "  meas tran v_first min v(xdut.vvdd) from=$&g_rise to=$&access_end",
              "  let done = max(max(t_q0, t_q1), max(t_q2, t_q3)) - fall",
              "  let t_wake = max(t_wake, done)",
              "  let gclk_min = min(gclk_min, min(g_fall - g_rise, g_second - g_next))",
              "  let vvdd_min = min(vvdd_min, v_first / rail)",
              "  print phase done",
              "  if tries = 0",
              f"    wrdata {WAKE_WAVES} v(sleep) v(xdut.hdr_off) v(xdut.vvdd) v(xdut.vgood) v(xdut.rgood) v(xdut.iso) v(clk) v(xdut.gclk) v(ready) v(q0)",
              "  end",
              "  let delay = t_awake - fall",
              f"  let falling = {PERIOD / 2:.6g} + {PERIOD:.6g} * ceil(({WAKE_FALL:.6g} + delay - {PERIOD / 2:.6g}) / {PERIOD:.6g})",
              "  if tries = 0",
              "    let phase = falling + 0.8e-9 - delay - " + f"{WAKE_FALL:.6g}",
              "  end",
              "  if tries = 1",
              "    let phase = falling + 2.5e-9 - delay - " + f"{WAKE_FALL:.6g}",
              "  end",
              "  if tries = 2",
              "    let phase = falling - 0.05e-9 - delay - " + f"{WAKE_FALL:.6g}",
              "  end",
              "  let tries = tries + 1",
              "end",
              "let t_wake_ns = t_wake * 1e9",
              "let gclk_min_ns = gclk_min * 1e9",
              "let vvdd_min_pct = vvdd_min * 100",
              "print t_wake_ns gclk_min_ns vvdd_min_pct",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


SLEEP_SETTLE = 16e-6
# the clock stops low this long before SLEEP rises, as a hub that halts its clock first
SLEEP_AFTER_STOP = 60e-9


def sleep():
    """Sleep entered from the awake macro with its clock stopped, current in two windows, then wake and read all 64 words.

    The macro wakes from power-up, reads one word, and its clock stops low at the
    next falling edge; SLEEP rises 60 ns later, so entry has no clock edge to wait
    for. The header pulls VVDD to VSS in sleep, and the bitlines and data lines then
    leak down from about 0.4 V, charging the wells' junctions as they go, so the
    current falls towards its settled value. At ff_085C_1v98 it still fell by 19%
    between the quarters of a 4 us window and by 2.6% over 16 us; the drift between
    the windows shows that it is no longer changing.

    A, D and WE are held high in sleep, so the current into those pins shows
    any path from a pin into the gated rail.

    CLK stays low until the window ends, because its edges set the run's time steps
    and the controller, whose supply is not counted, is the only block that sees
    them. Against a clock running through the window, at ff_085C_1v98, the sleep
    current moved by 0.45% and the run took 608 s against 863 s.
    """
    schedule = Schedule()
    schedule.idle(3)
    schedule.access(0, False, expect=checkerboard(0))
    stop = schedule.rising() - PERIOD / 2
    start = stop + SLEEP_AFTER_STOP
    end = start + SLEEP_SETTLE
    schedule.set("sleep", start, 1)
    for name in PINS:
        schedule.set(name, start + 10e-9, 1)
    restart = int(end / PERIOD)
    schedule.stop_clock(schedule.cycles, restart)
    schedule.cycles = restart + 1
    schedule.set("sleep", end + 2e-9, 0)
    schedule.hold_inputs(0)
    schedule.idle(3)
    for word in range(WORDS):
        schedule.access(word, False, expect=checkerboard(word))
    schedule.idle(1)
    final = schedule.stop - 1e-9
    early = (start + SLEEP_SETTLE / 4, start + SLEEP_SETTLE / 2)
    late = (start + SLEEP_SETTLE * 3 / 4, end)
    checks = [f"meas tran i_early avg i(vsupply) from={early[0]:.6g} to={early[1]:.6g}",
              f"meas tran i_late avg i(vsupply) from={late[0]:.6g} to={late[1]:.6g}",
              *[f"meas tran i_{pin} avg i(vpin_{pin}) from={late[0]:.6g} to={late[1]:.6g}" for pin in PINS],
              f"meas tran vvdd_sleep find v(xdut.vvdd) at={end:.6g}",
              f"meas tran t_header when v(xdut.hdr_off)=$&half rise=1 from={start:.6g}",
              f"let t_entry_done_ns = (t_header - {start:.6g}) * 1e9",
              "let i_sleep_ua = -i_late * 1e6",
              "let i_drift_pct = 100 * abs(i_late - i_early) / abs(i_late)",
              "let i_pins_ua = (" + " + ".join(f"abs(i_{pin})" for pin in PINS) + ") * 1e6"]
    checks += read_checks(schedule)
    stored = []
    for word in range(WORDS):
        for bit in range(BITS):
            q, _ = cell_nodes(word, bit)
            stored.append(f"v({q})")
            name = f"s{word}_{bit}"
            checks.append(f"meas tran {name} find v({q}) at={final:.6g}")
            want = (checkerboard(word) >> bit) & 1
            checks.append(f"let errors = errors + ({name} {'lt' if want else 'gt'} half)")
    checks.append("print i_sleep_ua i_drift_pct i_pins_ua vvdd_sleep t_entry_done_ns errors")
    initial = [POWER_UP] + array_state(checkerboard)
    return deck("vantram sleep: entered with the clock stopped, settled current with the pins held high, then wake and read",
                schedule, initial, checks, saved=stored + [f"i(vpin_{pin})" for pin in PINS] + ["v(xdut.hdr_off)"])


BENCHES = {"march": march, "power": power, "sleep_entry": sleep_entry, "address": address, "powerup": powerup,
           "wake": wake, "sleep": sleep}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="benches")
    parser.add_argument("--short-march", type=int, metavar="WORDS", help="write only march_short.sp, of WORDS words")
    args = parser.parse_args()
    if args.short_march:
        Path(args.out, "march_short.sp").write_text(march(args.short_march))
        return
    for name, write in BENCHES.items():
        Path(args.out, f"{name}.sp").write_text(write())


if __name__ == "__main__":
    main()
