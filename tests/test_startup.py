"""Tests of the whole bench's start-up measurement (benches/startup.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import startup as su  # noqa: E402

US = 1e-6
T_DONE = 100 * US
T_EDGE = 135 * US
LEVEL = 1.8


def run(vout_of_t, t_done=T_DONE, t_edge=T_EDGE, stop=165 * US, step=10e-9):
    t = np.arange(0, stop, step)
    done = np.where(t >= t_done, LEVEL, 0.0)
    iload = np.where(t >= t_edge, 400e-6, 0.0)
    return t, vout_of_t(t), done, iload


def exponential(tau, v0=1.2, v1=3.3):
    return lambda t: np.where(t < T_DONE, v0, v1 - (v1 - v0) * np.exp(-(t - T_DONE) / tau))


def test_first_order_settling_has_known_time():
    tau = 2 * US
    t_start, peak, final, t_done, t_edge = su.startup(*run(exponential(tau)), LEVEL)
    expected = tau * math.log(2.1 / 0.025)  # from 1.2 V to within 25 mV of 3.3 V
    assert t_start == pytest.approx(expected, rel=0.01)
    assert final == pytest.approx(3.3, abs=1e-6)
    assert peak == pytest.approx(3.3, abs=1e-4)
    assert t_done == pytest.approx(T_DONE, abs=20e-9)
    assert t_edge == pytest.approx(T_EDGE, abs=20e-9)


def test_settling_time_scales_with_tau():
    fast = su.startup(*run(exponential(1 * US)), LEVEL)[0]
    slow = su.startup(*run(exponential(2 * US)), LEVEL)[0]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_late_excursion_after_load_edge_does_not_move_it():
    base = exponential(2 * US)
    clean = su.startup(*run(base), LEVEL)
    dip = lambda t: base(t) - np.where((t > T_EDGE) & (t < T_EDGE + 1 * US), 0.1, 0.0)
    dipped = su.startup(*run(dip), LEVEL)
    assert dipped[0] == pytest.approx(clean[0], rel=1e-9)
    assert dipped[1] == pytest.approx(clean[1], rel=1e-9)


def test_excursion_inside_window_moves_it():
    base = exponential(2 * US)
    bump = lambda t: base(t) + np.where((t > 120 * US) & (t < 121 * US), 0.2, 0.0)
    t_start, peak, *_ = su.startup(*run(bump), LEVEL)
    assert t_start == pytest.approx(21 * US, abs=50e-9)
    assert peak == pytest.approx(3.5, abs=1e-3)


def test_overshoot_and_undershoot_are_both_caught():
    up = lambda t: np.where(t < T_DONE, 1.2, 3.3 + 0.1 * np.exp(-(t - T_DONE) / (3 * US)))
    down = lambda t: np.where(t < T_DONE, 1.2, 3.3 - 0.1 * np.exp(-(t - T_DONE) / (3 * US)))
    t_up, peak_up, *_ = su.startup(*run(up), LEVEL)
    t_down, peak_down, *_ = su.startup(*run(down), LEVEL)
    assert t_up == pytest.approx(3 * US * math.log(4), rel=0.01)
    assert t_down == pytest.approx(t_up, rel=0.01)
    assert peak_up == pytest.approx(3.4, abs=1e-3)
    assert peak_down < 3.3


def test_peak_is_the_highest_in_either_order():
    first = lambda t: exponential(1 * US)(t) + np.where((t > 115 * US) & (t < 116 * US), 0.15, 0) + np.where((t > 120 * US) & (t < 121 * US), 0.05, 0)
    second = lambda t: exponential(1 * US)(t) + np.where((t > 115 * US) & (t < 116 * US), 0.05, 0) + np.where((t > 120 * US) & (t < 121 * US), 0.15, 0)
    assert su.startup(*run(first), LEVEL)[1] == pytest.approx(3.45, abs=1e-3)
    assert su.startup(*run(second), LEVEL)[1] == pytest.approx(3.45, abs=1e-3)


def test_missing_done_fails():
    t, vout, done, iload = run(exponential(2 * US))
    with pytest.raises(su.MeasureError):
        su.startup(t, vout, np.zeros_like(done), iload, LEVEL)


def test_short_window_fails():
    with pytest.raises(su.MeasureError):
        su.startup(*run(exponential(2 * US), t_edge=T_DONE + 15 * US), LEVEL)


def test_not_settled_at_window_end_has_no_time():
    # still rising at the first load edge: 3.3 V, then 0.2 V more over the window's last 5 us
    drifting = lambda t: np.where(t < T_DONE, 1.2, 3.3 + np.clip((t - 130 * US) / (5 * US), 0, 1) * 0.2)
    t_start, peak, final, *_ = su.startup(*run(drifting), LEVEL)
    assert t_start is None
    assert final == pytest.approx(3.4, abs=1e-3)
    assert peak == pytest.approx(3.5, abs=1e-3)


def test_garbled_inputs_fail(tmp_path):
    t, vout, done, iload = run(exponential(2 * US))
    with pytest.raises(su.MeasureError):
        su.startup(t[:-1], vout, done, iload, LEVEL)
    bad = vout.copy()
    bad[50] = np.nan
    with pytest.raises(su.MeasureError):
        su.startup(t, bad, done, iload, LEVEL)
    with pytest.raises(su.MeasureError):
        su.read_wrdata(tmp_path / "absent.txt", 3)
    garbled = tmp_path / "whole.txt"
    garbled.write_text("0 1 0 2\n1e-9 1 1e-9 x\n")
    with pytest.raises(su.MeasureError):
        su.read_wrdata(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(su.MeasureError):
        su.read_wrdata(short, 3)


def test_wrdata_round_trip(tmp_path):
    t, vout, done, iload = run(exponential(2 * US), step=50e-9)
    path = tmp_path / "whole.txt"
    np.savetxt(path, np.column_stack([t, vout, t, done, t, iload]))
    read = su.read_wrdata(path, 3)
    assert np.allclose(read[1], vout) and np.allclose(read[3], iload)


# soft-start ramp: off until DONE, a jump to the floor, then a linear ramp into the final value
FLOOR = 1.3
RATE = 0.2 / US


def soft_start(rate=RATE, floor=FLOOR, final=3.3, off_until=0.0, off_level=3.3):
    def vout(t):
        ramp_v = floor + rate * np.clip(t - T_DONE - 0.5 * US, 0, None)
        jump = floor * np.clip((t - T_DONE - 0.3 * US) / (0.2 * US), 0, 1)
        v = np.where(t < T_DONE + 0.5 * US, jump, np.minimum(ramp_v, final))
        return np.where(t < off_until, off_level, v)
    return vout


def ramp_of(vout_of_t, **kw):
    t, vout, done, iload = run(vout_of_t, **kw)
    _, _, final, t_done, t_edge = su.startup(t, vout, done, iload, LEVEL)
    return su.ramp(t, vout, t_done, t_edge, final)


def test_linear_ramp_has_known_figures():
    floor, rise, settle, dip = ramp_of(soft_start())
    assert floor == pytest.approx(FLOOR, abs=0.05)
    assert rise == pytest.approx(0.8 * (3.3 - floor) / RATE, rel=0.01)
    assert settle == pytest.approx((3.275 - floor) / RATE, rel=0.01)
    assert dip == pytest.approx(0.0, abs=1e-9)


def test_ramp_time_scales_with_rate():
    slow = ramp_of(soft_start(rate=RATE))
    fast = ramp_of(soft_start(rate=2 * RATE))
    # compare per volt of ramp, since the floor is found a span later on the faster ramp
    assert slow[1] / (3.3 - slow[0]) == pytest.approx(2 * fast[1] / (3.3 - fast[0]), rel=0.01)
    assert slow[2] / (3.275 - slow[0]) == pytest.approx(2 * fast[2] / (3.275 - fast[0]), rel=0.01)


def test_dip_in_the_ramp_is_caught():
    base = soft_start()
    dipped = lambda t: base(t) - np.where((t > T_DONE + 5 * US) & (t < T_DONE + 5.5 * US), 0.02, 0.0)
    assert ramp_of(dipped)[3] == pytest.approx(0.02, abs=3e-3)


def test_overshoot_after_the_ramp_is_not_a_dip():
    base = soft_start()
    over = lambda t: base(t) + 0.03 * np.exp(-np.clip(t - T_DONE - 12 * US, 0, None) / US) * (t > T_DONE + 12 * US)
    assert ramp_of(over)[3] == pytest.approx(0.0, abs=1e-9)


def test_largest_dip_in_either_order():
    first = [0.0, 1.0, 0.97, 2.0, 1.99, 3.0]
    second = [0.0, 1.0, 0.99, 2.0, 1.97, 3.0]
    assert su.largest_dip(first) == pytest.approx(0.03)
    assert su.largest_dip(second) == pytest.approx(0.03)
    assert su.largest_dip([0.0, 1.0, 2.0]) == 0.0


def test_rail_before_done():
    t, vout, done, iload = run(soft_start(off_until=8 * US))
    assert su.rail_before_done(t, vout, T_DONE) == pytest.approx(0.0, abs=1e-9)
    t, vout, done, iload = run(soft_start(off_until=40 * US, off_level=3.25))
    assert su.rail_before_done(t, vout, T_DONE) == pytest.approx(3.25)
    with pytest.raises(su.MeasureError):
        su.rail_before_done(t, vout, 5 * US)
    # counted from CAL's rise at 25 us, the rail held up until 40 us is still seen, until 30 us not
    assert su.rail_before_done(t, vout, T_DONE, 25 * US) == pytest.approx(3.25)
    t, vout, done, iload = run(soft_start(off_until=30 * US, off_level=3.25))
    assert su.rail_before_done(t, vout, T_DONE, 25 * US) == pytest.approx(0.0, abs=1e-9)


def test_cal_start():
    t = np.arange(0, 50 * US, 10e-9)
    late = np.where(t >= 23 * US, LEVEL, 0.0)
    assert su.cal_start(t, late, LEVEL) == pytest.approx(23 * US, abs=20e-9)
    assert su.cal_start(t, np.full_like(t, LEVEL), LEVEL) == 0.0
    with pytest.raises(su.MeasureError):
        su.cal_start(t, np.zeros_like(t), LEVEL)


def test_rail_that_never_leaves_zero_or_has_no_ramp_fails():
    with pytest.raises(su.MeasureError):
        ramp_of(lambda t: np.zeros_like(t) + 0.1)
    step = lambda t: np.where(t < T_DONE + 0.3 * US, 0.0, 3.3)
    with pytest.raises(su.MeasureError):
        ramp_of(step)


def test_main_prints_the_ramp(tmp_path, monkeypatch, capsys):
    t, vout, done, iload = run(soft_start(off_until=30 * US), step=20e-9)
    cal = np.where((t >= 10 * US) & (t < T_DONE), LEVEL, 0.0)
    en = np.where(t >= 25 * US, LEVEL, 0.0)
    pgood = np.where(t >= 130 * US, LEVEL, 0.0)
    columns = [vout, done, iload, cal, en, pgood]
    np.savetxt(tmp_path / "whole.txt", np.column_stack([c for y in columns for c in (t, y)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VLOGIC", str(LEVEL))
    su.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    floor = float(printed["ramp_floor_v"])
    assert floor == pytest.approx(FLOOR, abs=0.05)
    assert float(printed["ramp_rise_us"]) == pytest.approx(0.8 * (3.3 - floor) / 0.2, rel=0.01)
    assert float(printed["ramp_settle_us"]) == pytest.approx((3.275 - floor) / 0.2, rel=0.01)
    assert float(printed["rail_off_v"]) == pytest.approx(3.3)
    assert float(printed["rail_off_cal_v"]) == pytest.approx(3.3)
    assert float(printed["en_to_pgood_us"]) == pytest.approx(105, abs=0.05)
    assert float(printed["vout_pgood_v"]) == pytest.approx(3.3, abs=1e-3)
    assert printed["pgood_bad"] == "0"


def test_main_refuses_the_five_column_file(tmp_path, monkeypatch):
    t, vout, done, iload = run(soft_start(), step=50e-9)
    zeros = np.zeros_like(t)
    np.savetxt(tmp_path / "whole.txt", np.column_stack([c for y in [vout, done, iload, zeros, zeros] for c in (t, y)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(su.MeasureError):
        su.main()
