"""Read model of vantram: bitline slew, replica delay, differential at SAE, timing spread and sense offset.

The sense node discharges as dQ_S = I_cell(V_WL, V_BL) dt into the charge curve
Q_S(dV) of the bitline, data line and SA input. The replica column discharges as
dQ_R = k I_rep(V_RWL, V_RBL) dt down to the detector's trip, which with the
detector's own delay gives t_rep. The differential at SAE is the data lines'
after the cell has run until t_rep + t_u, where t_u is the untracked delay from
the trip to SAE. With constant current and capacitance this is
t_rep = C_S dV_trip / (k I_cell) and dV = I_cell (t_rep + t_u) / C_S.
"""

import math
import re
from pathlib import Path

import numpy as np

# threshold mismatch coefficients of the kit, V um
NFET_MM_VTH0 = 3.356e-3
PFET_MM_VTH0 = 5.856e-3


def nfet_geometry(w, l):
    """The nfet's geometry factor on its threshold terms (w, l in um)."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma_vt(kind, w, l, mult=1):
    """Threshold mismatch sigma of one device in volts; the pfet's term carries no geometry factor."""
    if not (w > 0 and l > 0 and mult > 0):
        raise ValueError(f"w, l and mult must be positive, not {w}, {l} and {mult}")
    if kind == "nfet":
        return NFET_MM_VTH0 / math.sqrt(w * l * mult) * nfet_geometry(w, l)
    if kind == "pfet":
        return PFET_MM_VTH0 / math.sqrt(w * l * mult)
    raise ValueError(f"unknown device kind {kind!r}")


# block-run outputs

def figure(log, name):
    """The last value printed as 'name = number' in a log; missing or garbled values raise."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise ValueError(f"no {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"{name} = {found[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not finite")
    return value


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no block-run output {path}")
    lines = path.read_text().split("\n")
    header = lines[0].lower().split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path.name} lacks {missing}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise ValueError(f"{path.name} holds a value that is not a number") from None
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path.name} has too few rows or ragged rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


class Curve:
    """y(x) sampled at increasing x, interpolated linearly and held at the ends."""

    def __init__(self, x, y):
        x, y = np.asarray(x, float), np.asarray(y, float)
        if x.shape != y.shape or x.size < 2:
            raise ValueError("a curve needs two or more points, as many x as y")
        order = np.argsort(x)
        x, y = x[order], y[order]
        if np.any(np.diff(x) <= 0):
            raise ValueError("a curve's x values must differ")
        self.x, self.y = x, y

    def __call__(self, x):
        return np.interp(x, self.x, self.y)


def crossing(time, wave, level, rising, after=0.0):
    """The first time after a given time at which wave crosses level in the given direction."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    sign = 1 if rising else -1
    above = sign * (wave - level) > 0
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ValueError(f"the wave never {'rises' if rising else 'falls'} through {level:.4g} V")


