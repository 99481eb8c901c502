"""Tests of flow/flow_figures.py, the parser that reads the ctrl flow's slacks and violations."""
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402


def log(setup_slow, setup_fast, hold_slow, hold_fast):
    return (f"OpenROAD banner\nsar_slack setup slow {setup_slow}\nsar_slack hold slow {hold_slow}\n"
            f"sar_slack setup fast {setup_fast}\nsar_slack hold fast {hold_fast}\n")


def test_known_values_are_read_with_their_corner_and_side():
    found = flow_figures.slacks(log(5.7598, 7.1313, 0.2576, 0.245))
    assert found == {("setup", "slow"): 5.7598, ("setup", "fast"): 7.1313,
                     ("hold", "slow"): 0.2576, ("hold", "fast"): 0.245}


@pytest.mark.parametrize("slow, fast", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_is_the_least_in_either_order(slow, fast):
    found = flow_figures.slacks(log(slow, fast, fast / 10, slow / 10))
    assert flow_figures.worst(found, "setup") == 1.5
    assert flow_figures.worst(found, "hold") == 0.15


def test_negative_slack_stays_negative():
    found = flow_figures.slacks(log(-0.4, 2.0, 0.1, -0.02))
    assert flow_figures.worst(found, "setup") == -0.4
    assert flow_figures.worst(found, "hold") == -0.02


@pytest.mark.parametrize("text", [
    "",                                                        # empty log
    log(1, 2, 3, 4).replace("sar_slack hold fast 4\n", ""),    # a corner missing
    log(1, 2, 3, 4) + "sar_slack hold fast 5\n",               # a figure twice
    log(1, 2, 3, "abc"),                                       # garbled number
    log(1, 2, 3, "nan"),                                       # not finite
    log(1e30, 2, 3, 4),                                        # unconstrained: no path
    log(1, 2, 3, 4).replace("fast", "typical", 1),             # unknown corner
])
def test_missing_or_garbled_slack_raises(text):
    with pytest.raises(ValueError):
        flow_figures.slacks(text)


def test_route_violations_known_value():
    assert flow_figures.route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    assert flow_figures.route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("text", ["", "{", json.dumps({}), json.dumps({"detailedroute__route__drc_errors": -1}),
                                  json.dumps({"detailedroute__route__drc_errors": "7"}),
                                  json.dumps({"detailedroute__route__drc_errors": 1.5})])
def test_missing_or_garbled_violations_raise(text):
    with pytest.raises((ValueError, KeyError)):
        flow_figures.route_violations(text)


def test_main_prints_three_figures(tmp_path, capsys):
    (tmp_path / "slack.log").write_text(log(5.0, 6.0, 0.3, 0.2))
    (tmp_path / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    flow_figures.main(["x", str(tmp_path / "slack.log"), str(tmp_path / "route.json")])
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 5.0000", "hold_slack_ns = 0.2000", "route_violations = 0"]


def test_main_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        flow_figures.main(["x", str(tmp_path / "absent.log"), str(tmp_path / "absent.json")])
