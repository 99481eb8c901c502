"""Tests of sizing/measure.py: known answers, worst picks in both orders, garbled inputs."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sizing"))
import measure as m  # noqa: E402

UT = 0.025852  # kT/q at 27 C


# --- gm/ID -------------------------------------------------------------------------------------

def test_gm_id_exponential_is_one_over_n_ut():
    n = 1.4
    vgs = np.linspace(0.1, 0.6, 501)     # 1 mV steps: at 10 mV, differences read 1.3 % high
    i = 1e-12 * np.exp(vgs / (n * UT))
    g = m.gm_over_id(vgs, i)
    assert np.allclose(g, 1 / (n * UT), rtol=2e-3)       # 27.6 /V, a factor 2 is far outside


def test_gm_id_square_law_is_two_over_vov():
    vt = 0.8
    vgs = np.linspace(1.0, 3.0, 41)
    i = 50e-6 * (vgs - vt) ** 2
    g = m.gm_over_id(vgs, i)
    assert np.allclose(g, 2 / (vgs - vt), rtol=1e-9)     # second-order differences: exact


def test_gm_id_sign_of_a_falling_current_is_negative():
    vgs = np.linspace(0.0, 1.0, 11)
    i = np.exp(-vgs)                       # a current that falls with VGS: swapped terminals
    assert np.all(m.gm_over_id(vgs, i) < 0)


@pytest.mark.parametrize("vgs,i", [
    ([], []),                                            # empty
    ([0.1, 0.2, 0.3], [1e-6, np.nan, 3e-6]),             # NaN
    ([0.1, 0.2, 0.3], [1e-6, 2e-6]),                     # unequal lengths
    ([0.1, 0.3, 0.2], [1e-6, 2e-6, 3e-6]),               # VGS not monotonic
    ([0.1, 0.2, 0.3], [1e-6, -2e-6, 3e-6]),              # non-positive current
])
def test_gm_id_garbled_input_raises(vgs, i):
    with pytest.raises(ValueError):
        m.gm_over_id(vgs, i)


# --- intrinsic gain and fT ---------------------------------------------------------------------

def test_intrinsic_gain_known_answer():
    assert np.allclose(m.intrinsic_gain([1e-4, 2e-4], [1e-6, 4e-6]), [100.0, 50.0])


def test_ft_known_answer():
    # gm = 2*pi * 1 GHz * 10 fF -> fT = 1 GHz
    gm = 2 * math.pi * 1e9 * 10e-15
    assert m.transit_frequency([gm], [10e-15])[0] == pytest.approx(1e9, rel=1e-12)


@pytest.mark.parametrize("f,a,b", [
    (m.intrinsic_gain, [1e-4], [0.0]),
    (m.intrinsic_gain, [1e-4, 1e-4], [1e-6]),
    (m.intrinsic_gain, [], []),
    (m.transit_frequency, [1e-4], [np.nan]),
    (m.transit_frequency, [1e-4], [-1e-15]),
])
def test_gain_ft_garbled_raise(f, a, b):
    with pytest.raises(ValueError):
        f(a, b)


# --- ID/W at a gm/ID ---------------------------------------------------------------------------

def _square_law_table():
    vgs = np.linspace(0.9, 3.0, 211)
    k, vt, w = 50e-6, 0.8, 10.0
    i = k * (vgs - vt) ** 2
    return m.gm_over_id(vgs, i), i / w, k, w


def test_id_w_at_gm_id_square_law():
    g, jw, k, w = _square_law_table()
    # gm/ID = 10 -> Vov = 0.2 V -> ID = 50u * 0.04 = 2 uA -> 0.2 uA/um
    assert m.id_w_at_gm_id(g, jw, 10.0) == pytest.approx(0.2e-6, rel=2e-3)
    # gm/ID = 4 -> Vov = 0.5 -> 12.5 uA -> 1.25 uA/um: more current at lower gm/ID
    assert m.id_w_at_gm_id(g, jw, 4.0) == pytest.approx(1.25e-6, rel=2e-3)


def test_id_w_at_gm_id_skips_a_hump_near_threshold():
    g = np.array([27.0, 20.0, 17.0, 18.5, 12.0, 8.0, 4.0])   # hump at index 3
    jw = np.logspace(-12, -6, 7)
    b, _ = m.strong_inversion_branch(g, jw)
    assert list(b) == [18.5, 12.0, 8.0, 4.0]
    assert m.id_w_at_gm_id(g, jw, 8.0) == pytest.approx(jw[5], rel=1e-9)


def test_id_w_at_gm_id_outside_range_raises():
    g, jw, _, _ = _square_law_table()
    with pytest.raises(ValueError):
        m.id_w_at_gm_id(g, jw, 40.0)
    with pytest.raises(ValueError):
        m.id_w_at_gm_id(g, jw, 0.1)


@pytest.mark.parametrize("g,jw", [
    ([], []),
    ([10.0, 8.0, np.nan, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([10.0, 8.0, 6.0], [1.0, 2.0]),
    ([10.0, 8.0, 6.0, 4.0], [1.0, 3.0, 2.0, 4.0]),           # ID/W not monotonic
    ([10.0, 8.0, 6.0, 7.0, 8.0], [1.0, 2.0, 3.0, 4.0, 5.0]),  # gm/ID rises at the end
])
def test_id_w_at_gm_id_garbled_raises(g, jw):
    with pytest.raises(ValueError):
        m.id_w_at_gm_id(g, jw, 7.0)


def test_value_at_both_directions_and_outside():
    assert m.value_at([1, 2, 3], [10, 20, 30], 2.5) == pytest.approx(25)
    assert m.value_at([3, 2, 1], [30, 20, 10], 2.5) == pytest.approx(25)
    with pytest.raises(ValueError):
        m.value_at([1, 2, 3], [10, 20, 30], 3.5)
    with pytest.raises(ValueError):
        m.value_at([1, 3, 2], [10, 20, 30], 2.5)


# --- worst corner ------------------------------------------------------------------------------

def test_worst_corner_both_orders():
    assert m.worst_corner({"tt": 80.0, "ss_hot": 65.0}, "min") == ("ss_hot", 65.0)
    assert m.worst_corner({"ss_hot": 65.0, "tt": 80.0}, "min") == ("ss_hot", 65.0)
    assert m.worst_corner({"tt": 3.0, "ss_cold": 9.0}, "max") == ("ss_cold", 9.0)
    assert m.worst_corner({"ss_cold": 9.0, "tt": 3.0}, "max") == ("ss_cold", 9.0)


@pytest.mark.parametrize("fig,worst", [
    ({}, "min"),
    ({"tt": float("nan"), "ss": 1.0}, "min"),
    ({"tt": None}, "max"),
    ({"tt": 1.0}, "median"),
])
def test_worst_corner_garbled_raises(fig, worst):
    with pytest.raises(ValueError):
        m.worst_corner(fig, worst)


# --- crossing time and delay -------------------------------------------------------------------

def test_crossing_time_on_a_ramp():
    t = np.linspace(0, 10e-9, 11)
    v = 0.5e9 * t                      # 0 .. 5 V in 10 ns: 2.5 V at 5 ns
    assert m.crossing_time(t, v, 2.5, "rise") == pytest.approx(5e-9, rel=1e-12)
    assert m.crossing_time(t, v, 1.0, "rise") == pytest.approx(2e-9, rel=1e-12)


def test_crossing_time_rise_and_fall_not_swapped():
    # up at 2..4 ns, down at 6..8 ns, 0..1 V
    t = np.array([0, 2, 4, 6, 8, 10]) * 1e-9
    v = np.array([0, 0, 1, 1, 0, 0.0])
    assert m.crossing_time(t, v, 0.5, "rise") == pytest.approx(3e-9)
    assert m.crossing_time(t, v, 0.5, "fall") == pytest.approx(7e-9)
    # "after" skips an earlier edge
    t2 = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    v2 = np.array([0, 1, 0, 0, 1, 1.0])
    assert m.crossing_time(t2, v2, 0.5, "rise", after=1.5e-9) == pytest.approx(3.5e-9)


def test_crossing_time_no_crossing_raises():
    t = np.linspace(0, 1e-9, 5)
    with pytest.raises(ValueError):
        m.crossing_time(t, np.zeros(5), 0.5, "rise")
    with pytest.raises(ValueError):            # a rising signal has no falling crossing
        m.crossing_time(t, np.linspace(0, 1, 5), 0.5, "fall")


@pytest.mark.parametrize("t,v,edge", [
    ([], [], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 2, 1], [0, 1, 1], "rise"),
    ([0, 1, 2], [0, 1, 1], "up"),
])
def test_crossing_time_garbled_raises(t, v, edge):
    with pytest.raises(ValueError):
        m.crossing_time(t, v, 0.5, edge)


def test_delay_known_answer_and_inverting():
    t = np.linspace(0, 20e-9, 2001)
    vin = np.clip((t - 5e-9) / 1e-9, 0, 1) * 5.0                  # input rises at 5.5 ns (2.5 V)
    vout = (1 - np.clip((t - 8e-9) / 1e-9, 0, 1)) * 1.8           # output falls at 8.5 ns (0.9 V)
    d = m.delay(t, vin, vout, 2.5, "rise", 0.9, "fall")
    assert d == pytest.approx(3e-9, rel=1e-3)
    with pytest.raises(ValueError):                               # wrong output edge
        m.delay(t, vin, vout, 2.5, "rise", 0.9, "rise")
