"""Synthetic chain runs with known answers, in the chain runs' file formats."""
from dataclasses import dataclass

import numpy as np

F0 = 2.44e9
T = 1.0 / F0
COLUMNS = ("time", "gate", "drain", "sg", "out", "vdd", "ivdd", "vgd", "ivgd", "vlo", "ivlo",
           "code0", "code1", "code2", "code3", "cmp")
SEARCH_COLUMNS = COLUMNS + ("start", "done")
SWEEP = [1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 7.9, 9.0, 12.0, 15.0, 18.0, 21.0]


@dataclass
class Run:
    von: float = 6.5                # % of vdd at each turn-on
    code: int = 10                  # the forced code, or the code the search ends at
    searched: bool = False
    end_cycles: int = 64
    code_trial: int = 8             # on the code pins while the search runs
    start_cycles: float = 20.0
    done_cycles: float = 720.0      # None: done never rises
    cmp: int = 1                    # comparator output at the end of the run
    amplitude: float = 1.0          # V at out: Pout = 10 mW = 10 dBm
    vdd: float = 0.8
    vgd: float = 1.65
    vlo: float = 1.2
    ivdd: float = 30e-3             # A delivered by each rail
    ivgd: float = 6e-3
    ivlo: float = 1e-3
    ripple: float = 5e-3            # A of f0 ripple on each current
    skew: float = 3e-12             # s: sg falling through vlo/2 minus turn-on
    duty: float = 0.47              # share of the cycle with gate above vgd/2
    drain_swing: float = 2.5        # V of half sine above von * vdd while the switch is off
    per_cycle: int = 40
    seed: int = 1

    ramp = 60e-12
    lead = 0.3 * T                  # a gate ramp starts this long after each LO edge
    idle = 10

    def grid(self):
        n = self.end_cycles * self.per_cycle
        rng = np.random.default_rng(self.seed)
        jitter = rng.uniform(-0.3, 0.3, n + 1)
        jitter[0] = jitter[-1] = 0.0
        return (np.arange(n + 1) + jitter) * (T / self.per_cycle)

    def code_events(self):
        """(instant, code) changes of the code pins."""
        if not self.searched:
            return [(0.0, self.code)]
        ev = [(0.0, 0), ((self.start_cycles + 2) * T, self.code_trial)]
        if self.done_cycles is not None:
            ev.append(((self.done_cycles - 20) * T, self.code))
        return ev

    def level(self, t, changes, start_high=False):
        """A logic level with 50 ps edges toggling at each instant in `changes`."""
        knots_t, knots_v = [0.0], [self.vlo if start_high else 0.0]
        v = knots_v[0]
        for c in changes:
            knots_t += [c, c + 50e-12]
            knots_v += [v, self.vlo - v]
            v = self.vlo - v
        return np.interp(t, knots_t, knots_v)

    def waveforms(self):
        t = self.grid()
        w = 2 * np.pi * F0
        vgd, r = self.vgd, self.ramp
        high = self.duty * T - r                       # above vgd/2 for high + r
        tau_knots = [0.0, r, r + high, 2 * r + high, T]
        gate_knots = [0.0, vgd, vgd, 0.0, 0.0]
        on = t >= self.idle * T + self.lead
        gate = np.where(on, np.interp(np.mod(t - self.lead, T), tau_knots, gate_knots), 0.0)
        # sg falls through vlo/2 as the delayed gate rises through vgd/2
        d = self.skew + r * (0.7 / vgd - 0.5)
        sg = self.vlo * (1 - np.interp(np.mod(t - self.lead - d, T), tau_knots, gate_knots) / vgd)
        sg = np.where(t >= self.idle * T + self.lead + d, sg, self.vlo)
        t_on0 = self.lead + r * 0.7 / vgd
        u = np.mod(t - t_on0, T)
        off_a, off_b = T / 2, T - 40e-12
        bump = np.where((u > off_a) & (u < off_b),
                        np.sin(np.pi * (u - off_a) / (off_b - off_a)), 0.0)
        drain = np.where(on, self.von / 100 * self.vdd + self.drain_swing * bump, self.vdd)
        out = np.where(t >= self.idle * T, self.amplitude * np.sin(w * t + 0.3), 0.0)
        ripple = self.ripple * np.sin(w * t + 1.0)
        ev = self.code_events()
        bits = {}
        for b in range(4):
            changes = [ev[i][0] for i in range(1, len(ev))
                       if ((ev[i][1] >> b) & 1) != ((ev[i - 1][1] >> b) & 1)]
            bits[f"code{b}"] = self.level(t, changes, start_high=bool((ev[0][1] >> b) & 1))
        cols = {
            "time": t, "gate": gate, "drain": drain, "sg": sg, "out": out,
            "vdd": np.full_like(t, self.vdd), "ivdd": self.ivdd + ripple,
            "vgd": np.full_like(t, vgd), "ivgd": self.ivgd + ripple,
            "vlo": np.full_like(t, self.vlo), "ivlo": self.ivlo + ripple,
            **bits,
            "cmp": np.full_like(t, self.vlo * self.cmp),
        }
        if self.searched:
            cols["start"] = self.level(t, [self.start_cycles * T])
            cols["done"] = self.level(t, [] if self.done_cycles is None
                                      else [self.done_cycles * T])
        return cols


def sweep_runs(sweep=SWEEP, cmp=None, **kw):
    """The 16 forced-code runs, with von from `sweep` and the comparator's answer from `cmp` (by
    default 'below' wherever von is below 8 %)."""
    cmp = cmp or [int(v < 8.0) for v in sweep]
    return {k: Run(von=sweep[k], code=k, cmp=cmp[k], **kw).waveforms() for k in range(16)}


def search_run(**kw):
    return Run(**dict(dict(searched=True, end_cycles=770), **kw)).waveforms()


AC = {"cd_f": 100e-15}
AC.update({f"cbank_f_{k}": 150e-15 + 10e-15 * k for k in range(16)})
AC.update({f"qbank_{k}": 20.0 + k for k in range(16)})


def write_chain(path, cols, columns=COLUMNS):
    data = np.column_stack([cols[c] for c in columns])
    with open(path, "w") as f:
        f.write(" " + "".join(f"{c:<15s}" for c in columns) + "\n")
        np.savetxt(f, data, fmt="% .7e", delimiter=" ")


def write_ac(path, values=AC):
    with open(path, "w") as f:
        for name, value in values.items():
            f.write(f"{name} {value:.6E}\n")


def write_runs(folder, runs, search, ac=AC):
    for k, cols in runs.items():
        write_chain(folder / f"code_{k}.dat", cols)
    write_chain(folder / "search.dat", search, SEARCH_COLUMNS)
    write_ac(folder / "ac.dat", ac)
