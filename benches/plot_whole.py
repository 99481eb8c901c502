"""Whole-bench plot (usage: python3 benches/plot_whole.py RUN_FOLDER OUT.png)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from startup import read_wrdata  # noqa: E402


def main(folder, out):
    folder = Path(folder)
    t, vout, done, iload, cal, en, pgood = read_wrdata(folder / "whole.txt", 6)
    log = (folder / "run.log").read_text(errors="replace")
    code = re.search(r"(?m)^code\s*=\s*(\S+)", log)
    us = t * 1e6
    fig, (top, mid, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), height_ratios=[3, 1.2, 1.2])
    top.plot(us, vout, color="C0")
    top.axhspan(3.275, 3.325, color="C2", alpha=0.15, label="3.30 V +- 25 mV")
    top.set_ylabel("VOUT (V)")
    top.legend(loc="lower right", fontsize=8)
    title = folder.name.replace("_", " ")
    top.set_title(f"whole bench, {title}" + (f", trim code {int(float(code[1]))}" if code else ""), fontsize=10)
    mid.plot(us, en, label="EN", color="C1")
    mid.plot(us, cal, label="CAL", color="C3")
    mid.plot(us, done, label="DONE", color="C4", linestyle="--")
    mid.plot(us, pgood, label="PGOOD", color="C2", linestyle=":")
    mid.set_ylabel("logic (V)")
    mid.legend(loc="center left", fontsize=8, ncol=4)
    bottom.plot(us, iload * 1e6, color="C5")
    bottom.set_ylabel("load (uA)")
    bottom.set_xlabel("time (us)")
    for axis in (top, mid, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
