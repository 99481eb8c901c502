"""Tests of the delay extraction in sizing/lvlshift_delay.py on synthetic waveforms (no ngspice)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sizing"))
import lvlshift_delay as ld  # noqa: E402

VIN, VL = 5.0, 1.8


def _edge(t, t0, lo, hi, tr=1e-9):
    """lo -> hi linear edge starting at t0 (hi < lo gives a falling edge)."""
    return lo + (hi - lo) * np.clip((t - t0) / tr, 0, 1)


def _cols(d_down=(3e-9, 4e-9), d_hv=(10e-9, 20e-9), d_hvb=(30e-9, 40e-9)):
    """AOUT up at 0.5 us, down at 1.5 us; CAL down at 2.5 us, up at 3.5 us; outputs delayed by
    the given (first edge, second edge) times, measured at the half levels."""
    t = np.arange(0, 4e-6, 0.1e-9)
    h = 0.5e-9                                       # a 1 ns edge reaches half level after 0.5 ns
    aout = _edge(t, 0.5e-6, 0.3, VIN - 0.3) + _edge(t, 1.5e-6, 0, -(VIN - 0.6))
    cal = VL + _edge(t, 2.5e-6, 0, -VL) + _edge(t, 3.5e-6, 0, VL)
    cols = {"time": t, "v(aout)": aout, "v(cal)": cal}
    for k in range(len(ld.CMP_LOADS)):
        f = 1 + k                                    # copy k: delays scaled by k + 1
        cols[f"v(cmp{k})"] = (_edge(t, 0.5e-6 + f * d_down[0], 0, VL)
                              + _edge(t, 1.5e-6 + f * d_down[1], 0, -VL))
        cols[f"v(calhv{k})"] = (VIN + _edge(t, 2.5e-6 + f * d_hv[0], 0, -VIN)
                                + _edge(t, 3.5e-6 + f * d_hv[1], 0, VIN))
        cols[f"v(calbhv{k})"] = (_edge(t, 2.5e-6 + f * d_hvb[0], 0, VIN)
                                 + _edge(t, 3.5e-6 + f * d_hvb[1], 0, -VIN))
    return cols


def test_delays_known_answers_and_edges():
    rows = {(p, e, k): d for p, e, k, d in ld.delays(_cols(), VIN, VL)}
    # every edge (AOUT 0.3 .. 4.7 V, CAL, the outputs) passes its half level 0.5 ns after it starts,
    # so each measured delay equals the offset put between the edges
    for k in range(len(ld.CMP_LOADS)):
        f = 1 + k
        assert rows[("down", "rise", k)] == pytest.approx(f * 3e-9, abs=0.02e-9)
        assert rows[("down", "fall", k)] == pytest.approx(f * 4e-9, abs=0.02e-9)
        assert rows[("up_calhv", "fall", k)] == pytest.approx(f * 10e-9, abs=0.02e-9)
        assert rows[("up_calhv", "rise", k)] == pytest.approx(f * 20e-9, abs=0.02e-9)
        assert rows[("up_calbhv", "rise", k)] == pytest.approx(f * 30e-9, abs=0.02e-9)
        assert rows[("up_calbhv", "fall", k)] == pytest.approx(f * 40e-9, abs=0.02e-9)


def test_inverted_output_raises():
    cols = _cols()
    cols["v(cmp0)"] = VL - cols["v(cmp0)"]           # CMP with the wrong polarity
    # CMP now falls on AOUT's rise, and its first rise comes only after AOUT falls: the rise
    # delay would be about 1 us; the fall after AOUT's fall never comes
    with pytest.raises(ValueError):
        ld.delays(cols, VIN, VL)


def test_missing_column_raises():
    cols = _cols()
    del cols["v(calbhv2)"]
    with pytest.raises(KeyError):
        ld.delays(cols, VIN, VL)


def test_output_that_never_switches_raises():
    cols = _cols()
    cols["v(calhv1)"] = np.full_like(cols["time"], VIN)
    with pytest.raises(ValueError):
        ld.delays(cols, VIN, VL)
