"""Tests of the model records' measurements (benches/records.py, benches/plot_records.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import plot_records  # noqa: E402
import records  # noqa: E402


def test_psrr_known_answer_and_direction():
    assert records.psrr_db([1.0], [0.01])[0] == pytest.approx(40)
    assert records.psrr_db([0.2, 0.2], [0.002, 0.02]) == pytest.approx([40, 20])


def test_psrr_rejects_zero_or_garbled_amplitudes():
    with pytest.raises(model.ExtractError):
        records.psrr_db([1.0], [0.0])
    with pytest.raises(model.ExtractError):
        records.psrr_db([1.0], [np.nan])


def test_figures_read_from_a_log():
    text = "model: running\noffset_mv = -1.25\ntrim_unit_mv = 0.265\nnoise\n"
    assert plot_records.figures(text) == {"offset_mv": -1.25, "trim_unit_mv": 0.265}


def test_read_psrr_splits_model_and_points(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text("# source f p\nmodel 1 78\nmodel 10 77\ntransistors 10 80\n")
    sweep, points = plot_records.read_psrr(path)
    assert sweep.shape == (2, 2) and points.tolist() == [[10.0, 80.0]]


def test_read_psrr_fails_on_garbled_or_one_sided_files(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text("model 1\n")
    with pytest.raises(plot_records.RecordError):
        plot_records.read_psrr(path)
    path.write_text("model 1 78\n")
    with pytest.raises(plot_records.RecordError):
        plot_records.read_psrr(path)


def test_spread_table_gathers_every_die_and_needs_two(tmp_path):
    for k, (o, u) in enumerate([(1.5, 0.26), (-2.0, 0.27)]):
        run = tmp_path / f"tt_sample_{k + 1}"
        run.mkdir()
        (run / "command.log").write_text(
            f"offset_mv = {o}\ntrim_unit_mv = {u}\nratio_ppm = 363636\n")
    table = plot_records.spread_table(tmp_path)
    assert sorted(table[:, 0].tolist()) == pytest.approx([-2.0e-3, 1.5e-3])
    assert table[:, 2] == pytest.approx([0.363636, 0.363636])
    (tmp_path / "tt_sample_2" / "command.log").write_text("offset_mv = 1\n")
    with pytest.raises(plot_records.RecordError):
        plot_records.spread_table(tmp_path)
