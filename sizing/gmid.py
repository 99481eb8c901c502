#!/usr/bin/env python3
"""gm/ID tables of the 5 V devices."""
import argparse
import csv
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = [("tt", "tt", 27.0), ("ss_hot", "ss", 125.0), ("ss_cold", "ss", -40.0),
           ("ff_cold", "ff", -40.0)]
LENGTHS = [0.5, 1.0, 2.0, 4.0]
W = 10.0          # um
DIFF = 0.29       # um, source/drain diffusion length of the 5 V devices
VDS = [1.0, 2.5]
VGS_STOP, VGS_STEP = 4.0, 0.01
DEVS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
PARAMS = ["id", "gm", "gds", "cgg"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def _inst(dev):
    """Instance name prefix and the path of its inner BSIM model (the kit's subcircuit wraps it)."""
    return [(f"x{dev[0]}{k}", f"m.x{dev[0]}{k}.m{DEVS[dev]}") for k in range(len(LENGTHS))]


def deck(section, temp, run_dir):
    ad = W * DIFF
    pd = 2 * (W + DIFF)
    lines = [f"* gm/ID sweep, section {section}, {temp} C",
             f".lib {LIB} {section}",
             f".temp {temp}",
             ".option gmin=1e-15"]
    for dev in DEVS:
        for (name, _), L in zip(_inst(dev), LENGTHS):
            if dev == "nfet":     # drain d, gate g, source and body 0
                lines.append(f"{name} d g 0 0 {DEVS[dev]} w={W} l={L} nf=1 "
                             f"ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}")
            else:                 # mirrored: drain and gate at minus the NMOS values
                lines.append(f"{name} dp gp 0 0 {DEVS[dev]} w={W} l={L} nf=1 "
                             f"ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}")
    lines += ["Vd d 0 1", "Vg g 0 0", "Edp dp 0 d 0 -1", "Egp gp 0 g 0 -1", ".control"]
    saves = []
    for dev in DEVS:
        for _, path in _inst(dev):
            saves += [f"@{path}[{p}]" for p in PARAMS]
    lines.append("save v(g) " + " ".join(saves))
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for k, vds in enumerate(VDS):
        lines.append(f"alter vd dc={vds}")
        lines.append(f"dc vg 0 {VGS_STOP} {VGS_STEP}")
        lines.append(f"wrdata {os.path.join(run_dir, f'{section}_{temp:g}_vds{k}.dat')} "
                     + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(name, section, temp, run_dir):
    path = os.path.join(run_dir, f"gmid_{name}.sp")
    with open(path, "w") as f:
        f.write(deck(section, temp, run_dir))
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    r = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True,
                       timeout=600)
    log = r.stdout + r.stderr
    with open(os.path.join(run_dir, f"gmid_{name}.log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or "rror" in log:
        raise RuntimeError(f"ngspice failed at {name}; see {run_dir}/gmid_{name}.log")
    out = []
    for k in range(len(VDS)):
        dat = os.path.join(run_dir, f"{section}_{temp:g}_vds{k}.dat")
        with open(dat) as f:
            head = f.readline().split()
        data = np.loadtxt(dat, skiprows=1, ndmin=2)
        if data.shape[0] < 10 or data.shape[1] != len(head):
            raise RuntimeError(f"{dat}: garbled ({data.shape}, {len(head)} names)")
        cols = {h.lower(): data[:, j] for j, h in enumerate(head)}
        out.append(cols)
    return out


def tables(name, section, temp, run_dir):
    """Rows for one corner: dict dev -> list of row dicts."""
    res = run_corner(name, section, temp, run_dir)
    rows = {dev: [] for dev in DEVS}
    for k, vds in enumerate(VDS):
        cols = res[k]
        vgs = cols["v-sweep"] if "v-sweep" in cols else next(iter(cols.values()))
        for dev in DEVS:
            for (_, path), L in zip(_inst(dev), LENGTHS):
                get = lambda p: np.abs(cols[f"@{path}[{p}]".lower()])
                idd, gm, gds, cgg = get("id"), get("gm"), get("gds"), get("cgg")
                ok = idd > 1e-13                    # leave out the sub-leakage start
                v, idd, gm, gds, cgg = vgs[ok], idd[ok], gm[ok], gds[ok], cgg[ok]
                gmid_num = measure.gm_over_id(v, idd)
                gain = measure.intrinsic_gain(gm, gds)
                ft = measure.transit_frequency(gm, cgg)
                for j in range(len(v)):
                    rows[dev].append(dict(corner=name, temp_c=temp, l_um=L, vds_v=vds,
                                          vgs_v=round(float(v[j]), 4), id_a=idd[j],
                                          id_w_a_per_um=idd[j] / W, gm_s=gm[j], gds_s=gds[j],
                                          cgg_f=cgg[j], gm_id=gm[j] / idd[j],
                                          gm_id_num=gmid_num[j], gm_gds=gain[j], ft_hz=ft[j]))
    return rows


def summarise(rows_by_dev, targets=(8.0, 12.0, 16.0)):
    """At VDS 1 V: ID/W, fT and gain at fixed gm/ID values, per device, corner and L."""
    out = []
    for dev, rows in rows_by_dev.items():
        for cname, _, _ in CORNERS:
            for L in LENGTHS:
                sel = [r for r in rows if r["corner"] == cname and r["l_um"] == L]
                r1 = [r for r in sel if r["vds_v"] == VDS[0]]
                r2 = [r for r in sel if r["vds_v"] == VDS[1]]
                g1 = np.array([r["gm_id"] for r in r1])
                j1 = np.array([r["id_w_a_per_um"] for r in r1])
                for tgt in targets:
                    try:
                        jw = measure.id_w_at_gm_id(g1, j1, tgt)
                    except ValueError:
                        continue
                    ft = measure.value_at(j1, [r["ft_hz"] for r in r1], jw)
                    a1 = measure.value_at(j1, [r["gm_gds"] for r in r1], jw)
                    g2 = np.array([r["gm_id"] for r in r2])
                    j2 = np.array([r["id_w_a_per_um"] for r in r2])
                    try:
                        jw2 = measure.id_w_at_gm_id(g2, j2, tgt)
                        a2 = measure.value_at(j2, [r["gm_gds"] for r in r2], jw2)
                    except ValueError:
                        a2 = float("nan")
                    out.append(dict(device=dev, corner=cname, l_um=L, gm_id=tgt,
                                    id_w_ua_per_um=jw * 1e6, ft_mhz=ft / 1e6,
                                    gain_vds1=a1, gain_vds2p5=a2))
    return out


def write_csv(path, rows):
    if not rows:
        raise RuntimeError(f"{path}: nothing to write")
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0].keys()))
        w.writeheader()
        w.writerows(rows)


