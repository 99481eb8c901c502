"""Tests of the datasheet's curve measurements (doc/datasheet_curves.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_curves as dc  # noqa: E402


def loop_gain(f, dc_gain, poles_hz):
    s = 2j * np.pi * np.asarray(f)
    t = dc_gain * np.ones_like(s)
    for pole in poles_hz:
        t = t / (1 + s / (2 * np.pi * pole))
    return 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))


def exact_crossover(dc_gain, poles_hz):
    f = np.logspace(0, 10, 2_000_001)
    gain_db, phase = loop_gain(f, dc_gain, poles_hz)
    k = np.argmin(np.abs(gain_db))
    return f[k], 180 + phase[k]


@pytest.mark.parametrize("poles", [[1e3], [1e3, 1e6], [1e3, 3e5]])
def test_crossover_and_margin_known_answer(poles):
    print(f"crossover of 60 dB with poles at {poles} Hz")
    f = np.logspace(1, 10, 361)
    fc, margin = dc.loop_crossover(f, *loop_gain(f, 1000, poles))
    fc_exact, margin_exact = exact_crossover(1000, poles)
    assert fc == pytest.approx(fc_exact, rel=0.01)
    assert margin == pytest.approx(margin_exact, abs=0.5)


def test_single_pole_reads_90_degrees_at_one_megahertz():
    f = np.logspace(1, 10, 361)
    fc, margin = dc.loop_crossover(f, *loop_gain(f, 1000, [1e3]))
    assert fc == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_margin_wrapped_as_the_loop_bench():
    print("a phase of +231 deg at crossover reads a 51 deg margin")
    f = np.array([1e6, 2e6, 4e6])
    fc, margin = dc.loop_crossover(f, [10.0, 0.0, -10.0], [231.0, 231.0, 231.0])
    assert fc == pytest.approx(2e6)
    assert margin == pytest.approx(51.0)


def test_no_crossover_fails():
    f = np.logspace(1, 3, 10)
    with pytest.raises(dc.CurveError):
        dc.loop_crossover(f, np.full(10, 20.0), np.zeros(10))


def step_waveform(under_v, over_v, offset=0.0):
    t = np.arange(0, 25e-6 + 1e-9, 5e-9)
    v = np.full_like(t, 3.3)
    v[(t >= 5e-6) & (t < 15e-6)] += offset
    v += -under_v * np.exp(-((t - 5.05e-6) / 20e-9) ** 2)
    v += over_v * np.exp(-((t - 15.1e-6) / 20e-9) ** 2)
    return t, v


@pytest.mark.parametrize("under, over", [(0.020, 0.010), (0.008, 0.030)])
def test_step_deviation_known_answer(under, over):
    print(f"undershoot {under * 1e3} mV, overshoot {over * 1e3} mV")
    got_under, got_over = dc.step_deviation(*step_waveform(under, over))
    assert got_under == pytest.approx(1e3 * under, rel=0.01)
    assert got_over == pytest.approx(1e3 * over, rel=0.01)


def test_step_deviation_against_each_edges_own_level():
    # the rail sits 2 mV lower at the heavy load: each edge is measured from the level before it
    got_under, got_over = dc.step_deviation(*step_waveform(0.020, 0.010, offset=-0.002))
    assert got_under == pytest.approx(22.0, rel=0.01)
    assert got_over == pytest.approx(12.0, rel=0.01)


def test_short_waveform_fails():
    t, v = step_waveform(0.02, 0.01)
    with pytest.raises(dc.CurveError):
        dc.step_deviation(t[t < 20e-6], v[t < 20e-6])


def write_pairs(path, x, *ys):
    columns = []
    for y in ys:
        columns += [x, y]
    np.savetxt(path, np.column_stack(columns))


def test_read_columns_checks_its_input(tmp_path):
    x = np.linspace(0, 1, 5)
    write_pairs(tmp_path / "good.txt", x, x, 2 * x)
    got = dc.read_columns(tmp_path / "good.txt", 2)
    assert np.allclose(got[2], 2 * x)
    with pytest.raises(dc.CurveError):
        dc.read_columns(tmp_path / "missing.txt", 2)
    with pytest.raises(dc.CurveError):
        dc.read_columns(tmp_path / "good.txt", 3)
    (tmp_path / "garbled.txt").write_text("0 1\n1 x\n")
    with pytest.raises(dc.CurveError):
        dc.read_columns(tmp_path / "garbled.txt", 1)
    write_pairs(tmp_path / "nan.txt", x, np.where(x > 0.5, np.nan, x))
    with pytest.raises(dc.CurveError):
        dc.read_columns(tmp_path / "nan.txt", 1)


def test_netlist_label(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells\n* ea, extracted by Magic\n.subckt ea A B\n.ends\n* fvf\n.subckt fvf A\n.ends\n")
    assert dc.netlist_label(tmp_path) == "ea extracted; fvf schematic"
    (tmp_path / "cells.spice").write_text("* nothing\n")
    with pytest.raises(dc.CurveError):
        dc.netlist_label(tmp_path)


def test_loop_run_names():
    assert dc.loop_run("build/x/ss_hot_iload_0.0004") == ("ss_hot", pytest.approx(4e-4))
    assert dc.loop_run("tt_iload_0.0") == ("tt", 0.0)
    with pytest.raises(dc.CurveError):
        dc.loop_run("tt_cl_1e-11")


def make_loop_runs(folder, loads):
    f = np.logspace(1, 10, 361)
    for load in loads:
        run = folder / f"tt_iload_{load}"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text("* ea, extracted by Magic\n.subckt ea A\n.ends\n")
        for loop, poles in (("global", [1e3]), ("local", [1e4, 3e7])):
            write_pairs(run / f"curve_{loop}.txt", f, *loop_gain(f, 1000, poles))


def test_plot_loop_end_to_end(tmp_path):
    print("drawing the loop figure from three synthetic runs")
    make_loop_runs(tmp_path / "runs", ["0.0", "0.0004", "0.0008"])
    margins = dc.plot_loop(tmp_path / "runs", tmp_path / "loop.png")
    assert (tmp_path / "loop.png").stat().st_size > 1000
    fc, margin = margins[("global", "tt", 0.0004)]
    assert fc == pytest.approx(1e6, rel=0.01) and margin == pytest.approx(90, abs=0.5)


def test_plot_loop_without_a_typical_load_fails(tmp_path):
    make_loop_runs(tmp_path / "runs", ["0.0", "0.0004"])
    with pytest.raises(dc.CurveError):
        dc.plot_loop(tmp_path / "runs", tmp_path / "loop.png")


def test_plot_loadstep_end_to_end(tmp_path):
    run = tmp_path / "runs" / "ss_hot"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* div\n.subckt div A\n.ends\n")
    t, v = step_waveform(0.020, 0.010)
    load = np.where((t > 5e-6) & (t < 15e-6), 800e-6, 400e-6)
    write_pairs(run / "curve_loadstep.txt", t, v, load)
    under, over = dc.plot_loadstep(tmp_path / "runs", tmp_path / "step.png")
    assert (under, over) == (pytest.approx(20.0, rel=0.01), pytest.approx(10.0, rel=0.01))
    assert (tmp_path / "step.png").stat().st_size > 1000
