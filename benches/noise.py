"""Output noise estimate from ngspice .noise."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

BAND_HZ = (10.0, 1e6)
SPOTS_HZ = (1e3, 1e5, 1e6)
RAW_NAME = "noise1.raw"
TOTAL = "onoise_spectrum"
SUM_TOLERANCE = 1e-6
BLOCKS = {"xdiv": "div", "xea": "ea", "xfvf": "fvf", "xls": "lvlshift", "xss": "softstart"}
RESISTOR_GROUPS = ("div", "ea", "fvf")


class NoiseError(ValueError):
    """The noise data are missing, garbled or do not add up."""


# ---- raw file ------------------------------------------------------------------------------------

def read_raw(path):
    """(names, data) of a real ngspice binary raw file; data[:, k] is vector names[k]."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no binary section")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: the header gives no variable or point count") from None
    if "real" not in fields.get("Flags", ""):
        raise NoiseError(f"{path}: only real data are read")
    try:
        start = header.index("Variables:") + 1
    except ValueError:
        raise NoiseError(f"{path}: no variable list") from None
    rows = [line.split("\t") for line in header[start:start + count]]
    if len(rows) != count or any(len(row) < 3 for row in rows):
        raise NoiseError(f"{path}: the variable list is cut short")
    names = [row[2] for row in rows]
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return names, data


def spectra(names, data):
    """{name: vector} with the frequency checked: first, finite, rising."""
    if not names or names[0] != "frequency":
        raise NoiseError("the first vector is not the frequency")
    frequency = data[:, 0]
    if frequency.size < 2 or not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequency is not finite and rising")
    return dict(zip(names, data.T))


# ---- integration ---------------------------------------------------------------------------------

