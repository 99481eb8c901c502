"""Tests of the datasheet's electrical table (doc/datasheet_table.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_table as dt  # noqa: E402

CONFIG = """
[library]
cells = ["ea", "fvf", "div", "lvlshift"]

[[cell]]
name = "ea"
layout = "build/gds/{cell}.gds"
parasitics = "c"

[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[corner]]
name = "ff_cold"

[[bench]]
name = "loadstep"
deck = "benches/loadstep.sp"
[[bench]]
name = "lvlshift"
deck = "benches/lvlshift.sp"

[[spec]]
name = "deviation_under"
figure = "loadstep.under_mv"
max = 80
unit = "mV"
[[spec]]
name = "deviation_under_stretch"
figure = "loadstep.under_mv"
max = 20
stretch = true
unit = "mV"
[[spec]]
name = "lvlshift_down_delay"
figure = "lvlshift.tdown_ns"
max = 100
unit = "ns"
[[spec]]
name = "trimmed_800"
figure = "loadstep.under_mv"
min = 3.275
max = 3.325
unit = "V"
[[spec]]
name = "model_agreement"
figure = "model.dev_err_pct"
max = 20
unit = "%"
"""

ENTRIES = [
    ("Transient", "undershoot", "10 pF", "deviation_under", "deviation_under_stretch", "all"),
    ("Blocks", "down delay", "hd load", "lvlshift_down_delay", None, "all"),
    ("Blocks", "trimmed", "8 dies", "trimmed_800", None, "all"),
    ("Model", "model agreement", "worse edge", "model_agreement", None, "all"),
]

GOOD = """row,where,value,unit,netlist
deviation_under,tt,11.1467,mV,schematic
deviation_under,ss_hot,20.3889,mV,schematic
deviation_under,ff_cold,6.60608,mV,schematic
lvlshift_down_delay,tt,0.676535,ns,schematic
lvlshift_down_delay,ss_hot,1.06791,ns,schematic
lvlshift_down_delay,ff_cold,0.500972,ns,schematic
trimmed_800,tt sample 1,3.2970,V,schematic
trimmed_800,tt sample 2,3.2990,V,schematic
trimmed_800,ss_hot/3,3.2940,V,schematic
trimmed_800,ff_cold sample 4,3.3010,V,schematic
"""


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "ldo.toml"
    path.write_text(CONFIG)
    return dt.load_config(path)


def table(tmp_path, config, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    rows = dt.read_values(path, {corner["name"] for corner in config["corner"]})
    return dt.build_table(rows, config, "values.csv", "signoff run test.toml", ENTRIES)


def line_of(text, parameter):
    found = [line for line in text.splitlines() if line.startswith(f"| {parameter} |")]
    assert len(found) == 1, text
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_known_answer(tmp_path, config):
    print("typing a table from a small run")
    text = table(tmp_path, config, GOOD)
    cells = line_of(text, "undershoot")
    assert cells[2:9] == ["6.6061 (ff_cold)", "11.147", "20.389 (ss_hot)", "mV", "<= 80, stretch <= 20",
                          "loadstep", "ea extracted"]
    cells = line_of(text, "down delay")
    assert cells[2:5] == ["0.50097 (ff_cold)", "0.67653", "1.0679 (ss_hot)"]
    assert cells[8] == "schematic"
    cells = line_of(text, "trimmed")
    assert cells[2:5] == ["3.294 (ss_hot, die 3)", "3.297 to 3.299", "3.301 (ff_cold, die 4)"]
    assert "ea (capacitance only)" in text


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(tmp_path, config, order):
    print(f"picking min and max with the rows in order {order}")
    head, *body = GOOD.splitlines()
    text = table(tmp_path, config, "\n".join([head] + body[::order]) + "\n")
    cells = line_of(text, "undershoot")
    assert cells[2] == "6.6061 (ff_cold)"
    assert cells[4] == "20.389 (ss_hot)"
    cells = line_of(text, "down delay")
    assert cells[2].endswith("(ff_cold)") and cells[4].endswith("(ss_hot)")


def test_model_row_not_run_then_filled(tmp_path, config):
    print("model row absent, then present")
    assert line_of(table(tmp_path, config, GOOD), "model agreement")[2:5] == ["not run"] * 3
    text = table(tmp_path, config, GOOD + "model_agreement,tt,7.5,%,model\nmodel_agreement,ss_hot,12.25,%,model\n")
    assert line_of(text, "model agreement")[2:5] == ["7.5 (tt)", "7.5", "12.25 (ss_hot)"]


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\ndeviation_under,tt,11.1,mV\n",
    GOOD.replace("11.1467", "eleven"),
    GOOD.replace("11.1467", "nan"),
    GOOD.replace("tt,11.1467,mV,schematic", "tt,11.1467,mV"),
    GOOD.replace("ss_hot,20.3889", "ss_warm,20.3889"),
    GOOD.replace("20.3889,mV", "20.3889,V"),
    GOOD.replace("lvlshift_down_delay", "lvlshift_gone"),
])
def test_garbled_csv_fails(tmp_path, config, text):
    print("a garbled values.csv must fail")
    with pytest.raises(dt.TableError):
        table(tmp_path, config, text)


def test_missing_csv_fails(tmp_path, capsys):
    print("a missing values.csv must fail with a non-zero exit")
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"{dt.BEGIN} -->\n{dt.END}\n")
    with pytest.raises(SystemExit) as raised:
        dt.main([str(tmp_path / "none.csv"), str(sheet)])
    assert raised.value.code not in (0, None)


def test_markers_replace_only_between():
    text = f"head\n{dt.BEGIN} old -->\nold table\n{dt.END}\ntail\n"
    out = dt.replace_between_markers(text, f"{dt.BEGIN} -->\nnew\n{dt.END}")
    assert out == f"head\n{dt.BEGIN} -->\nnew\n{dt.END}\ntail\n"
    with pytest.raises(dt.TableError):
        dt.replace_between_markers("no markers\n", "x")
    with pytest.raises(dt.TableError):
        dt.replace_between_markers(f"{dt.END}\n{dt.BEGIN}\n", "x")
