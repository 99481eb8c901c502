"""Start-up figures of the whole bench."""

import math
import os
import sys

import numpy as np

BAND_V = 0.025
FINAL_SPAN_S = 5e-6
MIN_WINDOW_S = 20e-6
LOAD_THRESHOLD_A = 1e-6
JUMP_LEVEL_V = 0.5
FLOOR_RATE_V_PER_S = 1e6
RATE_SPAN_S = 200e-9
OFF_DELAY_S = 10e-6


class MeasureError(ValueError):
    """The waveform does not allow the measurement."""


def first_rise(t, v, level):
    """Time of the first upward crossing of level, interpolated; raises if there is none."""
    t, v = _checked(t, v)
    above = v >= level
    if above[0]:
        raise MeasureError("the signal starts above the level, so it has no first rise")
    hits = np.nonzero(above)[0]
    if hits.size == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    i = hits[0]
    return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])


def first_departure(t, x, threshold):
    """First time |x| exceeds threshold, interpolated; None if it never does."""
    t, x = _checked(t, x)
    hits = np.nonzero(np.abs(x) > threshold)[0]
    if hits.size == 0:
        return None
    i = hits[0]
    if i == 0:
        return float(t[0])
    a0, a1 = abs(x[i - 1]), abs(x[i])
    return t[i - 1] + (threshold - a0) * (t[i] - t[i - 1]) / (a1 - a0)


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    t, v = _checked(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the span {start:g} to {stop:g} s lies outside the data")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def settle_time(t, v, start, stop, final, band):
    """Time from start to the instant v enters final +- band for good, inside [start, stop).

    None if the output is still outside the band at the window's end: it never settled there."""
    t, v = _checked(t, v)
    inside = (t >= start) & (t < stop)
    tw, vw = t[inside], v[inside]
    if tw.size < 2:
        raise MeasureError("the window holds fewer than two samples")
    out = np.abs(vw - final) > band
    if not out.any():
        return 0.0
    i = np.nonzero(out)[0][-1]
    if i == tw.size - 1:
        return None
    edge = final + math.copysign(band, vw[i] - final)
    t_in = tw[i] + (edge - vw[i]) * (tw[i + 1] - tw[i]) / (vw[i + 1] - vw[i])
    return float(t_in - start)


def startup(t, vout, done, iload, logic_level):
    """(t_start_s, peak_v, final_v, t_done_s, t_edge_s) of one run."""
    t, vout = _checked(t, vout)
    _, done = _checked(t, done)
    _, iload = _checked(t, iload)
    if not logic_level > 0:
        raise MeasureError("the logic level must be positive")
    t_done = first_rise(t, done, logic_level / 2)
    after = t >= t_done
    t_edge = first_departure(t[after], iload[after], LOAD_THRESHOLD_A)
    t_edge = float(t[-1]) if t_edge is None else t_edge
    if t_edge - t_done < MIN_WINDOW_S:
        raise MeasureError(f"the window from DONE to the first load edge is {1e6 * (t_edge - t_done):.1f} us, under 20 us")
    final = window_mean(t, vout, t_edge - FINAL_SPAN_S, t_edge)
    inside = (t >= t_done) & (t < t_edge)
    peak = float(np.max(vout[inside]))
    return settle_time(t, vout, t_done, t_edge, final, BAND_V), peak, final, t_done, t_edge


def floor_time(t, v, start, stop):
    """Time and level at which the rail, having jumped to the FVF's floor after start, rises
    slower than 1 V/us over a 200 ns span for the first time: where the soft-start ramp takes over."""
    t, v = _checked(t, v)
    inside = (t >= start) & (t < stop)
    tw, vw = t[inside], v[inside]
    if tw.size < 2:
        raise MeasureError("the window holds fewer than two samples")
    t_jump = first_rise(tw, vw, JUMP_LEVEL_V)
    grid = np.arange(t_jump, tw[-1] - RATE_SPAN_S, RATE_SPAN_S / 10)
    if grid.size == 0:
        raise MeasureError("the window ends before the rail reaches its floor")
    rate = (np.interp(grid + RATE_SPAN_S, tw, vw) - np.interp(grid, tw, vw)) / RATE_SPAN_S
    slow = np.nonzero(rate < FLOOR_RATE_V_PER_S)[0]
    if slow.size == 0:
        raise MeasureError("the rail never slows to the soft-start ramp")
    # Take the end of the first slow span, where the jump is over.
    t_floor = float(grid[slow[0]] + RATE_SPAN_S)
    return t_floor, float(np.interp(t_floor, tw, vw))


def largest_dip(v):
    """Largest fall below the running maximum, in the units of v (0 for a rising signal)."""
    v = np.asarray(v, dtype=float)
    if v.size < 2:
        raise MeasureError("a dip needs two samples or more")
    return float(np.max(np.maximum.accumulate(v) - v))


def ramp(t, vout, t_done, t_edge, final):
    """(floor_v, rise_10_90_s, settle_s, dip_v) of the soft-start ramp inside [DONE, first load edge).

    settle_s runs from leaving the floor to entering final +- 25 mV for good (None if never); the
    dip is taken from the floor until the rail first reaches final - 25 mV."""
    t, vout = _checked(t, vout)
    t_floor, floor = floor_time(t, vout, t_done, t_edge)
    if not final - floor > 4 * BAND_V:
        raise MeasureError(f"the floor ({floor:.3f} V) is not below the final value ({final:.3f} V)")
    after = (t >= t_floor) & (t < t_edge)
    ta, va = t[after], vout[after]
    low = floor + 0.1 * (final - floor)
    high = floor + 0.9 * (final - floor)
    if va[0] >= low:
        raise MeasureError("the rail is already past 10 % of its ramp at the floor")
    rise = first_rise(ta, va, high) - first_rise(ta, va, low)
    settle = settle_time(t, vout, t_floor, t_edge, final, BAND_V)
    t_band = first_rise(ta, va, final - BAND_V)
    dip = largest_dip(va[ta <= t_band])
    return floor, float(rise), settle, dip


def rail_before_done(t, vout, t_done, start=None):
    """Highest output from 10 us after start (the bench's first sample by default) until DONE."""
    t, vout = _checked(t, vout)
    start = t[0] if start is None else start
    inside = (t >= start + OFF_DELAY_S) & (t < t_done)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("DONE comes less than 10 us after the start")
    return float(np.max(vout[inside]))


def cal_start(t, cal, logic_level):
    """Time at which CAL is first high: the first sample if it starts high, else its first rise."""
    t, cal = _checked(t, cal)
    if cal[0] >= logic_level / 2:
        return float(t[0])
    return float(first_rise(t, cal, logic_level / 2))


def read_wrdata(path, columns):
    """The columns of an ngspice wrdata file of (time, value) pairs: [t, y1, y2, ...]."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]} in {data.shape[0]} rows")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal, one-dimensional, and hold two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the data hold a NaN or an infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    level = float(os.environ.get("SIGNOFF_VLOGIC", "1.8"))
    t, vout, done, iload, cal, en, pgood = read_wrdata(os.path.join(folder, "whole.txt"), 6)
    t_start, peak, final, t_done, t_edge = startup(t, vout, done, iload, level)
    # Print nan for a rail that never settles in the window, so that it is judged unmeasured.
    print(f"t_start_us = {'nan' if t_start is None else f'{1e6 * t_start:.4f}'}")
    print(f"startup_settled = {0 if t_start is None else 1}")
    print(f"peak_v = {peak:.5f}")
    print(f"startup_final_v = {final:.5f}")
    print(f"startup_window_us = {1e6 * (t_edge - t_done):.3f}")

    # soft-start ramp and the rail held off before DONE
    floor, rise, settle, dip = ramp(t, vout, t_done, t_edge, final)
    print(f"ramp_floor_v = {floor:.4f}")
    print(f"ramp_rise_us = {1e6 * rise:.4f}")
    print(f"ramp_settle_us = {'nan' if settle is None else f'{1e6 * settle:.4f}'}")
    print(f"ramp_dip_mv = {1e3 * dip:.4f}")
    print(f"rail_off_v = {rail_before_done(t, vout, t_done):.5f}")
    print(f"rail_off_cal_v = {rail_before_done(t, vout, t_done, cal_start(t, cal, level)):.5f}")

    # power good
    import pgood as power_good
    t_pgood, v_pgood, bad = power_good.whole_figures(t, vout, en, pgood, level)
    print(f"en_to_pgood_us = {1e6 * t_pgood:.3f}")
    print(f"vout_pgood_v = {v_pgood:.5f}")
    print(f"pgood_bad = {bad}")


if __name__ == "__main__":
    try:
        main()
    # A MeasureError of pgood's own copy of this module is a ValueError too.
    except ValueError as error:
        print(f"Error: {error}")
        sys.exit(1)