def plot(rows_by_dev, path, L=1.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for ax, (dev, rows) in zip(axes, rows_by_dev.items()):
        for cname, _, _ in CORNERS:
            sel = [r for r in rows if r["corner"] == cname and r["l_um"] == L
                   and r["vds_v"] == VDS[0]]
            ax.semilogx([r["id_w_a_per_um"] for r in sel], [r["gm_id"] for r in sel],
                        label=cname)
        ax.set_title(f"{dev}_g5v0d10v5, L = {L:g} um, |VDS| = {VDS[0]:g} V", fontsize=9)
        ax.set_xlabel("ID/W (A/um)")
        ax.set_xlim(1e-10, 1e-4)
        ax.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/sizing")
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    run_dir = os.path.abspath(a.out)

    # sweep every corner
    rows_by_dev = {dev: [] for dev in DEVS}
    for cname, section, temp in CORNERS:
        r = tables(cname, section, temp, run_dir)
        for dev in DEVS:
            rows_by_dev[dev] += r[dev]

    # write the tables and the plot
    for dev in DEVS:
        write_csv(os.path.join(a.out, f"gmid_{dev}.csv"), rows_by_dev[dev])
    summ = summarise(rows_by_dev)
    write_csv(os.path.join(a.out, "gmid_summary.csv"), summ)
    plot(rows_by_dev, os.path.join(a.out, "gmid.png"))

    # print the summary
    print(f"{'device':5s} {'corner':8s} {'L':>4s} {'gm/ID':>5s} {'ID/W uA/um':>10s} "
          f"{'fT MHz':>8s} {'A@1V':>6s} {'A@2.5V':>7s}")
    for s in summ:
        print(f"{s['device']:5s} {s['corner']:8s} {s['l_um']:4g} {s['gm_id']:5g} "
              f"{s['id_w_ua_per_um']:10.4g} {s['ft_mhz']:8.4g} {s['gain_vds1']:6.1f} "
              f"{s['gain_vds2p5']:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
