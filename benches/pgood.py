"""Power-good figures of the whole and sequence benches."""

import numpy as np

from startup import MeasureError, _checked, first_rise

# window that PGOOD reports
# The lowest falling and highest rising RAILOK trips that the supervisor rows admit, so a PGOOD
# high outside them is wrong on every die. The span allows the comparator's delay.
WINDOW_LO_V = 2.92
WINDOW_HI_V = 3.65
DELAY_S = 5e-6


def spans(t, flag):
    """(start, stop) of each run of True in flag, with its edges at the samples."""
    t, x = _checked(t, np.asarray(flag, dtype=float))
    high = x > 0.5
    if not high.any():
        return []
    edges = np.diff(high.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0] + 1)
    if high[0]:
        starts.insert(0, 0)
    if high[-1]:
        stops.append(t.size - 1)
    return [(float(t[a]), float(t[b])) for a, b in zip(starts, stops)]


def bad_spans(t, pgood, bad, level, allowance=DELAY_S):
    """Count of runs, longer than allowance, in which PGOOD is high while bad holds."""
    t, pgood = _checked(t, pgood)
    _, bad = _checked(t, np.asarray(bad, dtype=float))
    if not level > 0:
        raise MeasureError("the logic level must be positive")
    both = (pgood > level / 2) & (bad > 0.5)
    return sum(1 for start, stop in spans(t, both) if stop - start > allowance)


def outside_window(vout, lo=WINDOW_LO_V, hi=WINDOW_HI_V):
    """True where the rail is outside the window that PGOOD reports."""
    vout = np.asarray(vout, dtype=float)
    return (vout < lo) | (vout > hi)


def pgood_rise(t, pgood, level, after=0.0):
    """Time of PGOOD's first rise after a given time."""
    t, pgood = _checked(t, pgood)
    keep = t >= after
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples after {after:g} s")
    return first_rise(t[keep], pgood[keep], level / 2)


def value_at(t, v, when):
    """v at a time inside the data, interpolated."""
    t, v = _checked(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:g} s lies outside the data")
    return float(np.interp(when, t, v))


def whole_figures(t, vout, en, pgood, level):
    """(EN to PGOOD in s, VOUT at PGOOD's rise, count of PGOOD high outside the window)."""
    t_en = first_rise(t, en, level / 2)
    t_pgood = pgood_rise(t, pgood, level, after=t_en)
    return (t_pgood - t_en, value_at(t, vout, t_pgood),
            bad_spans(t, pgood, outside_window(vout), level))


def rises(t, x, level):
    """Times of every upward crossing of level/2, interpolated."""
    t, x = _checked(t, x)
    above = x >= level / 2
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(t[i] + (level / 2 - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])) for i in hits]


def seq_figures(t, columns, level):
    """Figures of one power sequence from its waveforms.

    columns holds vout, pgood, porb, vinok, railok, done, vdd18 and vref. PGOOD is wrong while it
    is high with PORB, VINOK, RAILOK or DONE low (past a 1 us allowance for gates and bridges), or
    with the rail outside the window (past the comparator's delay)."""
    names = ("vout", "pgood", "porb", "vinok", "railok", "done", "vdd18", "vref")
    if set(columns) != set(names):
        raise MeasureError(f"expected the columns {', '.join(names)}")
    w = {name: _checked(t, columns[name])[1] for name in names}
    t = np.asarray(t, dtype=float)
    logic_low = ((w["porb"] < level / 2) | (w["vinok"] < level / 2) | (w["railok"] < level / 2)
                 | (w["done"] < level / 2))
    bad = (bad_spans(t, w["pgood"], logic_low, level, allowance=1e-6)
           + bad_spans(t, w["pgood"], outside_window(w["vout"]), level))
    figures = {"pgood_bad": bad}
    porb_edges = rises(t, w["porb"], level)
    figures["porb_rises"] = len(porb_edges)
    if porb_edges:
        figures["vdd18_at_porb_v"] = min(value_at(t, w["vdd18"], e) for e in porb_edges)
        figures["vref_at_porb_v"] = min(value_at(t, w["vref"], e) for e in porb_edges)
    done_edges = rises(t, w["done"], level)
    figures["done_rises"] = len(done_edges)
    # longest DONE low after the first DONE, the sign of a new calibration
    after = t >= done_edges[0] if done_edges else np.zeros_like(t, dtype=bool)
    low = after & (w["done"] < level / 2)
    figures["done_low_us"] = max((1e6 * (b - a) for a, b in spans(t, low)), default=0.0)
    return figures


def main(argv):
    import os
    from startup import read_wrdata

    if argv[1:] != ["seq"]:
        raise MeasureError("usage: pgood.py seq")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    level = float(os.environ.get("SIGNOFF_VLOGIC", "1.8"))
    names = ("vout", "pgood", "porb", "vinok", "railok", "done", "vdd18", "vref", "vin", "en")
    data = read_wrdata(os.path.join(folder, "seq.txt"), len(names))
    columns = dict(zip(names, data[1:]))
    del columns["vin"], columns["en"]
    figures = seq_figures(data[0], columns, level)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    import sys

    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)
