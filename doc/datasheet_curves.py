"""Datasheet curves: generates doc/datasheet_loadstep.png and doc/datasheet_loop.png.

Reads the run folders of `make datasheet` (signoff sim on build/datasheet.toml, benches curve_loadstep
and curve_loop) and the netlist that each run simulated.
Usage: python3 doc/datasheet_curves.py LOADSTEP_FOLDER LOOP_FOLDER OUT_DIR
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

RISE_S, FALL_S, END_S = 5e-6, 15e-6, 25e-6
LOOP_LOADS_A = (0.0, 400e-6, 800e-6)
TYPICAL = "tt"


class CurveError(Exception):
    pass


def read_columns(path, pairs):
    """The columns of an ngspice wrdata file of (x, y) pairs: [x, y1, y2, ...]."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"{path}: {error}") from None
    if data.shape[1] != 2 * pairs or data.shape[0] < 2:
        raise CurveError(f"{path}: expected {2 * pairs} columns, found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: the data hold a NaN or an infinity")
    for k in range(1, pairs):
        if not np.array_equal(data[:, 0], data[:, 2 * k]):
            raise CurveError(f"{path}: the pairs do not share one scale")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: the scale does not rise")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(pairs)]


def netlist_label(run_folder):
    """Which cells the run simulated extracted and which as schematics, from its cells.spice."""
    path = Path(run_folder) / "cells.spice"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise CurveError(f"{path}: {error}") from None
    extracted, schematic = [], []
    for previous, line in zip([""] + lines, lines):
        found = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if not found:
            continue
        name = found[1]
        (extracted if re.match(rf"\*\s*{re.escape(name)},\s*extracted", previous) else schematic).append(name)
    if not extracted and not schematic:
        raise CurveError(f"{path}: no cells")
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    return "; ".join(parts)


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise CurveError(f"fewer than two samples in [{start:g}, {stop:g}] s")
    return np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def window_extreme(t, v, start, stop, pick):
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise CurveError(f"no sample in [{start:g}, {stop:g}] s")
    return pick(v[inside])


def step_deviation(t, v, rise=RISE_S, fall=FALL_S, end=END_S):
    """Undershoot on the rising load edge and overshoot on the falling one (mV), as the loadstep bench."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or t[0] > rise - 1e-6 or t[-1] < end:
        raise CurveError("the waveform does not cover both edges and their windows")
    under = window_mean(t, v, rise - 1e-6, rise) - window_extreme(t, v, rise, fall, np.min)
    over = window_extreme(t, v, fall, end, np.max) - window_mean(t, v, fall - 1e-6, fall)
    return 1e3 * under, 1e3 * over


def loop_crossover(f, gain_db, phase_deg):
    """Crossover (Hz, first fall through 0 dB, log-interpolated) and phase margin (deg), as the loop bench."""
    f, gain_db, phase_deg = (np.asarray(x, dtype=float) for x in (f, gain_db, phase_deg))
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falls.size == 0:
        raise CurveError("the loop gain never falls through 0 dB")
    k = falls[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    fc = math.exp(math.log(f[k]) + share * (math.log(f[k + 1]) - math.log(f[k])))
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    margin = 180 + phase - 360 * math.ceil(phase / 360)
    return fc, margin


def loop_run(folder):
    """Corner and load (A) of a curve_loop run folder, from the name that signoff gives it."""
    found = re.fullmatch(r"(?P<corner>\w+?)_iload_(?P<load>[0-9.eE+-]+)", Path(folder).name)
    if not found:
        raise CurveError(f"{folder}: not a curve_loop run folder (CORNER_iload_VALUE)")
    return found["corner"], float(found["load"])


def plot_loadstep(folder, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    runs = sorted(p for p in folder.iterdir() if p.is_dir())
    if len(runs) != 1:
        raise CurveError(f"{folder}: expected one run folder, found {len(runs)}")
    run = runs[0]
    print(f"reading {run / 'curve_loadstep.txt'}")
    t, vout, load = read_columns(run / "curve_loadstep.txt", 2)
    under, over = step_deviation(t, vout)
    label = netlist_label(run)
    print(f"  {run.name}: undershoot {under:.2f} mV, overshoot {over:.2f} mV ({label})")

    us = 1e6 * t
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), height_ratios=[3, 1])
    top.plot(us, vout, color="C0")
    top.set_ylabel("VOUT (V)")
    top.set_title(f"load step, 10 pF, {run.name}: undershoot {under:.1f} mV, overshoot {over:.1f} mV", fontsize=9)
    bottom.plot(us, 1e6 * load, color="C5")
    bottom.set_ylabel("load (uA)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.text(0.01, 0.005, f"transistors: {label}", fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=80)
    plt.close(fig)
    print(f"wrote {out}")
    return under, over


def plot_loop(folder, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    runs = {}
    for run in sorted(p for p in Path(folder).iterdir() if p.is_dir()):
        runs[loop_run(run)] = run
    missing = [load for load in LOOP_LOADS_A if (TYPICAL, load) not in runs]
    if missing:
        raise CurveError(f"{folder}: no {TYPICAL} run at {', '.join(f'{1e6 * m:g} uA' for m in missing)}")
    labels = {netlist_label(run) for run in runs.values()}
    if len(labels) != 1:
        raise CurveError(f"{folder}: the runs simulated different netlists: {sorted(labels)}")

    fig, axes = plt.subplots(2, 2, sharex="col", figsize=(9, 5.6))
    margins = {}
    for column, loop in enumerate(("global", "local")):
        gain_axis, phase_axis = axes[0, column], axes[1, column]
        for (corner, load), run in sorted(runs.items(), key=lambda item: (item[0][0] != TYPICAL, item[0])):
            path = run / f"curve_{loop}.txt"
            print(f"reading {path}")
            f, gain_db, phase_deg = read_columns(path, 2)
            fc, margin = loop_crossover(f, gain_db, phase_deg)
            margins[(loop, corner, load)] = (fc, margin)
            print(f"  {loop} loop, {corner}, {1e6 * load:g} uA: crossover {fc / 1e6:.3g} MHz, margin {margin:.1f} deg")
            color = f"C{LOOP_LOADS_A.index(load) if load in LOOP_LOADS_A else 3}"
            style = "-" if corner == TYPICAL else "--"
            name = f"{corner}, {1e6 * load:g} uA: {margin:.1f} deg at {fc / 1e6:.3g} MHz"
            gain_axis.semilogx(f, gain_db, style, color=color, label=name)
            phase_axis.semilogx(f, phase_deg, style, color=color)
        gain_axis.axhline(0, color="k", linewidth=0.6)
        phase_axis.axhline(-180, color="k", linewidth=0.6)
        gain_axis.set_title(f"{loop} loop", fontsize=10)
        gain_axis.set_ylabel("|T| (dB)")
        phase_axis.set_ylabel("phase of T (deg)")
        phase_axis.set_xlabel("frequency (Hz)")
        gain_axis.legend(fontsize=6.5, loc="lower left")
        for axis in (gain_axis, phase_axis):
            axis.grid(alpha=0.3, which="both")
    fig.text(0.01, 0.005, f"10 pF; transistors: {labels.pop()}", fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=80)
    plt.close(fig)
    print(f"wrote {out}")
    return margins


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    out = Path(argv[3])
    try:
        plot_loadstep(argv[1], out / "datasheet_loadstep.png")
        plot_loop(argv[2], out / "datasheet_loop.png")
    except (CurveError, OSError) as error:
        sys.exit(f"datasheet_curves: {error}")


if __name__ == "__main__":
    main(sys.argv)
