"""Device voltage stress scan."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

LIMIT_V = 5.5
MOS_PATTERN = r"^sky130_fd_pr__[np]fet"
QUANTITIES = ("vgs", "vgd", "vds")
GROUND = {"0", "gnd"}
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"unable to open input file|undefined parameter", re.I | re.M)


class StressError(ValueError):
    """The run folder, its netlist or its waveforms do not allow the scan."""


# netlist

def logical_lines(text):
    """Joined card lines, lower case, comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StressError(f"a continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_deck(path, seen=None):
    """The deck's lines with its relative .include files read in place; kit files stay out."""
    path = Path(path)
    top = seen is None
    seen = set() if top else seen
    if path.resolve() in seen:
        raise StressError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise StressError(f"can't read {path}: {error}") from error

    # drop the title line of the deck itself
    if top:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    lines = []
    for line in logical_lines(text):
        if line.startswith(".include") or line.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if os.path.isabs(target):
                continue
            lines.extend(read_deck(path.parent / target, seen))
        else:
            lines.append(line)
    return lines


def split_netlist(lines):
    """Top-level cards and a dict of subcircuits: name -> (ports, cards)."""
    subckts = {}
    top = []
    stack = []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise StressError(f"a .subckt with no name: {line!r}")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            stack.append((words[1], ports, []))
        elif words[0] == ".ends":
            if not stack:
                raise StressError(f".ends with no .subckt: {line!r}")
            name, ports, cards = stack.pop()
            subckts[name] = (ports, cards)
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    if stack:
        raise StressError(f"subcircuit {stack[-1][0]} has no .ends")
    return top, subckts


def instance_terms(card):
    """Nodes and subcircuit name of an X card (parameters after the name left out)."""
    words = card.split()
    plain = []
    for word in words[1:]:
        if word == "params:" or "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise StressError(f"an instance with no nodes: {card!r}")
    return plain[:-1], plain[-1]


def flatten(top, subckts, mos_pattern=MOS_PATTERN):
    """Every MOS device: (path, model, {d, g, s, b: flat node}) and the kit devices skipped."""
    mos_re = re.compile(mos_pattern)
    devices = []
    skipped = {}

    def node_name(node, prefix, ports):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        return prefix + node

    def walk(cards, prefix, ports, depth):
        if depth > 50:
            raise StressError("subcircuits nest more than 50 deep")
        for card in cards:
            kind = card[0]
            if kind == "m":
                words = card.split()
                if len(words) < 6:
                    raise StressError(f"a MOS card with fewer than four nodes: {card!r}")
                nodes = [node_name(n, prefix, ports) for n in words[1:5]]
                devices.append((prefix + words[0], words[5], dict(zip("dgsb", nodes))))
            elif kind == "x":
                nodes, name = instance_terms(card)
                path = prefix + card.split()[0]
                if name in subckts:
                    inner_ports, inner_cards = subckts[name]
                    if len(inner_ports) != len(nodes):
                        raise StressError(f"{path}: {len(nodes)} nodes for the {len(inner_ports)} "
                                          f"ports of {name}")
                    mapping = {port: node_name(node, prefix, ports)
                               for port, node in zip(inner_ports, nodes)}
                    walk(inner_cards, path + ".", mapping, depth + 1)
                elif mos_re.search(name):
                    if len(nodes) != 4:
                        raise StressError(f"{path}: a kit MOS with {len(nodes)} nodes")
                    flat = [node_name(n, prefix, ports) for n in nodes]
                    devices.append((path, name, dict(zip("dgsb", flat))))
                else:
                    skipped[name] = skipped.get(name, 0) + 1

    walk(top, "", {}, 0)
    return devices, skipped


# waveforms

def read_raw(path):
    """An ngspice binary raw file of real data: the sweep's name and a dict name -> array."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"can't read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section (an ASCII or truncated raw file)")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise StressError(f"{path}: the header lacks its counts") from error
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data; the scan reads transient or DC runs only")
    if len(names) != count or count < 2:
        raise StressError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if points < 1 or not np.all(np.isfinite(values)):
        raise StressError(f"{path}: no points or non-finite values")
    return names[0], {name: values[:, k] for k, name in enumerate(names)}


def node_vector(waves, node):
    """A node's voltage from the raw file's names (v(name) or name)."""
    for key in (f"v({node})", node):
        if key in waves:
            return waves[key]
    raise StressError(f"node {node} is not in the waveforms")


# scan

def device_peaks(devices, sweep, waves):
    """Per device and quantity: (|peak| V, signed value, sweep value at the peak)."""
    axis = waves[sweep]
    zero = np.zeros_like(axis)
    peaks = {}
    for path, model, nodes in devices:
        volts = {t: (zero if n == "0" else node_vector(waves, n)) for t, n in nodes.items()}
        signals = {"vgs": volts["g"] - volts["s"], "vgd": volts["g"] - volts["d"],
                   "vds": volts["d"] - volts["s"]}
        for quantity in QUANTITIES:
            k = int(np.argmax(np.abs(signals[quantity])))
            value = float(signals[quantity][k])
            peaks[(path, quantity)] = (abs(value), value, float(axis[k]), model)
    return peaks


def over_limit(peaks, limit):
    """Rows above the limit: (path, model, quantity, signed peak, sweep value), worst first."""
    rows = [(path, model, quantity, value, at)
            for (path, quantity), (size, value, at, model) in peaks.items() if size > limit]
    return sorted(rows, key=lambda row: (-abs(row[3]), row[0], row[2]))


def worst_over_runs(results):
    """Per device and quantity, the largest peak over runs: {(path, quantity): (row, run)}."""
    worst = {}
    for run, rows in results:
        for row in rows:
            key = (row[0], row[2])
            if key not in worst or abs(row[3]) > abs(worst[key][0][3]):
                worst[key] = (row, run)
    return worst


def by_device(worst):
    """worst_over_runs grouped by device, largest first, each device's quantities largest first."""
    groups = {}
    for row, run in worst.values():
        groups.setdefault(row[0], []).append((row, run))
    for items in groups.values():
        items.sort(key=lambda item: (-abs(item[0][3]), item[0][2]))
    return sorted(groups.items(), key=lambda group: (-abs(group[1][0][0][3]), group[0]))


# simulation

def save_cards(devices):
    """.save cards for every node that a MOS terminal sits on."""
    nodes = sorted({n for _, _, terms in devices for n in terms.values() if n != "0"})
    return [".save " + " ".join(f"v({n})" for n in nodes[k:k + 8]) for k in range(0, len(nodes), 8)]


def scan_deck(text, save):
    """The run's deck with its .control blocks removed and the .save cards before .end."""
    out = []
    in_control = False
    ended = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif word == ".end" and not ended:
            out.extend(save + [line])
            ended = True
        else:
            out.append(line)
    if not ended:
        out.extend(save + [".end"])
    return "\n".join(out) + "\n"


def find_spiceinit(folder):
    """signoff's start-up file for the run (CONFIG.sim.BENCH/spice/.spiceinit), if any."""
    for parent in [folder, *folder.parents]:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    return None


def check_log(text, log):
    """Raise on the lines of an ngspice log that leave its waveforms incomplete or wrong."""
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise StressError(f"ngspice reported an error ({line[:120]!r}), see {log}")


def simulate(folder, devices):
    """Rerun the folder's deck with node voltages saved; returns the raw file's path."""
    deck = folder / "stress.sp"
    raw = folder / "stress.raw"
    log = folder / "stress.log"
    deck.write_text(scan_deck((folder / "run.sp").read_text(), save_cards(devices)))
    env = dict(os.environ)
    spiceinit = find_spiceinit(folder)
    if spiceinit is not None:
        env["SPICE_USERINIT_DIR"] = str(spiceinit.parent)
    if raw.exists():
        raw.unlink()
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", "-r", raw.name, deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0 or not raw.is_file():
        raise StressError(f"ngspice failed on {deck} (exit {status}), see {log}")
    check_log(log.read_text(errors="replace"), log)
    return raw


def scan_folder(folder, limit, keep=False):
    """Over-limit rows of one run folder (signoff's per-run folder holding run.sp)."""
    folder = Path(folder).resolve()
    if not (folder / "run.sp").is_file():
        raise StressError(f"{folder} holds no run.sp (give a run folder of signoff sim)")
    top, subckts = split_netlist(read_deck(folder / "run.sp"))
    devices, skipped = flatten(top, subckts)
    if not devices:
        raise StressError(f"{folder}: no MOS device found in run.sp")
    # rerun the deck and read its waveforms
    print(f"stress: {folder}: {len(devices)} MOS devices, simulating", flush=True)
    raw = simulate(folder, devices)
    sweep, waves = read_raw(raw)
    if not keep:
        raw.unlink()

    # keep the peaks beyond the limit
    rows = over_limit(device_peaks(devices, sweep, waves), limit)
    kit = ", ".join(f"{name} x{count}" for name, count in sorted(skipped.items()))
    print(f"stress: {folder}: {len(rows)} device voltages above {limit:g} V"
          + (f" (not MOS, not scanned: {kit})" if kit else ""), flush=True)
    return sweep, rows


def run_name(folder):
    """BENCH/RUN from signoff's layout (.../spec/BENCH/RUN), else the folder's name."""
    folder = Path(folder).resolve()
    return f"{folder.parent.name}/{folder.name}"


def expand(folders):
    """Run folders as given, or every run folder (holding run.sp) beneath each."""
    runs = []
    for folder in map(Path, folders):
        if (folder / "run.sp").is_file():
            runs.append(folder)
            continue
        found = sorted(p.parent for p in folder.glob("**/run.sp"))
        if not found:
            raise StressError(f"{folder} holds no run folder (no run.sp beneath it)")
        runs.extend(found)
    return runs


def format_at(sweep, at):
    return f"{at * 1e6:.3f} us" if sweep == "time" else f"{sweep} = {at:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="MOS terminal voltages above a limit, per run.")
    parser.add_argument("folders", nargs="+", help="run folders, or folders above them")
    parser.add_argument("--limit", type=float, default=LIMIT_V, help="volts (default 5.5)")
    parser.add_argument("--keep", action="store_true", help="keep stress.raw in each run folder")
    args = parser.parse_args(argv)
    if not math.isfinite(args.limit) or args.limit <= 0:
        parser.error("the limit must be a positive number of volts")
    if shutil.which("ngspice") is None:
        raise StressError("ngspice is not on the path")

    # scan each run folder
    results = []
    sweeps = {}
    for folder in expand(args.folders):
        sweep, rows = scan_folder(folder, args.limit, args.keep)
        results.append((run_name(folder), rows))
        sweeps[run_name(folder)] = sweep
        for path, model, quantity, value, at in rows:
            print(f"  {path:28s} {model:32s} {quantity} {value:+7.3f} V at {format_at(sweep, at)}")

    # print each device once, its worst quantity first
    worst = worst_over_runs(results)
    print(f"\nWorst over {len(results)} runs, |V| above {args.limit:g} V:\n")
    print("| device | model | worst (V) | run | at | also above |")
    print("|---|---|---|---|---|---|")
    for path, items in by_device(worst):
        (_, model, quantity, value, at), run = items[0]
        others = ", ".join(f"{row[2]} {row[3]:+.3f}" for row, _ in items[1:])
        print(f"| {path} | {model} | {quantity} {value:+.3f} | {run} | {format_at(sweeps[run], at)} "
              f"| {others or '-'} |")
    if not worst:
        print("| none | | | | | |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