def _segment(f1, f2, y1, y2):
    # Power law between two positive points: exact for white and 1/f^n noise on a log grid
    if y1 > 0 and y2 > 0:
        slope = math.log(y2 / y1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            return y1 * f1 * math.log(f2 / f1)
        return y1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return 0.5 * (y1 + y2) * (f2 - f1)


def _value_at(frequency, psd, f0):
    k = int(np.searchsorted(frequency, f0))
    if k < frequency.size and math.isclose(frequency[k], f0, rel_tol=1e-9):
        return float(psd[k])
    if k == 0 or k == frequency.size:
        raise NoiseError(f"{f0:g} Hz lies outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    f1, f2, y1, y2 = frequency[k - 1], frequency[k], psd[k - 1], psd[k]
    if y1 > 0 and y2 > 0:
        return float(y1 * (y2 / y1) ** (math.log(f0 / f1) / math.log(f2 / f1)))
    return float(y1 + (y2 - y1) * (f0 - f1) / (f2 - f1))


def integrate(frequency, psd, low, high):
    """Integral of a power density (V^2/Hz) from low to high (V^2)."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.ndim != 1 or frequency.size < 2:
        raise NoiseError("frequency and density must be equal vectors of two points or more")
    if not np.all(np.isfinite(psd)):
        raise NoiseError("the density holds a nan or an infinity")
    if not low < high:
        raise NoiseError("the band's low end must lie below its high end")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = [_value_at(frequency, psd, low)] + list(psd[inside]) + [_value_at(frequency, psd, high)]
    return sum(_segment(grid[k], grid[k + 1], values[k], values[k + 1]) for k in range(grid.size - 1))


def density_at(frequency, psd, f0):
    """Amplitude density (V/rtHz) at f0, interpolated on log axes."""
    value = _value_at(np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float), f0)
    if not value >= 0:
        raise NoiseError(f"the total density at {f0:g} Hz is {value:g} V^2/Hz")
    return math.sqrt(value)


# ---- contributions -------------------------------------------------------------------------------

def device_totals(vectors):
    """{device: density} of each noisy device's own total, its single sources (id, 1overf, thermal) left out."""
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != TOTAL]
    known = set(names)
    devices = {}
    for name in names:
        parts = re.split(r"(?<=.)[._](?=[^._]+$)", name)
        if len(parts) == 2 and parts[0] in known:
            continue
        devices[name[len("onoise."):]] = vectors[name]
    if not devices:
        raise NoiseError("the data hold no device contributions (pts_per_summary missing?)")
    return devices


def group_of(device):
    """(kind, block) of a device: kind resistor or transistor, block div, ea, fvf, lvlshift or bench."""
    parts = device.split(".")
    kind = {"r": "resistor", "m": "transistor"}.get(parts[0][:1] if len(parts) == 1 else parts[0], "other")
    if len(parts) >= 3 and parts[1] == "xdut":
        return kind, BLOCKS.get(parts[2], parts[2])
    return kind, "bench"


def analyse(vectors, band=BAND_HZ):
    """Figures of one run: spot densities, integrals, shares and negative contributions."""
    if TOTAL not in vectors:
        raise NoiseError(f"no {TOTAL} vector")
    frequency, total = vectors["frequency"], vectors[TOTAL]
    devices = device_totals(vectors)
    flicker = np.zeros_like(vectors["frequency"]) + sum(psd for name, psd in vectors.items() if name.startswith(("onoise.", "onoise_")) and name.endswith("1overf"))

    # Check that the contributions add up to the total
    summed = np.sum(list(devices.values()), axis=0)
    if not np.all(np.isfinite(summed)):
        bad = sorted(name for name, psd in devices.items() if not np.all(np.isfinite(psd)))
        raise NoiseError(f"nan or infinite contributions: {', '.join(bad[:5])}")
    scale = np.max(np.abs(total))
    if np.max(np.abs(summed - total)) > SUM_TOLERANCE * scale:
        raise NoiseError("the device contributions do not add up to the total density")

    low, high = band
    whole = integrate(frequency, total, low, high)
    shares = {name: integrate(frequency, psd, low, high) for name, psd in devices.items()}
    negative = {name: value for name, value in shares.items() if value < 0 or np.any(devices[name] < 0)}
    groups, group_psd = {}, {}
    for name, value in shares.items():
        key = group_of(name)
        groups[key] = groups.get(key, 0.0) + value
        group_psd[key] = group_psd.get(key, 0.0) + devices[name]
    resistor = sum(groups.get(("resistor", block), 0.0) for block in RESISTOR_GROUPS)
    resistor_psd = sum(psd for name, psd in devices.items() if group_of(name)[0] == "resistor"
                       and group_of(name)[1] in RESISTOR_GROUPS)
    cleared = whole - sum(value for value in negative.values() if value < 0)
    if not whole > 0:
        raise NoiseError(f"the integrated output noise is {whole:g} V^2")
    return {
        "spots": {f0: density_at(frequency, total, f0) for f0 in SPOTS_HZ},
        "integral": whole,
        "integral_cleared": cleared,
        "resistor": resistor,
        "resistor_spots": {f0: density_at(frequency, resistor_psd, f0) for f0 in SPOTS_HZ},
        "resistor_psd": resistor_psd,
        "flicker_spots": {f0: _value_at(frequency, flicker, f0) for f0 in SPOTS_HZ},
        "groups": groups,
        "group_spots": {key: {f0: _value_at(frequency, psd, f0) for f0 in SPOTS_HZ} for key, psd in group_psd.items()},
        "negative": negative,
    }


def figures(result):
    """The "name = number" figures of one run."""
    lines = [f"noise_{label}_nv = {result['spots'][f0] * 1e9:.2f}" for f0, label in zip(SPOTS_HZ, ("1k", "100k", "1m"))]
    lines += [
        f"noise_uv = {math.sqrt(result['integral']) * 1e6:.2f}",
        f"noise_cleared_uv = {math.sqrt(result['integral_cleared']) * 1e6:.2f}",
        f"resistor_pct = {100 * result['resistor'] / result['integral']:.1f}",
        f"negative_pct = {100 * sum(min(value, 0) for value in result['negative'].values()) / result['integral']:.3f}",
    ]
    for block in RESISTOR_GROUPS:
        lines.append(f"resistor_{block}_pct = {100 * result['groups'].get(('resistor', block), 0.0) / result['integral']:.3g}")
    return lines


# ---- netlist look-up -----------------------------------------------------------------------------

def subckt_cards(text):
    """{subckt: {instance: card}} of a SPICE netlist, lower case, continuation lines joined."""
    cards, lines = {}, []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = cards.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[words[0]] = line
    return cards


def instance_card(device, cells_text, top="ilmfastrail"):
    """The netlist card of a device such as m.xdut.xea.x28.msky130_..., or None if it is not found."""
    cards = subckt_cards(cells_text)
    path = device.lower().split(".")[1:-1]
    if path[:1] != ["xdut"]:
        return None
    path = path[1:]
    subckt, card = top, None
    for instance in path:
        card = cards.get(subckt, {}).get(instance)
        if card is None:
            return None
        words = [word for word in card.split() if "=" not in word]
        subckt = words[-1].lower()
    return card


# ---- record --------------------------------------------------------------------------------------

OP_FIGURES = ("vout_op_v", "vset_op_v", "calhv_op_v", "calbhv_op_v", "gcl_op_v", "x_op_v")
OP_BAND_V = 0.025
LISTED_PCT = 1e-3
HIGH_V = 4.0
LOW_V = 0.1


def operating_point(log_text):
    """Run-mode checks of the operating point that .noise linearised around, from the deck's printout."""
    printed = dict(re.findall(r"(?m)^(\w+_op_v)\s*=\s*(\S+)", log_text))
    try:
        op = {name: float(printed[name]) for name in OP_FIGURES}
    except KeyError as error:
        raise NoiseError(f"the log has no operating-point figure {error}") from None
    except ValueError:
        raise NoiseError("an operating-point figure is not a number") from None
    if not abs(op["vout_op_v"] - 3.30) <= OP_BAND_V:
        raise NoiseError(f"the operating point has VOUT at {op['vout_op_v']:.4f} V")
    if not (op["calhv_op_v"] < LOW_V and op["calbhv_op_v"] > HIGH_V):
        raise NoiseError("the operating point is not in run mode (CAL_HV low, CALB_HV high)")
    if not op["gcl_op_v"] > HIGH_V:
        raise NoiseError("the operating point has fvf's clamp on (GCL low)")
    op["transient_op"] = "Transient op started" in log_text
    return op


def corner_result(run_folder):
    vectors = spectra(*read_raw(Path(run_folder) / RAW_NAME))
    return vectors, analyse(vectors)


def gather(folder):
    """Everything the record needs from one corner's run folder."""
    folder = Path(folder)
    vectors, result = corner_result(folder)
    try:
        log_text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise NoiseError(f"{folder}: {error}") from None
    netlist = "\n".join(path.read_text() for path in (folder / "run.sp", folder / "cells.spice") if path.exists())
    return {"vectors": vectors, "result": result, "op": operating_point(log_text), "netlist": netlist}


def share(result, kind, block):
    return 100 * result["groups"].get((kind, block), 0.0) / result["integral"]


def negative_share(result):
    return 100 * sum(min(value, 0.0) for value in result["negative"].values()) / result["integral"]


def schematic_name(card, schematic_text):
    """The schematic's name for an extracted MOS card: the instance with the same gate and the same channel ends."""
    words = [word.lower() for word in card.split() if "=" not in word]
    if len(words) < 5:
        return None
    for cells in subckt_cards(schematic_text).values():
        for instance, other in cells.items():
            nodes = [word.lower() for word in other.split() if "=" not in word]
            if len(nodes) >= 5 and nodes[2] == words[2] and {nodes[1], nodes[3]} == {words[1], words[3]}:
                return instance.upper()
    return None


def negative_lines(corner, result, netlist, schematic_text):
    """Table rows of the devices whose negative contribution reaches LISTED_PCT, with their netlist cards."""
    lines, small = [], []
    for device, value in sorted(result["negative"].items(), key=lambda item: item[1]):
        percent = 100 * value / result["integral"]
        card = instance_card(device, netlist)
        name = ".".join(device.split(".")[1:-1]) or device
        if abs(percent) < LISTED_PCT:
            alias = schematic_name(card, schematic_text) if card else None
            small.append((name + (f" ({alias})" if alias else ""), percent))
            continue
        where = ""
        if card:
            alias = schematic_name(card, schematic_text)
            where = f" `{' '.join(word for word in card.split() if '=' not in word)}`" + (f", {alias}" if alias else "")
        lines.append(f"| {corner} | {name}{where} | {value * 1e12:+.3g} | {percent:+.3g} |")
    if small:
        names = ", ".join(name for name, _ in small)
        lines.append(f"| {corner} | {names}, each under {LISTED_PCT:g} % | | {sum(p for _, p in small):+.1g} |")
    return lines


def plot(corners, path):
    """Writes the density plot of the corners; doc/noise.png is generated here."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    for k, (corner, data) in enumerate(corners.items()):
        frequency = data["vectors"]["frequency"]
        axis.loglog(frequency, np.sqrt(np.clip(data["vectors"][TOTAL], 0, None)) * 1e9, color=f"C{k}", label=corner)
        axis.loglog(frequency, np.sqrt(np.clip(data["result"]["resistor_psd"], 0, None)) * 1e9, color=f"C{k}",
                    linestyle=":", linewidth=1)
    axis.plot([], [], color="0.4", linestyle=":", label="poly resistors alone")
    axis.axvspan(*BAND_HZ, color="0.93", zorder=0, label="integrated band")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("VOUT noise density, run mode, 800 uA (.noise estimate)", fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def corners_sentence(results):
    loudest = max(results, key=lambda corner: results[corner]["integral"])
    quietest = min(results, key=lambda corner: results[corner]["integral"])
    return (f"The integrated noise ranges from {math.sqrt(results[quietest]['integral']) * 1e6:.1f} uV rms ({quietest}) "
            f"to {math.sqrt(results[loudest]['integral']) * 1e6:.1f} uV rms ({loudest}).")


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100)


def render(command, status, corners, failure, schematic_text=""):
    lines = [
        "# Output noise",
        "",
        "<!-- Generated by benches/noise.py (make noise); rerun it rather than edit this file. -->",
        "",
        paragraph(
            "Inside the global loop's bandwidth, the error amplifier's input-referred noise and the divider's",
            "own noise reach VOUT multiplied by the divider's ratio (2.75). Above the crossover the pass",
            "stage's local loop and the 10 pF rail take over. The figures below are an estimate from ngspice's",
            "small-signal `.noise` analysis around the run-mode operating point (benches/noise.sp: code 100000",
            "tied from the rails, 800 uA, 10 pF). The logic is static in run mode, so it adds no noise there.",
            "VREF and IBIAS are ideal sources (VREF through its 1 kOhm source resistance), so the figures hold",
            "the regulator's own noise only, not that of the reference feeding it."),
        "",
        paragraph(
            "The figures come from the transistors with nominal devices, with the error amplifier extracted",
            "from its layout (capacitance only) and the other blocks as schematics."),
        "",
        "## How it was run",
        "",
        "You can rerun the record with `make noise` (outside CI). It ran:",
        "",
        "```",
        command,
        "```",
        "",
        f"`signoff sim` exited with status {status}.",
        "",
        paragraph(
            "The deck writes the `noise1` plot to noise1.raw with `set sqrnoise`, so every density is in",
            "V^2/Hz and a negative contribution stays negative instead of turning into nan. benches/noise.py",
            "reads it, checks that the devices' own contributions add up to the total at every frequency, and",
            "integrates each one over 10 Hz to 1 MHz as a power law between points (exact for white and 1/f",
            "noise). The resistors' share is the sum of their own contributions, so no second run is needed.",
            "Two traps shaped the deck. Under KLU, ngspice 45 stops with \"Noise simulation is not (yet)",
            "supported with 'option KLU'\", so the deck selects Sparse with `.options sparse`. A `.save v(vout)`",
            "line leaves it with no noise data at all, so the deck saves every vector."),
        "",
    ]
    if failure:
        lines += ["## Result", "", paragraph(f"The record failed: {failure}"), ""]
        return "\n".join(lines)

    results = {corner: data["result"] for corner, data in corners.items()}
    lines += [
        "## Result",
        "",
        corners_sentence(results),
        "",
        "| corner | 1 kHz (nV/rtHz) | 100 kHz (nV/rtHz) | 1 MHz (nV/rtHz) | 10 Hz to 1 MHz (uV rms) "
        "| without negative terms (uV rms) | poly resistors (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        spots = " | ".join(f"{result['spots'][f0] * 1e9:.0f}" for f0 in SPOTS_HZ)
        lines.append(f"| {corner} | {spots} | {math.sqrt(result['integral']) * 1e6:.1f} "
                     f"| {math.sqrt(result['integral_cleared']) * 1e6:.1f} "
                     f"| {100 * result['resistor'] / result['integral']:.1f} |")
    first = next(iter(results))
    reference = results[first]
    at_1k = reference["spots"][1e3] ** 2
    resistor_spots = ", ".join(f"{reference['resistor_spots'][f0] * 1e9:.0f} nV/rtHz at {label}"
                               for f0, label in zip(SPOTS_HZ, ("1 kHz", "100 kHz", "1 MHz")))
    lines += [
        "",
        paragraph(
            "The poly resistors' share is their part of the integrated output noise power over 10 Hz to",
            f"1 MHz. They make noise as they should: at {first} the res_high_po units alone give",
            f"{resistor_spots} (dotted in the plot). At 1 kHz the error amplifier's transistors give",
            f"{100 * reference['group_spots'].get(('transistor', 'ea'), {}).get(1e3, 0.0) / at_1k:.0f} % of the",
            f"density's power, and flicker noise (every device) {100 * reference['flicker_spots'][1e3] / at_1k:.0f} %."),
        "",
        "![Output noise density at the four corners](noise.png)",
        "",
        "doc/noise.png is generated by benches/noise.py from the same runs.",
        "",
        "The integrated power splits by block as follows, in percent (the negative terms are listed below).",
        "",
        "| corner | div resistors | ea divider | fvf RZ | ea transistors | fvf transistors | lvlshift | bench sources | negative terms |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        cells = [share(result, "resistor", "div"), share(result, "resistor", "ea"), share(result, "resistor", "fvf"),
                 share(result, "transistor", "ea"), share(result, "transistor", "fvf"),
                 share(result, "transistor", "lvlshift"), share(result, "resistor", "bench"), negative_share(result)]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.2g}" for value in cells) + " |")
    lines += [
        "",
        "## Operating point",
        "",
        paragraph(
            "`.noise` linearises the circuit around its operating point, so the deck prints that point first",
            "and the record refuses a corner that is not in run mode at 3.30 V +- 25 mV."),
        "",
        "| corner | VOUT (V) | VSET (V) | CAL_HV (V) | CALB_HV (V) | GCL (V) | X (V) | found by |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, data in corners.items():
        op = data["op"]
        found = "transient op" if op["transient_op"] else "dc iteration"
        lines.append(f"| {corner} | " + " | ".join(f"{op[name]:.4f}" for name in OP_FIGURES) + f" | {found} |")
    transient = [corner for corner, data in corners.items() if data["op"]["transient_op"]]
    if transient:
        lines += [
            "",
            paragraph(
                f"At {', '.join(transient)} gmin and source stepping failed and ngspice found the point with its",
                "transient op. That point is the run-mode state above, so the figures stand."),
        ]
    lines += [
        "",
        "## Negative contributions",
        "",
        paragraph(
            "The kit's nfet_g5v0d10v5 gives a fully-on switch a negative channel thermal noise. Every device",
            "below returned a negative density somewhere in the sweep, with its integral (uV^2) and its share",
            "of the integrated output noise power (%). The column without negative terms in the first table",
            "drops the negative integrals. Neither figure holds the small positive noise that such a switch",
            "really makes, so the first reads low and the second a little low."),
        "",
        "| corner | device | integral (uV^2) | share (%) |",
        "|---|---|---|---|",
    ]
    for corner, data in corners.items():
        lines += negative_lines(corner, data["result"], data["netlist"], schematic_text)
    effects = [f"{100 * (1 - math.sqrt(result['integral'] / result['integral_cleared'])):.1f} % at {corner}"
               for corner, result in results.items()]
    lines += [
        "",
        paragraph(
            "The names after the cards are the schematic's (cells/ea.spice). Against the figure without",
            "negative terms, the integrated noise as simulated reads low by " + ", ".join(effects) + "."),
        "",
    ]
    return "\n".join(lines)


def record(args):
    corners = args.corners.split(",")
    out = Path(args.out)
    command = ["signoff", "sim", args.config, "noise", "--corner", args.corners, "--samples", "0",
               "-j", str(args.jobs), "--out", str(out)]
    text = " ".join(command)
    status_file = out.parent / f"{out.name}.json"
    if args.reuse:
        text, status = json.loads(status_file.read_text())
    else:
        print(f"noise: {text}", flush=True)
        out.parent.mkdir(parents=True, exist_ok=True)
        with open(f"{out}.log", "w") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        status_file.write_text(json.dumps([text, status]))
        print(f"noise: exit status {status}, log {out}.log", flush=True)

    gathered, failure = {}, None
    try:
        for corner in corners:
            gathered[corner] = gather(out / "spec" / "noise" / corner)
            print(f"noise: {corner}: " + ", ".join(figures(gathered[corner]["result"])), flush=True)
    except NoiseError as error:
        failure = f"{corner}: {error}"
        print(f"noise: {failure}", flush=True)

    if not failure:
        plot(gathered, args.plot)
        print(f"noise: wrote {args.plot}", flush=True)
    schematic = Path(__file__).resolve().parents[1] / "cells" / "ea.spice"
    Path(args.doc).write_text(render(text, status, gathered, failure, schematic.read_text()))
    print(f"noise: wrote {args.doc}", flush=True)
    return 1 if failure or status != 0 else 0


def post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, result = corner_result(folder)
    for line in figures(result):
        print(line)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output noise from ngspice .noise.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("post", help="figures of one run, in $SIGNOFF_DIR")
    recorder = commands.add_parser("record", help="run the corners and write the record")
    recorder.add_argument("--config", default="build/noise.toml")
    recorder.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    recorder.add_argument("-j", "--jobs", type=int, default=2)
    recorder.add_argument("--out", default="build/noise/run")
    recorder.add_argument("--doc", default="doc/noise.md")
    recorder.add_argument("--plot", default="doc/noise.png")
    recorder.add_argument("--reuse", action="store_true", help="gather the runs already in --out")
    args = parser.parse_args(argv)
    try:
        return post() if args.command == "post" else record(args)
    except NoiseError as error:
        print(f"Error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
