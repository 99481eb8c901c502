"""Start-up curve of the datasheet (usage: python3 doc/startup_curve.py RUN_FOLDER OUT.png).

Generated file: OUT.png is drawn by this script from a run of the sequence bench, case 16 (VIN
first, VDD18 100 us later with EN tied to it), made by `make startup-curve`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from startup import read_wrdata  # noqa: E402

NAMES = ("vout", "pgood", "porb", "vinok", "railok", "done", "vdd18", "vref", "vin", "en")


def main(folder, out):
    folder = Path(folder)
    print(f"reading {folder / 'seq.txt'}")
    t, *columns = read_wrdata(folder / "seq.txt", len(NAMES))
    w = dict(zip(NAMES, columns))
    us = t * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.8), height_ratios=[2, 1.6])
    top.plot(us, w["vin"], label="VIN", color="C3")
    top.plot(us, w["vout"], label="VOUT", color="C0")
    top.axhline(3.30, color="C2", linewidth=0.6, linestyle="--")
    top.set_ylabel("V")
    top.legend(loc="center left", fontsize=8)
    top.set_title(f"start-up, EN tied to VDD18, 400 uA load, {folder.name.replace('_', ' ')}", fontsize=10)
    bottom.plot(us, w["vdd18"], label="VDD18 = EN", color="C1")
    bottom.plot(us, w["porb"], label="PORB", color="C5", linestyle="-.")
    bottom.plot(us, w["done"], label="DONE", color="C4", linestyle="--")
    bottom.plot(us, w["pgood"], label="PGOOD", color="C2", linestyle=":")
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center left", fontsize=8, ncol=2)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
