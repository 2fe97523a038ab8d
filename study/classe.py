import ast
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor

F0 = 2.44e9
W0 = 2 * math.pi * F0
Q = 15.0
T = 1 / F0
CG_F_PER_UM = 2.6e-15
UNIT_UM = 100

# W switch width (um, in 100 um instances); Rt drain-side resistance; feed "choke" or "finite";
# kf = w*Lf/Rt; kc the series capacitor's reactance over Rt; kx excess reactance over Rt; Cx shunt beyond the switch (F);
# rise, fall gate edges 0-100 % (s); vg gate level; corner MOS corner; temp
DEFAULTS = dict(W=1400, Rt=10, feed="choke", kf=10.0, kc=1.0, kx=2.0, Cx=0.5e-12, rise=150e-12,
                fall=80e-12, vg=1.5, vdd=0.72, corner="ss", temp=85)


def gate_source(p):
    # trapezoid whose mid-swing crossings are half a period apart
    r, f = p["rise"], p["fall"]
    width = T / 2 - (r + f) / 2
    return f"Vg g 0 pulse(0 {p['vg']} 0 {r} {f} {width} {T})"


def deck(p):
    # the resonator's inductor carries the excess reactance and cancels its capacitor
    lf, ls = p["kf"] * p["Rt"] / W0, (p["kx"] + p["kc"]) * p["Rt"] / W0
    cs = 1 / (W0 * p["kc"] * p["Rt"])
    n_cyc, t0 = 60, 44 * T
    n_inst = max(1, round(p["W"] / UNIT_UM))
    lines = ["* class-E load study point", f".lib cornerMOShv.lib mos_{p['corner']}",
             f".temp {p['temp']}", f"Vdd vdd 0 {p['vdd']}", gate_source(p)]
    lines += [f"XM{k} d g 0 0 sg13_hv_nmos w={p['W'] / n_inst}u l=0.45u ng=12"
              for k in range(n_inst)]
    # feed: series DC resistance wL/(3Q), parallel 1.5 Q w L, so Q = 15 at f0
    lines += [f"Rdc vdd f1 {W0 * lf / (3 * Q)}", f"Lf f1 d {lf}", f"Rpf vdd d {1.5 * Q * W0 * lf}",
              f"Cx d 0 {p['Cx']}",
              f"Cs d s1 {cs}", f"Ls s1 s2 {ls}", f"Rs s2 n1 {W0 * ls / Q}"]
    # low-pass L-match to 50 ohm: series L, shunt C at the 50 ohm side
    qm = math.sqrt(50 / p["Rt"] - 1)
    lm = qm * p["Rt"] / W0
    lines += [f"Lm n1 m1 {lm}", f"Rm m1 n2 {W0 * lm / Q}", f"Cp n2 0 {qm / (50 * W0)}",
              "Rl n2 0 50"]
    lines += [".options method=gear reltol=1e-4", ".control", "set num_threads=1",
              f"tran 1p {n_cyc * T} 0 2p", "linearize", f"fourier {F0} v(n2)",
              f"meas tran idd avg i(vdd) from={t0} to={n_cyc * T}",
              f"meas tran vmax max v(d) from={t0} to={n_cyc * T}"]
    lines += [f"meas tran von{k} find v(d) when v(g)=0.7 rise={n_cyc - k}" for k in range(1, 6)]
    lines += ["let vo = (von1+von2+von3+von4+von5)/5", "print idd vmax vo", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(args):
    i, p, out_dir = args
    path = os.path.join(out_dir, f"point{i}.sp")
    with open(path, "w") as f:
        f.write(deck(p))
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=out_dir, env=env,
                       capture_output=True, text=True)
    o = r.stdout
    m = re.search(r"^\s*1\s+[\d.e+-]+\s+([\d.e+-]+)", o, re.M)
    vals = {k: re.search(rf"^{k} = ([-\d.e+]+)", o, re.M) for k in ("idd", "vmax", "vo")}
    if r.returncode or m is None or None in vals.values():
        raise RuntimeError(f"point {i} {p}: ngspice failed or printed no figures; see {path}")
    amp = float(m.group(1))
    pout = amp * amp / 100
    pdc = -float(vals["idd"].group(1)) * p["vdd"]
    gate_w = CG_F_PER_UM * p["W"] * p["vg"] ** 2 * F0
    return (p, 10 * math.log10(pout / 1e-3), 100 * pout / pdc, pdc, gate_w,
            float(vals["vmax"].group(1)), float(vals["vo"].group(1)))


def main():
    out_dir, grid = sys.argv[1], ast.literal_eval(sys.argv[2])
    os.makedirs(out_dir, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
                out_dir)
    keys = list(grid)
    points = [dict(DEFAULTS, **dict(zip(keys, v))) for v in itertools.product(*grid.values())]
    jobs = int(os.environ.get("STUDY_JOBS", "2"))
    groups = defaultdict(list)
    with ThreadPoolExecutor(jobs) as ex:
        for p, pdbm, eta, pdc, gate_w, vmax, von in ex.map(
                run, [(i, p, out_dir) for i, p in enumerate(points)]):
            print(" ".join(f"{k}={p[k]:g}" if isinstance(p[k], float) or isinstance(p[k], int)
                           else f"{k}={p[k]}" for k in keys),
                  f"pout_dbm={pdbm:.2f} drain_eff_pct={eta:.1f} pdc_mw={pdc * 1e3:.1f} "
                  f"cgv2f_mw={gate_w * 1e3:.1f} vmax_v={vmax:.2f} von_pct={100 * von / p['vdd']:.1f}",
                  flush=True)
            groups[tuple(p[k] for k in keys if k != "Cx")].append((p["Cx"], pdbm, von, p["vdd"]))
    # the search keeps the largest shunt capacitance whose turn-on voltage is below 8 % of VDD
    print("largest Cx with the turn-on voltage below 8 % of VDD, per setting:")
    for g, pts in groups.items():
        ok = sorted(x for x in pts if x[2] < 0.08 * x[3])
        label = " ".join(f"{k}={v}" for k, v in zip([k for k in keys if k != "Cx"], g))
        print(f"  {label}: " + (f"Cx={ok[-1][0]:g} pout_dbm={ok[-1][1]:.2f}" if ok else "none"))


if __name__ == "__main__":
    main()
