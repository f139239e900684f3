#!/usr/bin/env python3
"""Write the macro benches whose stimulus is too long to type: benches/march.sp and its kin.

Every bench drives the pins of benches/harness.spice. Inputs change at falling
edges of CLK, so each rising edge sees a half period of setup and hold.
"""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

PERIOD = 20e-9
EDGE = 100e-12
WORDS, BITS = 64, 4
INPUTS = [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(BITS)] + ["we", "sleep"]


def checkerboard(word):
    """Physical checkerboard: column parity is A0 and row parity is A2."""
    return (word & 1) ^ ((word >> 2) & 1)


def cell_node(word, bit):
    """The storage node Q of a word's bit, as a node of the harness."""
    row, select = word >> 2, word & 3
    column = 4 * bit + select
    if row < 2 and select < 2:
        group = "xslice" if bit == 0 else f"xgroup{bit}"
        return f"xdut.{group}.xc{row}{select}.q", f"xdut.{group}.xc{row}{select}.qb"
    return f"xdut.xarray.xc{row}_{column}.q", f"xdut.xarray.xc{row}_{column}.qb"


@dataclass
class Schedule:
    """Piecewise-linear levels (0 or 1) of every input pin, and the reads to check."""

    cycles: int = 0
    levels: dict = field(default_factory=lambda: {name: [(0.0, 0)] for name in INPUTS})
    reads: list = field(default_factory=list)  # (rising edge time, word, expected data)

    def rising(self, cycle):
        return (cycle + 1) * PERIOD

    def set(self, name, time, level):
        points = self.levels[name]
        if points[-1][1] != level:
            points.append((time, points[-1][1]))
            points.append((time + EDGE, level))

    def access(self, word, write, data=0):
        """One access at the next rising edge; its inputs change at the falling edge before it."""
        edge = self.rising(self.cycles)
        change = edge - PERIOD / 2
        for bit in range(6):
            self.set(f"a{bit}", change, (word >> bit) & 1)
        self.set("we", change, int(write))
        if write:
            for bit in range(BITS):
                self.set(f"d{bit}", change, (data >> bit) & 1)
        else:
            self.reads.append((edge, word))
        self.cycles += 1

    def idle(self, cycles):
        edge = self.rising(self.cycles)
        self.set("we", edge - PERIOD / 2, 0)
        self.cycles += cycles

    def sleep(self, after_falling, cycles):
        """SLEEP rises after_falling seconds after the next falling edge and stays high for cycles."""
        start = self.rising(self.cycles) - PERIOD / 2 + after_falling
        self.set("we", self.rising(self.cycles) - PERIOD / 2, 0)
        self.set("sleep", start, 1)
        self.set("sleep", start + cycles * PERIOD, 0)
        self.cycles += cycles + 1

    def sources(self):
        lines = [f"vs_clk s_clk 0 pulse(0 {{vdd}} {PERIOD - EDGE / 2:.4g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})"]
        for name in INPUTS:
            points = " ".join(f"{time:.5g} {'{vdd}' if level else '0'}" for time, level in self.levels[name])
            lines.append(f"vs_{name} s_{name} 0 pwl({points})")
        return lines

    @property
    def stop(self):
        return self.rising(self.cycles)


def power_up_state(pattern):
    """.ic lines: controller in its power-up state, VVDD collapsed, the array holding pattern(word, bit)."""
    lines = [".ic v(xdut.xctrl.awake)=0 v(xdut.xctrl.awake_n)={vdd} v(xdut.vvdd)=0"]
    for word in range(WORDS):
        q, qb = cell_node(word, 0)
        nodes = []
        for bit in range(BITS):
            q, qb = cell_node(word, bit)
            level = pattern(word, bit)
            nodes.append(f"v({q})={'{vdd}' if level else '0'} v({qb})={'0' if level else '{vdd}'}")
        lines.append(".ic " + " ".join(nodes))
    return lines


def strobe_checks(schedule, expected, strobe=15e-9):
    """A .control block that counts the bits read wrong or never strobed."""
    lines = [".control", "save v(q0) v(q1) v(q2) v(q3) v(xdut.lat) v(clk) v(ready) v(sleep) v(xdut.vvdd) v(vsup)",
             "run", "meas tran rail find v(vsup) at=1n", "let half = rail / 2", "let errors = 0"]
    for index, (edge, word) in enumerate(schedule.reads):
        lines.append(f"meas tran lat{index} max v(xdut.lat) from={edge:.5g} to={edge + strobe:.5g}")
        lines.append(f"let errors = errors + {BITS} * (lat{index} < half)")
        for bit in range(BITS):
            want = expected(word, bit)
            lines.append(f"meas tran q{index}_{bit} find v(q{bit}) at={edge + strobe:.5g}")
            test = f"q{index}_{bit} < half" if want else f"q{index}_{bit} > half"
            lines.append(f"let errors = errors + ({test})")
    lines += ["print errors", ".endc"]
    return lines


def march():
    schedule = Schedule()
    schedule.idle(3)
    for word in range(WORDS):
        schedule.access(word, True, 0b1111 * checkerboard(word))
    schedule.sleep(2e-9, 6)
    schedule.idle(3)
    for word in range(WORDS):
        schedule.access(word, False)
    schedule.idle(1)
    lines = ["vantram march: checkerboard written to all 64 words, sleep, wake, all 64 read back",
             "* written by scripts/gen_benches.py; do not edit",
             ".include benches/harness.spice", ""]
    lines += schedule.sources() + [""]
    lines += power_up_state(lambda word, bit: 1 - checkerboard(word)) + [""]
    lines.append(f".tran 1n {schedule.stop:.5g}")
    lines += strobe_checks(schedule, lambda word, bit: checkerboard(word))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="benches")
    args = parser.parse_args()
    Path(args.out, "march.sp").write_text(march())


if __name__ == "__main__":
    main()
