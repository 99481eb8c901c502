"""Tests of the trim drift record's gathering (benches/drift.py)."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import drift  # noqa: E402

CODES = {1: (29, 31), 2: (40, 40)}


def error_mv(temp, code, sample):
    """A distinct error for every (temperature, code, die), so a swapped pairing shows."""
    return 0.01 * temp + 0.1 * (code - 30) + sample


def shift(sample):
    return 0.5 * sample - 1.25


def whole_log(code, vout, sample, extra=""):
    return (f"vout_400_v          =  {vout:.6e} from=  1.4e-04 to=  1.45e-04\n"
            f"vout_800_v          =  {vout:.6e} from=  1.6e-04 to=  1.65e-04\n"
            f"code                =  {code:.5e}\n"
            f"dvt_mc_mv = {shift(sample):.10e}\n{extra}ngspice-45 done\n")


def trimmed_log(code, err, sample, applied=None):
    return (f"code_applied        =  {code if applied is None else applied:.5e}\n"
            f"err_800_mv          =  {err:.5e}\n"
            f"err_400_mv          =  {err + 0.001:.5e}\n"
            f"dvt_mc_mv = {shift(sample):.10e}\n")


def make_runs(root, codes=CODES, skip=None):
    """Run folders laid out as signoff sim leaves them, under root/whole and root/trimmed."""
    whole = root / "whole" / "spec" / "whole"
    trimmed = root / "trimmed" / "spec" / "trimmed"
    (whole / "tt_temp_-40.0").mkdir(parents=True)
    for sample, pair in codes.items():
        for temp, code in zip((-40.0, 125.0), pair):
            folder = whole / f"tt_temp_{temp}_sample_{sample}"
            folder.mkdir(parents=True)
            vout = 3.3 + error_mv(temp, code, sample) / 1e3
            (folder / "run.log").write_text(whole_log(code, vout, sample))
    used = sorted({code for pair in codes.values() for code in pair})
    for sample in codes:
        for temp in (-40.0, 125.0):
            for code in used:
                if (temp, code, sample) == skip:
                    continue
                folder = trimmed / f"tt_code_{code}.0_temp_{temp}_sample_{sample}"
                folder.mkdir(parents=True)
                (folder / "run.log").write_text(trimmed_log(code, error_mv(temp, code, sample), sample))
    return root


def rows_of(root):
    whole = drift.collect_whole(root / "whole" / "spec" / "whole")
    trimmed = drift.collect_trimmed(root / "trimmed" / "spec" / "trimmed")
    return drift.drift_table(whole, trimmed, sorted(CODES))


def test_run_key_of_folder_names():
    assert drift.run_key("tt_code_29.0_temp_-40.0_sample_3") == (-40.0, 29, 3)
    assert drift.run_key("ss_hot_temp_125.0_sample_12") == (125.0, None, 12)
    with pytest.raises(drift.DriftError):
        drift.run_key("tt_temp_-40.0")
    with pytest.raises(drift.DriftError):
        drift.run_key("tt_sample_4")


def test_cross_temperature_pairs_use_the_other_end_code(tmp_path):
    print("die 1: code 29 found cold, 31 hot")
    rows = rows_of(make_runs(tmp_path))
    die = rows[0]
    assert (die["code_cold"], die["code_hot"]) == (29, 31)
    assert die["cold_hot"] == pytest.approx(error_mv(125, 29, 1))
    assert die["hot_cold"] == pytest.approx(error_mv(-40, 31, 1))
    assert die["cold_cold"] == pytest.approx(error_mv(-40, 29, 1))
    assert die["hot_hot"] == pytest.approx(error_mv(125, 31, 1))
    assert die["cold_hot_400"] == pytest.approx(error_mv(125, 29, 1) + 0.001)
    assert die["whole_cold"] == pytest.approx(error_mv(-40, 29, 1), abs=1e-3)
    assert drift.found_codes(drift.collect_whole(tmp_path / "whole" / "spec" / "whole"), [1, 2]) == [29, 31, 40]


def test_worst_in_both_orders():
    small = {"sample": 1, "cold_hot": 3.0, "hot_cold": -1.0}
    large = {"sample": 2, "cold_hot": 0.5, "hot_cold": -9.0}
    for rows in ([small, large], [large, small]):
        assert drift.worst(rows, ("cold_hot", "hot_cold")) == (-9.0, 2, "hot_cold")


def test_added_error_in_both_orders():
    first = {"sample": 1, "cold_hot": 2.0, "hot_hot": 1.0, "hot_cold": 0.0, "cold_cold": 0.0}
    second = {"sample": 2, "cold_hot": 0.0, "hot_hot": 0.0, "hot_cold": -5.0, "cold_cold": -1.0}
    for rows in ([first, second], [second, first]):
        assert drift.added_error(rows) == (-4.0, 2, "hot_cold")


def test_missing_run_fails(tmp_path):
    root = make_runs(tmp_path, skip=(125.0, 29, 1))
    with pytest.raises(drift.DriftError, match="sample 1 at 125 C with code 29"):
        rows_of(root)


def test_missing_figure_fails(tmp_path):
    root = make_runs(tmp_path)
    log = root / "whole" / "spec" / "whole" / "tt_temp_125.0_sample_2" / "run.log"
    log.write_text(log.read_text().replace("code ", "cod "))
    with pytest.raises(drift.DriftError, match="no figure code"):
        rows_of(root)


def test_garbled_figure_fails(tmp_path):
    root = make_runs(tmp_path)
    log = root / "trimmed" / "spec" / "trimmed" / "tt_code_40.0_temp_-40.0_sample_2" / "run.log"
    log.write_text(log.read_text().replace("err_800_mv          =  ", "err_800_mv = x"))
    with pytest.raises(drift.DriftError, match="not a number"):
        rows_of(root)


def test_failed_run_fails(tmp_path):
    root = make_runs(tmp_path)
    log = root / "whole" / "spec" / "whole" / "tt_temp_-40.0_sample_1" / "run.log"
    log.write_text(whole_log(29, 3.3, 1, extra="Error: no such vector code\n"))
    with pytest.raises(drift.DriftError, match="failed"):
        rows_of(root)


def test_other_die_fails(tmp_path):
    root = make_runs(tmp_path)
    log = root / "trimmed" / "spec" / "trimmed" / "tt_code_31.0_temp_-40.0_sample_1" / "run.log"
    log.write_text(trimmed_log(31, 0.0, 2))
    with pytest.raises(drift.DriftError, match="different dies"):
        rows_of(root)


def test_wrong_code_applied_fails(tmp_path):
    root = make_runs(tmp_path)
    log = root / "trimmed" / "spec" / "trimmed" / "tt_code_29.0_temp_125.0_sample_1" / "run.log"
    log.write_text(trimmed_log(29, 0.0, 1, applied=28))
    with pytest.raises(drift.DriftError, match="applied"):
        rows_of(root)


def test_whole_and_trimmed_benches_that_disagree_fail(tmp_path):
    root = make_runs(tmp_path)
    log = root / "trimmed" / "spec" / "trimmed" / "tt_code_40.0_temp_125.0_sample_2" / "run.log"
    log.write_text(trimmed_log(40, error_mv(125, 40, 2) + 0.5, 2))
    with pytest.raises(drift.DriftError, match="disagree"):
        rows_of(root)


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(drift.DriftError, match="no such run folder"):
        drift.collect_whole(tmp_path / "whole" / "spec" / "whole")


def test_record_from_runs_in_and_out_of_band(tmp_path):
    print("gathering a record from runs already made")
    root = make_runs(tmp_path / "runs")
    (root / "commands.json").write_text(json.dumps([["signoff sim whole", 0, 1.0], ["signoff sim trimmed", 0, 2.0]]))
    doc = tmp_path / "drift.md"
    args = ["--reuse", "--dies", "8", "--out", str(root), "--doc", str(doc)]
    with pytest.raises(drift.DriftError):
        drift.drift_table({}, {}, [1])
    assert drift.main(args) == 1  # dies 3 to 8 have no runs
    assert "The record failed" in doc.read_text()

    codes = {sample: (30, 30 + sample % 2) for sample in range(1, 9)}
    root = make_runs(tmp_path / "band", codes)
    (root / "trimmed" / "spec" / "trimmed" / "tt_code_30.0_temp_125.0_sample_3" / "run.log").write_text(trimmed_log(30, 25.5, 3))
    (root / "commands.json").write_text(json.dumps([["signoff sim whole", 0, 1.0], ["signoff sim trimmed", 0, 2.0]]))
    assert drift.main(["--reuse", "--dies", "8", "--out", str(root), "--doc", str(doc)]) == 1
    assert "+25.50 mV (die 3, calibrated at -40 C, run at 125 C" in doc.read_text()
    assert "outside the 3.30 V +- 25 mV band" in doc.read_text()

    codes = {sample: (30, 30) for sample in range(1, 9)}
    root = make_runs(tmp_path / "small", codes)
    for log in root.rglob("run.log"):
        text = log.read_text()
        if "code_applied" in text:
            log.write_text(trimmed_log(30, 1.5, int(log.parent.name.rsplit("_", 1)[1])))
        else:
            log.write_text(whole_log(30, 3.3015, int(log.parent.name.rsplit("_", 1)[1])))
    (root / "commands.json").write_text(json.dumps([["signoff sim whole", 0, 1.0], ["signoff sim trimmed", 0, 2.0]]))
    assert drift.main(["--reuse", "--dies", "8", "--out", str(root), "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "inside the 3.30 V +- 25 mV band" in text
    assert "+1.50" in text