def charge_removed(time, current):
    """Charge drawn by a sink current, accumulated over the samples (trapezoids)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def discharge(time, current, waves, stop):
    """Charge drawn by a sink against time, and the drops of some waves from their start, until the first
    wave falls to stop.

    Samples are kept only where the charge and the first wave's drop both grow, so
    that a kick from a switching neighbour cannot make the curves ambiguous.
    """
    charge = charge_removed(time, current)
    first = np.asarray(waves[0], float)
    if first.min() > stop:
        raise ValueError(f"the node fell only to {first.min():.4g} V, not to {stop:.4g} V")
    end = int(np.argmax(first <= stop))
    kept = [0]
    for index in range(1, end + 1):
        if charge[index] > charge[kept[-1]] and first[0] - first[index] > first[0] - first[kept[-1]]:
            kept.append(index)
    if len(kept) < 3:
        raise ValueError("the discharge has fewer than three usable samples")
    drops = [np.asarray(wave, float)[0] - np.asarray(wave, float)[kept] for wave in waves]
    return charge[kept], drops


class Surface:
    """A current over two swept voltages, on the grid of a nested DC sweep, interpolated bilinearly.

    outer is the slow sweep's voltage at each point (a cell's word line, the mux's
    data line) and inner the fast one's (the bitline).
    """

    def __init__(self, outer, inner, current):
        # sweep values are rounded to a microvolt, so that each grid line's points agree exactly
        outer, inner = np.round(np.asarray(outer, float), 6), np.round(np.asarray(inner, float), 6)
        current = np.asarray(current, float)
        self.outer, self.inner = np.unique(outer), np.unique(inner)
        if self.outer.size < 2 or self.inner.size < 2 or current.size != self.outer.size * self.inner.size:
            raise ValueError("the current sweep is not a full grid of two voltages")
        grid = np.full((self.outer.size, self.inner.size), np.nan)
        grid[np.searchsorted(self.outer, outer), np.searchsorted(self.inner, inner)] = current
        if np.isnan(grid).any():
            raise ValueError("the current sweep has holes")
        self.grid = grid

    def __call__(self, v_outer, v_inner):
        i = int(np.clip(np.searchsorted(self.outer, v_outer) - 1, 0, self.outer.size - 2))
        j = int(np.clip(np.searchsorted(self.inner, v_inner) - 1, 0, self.inner.size - 2))
        u = min(max((v_outer - self.outer[i]) / (self.outer[i + 1] - self.outer[i]), 0.0), 1.0)
        w = min(max((v_inner - self.inner[j]) / (self.inner[j + 1] - self.inner[j]), 0.0), 1.0)
        g = self.grid
        return float((1 - u) * ((1 - w) * g[i, j] + w * g[i, j + 1]) + u * ((1 - w) * g[i + 1, j] + w * g[i + 1, j + 1]))


# equations

def replica_slew(i_replica, rbl_drop, k, wordline, v_trip, vdd, start, dt=0.25e-12, limit=5e-9):
    """Time at which the replica bitline reaches the trip point, from dQ_R/dt = k I_rep(V_RWL(t), V_RBL).

    rbl_drop gives the replica bitline's drop from VDD against the charge drawn,
    wordline the replica word line against time; the time origin is the row word
    line's 50% point, and start is a time before either word line moves.
    """
    if not 0 < v_trip < vdd:
        raise ValueError(f"trip point {v_trip:.4g} V is outside 0 to {vdd:.4g} V")
    if k < 1:
        raise ValueError(f"{k} replica cells")
    if rbl_drop(rbl_drop.x[-1]) < vdd - v_trip:
        raise ValueError("the replica's charge curve ends above the trip point")
    t, charge = start, 0.0
    while vdd - rbl_drop(charge) > v_trip:
        if t > limit:
            raise ValueError("the replica bitline never reaches the trip point")
        charge += k * i_replica(wordline(t + dt / 2), vdd - rbl_drop(charge)) * dt
        t += dt
    return t


# the level above VSS below which a charge curve counts as complete
FLOOR = 0.1


def differential(i_cell, i_mux, bitline_drop, dataline_drop, wordline, vdd, start, stop, dt=0.25e-12):
    """Data-line differential at time stop, and the bitline's drop.

    The cell draws dQ_BL/dt = I_cell(V_WL(t), V_BL) - I_mux from the bitline, and the
    mux passes dQ_DL/dt = I_mux(V_DL, V_BL) from the data line, whose twin stays at
    VDD. bitline_drop(Q) and dataline_drop(Q) are each node's drop from VDD against
    the charge drawn from it. The word line's own fall, where it comes before stop,
    ends the cell's current, so its tail counts once.
    """
    if not stop > start:
        raise ValueError(f"the window {start} to {stop} s is empty")

    def rates(t, q_bl, q_dl):
        v_bl, v_dl = vdd - bitline_drop(q_bl), vdd - dataline_drop(q_dl)
        i_m = i_mux(v_dl, v_bl)
        return i_cell(wordline(t), v_bl) - i_m, i_m

    t, q_bl, q_dl = start, 0.0, 0.0
    while t < stop:
        step = min(dt, stop - t)
        d_bl, d_dl = rates(t, q_bl, q_dl)
        d_bl, d_dl = rates(t + step / 2, q_bl + d_bl * step / 2, q_dl + d_dl * step / 2)
        q_bl, q_dl = q_bl + d_bl * step, q_dl + d_dl * step
        t += step
    # A node whose curve ends near VSS is held there, as in the circuit, where the
    # cell's current dies out; a curve that ends higher leaves the swing unknown.
    for charge, drop in ((q_bl, bitline_drop), (q_dl, dataline_drop)):
        if charge > drop.x[-1] and vdd - drop.y[-1] > FLOOR:
            raise ValueError("the read runs past the measured charge curves")
    return float(dataline_drop(q_dl)), float(bitline_drop(q_bl))


def row_wordline(wordline, t_rep, t_rep_block):
    """The row word line of the model: the block run's rise, and its fall moved to follow the model's trip."""
    def level(t):
        if t <= t_rep:
            return wordline(min(t, t_rep_block))
        return wordline(t - t_rep + t_rep_block)
    return level


def rss(sensitivities, sigmas):
    """sqrt(sum (s_i sigma_i)^2), the sigma of a figure linear in independent shifts."""
    if len(sensitivities) != len(sigmas) or not sigmas:
        raise ValueError("one sigma is needed for each sensitivity")
    return math.sqrt(sum((s * sigma) ** 2 for s, sigma in zip(sensitivities, sigmas)))


def replica_sigma(cell_gains, cell_sigmas, k, other_gains, other_sigmas):
    """Sigma of t_rep from k independent replica cells and the other devices of the replica path.

    cell_gains are dt_rep/dVt with a device of every replica cell shifted at once,
    so one cell's share is a k-th of it.
    """
    cells = rss(cell_gains, cell_sigmas) / math.sqrt(k)
    others = rss(other_gains, other_sigmas) if other_gains else 0.0
    return math.sqrt(cells ** 2 + others ** 2), cells, others


def error_pct(model, transistors):
    """|model - transistors| / transistors in %, for each row, and the worse row."""
    if set(model) != set(transistors) or not model:
        raise ValueError("model and transistors need the same rows")
    errors = {}
    for row, measured in transistors.items():
        if not measured > 0:
            raise ValueError(f"row {row}: transistor differential {measured} is not positive")
        errors[row] = 100 * abs(model[row] - measured) / measured
    worst = max(errors, key=errors.get)
    return errors, worst
