"""Tests of the noise record's reader and integrator (benches/noise.py)."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402

S1 = "onoise.m.xdut.xea.x28.msky130_fd_pr__nfet_g5v0d10v5"
PAIR = "onoise.m.xdut.xea.x19.msky130_fd_pr__pfet_g5v0d10v5"
DIV = "onoise_r.xdut.xdiv.xrb1.rbody"
RZ = "onoise_r.xdut.xfvf.xrz.rbody"
RREF = "onoise_rref"

NETLIST = """
.subckt ilmfastrail VIN VSS VOUT
XEA VIN VSS IBIAS VREF FB VSET AOUT ea
XFVF VIN VSS IBIAS VSET VOUT fvf
.ends ilmfastrail
.subckt ea VIN VSS IBIAS VREF FB VSET AOUT
X19 flb inn cs cs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X28 inn CALB_HV FB VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=2 l=0.5
.ends ea
"""


def grid(per_decade=20, low=10.0, high=1e7):
    decades = round(math.log10(high / low))
    return low * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


def write_raw(path, names, data, flags="real", points=None, cut=0):
    count = len(names)
    header = [
        "Title: test",
        "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz",
        f"Flags: {flags}",
        f"No. Variables: {count}",
        f"No. Points: {data.shape[0] if points is None else points}",
        "Variables:",
    ] + [f"\t{k}\t{name}\tvoltage^2-density" for k, name in enumerate(names)]
    body = np.asarray(data, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[: len(body) - cut])
    return path


def synthetic():
    """Vectors with known parts: a white divider, a 1/f pair, a negative S1, RZ and RREF."""
    f = grid()
    parts = {
        DIV: np.full_like(f, 4e-15),
        DIV + "_thermal": np.full_like(f, 4e-15),
        DIV + "_1overf": np.zeros_like(f),
        PAIR: 1e-10 / f,
        PAIR + ".1overf": 1e-10 / f,
        PAIR + ".id": np.zeros_like(f),
        S1: np.full_like(f, -1e-17),
        S1 + ".id": np.full_like(f, -1e-17),
        RZ: np.full_like(f, 1e-18),
        RREF: np.full_like(f, 1e-17),
    }
    totals = [DIV, PAIR, S1, RZ, RREF]
    vectors = {"frequency": f, noise.TOTAL: sum(parts[name] for name in totals)}
    vectors.update(parts)
    return vectors


# ---- integration ---------------------------------------------------------------------------------

def test_white_noise_integrates_to_density_times_root_bandwidth():
    print("white noise, 10 Hz to 1 MHz")
    f = grid()
    density = 50e-9
    total = noise.integrate(f, np.full_like(f, density**2), 10, 1e6)
    assert math.sqrt(total) == pytest.approx(density * math.sqrt(1e6 - 10), rel=1e-9)


def test_white_noise_band_edges_between_points():
    f = grid(per_decade=3)
    total = noise.integrate(f, np.full_like(f, 1e-16), 15, 7.5e5)
    assert total == pytest.approx(1e-16 * (7.5e5 - 15), rel=1e-9)


def test_one_over_f_integrates_to_log_ratio_on_a_sparse_grid():
    print("1/f noise, two points a decade")
    f = grid(per_decade=2)
    k = 1e-10
    total = noise.integrate(f, k / f, 10, 1e6)
    assert total == pytest.approx(k * math.log(1e5), rel=1e-9)
    trapezoid = np.trapezoid(k / f[f <= 1e6], f[f <= 1e6])
    assert trapezoid / total > 1.2


def test_slope_of_minus_two():
    f = grid(per_decade=5)
    total = noise.integrate(f, 1e-6 / f**2, 100, 1e4)
    assert total == pytest.approx(1e-6 * (1 / 100 - 1 / 1e4), rel=1e-9)


def test_density_between_points_on_a_one_over_f_slope():
    f = grid(per_decade=2)
    assert noise.density_at(f, 1e-10 / f, 2e3) == pytest.approx(math.sqrt(1e-10 / 2e3), rel=1e-9)
    assert noise.density_at(f, np.full_like(f, 9e-16), 1e3) == pytest.approx(30e-9, rel=1e-12)


def test_band_outside_the_data_fails():
    f = grid(low=100)
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.integrate(f, np.full_like(f, 1e-16), 10, 1e6)


def test_nan_density_fails():
    f = grid()
    psd = np.full_like(f, 1e-16)
    psd[30] = np.nan
    with pytest.raises(noise.NoiseError, match="nan"):
        noise.integrate(f, psd, 10, 1e6)


def test_reversed_band_fails():
    f = grid()
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.full_like(f, 1e-16), 1e6, 10)


# ---- raw file ------------------------------------------------------------------------------------

def test_raw_round_trip(tmp_path):
    vectors = synthetic()
    names = list(vectors)
    path = write_raw(tmp_path / "noise1.raw", names, np.column_stack([vectors[n] for n in names]))
    read_names, data = noise.read_raw(path)
    assert read_names == names
    assert np.array_equal(data[:, names.index(PAIR)], vectors[PAIR])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "noise1.raw")


def test_truncated_raw_fails(tmp_path):
    f = grid()
    path = write_raw(tmp_path / "noise1.raw", ["frequency", noise.TOTAL], np.column_stack([f, f]), cut=8)
    with pytest.raises(noise.NoiseError, match="bytes"):
        noise.read_raw(path)


def test_complex_raw_fails(tmp_path):
    f = grid()
    path = write_raw(tmp_path / "noise1.raw", ["frequency", noise.TOTAL], np.column_stack([f, f]), flags="complex")
    with pytest.raises(noise.NoiseError, match="real"):
        noise.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "noise1.raw"
    path.write_bytes(b"Title: test\nNo. Variables: two\nBinary:\n" + bytes(16))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_falling_frequency_fails():
    f = grid()[::-1]
    with pytest.raises(noise.NoiseError, match="rising"):
        noise.spectra(["frequency", noise.TOTAL], np.column_stack([f, f]))


# ---- contributions -------------------------------------------------------------------------------

def test_shares_of_a_known_mix():
    print("shares of a divider, a pair, RZ, RREF and a negative S1")
    vectors = synthetic()
    result = noise.analyse(vectors)
    bandwidth = 1e6 - 10
    div, pair = 4e-15 * bandwidth, 1e-10 * math.log(1e5)
    s1, rz, rref = -1e-17 * bandwidth, 1e-18 * bandwidth, 1e-17 * bandwidth
    whole = div + pair + s1 + rz + rref
    assert result["integral"] == pytest.approx(whole, rel=1e-9)
    assert result["resistor"] == pytest.approx(div + rz, rel=1e-9)
    assert result["groups"][("resistor", "bench")] == pytest.approx(rref, rel=1e-9)
    assert result["groups"][("transistor", "ea")] == pytest.approx(pair + s1, rel=1e-9)
    assert set(result["negative"]) == {S1[len("onoise."):]}
    assert result["integral_cleared"] == pytest.approx(whole - s1, rel=1e-9)
    assert result["spots"][1e3] == pytest.approx(math.sqrt(4e-15 + 1e-13 - 1e-17 + 1e-18 + 1e-17), rel=1e-9)


def test_single_sources_are_not_counted_twice():
    devices = noise.device_totals(synthetic())
    assert set(devices) == {name[len("onoise."):] for name in (DIV, PAIR, S1, RZ, RREF)}


def test_contributions_that_do_not_add_up_fail():
    vectors = synthetic()
    vectors[noise.TOTAL] = 2 * vectors[noise.TOTAL]
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.analyse(vectors)


def test_nan_contribution_fails():
    vectors = synthetic()
    vectors[S1] = vectors[S1].copy()
    vectors[S1][5] = np.nan
    with pytest.raises(noise.NoiseError, match="nan"):
        noise.analyse(vectors)


def test_no_contributions_fails():
    vectors = synthetic()
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.analyse({"frequency": vectors["frequency"], noise.TOTAL: vectors[noise.TOTAL]})


def test_figures_carry_units_and_values():
    lines = dict(line.split(" = ") for line in noise.figures(noise.analyse(synthetic())))
    assert float(lines["noise_1k_nv"]) == pytest.approx(1e9 * math.sqrt(4e-15 + 1e-13 - 1e-18), rel=1e-3)
    assert float(lines["negative_pct"]) < 0
    assert set(lines) >= {"noise_uv", "noise_cleared_uv", "resistor_pct", "resistor_div_pct"}


# ---- corners and netlist -------------------------------------------------------------------------

def test_corner_sentence_in_both_orders():
    quiet = noise.analyse(synthetic())
    loud_vectors = synthetic()
    for name in (noise.TOTAL, DIV):
        loud_vectors[name] = loud_vectors[name] + 4e-15
    loud = noise.analyse(loud_vectors)
    for order in ((("tt", quiet), ("ss_hot", loud)), (("ss_hot", loud), ("tt", quiet))):
        sentence = noise.corners_sentence(dict(order))
        assert sentence.index("(tt)") < sentence.index("(ss_hot)")


def test_instance_card_of_an_extracted_switch():
    card = noise.instance_card(S1[len("onoise."):], NETLIST)
    assert card.split()[:4] == ["X28", "inn", "CALB_HV", "FB"]
    assert noise.instance_card("m.xdut.xea.x99.msky130_fd_pr__nfet_g5v0d10v5", NETLIST) is None
    assert noise.instance_card("rref", NETLIST) is None


SCHEMATIC = """
.subckt ea VIN VSS FB INN CALB_HV CAL_HV VREF
XS1 FB CALB_HV INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XS2 VREF CAL_HV INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends ea
"""

OP_LOG = """vout_op_v = 3.2996e+00
vset_op_v = 2.0692e+00
aout_op_v = 2.0692e+00
calhv_op_v = 4.8e-09
calbhv_op_v = 4.9991e+00
gcl_op_v = 4.9991e+00
x_op_v = 3.6906e+00
"""


def test_operating_point_in_run_mode():
    op = noise.operating_point("Note: Transient op started\n" + OP_LOG)
    assert op["vout_op_v"] == pytest.approx(3.2996)
    assert op["transient_op"]
    assert not noise.operating_point(OP_LOG)["transient_op"]


@pytest.mark.parametrize("name, value, message", [
    ("vout_op_v", "3.2700e+00", "VOUT"),
    ("calhv_op_v", "4.9991e+00", "run mode"),
    ("calbhv_op_v", "1.0e-03", "run mode"),
    ("gcl_op_v", "2.0e-01", "clamp"),
])
def test_operating_point_out_of_run_mode_fails(name, value, message):
    text = re.sub(rf"(?m)^{name} = .*$", f"{name} = {value}", OP_LOG)
    with pytest.raises(noise.NoiseError, match=message):
        noise.operating_point(text)


def test_operating_point_missing_or_garbled_fails():
    with pytest.raises(noise.NoiseError, match="x_op_v"):
        noise.operating_point(OP_LOG.replace("x_op_v", "y_op_v"))
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.operating_point(OP_LOG.replace("2.0692e+00\naout", "two\naout"))


def test_schematic_name_matches_gate_and_channel_ends_either_way():
    assert noise.schematic_name("X28 inn CALB_HV FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2", SCHEMATIC) == "XS1"
    assert noise.schematic_name("X9 VREF CAL_HV inn VSS sky130_fd_pr__nfet_g5v0d10v5", SCHEMATIC) == "XS2"
    assert noise.schematic_name("X9 VREF CALB_HV inn VSS sky130_fd_pr__nfet_g5v0d10v5", SCHEMATIC) is None


def test_negative_lines_list_large_terms_and_name_small_ones():
    result = {"integral": 1e-8, "negative": {
        S1[len("onoise."):]: -1e-10,
        "m.xdut.xfvf.xmt2.msky130_fd_pr__nfet_g5v0d10v5": -1e-18,
    }}
    lines = noise.negative_lines("ff_cold", result, NETLIST, SCHEMATIC)
    assert lines[0].startswith("| ff_cold | xdut.xea.x28 `X28 inn CALB_HV FB VSS")
    assert "XS1" in lines[0] and "-1 |" in lines[0]
    assert "xdut.xfvf.xmt2" in lines[1] and "under 0.001 %" in lines[1]


def write_corner(folder, vectors, log=OP_LOG):
    folder.mkdir(parents=True)
    names = list(vectors)
    write_raw(folder / noise.RAW_NAME, names, np.column_stack([vectors[n] for n in names]))
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(NETLIST)


def test_record_from_runs(tmp_path):
    print("gathering a record from two corners' runs")
    out = tmp_path / "noise" / "run"
    for corner in ("tt", "ff_cold"):
        write_corner(out / "spec" / "noise" / corner, synthetic())
    (tmp_path / "noise" / "run.json").write_text(json.dumps(["signoff sim noise", 0]))
    doc, png = tmp_path / "noise.md", tmp_path / "noise.png"
    args = ["record", "--reuse", "--corners", "tt,ff_cold", "--out", str(out), "--doc", str(doc), "--plot", str(png)]
    assert noise.main(args) == 0
    text = doc.read_text()
    assert "| tt | 322 | 71 | 64 | 71.8 | 71.9 | 77.6 |" in text
    assert png.stat().st_size > 0

    write_corner(out / "spec" / "noise" / "ss_hot", synthetic(), log=OP_LOG.replace("3.2996", "3.1"))
    assert noise.main(args[:3] + ["tt,ss_hot"] + args[4:]) == 1
    assert "The record failed: ss_hot" in doc.read_text()


def test_record_with_a_missing_corner_fails(tmp_path):
    out = tmp_path / "noise" / "run"
    write_corner(out / "spec" / "noise" / "tt", synthetic())
    (tmp_path / "noise" / "run.json").write_text(json.dumps(["signoff sim noise", 0]))
    doc = tmp_path / "noise.md"
    args = ["record", "--reuse", "--corners", "tt,ss_cold", "--out", str(out), "--doc", str(doc),
            "--plot", str(tmp_path / "noise.png")]
    assert noise.main(args) == 1
    assert "The record failed: ss_cold" in doc.read_text()
