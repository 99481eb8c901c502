"""Tests of the power-good figures (benches/pgood.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pgood as pg  # noqa: E402
from startup import MeasureError  # noqa: E402

US = 1e-6
LEVEL = 1.8
T = np.arange(0, 200 * US, 10e-9)


def step(t_rise, t_fall=None):
    x = np.where(T >= t_rise, LEVEL, 0.0)
    if t_fall is not None:
        x = np.where(T >= t_fall, 0.0, x)
    return x


def ramp_rail(t0=100 * US, t1=110 * US, v0=0.0, v1=3.3):
    return np.clip(v0 + (v1 - v0) * (T - t0) / (t1 - t0), min(v0, v1), max(v0, v1))


def test_whole_figures_known_answer():
    print("EN at 25 us, rail up by 110 us, PGOOD at 130 us")
    t_en_pg, v_at, bad = pg.whole_figures(T, ramp_rail(), step(25 * US), step(130 * US), LEVEL)
    assert t_en_pg == pytest.approx(105 * US, abs=20e-9)
    assert v_at == pytest.approx(3.3, abs=1e-6)
    assert bad == 0


def test_vout_read_at_pgood_edge_not_at_end():
    print("PGOOD rises mid-ramp: VOUT read there, not at the end")
    _, v_at, _ = pg.whole_figures(T, ramp_rail(), step(25 * US), step(105 * US), LEVEL)
    assert v_at == pytest.approx(1.65, abs=0.01)


def test_pgood_high_during_ramp_counts():
    print("PGOOD high from 102 us while the rail ramps through 0.66 to 2.92 V")
    _, _, bad = pg.whole_figures(T, ramp_rail(), step(25 * US), step(102 * US), LEVEL)
    assert bad == 1


def test_short_excursion_is_within_delay():
    print("a 2 us dip under the window with PGOOD high is inside the comparator's delay")
    vout = np.where((T > 150 * US) & (T < 152 * US), 2.5, 3.3)
    assert pg.bad_spans(T, step(130 * US), pg.outside_window(vout), LEVEL) == 0
    vout = np.where((T > 150 * US) & (T < 160 * US), 2.5, 3.3)
    assert pg.bad_spans(T, step(130 * US), pg.outside_window(vout), LEVEL) == 1


def test_both_sides_of_window():
    print("over 3.65 V and under 2.92 V both count, in either order")
    high_then_low = np.where((T > 140 * US) & (T < 150 * US), 3.8,
                             np.where((T > 170 * US) & (T < 180 * US), 2.8, 3.3))
    low_then_high = np.where((T > 140 * US) & (T < 150 * US), 2.8,
                             np.where((T > 170 * US) & (T < 180 * US), 3.8, 3.3))
    for vout in (high_then_low, low_then_high):
        assert pg.bad_spans(T, step(130 * US), pg.outside_window(vout), LEVEL) == 2


def test_pgood_low_is_never_bad():
    print("PGOOD low while the rail is out of the window")
    assert pg.bad_spans(T, np.zeros_like(T), np.ones_like(T), LEVEL) == 0


def test_spans_at_the_ends():
    print("runs that touch the first and last sample")
    flag = (T < 10 * US) | (T > 190 * US)
    runs = pg.spans(T, flag)
    assert len(runs) == 2
    assert runs[0][0] == 0.0 and runs[1][1] == pytest.approx(T[-1])


def test_missing_pgood_fails():
    print("PGOOD never rises: the figure can't be made")
    with pytest.raises(MeasureError):
        pg.whole_figures(T, ramp_rail(), step(25 * US), np.zeros_like(T), LEVEL)


def test_garbled_input_fails():
    print("a NaN in the rail, and unequal lengths")
    vout = ramp_rail()
    vout[500] = np.nan
    with pytest.raises(MeasureError):
        pg.bad_spans(T, step(130 * US), vout, LEVEL)
    with pytest.raises(MeasureError):
        pg.bad_spans(T, step(130 * US)[:-1], pg.outside_window(ramp_rail()), LEVEL)


def seq_columns(**changes):
    base = {"vout": ramp_rail(), "pgood": step(130 * US), "porb": step(5 * US),
            "vinok": step(5 * US), "railok": step(109 * US), "done": step(90 * US),
            "vdd18": np.clip(T / (2 * US), 0, 1) * LEVEL, "vref": np.clip(T / (4 * US), 0, 1) * 1.2}
    base.update(changes)
    return base


def test_seq_clean_sequence():
    print("a clean start: no bad span, PORB once, supplies read at its edge")
    f = pg.seq_figures(T, seq_columns(), LEVEL)
    assert f["pgood_bad"] == 0 and f["porb_rises"] == 1 and f["done_rises"] == 1
    assert f["vdd18_at_porb_v"] == pytest.approx(LEVEL, abs=1e-3)
    assert f["vref_at_porb_v"] == pytest.approx(1.2, abs=1e-3)


def test_seq_early_porb_reads_low_supplies():
    print("PORB at 1 us reads VDD18 at 0.9 V and VREF at 0.3 V")
    f = pg.seq_figures(T, seq_columns(porb=step(1 * US)), LEVEL)
    assert f["vdd18_at_porb_v"] == pytest.approx(0.9, abs=0.01)
    assert f["vref_at_porb_v"] == pytest.approx(0.3, abs=0.01)


def test_seq_worst_porb_edge_of_two():
    print("two PORB edges: the lower supply reading is kept, in either order")
    early_second = np.where((T > 150 * US) & (T < 151 * US), 0.0, step(5 * US))
    vdd18 = np.where((T > 149 * US) & (T < 151.5 * US), 1.2, seq_columns()["vdd18"])
    f = pg.seq_figures(T, seq_columns(porb=early_second, vdd18=vdd18), LEVEL)
    assert f["porb_rises"] == 2
    assert f["vdd18_at_porb_v"] == pytest.approx(1.2, abs=0.01)
    vdd18 = np.where(T < 10 * US, 1.2, LEVEL)
    f = pg.seq_figures(T, seq_columns(porb=early_second, vdd18=vdd18), LEVEL)
    assert f["vdd18_at_porb_v"] == pytest.approx(1.2, abs=0.01)


def test_seq_pgood_with_vinok_low_counts():
    print("PGOOD stays high 3 us after VINOK falls")
    vinok = np.where((T > 150 * US) & (T < 170 * US), 0.0, step(5 * US))
    pgood = np.where((T > 153 * US) & (T < 175 * US), 0.0, step(130 * US))
    assert pg.seq_figures(T, seq_columns(vinok=vinok, pgood=pgood), LEVEL)["pgood_bad"] == 1
    pgood = np.where((T > 150.1 * US) & (T < 175 * US), 0.0, step(130 * US))
    assert pg.seq_figures(T, seq_columns(vinok=vinok, pgood=pgood), LEVEL)["pgood_bad"] == 0


def test_seq_no_porb():
    print("PORB never rises: no supply reading is printed")
    f = pg.seq_figures(T, seq_columns(porb=np.zeros_like(T), pgood=np.zeros_like(T)), LEVEL)
    assert f["porb_rises"] == 0 and "vdd18_at_porb_v" not in f


def test_seq_missing_column_fails():
    print("a missing column fails")
    columns = seq_columns()
    del columns["vref"]
    with pytest.raises(MeasureError):
        pg.seq_figures(T, columns, LEVEL)


def test_seq_recalibration_span():
    print("DONE low for 85 us after its first rise, then a 1 us dip: the longer is kept")
    done = np.where(((T > 100 * US) & (T < 185 * US)) | ((T > 190 * US) & (T < 191 * US)), 0.0,
                    step(90 * US))
    assert pg.seq_figures(T, seq_columns(done=done), LEVEL)["done_low_us"] == pytest.approx(85, abs=0.05)
    done = np.where(((T > 100 * US) & (T < 101 * US)) | ((T > 110 * US) & (T < 195 * US)), 0.0,
                    step(90 * US))
    assert pg.seq_figures(T, seq_columns(done=done), LEVEL)["done_low_us"] == pytest.approx(85, abs=0.05)
    assert pg.seq_figures(T, seq_columns(), LEVEL)["done_low_us"] == 0.0
