"""Measures over whole LO cycles; a waveform is piecewise linear between its samples."""
import numpy as np

from . import MeasureError

TURN_ON_V = 0.7     # V: gate rising through the HV NMOS threshold is the turn-on instant
CYCLES = 16         # whole LO cycles per window
R_LOAD = 50.0       # ohm: the load that v(out) drives


def crossings(t, y, level, edge):
    """Instants at which y crosses `level` (a number or one per sample), linearly interpolated.
    edge 'rise': from a sample below the level to one at or above it; 'fall': the reverse."""
    d = np.asarray(y, float) - level
    if edge == "rise":
        i = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    elif edge == "fall":
        i = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    else:
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    return t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])


def turn_on_instants(t, gate):
    return crossings(t, gate, TURN_ON_V, "rise")


def whole_cycles(turn_ons, t_from, t_to, what, period, n=CYCLES):
    """The last n whole LO cycles inside [t_from, t_to]: the last n + 1 turn-on instants there.
    Each cycle must last one LO period within 25 %: a gate that glitches through 0.7 V, or misses
    a cycle, has no whole cycles."""
    inside = turn_ons[(turn_ons >= t_from) & (turn_ons <= t_to)]
    if inside.size < n + 1:
        raise MeasureError(f"{what}: {max(inside.size - 1, 0)} whole LO cycles between "
                           f"{t_from * 1e9:.3f} ns and {t_to * 1e9:.3f} ns, {n} needed "
                           f"(gate rising through {TURN_ON_V} V)")
    cyc = inside[-(n + 1):]
    odd = np.nonzero(np.abs(np.diff(cyc) / period - 1) > 0.25)[0]
    if odd.size:
        raise MeasureError(f"{what}: a cycle from {cyc[odd[0]] * 1e9:.4f} ns lasts "
                           f"{(cyc[odd[0] + 1] - cyc[odd[0]]) * 1e12:.1f} ps, not one LO period "
                           f"of {period * 1e12:.1f} ps: gate glitches through {TURN_ON_V} V "
                           "or misses a cycle")
    return cyc


def window(t, y, a, b):
    """Samples of y over [a, b], the two ends interpolated."""
    inner = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inner], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return ts, ys


def mean(t, y, a, b):
    """Time average of y over [a, b]."""
    ts, ys = window(t, y, a, b)
    return np.trapezoid(ys, ts) / (b - a)


def fourier_amplitude(t, y, a, b, f):
    """Amplitude of the component of y at frequency f over [a, b] (whole periods of f)."""
    ts, ys = window(t, y, a, b)
    w = 2 * np.pi * f
    c = np.trapezoid(ys * np.cos(w * ts), ts)
    s = np.trapezoid(ys * np.sin(w * ts), ts)
    return 2.0 / (b - a) * np.hypot(c, s)


def power_into_load(amplitude, r=R_LOAD):
    return amplitude ** 2 / (2.0 * r)


def time_above(t, y, level, a, b):
    """Time within [a, b] that the piecewise-linear y spends above `level` (number or array)."""
    ts, ds = window(t, np.asarray(y, float) - level, a, b)
    d0, d1, dt = ds[:-1], ds[1:], np.diff(ts)
    both = (d0 >= 0) & (d1 >= 0)
    down = (d0 >= 0) & (d1 < 0)      # above, then below: the part before the crossing
    up = (d0 < 0) & (d1 >= 0)        # below, then above: the part after the crossing
    total = dt[both].sum()
    total += (dt[down] * d0[down] / (d0[down] - d1[down])).sum()
    total += (dt[up] * d1[up] / (d1[up] - d0[up])).sum()
    return total


def nearest(events, instants, limit, what):
    """For each instant, the signed distance to the nearest event; fails if one is beyond limit."""
    if events.size == 0:
        raise MeasureError(f"{what}: no event at all")
    j = np.clip(np.searchsorted(events, instants), 1, events.size - 1) if events.size > 1 \
        else np.zeros(instants.size, int)
    if events.size > 1:
        left, right = events[j - 1], events[j]
        pick = np.where(np.abs(instants - left) <= np.abs(right - instants), left, right)
    else:
        pick = events[j]
    gap = pick - instants
    far = np.nonzero(np.abs(gap) > limit)[0]
    if far.size:
        raise MeasureError(f"{what}: none within {limit * 1e12:.0f} ps of the turn-on at "
                           f"{instants[far[0]] * 1e9:.4f} ns")
    return gap
