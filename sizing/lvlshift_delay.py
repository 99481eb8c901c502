#!/usr/bin/env python3
"""Level shifter delay against load."""
import argparse
import csv
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402

ROOT = os.path.dirname(HERE)
CELL = os.path.join(ROOT, "cells", "lvlshift.spice")
LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
# name, model section, temperature, VIN, VDD18 (the signoff corners of signoff/ldo.limits.toml)
CORNERS = [("tt", "tt", 27.0, 5.0, 1.8), ("ss_hot", "ss", 125.0, 4.5, 1.62),
           ("ss_cold", "ss", -40.0, 4.5, 1.62), ("ff_cold", "ff", -40.0, 5.5, 1.98)]
CMP_LOADS = [2e-15, 5e-15, 10e-15, 20e-15]
HV_LOADS = [20e-15, 35e-15, 50e-15, 100e-15]
T_STOP = 4e-6
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def deck(section, temp, vin, vl, dat):
    n = len(CMP_LOADS)
    lines = [f"* lvlshift delay against load, {section} {temp} C, VIN {vin} V, VDD18 {vl} V",
             f".lib {LIB} {section}", f".include {CELL}", f".temp {temp}",
             f"VIN vins 0 {vin}", "RIN vins vin 1", f"V18 v18s 0 {vl}", "R18 v18s v18 1",
             f"VA aouts 0 PWL(0 0.3 0.5u 0.3 0.502u {vin - 0.3} 1.5u {vin - 0.3} 1.502u 0.3)",
             "RA aouts aout 10k",
             f"VC cals 0 PWL(0 {vl} 2.5u {vl} 2.505u 0 3.5u 0 3.505u {vl})", "RC cals cal 50"]
    for k in range(n):
        lines += [f"X{k} vin v18 0 aout cal cmp{k} calhv{k} calbhv{k} lvlshift",
                  f"CC{k} cmp{k} 0 {CMP_LOADS[k]}",
                  f"CH{k} calhv{k} 0 {HV_LOADS[k]}", f"CB{k} calbhv{k} 0 {HV_LOADS[k]}"]
    vecs = ["v(aout)", "v(cal)"] + [f"v({p}{k})" for k in range(n)
                                     for p in ("cmp", "calhv", "calbhv")]
    lines += [".control", "save " + " ".join(vecs), f"tran 0.05n {T_STOP} 0 0.5n",
              "linearize", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {dat} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n", vecs


def run_corner(name, section, temp, vin, vl, run_dir):
    dat = os.path.join(run_dir, f"lvlshift_delay_{name}.dat")
    text, vecs = deck(section, temp, vin, vl, dat)
    sp = os.path.join(run_dir, f"lvlshift_delay_{name}.sp")
    with open(sp, "w") as f:
        f.write(text)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    if os.path.exists(dat):
        os.remove(dat)
    r = subprocess.run(["ngspice", "-b", sp], cwd=run_dir, capture_output=True, text=True,
                       timeout=600)
    log = r.stdout + r.stderr
    with open(os.path.join(run_dir, f"lvlshift_delay_{name}.log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or "rror" in log or not os.path.exists(dat):
        raise RuntimeError(f"ngspice failed at {name}; see {run_dir}/lvlshift_delay_{name}.log")
    with open(dat) as f:
        head = [h.lower() for h in f.readline().split()]
    data = np.loadtxt(dat, skiprows=1, ndmin=2)
    if data.shape[1] != len(head) or data.shape[0] < 100:
        raise RuntimeError(f"{dat}: garbled ({data.shape}, {len(head)} names)")
    cols = {h: data[:, j] for j, h in enumerate(head)}
    return cols


def delays(cols, vin, vl):
    """Rows (path, edge, k, delay in s) for every load copy k."""
    t = cols["time"]
    hv, hl = vin / 2, vl / 2
    aout, cal = cols["v(aout)"], cols["v(cal)"]
    out = []
    for k in range(len(CMP_LOADS)):
        cmp_, ch, cb = cols[f"v(cmp{k})"], cols[f"v(calhv{k})"], cols[f"v(calbhv{k})"]
        out.append(("down", "rise", k, measure.delay(t, aout, cmp_, hv, "rise", hl, "rise")))
        out.append(("down", "fall", k, measure.delay(t, aout, cmp_, hv, "fall", hl, "fall")))
        out.append(("up_calhv", "fall", k, measure.delay(t, cal, ch, hl, "fall", hv, "fall")))
        out.append(("up_calbhv", "rise", k, measure.delay(t, cal, cb, hl, "fall", hv, "rise")))
        out.append(("up_calhv", "rise", k, measure.delay(t, cal, ch, hl, "rise", hv, "rise")))
        out.append(("up_calbhv", "fall", k, measure.delay(t, cal, cb, hl, "rise", hv, "fall")))
    return out


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for ax, paths, loads, title in (
            (axes[0], ("down",), CMP_LOADS, "down: AOUT to CMP"),
            (axes[1], ("up_calhv", "up_calbhv"), HV_LOADS, "up: CAL to CAL_HV, CALB_HV")):
        for name, *_ in CORNERS:
            worst = [max(r["delay_ns"] for r in rows if r["corner"] == name
                         and r["path"] in paths and r["load_f"] == c) for c in loads]
            ax.plot([c * 1e15 for c in loads], worst, marker="o", label=name)
        ax.set_title(title + " (worst edge)", fontsize=9)
        ax.set_xlabel("load (fF)")
        ax.set_ylabel("delay (ns)")
        ax.grid(True, lw=0.3)
    axes[0].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/sizing")
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    run_dir = os.path.abspath(a.out)

    # simulate every corner and measure each copy
    rows = []
    for name, section, temp, vin, vl in CORNERS:
        cols = run_corner(name, section, temp, vin, vl, run_dir)
        for path, edge, k, d in delays(cols, vin, vl):
            load = CMP_LOADS[k] if path == "down" else HV_LOADS[k]
            rows.append(dict(corner=name, path=path, edge=edge, load_f=load, delay_ns=d * 1e9))

    # write the table and the plot
    with open(os.path.join(a.out, "lvlshift_delay.csv"), "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0].keys()))
        w.writeheader()
        w.writerows(rows)
    plot(rows, os.path.join(a.out, "lvlshift_delay.png"))

    # print the worst corner of each path and load
    print(f"{'path':10s} {'load fF':>7s} {'worst corner':>12s} {'delay ns':>9s}")
    for path in ("down", "up_calhv", "up_calbhv"):
        loads = CMP_LOADS if path == "down" else HV_LOADS
        for load in loads:
            per = {}
            for r in rows:
                if r["path"] == path and r["load_f"] == load:
                    per[r["corner"]] = max(per.get(r["corner"], 0.0), r["delay_ns"])
            c, v = measure.worst_corner(per, "max")
            print(f"{path:10s} {load * 1e15:7.0f} {c:>12s} {v:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
