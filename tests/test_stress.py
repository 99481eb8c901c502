"""Tests of the device stress scan (benches/stress.py)."""

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stress  # noqa: E402

NETLIST = """* stress test netlist
.subckt stage vin vss in out
* pmos: d g s b
XMP out in vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMN out in mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ; inline comment
XMF mid
+ in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XR out vss vss sky130_fd_pr__res_high_po w=1 l=10
.ends stage
.subckt pair vin vss a b
X1 vin vss a b stage
.ends pair
XTOP supply 0 gate drain pair
VS supply 0 5
.end
"""


def devices():
    top, subckts = stress.split_netlist(stress.logical_lines(NETLIST))
    return stress.flatten(top, subckts)


def waves(time, **nodes):
    found = {"time": np.asarray(time, dtype=float)}
    found.update({f"v({name})": np.asarray(value, dtype=float) for name, value in nodes.items()})
    return found


def write_raw(path, names, columns, flags="real"):
    rows = np.column_stack(columns).astype("<f8")
    header = (f"Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {rows.shape[0]}\nVariables:\n")
    header += "".join(f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}\n" for k, name in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n" + rows.tobytes())


def test_flatten_maps_ports_and_names_inner_nodes():
    found, skipped = devices()
    by_path = {path: (model, nodes) for path, model, nodes in found}
    assert set(by_path) == {"xtop.x1.xmp", "xtop.x1.xmn", "xtop.x1.xmf"}
    assert by_path["xtop.x1.xmp"][1] == {"d": "drain", "g": "gate", "s": "supply", "b": "supply"}
    assert by_path["xtop.x1.xmn"][1] == {"d": "drain", "g": "gate", "s": "xtop.x1.mid", "b": "0"}
    assert by_path["xtop.x1.xmf"][1] == {"d": "xtop.x1.mid", "g": "gate", "s": "0", "b": "0"}
    assert by_path["xtop.x1.xmp"][0] == "sky130_fd_pr__pfet_g5v0d10v5"
    assert skipped == {"sky130_fd_pr__res_high_po": 1}


def test_known_peaks_catch_a_factor_of_two_and_swapped_terminals():
    t = [0.0, 1e-6, 2e-6, 3e-6]
    w = waves(t, supply=[5.0, 5.0, 5.7, 5.0], gate=[0.0, 0.0, 0.0, 5.0], drain=[5.0, 0.2, 5.7, 0.1],
              **{"xtop.x1.mid": [0.1, 0.1, 0.1, 0.1]})
    peaks = stress.device_peaks(devices()[0], "time", w)

    # the pmos: Vgs peaks at 2 us (supply at 5.7 V), Vds at 3 us (0.1 V against 5.0 V)
    size, value, at, _ = peaks[("xtop.x1.xmp", "vgs")]
    assert value == pytest.approx(-5.7) and at == pytest.approx(2e-6)
    size, value, at, _ = peaks[("xtop.x1.xmp", "vds")]
    assert value == pytest.approx(-4.9) and at == pytest.approx(3e-6)

    # the stacked nmos: Vgs against its own source (mid, 0.1 V), not ground
    size, value, at, _ = peaks[("xtop.x1.xmn", "vgs")]
    assert value == pytest.approx(4.9) and at == pytest.approx(3e-6)
    size, value, at, _ = peaks[("xtop.x1.xmn", "vgd")]
    assert value == pytest.approx(-5.7) and at == pytest.approx(2e-6)
    size, value, at, _ = peaks[("xtop.x1.xmn", "vds")]
    assert value == pytest.approx(5.6) and at == pytest.approx(2e-6)

    rows = stress.over_limit(peaks, 5.5)
    assert [(row[0], row[2]) for row in rows] == [
        ("xtop.x1.xmn", "vgd"), ("xtop.x1.xmp", "vgd"), ("xtop.x1.xmp", "vgs"), ("xtop.x1.xmn", "vds")]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_over_runs_in_either_order(order):
    runs = [("ripple/ff_cold", [("xa", "nfet", "vgs", 5.6, 1e-6), ("xb", "pfet", "vds", -5.8, 2e-6)]),
            ("seq/ff_cold_seqcase_2", [("xa", "nfet", "vgs", -5.9, 3e-6)])]
    worst = stress.worst_over_runs([runs[k] for k in order])
    assert worst[("xa", "vgs")] == (("xa", "nfet", "vgs", -5.9, 3e-6), "seq/ff_cold_seqcase_2")
    assert worst[("xb", "vds")][1] == "ripple/ff_cold"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_devices_grouped_worst_first_in_either_order(order):
    runs = [("a", [("xa", "nfet", "vgs", 5.6, 1e-6), ("xb", "pfet", "vds", -5.8, 2e-6)]),
            ("b", [("xa", "nfet", "vgd", -5.9, 3e-6)])]
    groups = stress.by_device(stress.worst_over_runs([runs[k] for k in order]))
    assert [path for path, _ in groups] == ["xa", "xb"]
    assert [(row[2], run) for row, run in groups[0][1]] == [("vgd", "b"), ("vgs", "a")]


