"""Sizing and delay measurements."""
import math

import numpy as np


def _vec(name, x, min_len=2):
    """Return x as a float array; raise on empty, short, NaN or infinite input."""
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name}: needs at least {min_len} points, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or infinite values")
    return a


def _same_len(**arrays):
    lens = {k: len(v) for k, v in arrays.items()}
    if len(set(lens.values())) != 1:
        raise ValueError(f"unequal lengths: {lens}")


def _increasing(name, a):
    if np.any(np.diff(a) <= 0):
        raise ValueError(f"{name}: must be strictly increasing")


def gm_over_id(vgs, id_):
    """Numerical gm/ID = (dID/dVGS)/ID in 1/V, second-order differences (exact for a parabola).

    vgs strictly increasing; id_ strictly positive (take |ID| for a PMOS).
    """
    v = _vec("vgs", vgs, 3)
    i = _vec("id", id_, 3)
    _same_len(vgs=v, id=i)
    _increasing("vgs", v)
    if np.any(i <= 0):
        raise ValueError("id: must be positive (use |ID| for a PMOS)")
    return np.gradient(i, v, edge_order=2) / i


def intrinsic_gain(gm, gds):
    """gm/gds (V/V). gds must be positive."""
    g = _vec("gm", gm, 1)
    o = _vec("gds", gds, 1)
    _same_len(gm=g, gds=o)
    if np.any(o <= 0):
        raise ValueError("gds: must be positive")
    return g / o


def transit_frequency(gm, cgg):
    """fT = gm/(2*pi*Cgg) in Hz. Cgg must be positive."""
    g = _vec("gm", gm, 1)
    c = _vec("cgg", cgg, 1)
    _same_len(gm=g, cgg=c)
    if np.any(c <= 0):
        raise ValueError("cgg: must be positive")
    return g / (2 * math.pi * c)


def strong_inversion_branch(gm_id, id_w):
    """The strong-inversion branch of a gm/ID(ID/W) curve: its longest trailing stretch on which
    gm/ID falls strictly as ID/W rises.

    id_w must be strictly increasing (a VGS sweep upward). Some kit bins show a hump in gm/ID near
    threshold (nfet_g5v0d10v5 at L >= 2 um), and a leakage floor bends the weak-inversion end, so
    the branch begins at the last local maximum, not at the global one. Raises if that stretch
    has fewer than three points.
    """
    g = _vec("gm_id", gm_id, 3)
    j = _vec("id_w", id_w, 3)
    _same_len(gm_id=g, id_w=j)
    _increasing("id_w", j)
    falls = np.diff(g) < 0
    k = len(g) - 1
    while k > 0 and falls[k - 1]:
        k -= 1
    if len(g) - k < 3:
        raise ValueError("gm_id: does not fall towards strong inversion at the end of the sweep")
    return g[k:], j[k:]


def id_w_at_gm_id(gm_id, id_w, target):
    """ID/W (same unit as id_w) at which gm/ID equals target, on the strong-inversion branch.

    Interpolates log(ID/W) linearly in gm/ID. Raises if target lies outside the branch.
    """
    if not np.isfinite(target):
        raise ValueError("target: not finite")
    gb, jb = strong_inversion_branch(gm_id, id_w)
    if np.any(jb <= 0):
        raise ValueError("id_w: must be positive")
    if not (gb[-1] <= target <= gb[0]):
        raise ValueError(f"target gm/ID {target} outside [{gb[-1]:.3g}, {gb[0]:.3g}]")
    # np.interp needs increasing x: reverse the falling branch
    return float(np.exp(np.interp(target, gb[::-1], np.log(jb[::-1]))))


def value_at(x, y, x0):
    """y at x0 by linear interpolation; x strictly monotonic (either way); x0 inside x's range."""
    xa = _vec("x", x, 2)
    ya = _vec("y", y, 2)
    _same_len(x=xa, y=ya)
    if not np.isfinite(x0):
        raise ValueError("x0: not finite")
    d = np.diff(xa)
    if np.all(d < 0):
        xa, ya = xa[::-1], ya[::-1]
    elif not np.all(d > 0):
        raise ValueError("x: not strictly monotonic")
    if not (xa[0] <= x0 <= xa[-1]):
        raise ValueError(f"x0 = {x0} outside [{xa[0]}, {xa[-1]}]")
    return float(np.interp(x0, xa, ya))


def worst_corner(figures, worst="min"):
    """(corner, value) of the worst figure in a {corner: value} mapping.

    worst = "min" picks the lowest value (e.g. a gain), "max" the highest (e.g. a delay).
    """
    if worst not in ("min", "max"):
        raise ValueError(f"worst must be 'min' or 'max', not {worst!r}")
    if not figures:
        raise ValueError("no figures")
    for k, v in figures.items():
        if v is None or not np.isfinite(v):
            raise ValueError(f"corner {k}: figure {v!r} is not a finite number")
    pick = min if worst == "min" else max
    corner = pick(figures, key=lambda k: figures[k])
    return corner, float(figures[corner])


def crossing_time(t, v, level, edge, after=None):
    """Time of the first crossing of `level` by v(t) on a rising or falling edge.

    edge is "rise" (v goes from below to at-or-above level) or "fall" (above to at-or-below).
    Only crossings at or after `after` count. Linear interpolation between samples.
    Raises if there is no such crossing.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    ta = _vec("t", t, 2)
    va = _vec("v", v, 2)
    _same_len(t=ta, v=va)
    _increasing("t", ta)
    if not np.isfinite(level):
        raise ValueError("level: not finite")
    s = va - level
    if edge == "rise":
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    for i in idx:
        tc = ta[i] + (ta[i + 1] - ta[i]) * (0 - s[i]) / (s[i + 1] - s[i])
        if after is None or tc >= after:
            return float(tc)
    raise ValueError(f"no {edge} crossing of {level} (after {after})")


def delay(t, vin, vout, in_level, in_edge, out_level, out_edge, after=None):
    """Input crossing (first one after `after`) to the next output crossing, in seconds."""
    t_in = crossing_time(t, vin, in_level, in_edge, after)
    t_out = crossing_time(t, vout, out_level, out_edge, t_in)
    return t_out - t_in
