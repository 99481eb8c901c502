"""Model records: rejection sweep and calibration residual."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

POINTS_HZ = [10, 1e3, 1e4, 1e5, 1e6, 1e7]
DIES = 1000
DIES_PER_DECK = 250
SEED = 20261224


def psrr_db(v_in, v_out):
    """Rejection in dB from the input and output amplitudes."""
    v_in, v_out = np.abs(np.asarray(v_in)), np.abs(np.asarray(v_out))
    if np.any(v_in <= 0) or np.any(v_out <= 0) or not np.all(np.isfinite(v_out)):
        raise model.ExtractError("the rejection needs finite, nonzero amplitudes")
    return 20 * np.log10(v_in / v_out)


def model_base(corner, osdi, params):
    values = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    return (f"{corner.params()}\n.model ilm ilmfastrail {values}\n"
            "VVIN vin_s 0 {vdd} ac 1\nRVIN vin_s vin 1\nVREF vref_s 0 1.2\nRREF vref_s vref 1k\n"
            "VCAL cal 0 0\nVOS vos 0 0\n"
            + "".join(f"VT{k} t{k} 0 0\n" for k in range(6))
            + "NDUT vin 0 vout vref vset aout fb cal t0 t1 t2 t3 t4 t5 vos ilm\n"
            "CL vout 0 {cl}\nILOAD vout 0 800u\n")


def psrr(corner):
    """Model sweep 1 Hz to 10 MHz and transistor points at the same corner, 800 uA."""
    osdi, params, vos, _ = model.extract(corner)
    high = ["alter vt5 dc = {:g}\n".format(corner.vlogic)]
    text = ("* model rejection sweep\n" + model_base(corner, osdi, params)
            + ".control\npre_osdi " + str(osdi) + "\n" + "".join(high)
            + f"alter vos dc = {vos:.9g}\nac dec 20 1 1e7\n"
            "wrdata psrr_model.txt vdb(vout)\nquit\n.endc\n.end\n")
    model.run_deck(corner, "psrr_model", text, [])

    lines = [f"* transistor rejection points\n{corner.params()}\n{corner.cells()}",
             f".include {model.ROOT}/benches/run_mode.inc\n",
             "VVIN vin_s 0 {vdd} ac 1\nRVIN vin_s vin 1\nILOAD vout 0 800u\n.control\n"]
    for f in POINTS_HZ:
        lines.append(f"ac lin 1 {f:g} {f:g}\nwrdata psrr_t_{f:g}.txt vdb(vout)\n")
    lines.append("quit\n.endc\n.end\n")
    model.run_deck(corner, "psrr_transistors", "".join(lines), [])

    sweep = np.loadtxt(corner.dir / "psrr_model.txt")
    freq, gain_db = sweep[:, 0], sweep[:, 1]
    points = []
    for f in POINTS_HZ:
        row = np.loadtxt(corner.dir / f"psrr_t_{f:g}.txt").reshape(-1)
        points.append((f, -row[1]))
    with open(corner.dir / "psrr.txt", "w") as out:
        out.write("# source frequency_hz psrr_db\n")
        for f, g in zip(freq, gain_db):
            out.write(f"model {f:.6g} {-g:.4f}\n")
        for f, p in points:
            out.write(f"transistors {f:.6g} {p:.4f}\n")
    model_100k = float(np.interp(5.0, np.log10(freq), -gain_db))
    print(f"psrr_100k_model_db = {model_100k:.4g}")
    print(f"psrr_100k_transistors_db = {dict(points)[1e5]:.4g}")
    print(f"psrr_1hz_model_db = {-gain_db[0]:.4g}")


def residual(corner):
    """Calibration residual over many dies: offset and step drawn from this corner's spreads."""
    spread = np.loadtxt(model.ROOT / "build" / "records" / "spread.txt", ndmin=2)
    offset_mean, offset_sigma = spread[:, 0].mean(), spread[:, 0].std(ddof=1)
    unit_mean, unit_sigma = spread[:, 1].mean(), spread[:, 1].std(ddof=1)
    ratio_mean, ratio_sigma = spread[:, 2].mean(), spread[:, 2].std(ddof=1)
    osdi, params, vos, _ = model.extract(corner)
    rng = np.random.default_rng(SEED)
    offsets = rng.normal(offset_mean, offset_sigma, DIES)
    units = np.abs(rng.normal(unit_mean, unit_sigma, DIES))
    ratios = rng.normal(ratio_mean, ratio_sigma, DIES)

    results = []
    for start in range(0, DIES, DIES_PER_DECK):
        lines = ["* model calibration residual\n", model_base(corner, osdi, params),
                 ".control\npre_osdi ", str(osdi), "\n"]
        for die in range(start, min(start + DIES_PER_DECK, DIES)):
            die_params = dict(trim_unit=units[die])
            lines.append(f"alter vos dc = {offsets[die]:.9g}\n")
            lines.append(f"altermod ilm trim_unit = {die_params['trim_unit']:.9g}\n")
            total = params["r_top"] + params["r_bottom"]
            lines.append(f"altermod ilm r_bottom = {total * ratios[die]:.9g}\n")
            lines.append(f"altermod ilm r_top = {total * (1 - ratios[die]):.9g}\n")
            lines.append(f"alter vcal dc = {corner.vlogic:g}\n")
            lines += [f"alter vt{k} dc = 0\n" for k in range(6)]
            for bit in range(5, -1, -1):
                lines.append(f"alter vt{bit} dc = {corner.vlogic:g}\nop\n"
                             f"if v(aout) gt {corner.vdd / 2:g}\nalter vt{bit} dc = 0\nend\n")
            lines.append("alter vcal dc = 0\nop\n"
                         f"let code_{die} = " + " + ".join(
                             f"(v(t{k}) gt {corner.vlogic / 2:g}) * {1 << k}" for k in range(6))
                         + f"\nlet vout_{die} = v(vout)\nprint code_{die} vout_{die}\n")
        lines.append("quit\n.endc\n.end\n")
        names = [f"{q}_{d}" for d in range(start, min(start + DIES_PER_DECK, DIES))
                 for q in ("code", "vout")]
        values = model.run_deck(corner, f"residual_{start}", "".join(lines), names)
        for die in range(start, min(start + DIES_PER_DECK, DIES)):
            results.append((offsets[die], units[die], ratios[die], values[f"code_{die}"],
                            values[f"vout_{die}"]))

    table = np.array(results)
    np.savetxt(corner.dir / "residual.txt", table,
               header="offset_v trim_unit_v ratio code vout_v")
    error_mv = (table[:, 4] - 3.3) * 1e3
    print(f"residual_dies = {len(table)}")
    print(f"residual_worst_mv = {error_mv[np.argmax(np.abs(error_mv))]:.4g}")
    print(f"residual_sigma_mv = {error_mv.std(ddof=1):.4g}")
    print(f"residual_outside_25mv = {int(np.sum(np.abs(error_mv) > 25))}")


def spread(corner):
    """One die's input offset, trim unit and divider ratio, from the transistors."""
    fvf_text, fvf_names = model.fvf_deck(corner)
    fvf = model.run_deck(corner, "extract_fvf", fvf_text, fvf_names)
    ea_text, ea_names = model.ea_deck(corner, fvf["vset0"])
    ea = model.run_deck(corner, "extract_ea", ea_text, ea_names)
    div_text, div_names = model.div_deck(corner)
    div = model.run_deck(corner, "extract_div", div_text, div_names)
    params, vos = model.ea_parameters(corner, ea)
    print(f"offset_mv = {vos * 1e3:.6g}")
    print(f"trim_unit_mv = {params['trim_unit'] * 1e3:.6g}")
    print(f"ratio_ppm = {div['ratio'] * 1e6:.8g}")


if __name__ == "__main__":
    try:
        corner = model.Corner(os.environ)
        {"psrr": psrr, "residual": residual, "spread": spread}[sys.argv[1]](corner)
    except (model.ExtractError, KeyError, IndexError, OSError, ValueError) as err:
        model.log(f"failed: {err}")
        sys.exit(1)