@pytest.mark.parametrize("first", [5.9, 5.6])
def test_peak_in_time_either_way_round(first):
    second = 5.6 if first == 5.9 else 5.9
    w = waves([0.0, 1e-6, 2e-6], supply=[first, 5.0, second], gate=[0.0, 0.0, 0.0],
              drain=[0.0, 0.0, 0.0], **{"xtop.x1.mid": [0.0, 0.0, 0.0]})
    size, value, at, _ = stress.device_peaks(devices()[0], "time", w)[("xtop.x1.xmp", "vgs")]
    assert value == pytest.approx(-5.9)
    assert at == pytest.approx(0.0 if first == 5.9 else 2e-6)


def test_raw_file_round_trip(tmp_path):
    raw = tmp_path / "x.raw"
    write_raw(raw, ["time", "v(gate)", "xtop.x1.mid"], [[0.0, 1.0, 2.0], [0.0, 2.5, 5.0], [1.0, 1.0, 1.0]])
    sweep, found = stress.read_raw(raw)
    assert sweep == "time"
    assert stress.node_vector(found, "gate").tolist() == [0.0, 2.5, 5.0]
    assert stress.node_vector(found, "xtop.x1.mid").tolist() == [1.0, 1.0, 1.0]


@pytest.mark.parametrize("damage", ["truncated", "ascii", "complex", "count", "nan"])
def test_garbled_raw_file_fails(tmp_path, damage):
    raw = tmp_path / "x.raw"
    columns = [[0.0, 1.0], [0.0, float("nan") if damage == "nan" else 1.0]]
    write_raw(raw, ["time", "v(a)"], columns, flags="complex" if damage == "complex" else "real")
    data = raw.read_bytes()
    if damage == "truncated":
        raw.write_bytes(data[:-4])
    elif damage == "ascii":
        raw.write_bytes(data.replace(b"Binary:", b"Values:"))
    elif damage == "count":
        raw.write_bytes(data.replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(stress.StressError):
        stress.read_raw(raw)


def test_missing_node_fails():
    w = waves([0.0, 1e-6], supply=[5.0, 5.0], gate=[0.0, 0.0], drain=[0.0, 0.0])
    with pytest.raises(stress.StressError, match="xtop.x1.mid"):
        stress.device_peaks(devices()[0], "time", w)


@pytest.mark.parametrize("text", [
    ".subckt open a b\nXM a b a b sky130_fd_pr__nfet_g5v0d10v5\n",           # no .ends
    ".ends\n",                                                                 # .ends alone
    "+ a b c\n",                                                               # dangling continuation
    ".subckt s a b\nXM a b a b sky130_fd_pr__nfet_g5v0d10v5\n.ends\nX1 a s\n",   # too few nodes
    "XM a b c sky130_fd_pr__nfet_g5v0d10v5\n",                                  # a MOS with three nodes
])
def test_garbled_netlist_fails(text):
    with pytest.raises(stress.StressError):
        top, subckts = stress.split_netlist(stress.logical_lines(text))
        stress.flatten(top, subckts)


def test_scan_deck_drops_control_and_saves_before_end():
    deck = "* t\nR1 a 0 1\n.control\nrun\nquit\n.endc\n.tran 1n 1u\n.end\n"
    out = stress.scan_deck(deck, [".save v(a)"]).splitlines()
    assert out == ["* t", "R1 a 0 1", ".tran 1n 1u", ".save v(a)", ".end"]


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_log_errors_fail(line):
    stress.check_log("Circuit: test\nbinary raw file\n", "log")
    with pytest.raises(stress.StressError):
        stress.check_log(f"Circuit: test\n{line}\nmore\n", "log")


def test_missing_run_folder_fails(tmp_path, capsys):
    with pytest.raises(stress.StressError):
        stress.main([str(tmp_path / "absent")])
    (tmp_path / "empty").mkdir()
    with pytest.raises(stress.StressError):
        stress.main([str(tmp_path / "empty")])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_end_to_end_on_a_small_deck(tmp_path, capsys):
    run = tmp_path / "spec" / "bench" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(
        ".subckt inv vdd vss a y\nMP y a vdd vdd pm w=1u l=1u\nMN y a vss vss nm w=1u l=1u\n.ends inv\n")
    (run / "run.sp").write_text(
        "* run at tt\n.model nm nmos level=1\n.model pm pmos level=1\n.include cells.spice\n"
        "VDD vdd 0 pwl(0 5 1u 5 2u 6 3u 5)\nVA a 0 pwl(0 0 2u 0 2.5u 6)\nX1 vdd 0 a y inv\n"
        ".tran 10n 4u\n.control\nrun\nquit\n.endc\n.end\n")
    assert stress.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # the pmos sees Vgs = 0 - 6 V at 2 us (supply peak, input still low), and Vgd as much
    line = next(row for row in out.splitlines() if row.startswith("| x1.mp | pm | "))
    assert "-6.000 | bench/tt | 2.000 us |" in line
    assert "| x1.mn | nm | " in out
    assert not (run / "stress.raw").exists()
