"""Tests of the model bench's extraction (benches/model.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

UT = 0.02585


def test_ekv_fit_recovers_a_known_law():
    vgs = np.array([1.1, 1.2, 1.3, 1.4])
    beta, vt, n = 2e-3, 0.9, 1.35
    current = model.ekv_current(vgs, beta, vt, n, UT)
    gm = model.ekv_gm(vgs, beta, vt, n, UT)
    fit = model.fit_ekv(vgs, current, gm, UT)
    assert fit == pytest.approx((beta, vt, n), rel=1e-3)


def test_ekv_gm_is_the_derivative_of_the_current():
    v, dv = 1.2, 1e-6
    slope = (model.ekv_current(v + dv, 1e-3, 0.9, 1.3, UT)
             - model.ekv_current(v - dv, 1e-3, 0.9, 1.3, UT)) / (2 * dv)
    assert model.ekv_gm(v, 1e-3, 0.9, 1.3, UT) == pytest.approx(slope, rel=1e-6)


def test_ekv_fit_rejects_a_law_it_cannot_follow():
    vgs = np.array([1.0, 1.1, 1.2, 1.3])
    current = np.array([1e-6, 1e-3, 2e-6, 1e-3])
    with pytest.raises(model.ExtractError):
        model.fit_ekv(vgs, current, current * 5, UT)


def test_ekv_fit_needs_positive_points():
    with pytest.raises(model.ExtractError):
        model.fit_ekv([1.0, 1.1], [1e-6, -1e-6], [1e-5, 1e-5], UT)


def test_divider_caps_from_a_known_transfer():
    r_top, r_bottom, c_top, c_fb, f = 210e3, 120e3, 0.2e-12, 0.3e-12, 1e6
    s = 2j * math.pi * f
    y_top, y_bottom = 1 / r_top + s * c_top, 1 / r_bottom + s * c_fb
    h = y_top / (y_top + y_bottom)
    got = model.divider_caps(h.real, h.imag, f, r_top, r_bottom)
    assert got == pytest.approx((c_top, c_fb), rel=1e-9)


def test_divider_caps_need_a_phase():
    with pytest.raises(model.ExtractError):
        model.divider_caps(0.3636, 0.0, 1e6, 210e3, 120e3)


def test_trim_unit_known_answer_and_sign():
    gm = 64e-6
    unit = 0.265e-3
    i63, i0 = 63 * unit * gm, -63 * unit * gm
    assert model.trim_unit(i63, i0, gm) == pytest.approx(unit)
    with pytest.raises(model.ExtractError):
        model.trim_unit(i0, i63, gm)


def step_wave(under, over, t_rise=5e-6, t_fall=15e-6, dip_at=0.1e-6, stop=25e-6):
    t = np.arange(0, stop, 5e-9)
    v = np.full_like(t, 3.3)
    v -= under * np.exp(-((t - t_rise - dip_at) / 50e-9) ** 2)
    v += over * np.exp(-((t - t_fall - dip_at) / 50e-9) ** 2)
    return t, v


def test_deviations_known_answer_both_orders():
    under, over = model.deviations(*step_wave(0.02, 0.01), 5e-6, 15e-6, 2e-6)
    assert under == pytest.approx(0.02, rel=1e-3)
    assert over == pytest.approx(0.01, rel=1e-3)
    under, over = model.deviations(*step_wave(0.01, 0.02), 5e-6, 15e-6, 2e-6)
    assert under == pytest.approx(0.01, rel=1e-3)
    assert over == pytest.approx(0.02, rel=1e-3)


def test_deviations_reject_a_short_or_garbled_wave():
    t, v = step_wave(0.02, 0.01, stop=10e-6)
    with pytest.raises(model.ExtractError):
        model.deviations(t, v, 5e-6, 15e-6, 2e-6)
    t, v = step_wave(0.02, 0.01)
    v[100] = np.nan
    with pytest.raises(model.ExtractError):
        model.deviations(t, v, 5e-6, 15e-6, 2e-6)


def test_agreement_takes_the_worse_edge_in_both_orders():
    assert model.agreement_pct(10, 10, 9, 11.5) == pytest.approx(15)
    assert model.agreement_pct(10, 10, 11.5, 9) == pytest.approx(15)
    assert model.agreement_pct(20, 10, 18, 10) == pytest.approx(10)


def test_agreement_needs_transistor_deviations():
    with pytest.raises(model.ExtractError):
        model.agreement_pct(0, 10, 1, 10)


def test_parse_values_reads_names_and_fails_on_missing_or_garbled():
    text = "gm_in = 6.3e-05\nnoise line\nc_vset = 3.8e-12\n"
    assert model.parse_values(text, ["gm_in", "c_vset"]) == {"gm_in": 6.3e-05, "c_vset": 3.8e-12}
    with pytest.raises(model.ExtractError):
        model.parse_values(text, ["gm_in", "g_out"])
    with pytest.raises(model.ExtractError):
        model.parse_values("gm_in = nan\n", ["gm_in"])
    with pytest.raises(model.ExtractError):
        model.parse_values("gm_in = 6.3e-0x5\n", ["gm_in"])


def test_missing_corner_setting_fails():
    with pytest.raises(model.ExtractError):
        model.Corner({"SIGNOFF_DIR": "/tmp"})
