"""Trim drift record over temperature."""

import argparse
import json
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

COLD_C = -40.0
HOT_C = 125.0
TARGET_V = 3.30
BAND_MV = 25.0
MIN_DIES = 8
SAME_DIE_MV = 1e-6
AGREEMENT_MV = 0.1

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
SAMPLE = re.compile(r"_sample_(\d+)$")
SWEPT = re.compile(r"_(temp|code)_(-?\d+(?:\.\d+)?)(?=_)")

WHOLE_FIGURES = ("code", "vout_800_v", "vout_400_v", "dvt_mc_mv")
TRIMMED_FIGURES = ("code_applied", "err_800_mv", "err_400_mv", "dvt_mc_mv")

CROSS = ("cold_hot", "hot_cold")
CROSS_400 = ("cold_hot_400", "hot_cold_400")
SAME = ("cold_cold", "hot_hot")
CASE_WORDS = {
    "cold_hot": "calibrated at -40 C, run at 125 C, 800 uA",
    "hot_cold": "calibrated at 125 C, run at -40 C, 800 uA",
    "cold_hot_400": "calibrated at -40 C, run at 125 C, 400 uA",
    "hot_cold_400": "calibrated at 125 C, run at -40 C, 400 uA",
    "cold_cold": "calibrated and run at -40 C, 800 uA",
    "hot_hot": "calibrated and run at 125 C, 800 uA",
}


class DriftError(ValueError):
    """A run is missing, failed, or does not hold what the record needs."""


# ---- run folders ---------------------------------------------------------------------------------

def run_key(name):
    """(temp, code or None, sample) of a signoff run folder's name, such as tt_code_29.0_temp_-40.0_sample_3."""
    sample = SAMPLE.search(name)
    if not sample:
        raise DriftError(f"{name}: not a mismatch sample's run folder")
    swept = dict(SWEPT.findall(name[: sample.start()] + "_"))
    if "temp" not in swept:
        raise DriftError(f"{name}: the run folder names no temperature")
    code = int(round(float(swept["code"]))) if "code" in swept else None
    return float(swept["temp"]), code, int(sample[1])


def read_figures(log_path, names):
    """The named figures that a run printed as "name = number"; raises if one is missing or garbled."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise DriftError(f"{log_path}: {error}") from None
    failure = LOG_ERRORS.search(text)
    if failure:
        raise DriftError(f"{log_path}: the run failed ({failure[0].strip()})")
    printed = {}
    for name, value in FIGURE.findall(text):
        printed.setdefault(name, value)
    figures = {}
    for name in names:
        if name not in printed:
            raise DriftError(f"{log_path}: no figure {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise DriftError(f"{log_path}: {name} = {printed[name]!r} is not a number") from None
        if figures[name] != figures[name]:
            raise DriftError(f"{log_path}: {name} is nan")
    return figures


def sample_runs(bench_folder):
    """The mismatch-sample run folders of one bench, nominal runs left out."""
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise DriftError(f"{folder}: no such run folder")
    return sorted(path for path in folder.iterdir() if path.is_dir() and SAMPLE.search(path.name))


def collect_whole(bench_folder):
    """{(temp, sample): figures} of the whole bench's sample runs."""
    runs = {}
    for path in sample_runs(bench_folder):
        temp, _, sample = run_key(path.name)
        figures = read_figures(path / "run.log", WHOLE_FIGURES)
        if figures["code"] != int(figures["code"]) or not 0 <= figures["code"] <= 63:
            raise DriftError(f"{path}: code {figures['code']} is not a 6-bit code")
        figures["code"] = int(figures["code"])
        runs[(temp, sample)] = figures
    return runs


def collect_trimmed(bench_folder):
    """{(temp, code, sample): figures} of the trimmed bench's sample runs."""
    runs = {}
    for path in sample_runs(bench_folder):
        temp, code, sample = run_key(path.name)
        if code is None:
            raise DriftError(f"{path}: the run folder names no code")
        figures = read_figures(path / "run.log", TRIMMED_FIGURES)
        if figures["code_applied"] != code:
            raise DriftError(f"{path}: code {code} was asked for, {figures['code_applied']:g} applied")
        runs[(temp, code, sample)] = figures
    return runs


# ---- table ---------------------------------------------------------------------------------------

def found_codes(whole, samples):
    """Every code that the whole bench found for these samples at either temperature."""
    codes = set()
    for sample in samples:
        for temp in (COLD_C, HOT_C):
            if (temp, sample) not in whole:
                raise DriftError(f"the whole bench has no run for sample {sample} at {temp:g} C")
            codes.add(whole[(temp, sample)]["code"])
    return sorted(codes)


def die_row(whole, trimmed, sample):
    """One die's codes and output errors (mV against 3.30 V)."""
    cold, hot = whole.get((COLD_C, sample)), whole.get((HOT_C, sample))
    if cold is None or hot is None:
        raise DriftError(f"the whole bench has no run for sample {sample} at both temperatures")
    wanted = {
        "cold_cold": (COLD_C, cold["code"]),
        "hot_hot": (HOT_C, hot["code"]),
        "cold_hot": (HOT_C, cold["code"]),
        "hot_cold": (COLD_C, hot["code"]),
    }
    runs = {}
    for case, (temp, code) in wanted.items():
        run = trimmed.get((temp, code, sample))
        if run is None:
            raise DriftError(f"the trimmed bench has no run for sample {sample} at {temp:g} C with code {code}")
        runs[case] = run

    # Check that every run of this sample drew the same die
    shifts = [cold["dvt_mc_mv"], hot["dvt_mc_mv"]] + [run["dvt_mc_mv"] for run in runs.values()]
    if max(shifts) - min(shifts) > SAME_DIE_MV:
        raise DriftError(f"sample {sample} drew different dies: MC's threshold shift reads {min(shifts):g} to {max(shifts):g} mV")

    row = {
        "sample": sample,
        "code_cold": cold["code"],
        "code_hot": hot["code"],
        "whole_cold": (cold["vout_800_v"] - TARGET_V) * 1e3,
        "whole_hot": (hot["vout_800_v"] - TARGET_V) * 1e3,
        "dvt_mc_mv": cold["dvt_mc_mv"],
    }
    for case, run in runs.items():
        row[case] = run["err_800_mv"]
    row["cold_hot_400"] = runs["cold_hot"]["err_400_mv"]
    row["hot_cold_400"] = runs["hot_cold"]["err_400_mv"]
    return row


def drift_table(whole, trimmed, samples):
    rows = [die_row(whole, trimmed, sample) for sample in samples]

    # Check that the run-mode bench reproduces the whole bench on the same die and code
    for row in rows:
        for whole_case, case in (("whole_cold", "cold_cold"), ("whole_hot", "hot_hot")):
            if abs(row[whole_case] - row[case]) > AGREEMENT_MV:
                raise DriftError(f"sample {row['sample']}: the whole bench ({row[whole_case]:+.3f} mV) and the trimmed "
                                 f"bench ({row[case]:+.3f} mV) disagree on the same die and code")
    return rows


def worst(rows, cases):
    """(error_mv, sample, case) of the largest error magnitude over these cases; the first one on a tie."""
    if not rows:
        raise DriftError("no dies to judge")
    best = None
    for row in rows:
        for case in cases:
            if best is None or abs(row[case]) > abs(best[0]):
                best = (row[case], row["sample"], case)
    return best


def added_error(rows):
    """(mV, sample, case) of the largest error that calibrating at the other end adds against calibrating where the part runs."""
    best = None
    for row in rows:
        for case, reference in (("cold_hot", "hot_hot"), ("hot_cold", "cold_cold")):
            value = row[case] - row[reference]
            if best is None or abs(value) > abs(best[0]):
                best = (value, row["sample"], case)
    return best


def load_difference(rows):
    """Largest difference (mV) between the 400 uA and 800 uA errors across temperature."""
    return max(abs(row[case + "_400"] - row[case]) for row in rows for case in CROSS)


def whole_agreement(rows):
    """Largest difference (mV) between the whole bench's trimmed output and the trimmed bench's, same die, same temperature."""
    return max(max(abs(row["whole_cold"] - row["cold_cold"]), abs(row["whole_hot"] - row["hot_hot"])) for row in rows)


# ---- record --------------------------------------------------------------------------------------

def markdown_table(rows):
    head = ("| die | code at -40 C | code at 125 C | cal -40 C, run -40 C | cal 125 C, run 125 C "
            "| cal -40 C, run 125 C | cal 125 C, run -40 C | cal -40 C, run 125 C, 400 uA | cal 125 C, run -40 C, 400 uA |")
    lines = [head, "|" + "---|" * 9]
    for row in rows:
        cells = [str(row["sample"]), str(row["code_cold"]), str(row["code_hot"])]
        cells += [f"{row[case]:+.2f}" for case in SAME + CROSS + CROSS_400]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100)


def render(commands, rows, failure, dies):
    """The text of doc/drift.md."""
    lines = [
        "# Trim drift over temperature",
        "",
        "<!-- Generated by benches/drift.py (make drift); rerun it rather than edit this file. -->",
        "",
        paragraph(
            "The offset trim is found once, at whatever temperature the part is calibrated, and the code is",
            "then held. Iu tracks gm_in through the replica in the error amplifier, so one trim step is a",
            "fixed input voltage and a code found at one end of the temperature range should still hold the",
            "rail near 3.30 V at the other end. This record checks that on mismatch samples. The whole bench",
            "(logic and all) calibrates each die at -40 C and at 125 C, and the trimmed bench",
            "(benches/trimmed.sp) then applies each code from the rails in run mode at the other end, on the",
            "same die."),
        "",
        paragraph(
            "The figures come from the transistors at the tt process and VIN 5.0 V, with the error amplifier",
            "extracted from its layout (capacitance only) and the other blocks as schematics. Sample k is",
            f"seed k, for samples 1 to {dies}. Every run prints MC's threshold shift, and the record refuses a",
            "sample whose runs disagree on it, so each row is one die."),
        "",
        "## How it was run",
        "",
        "You can rerun the record with `make drift` (outside CI). It ran:",
        "",
        "```",
    ]
    lines += [command for command, _, _ in commands]
    lines += ["```", ""]
    if commands and all(minutes is not None for _, _, minutes in commands):
        lines += [f"The two runs took {sum(minutes for _, _, minutes in commands):.0f} minutes in all.", ""]
    for command, status, _ in commands:
        if status != 0:
            lines += [paragraph(f"`{command}` exited with status {status}; its log is beside its run folder."), ""]
    if failure:
        lines += ["## Result", "", paragraph(f"The record failed: {failure}"), ""]
        return "\n".join(lines)

    cross = worst(rows, CROSS + CROSS_400)
    same = worst(rows, SAME)
    added = added_error(rows)
    verdict = "inside" if abs(cross[0]) <= BAND_MV else "outside"
    steps = max(abs(row["code_cold"] - row["code_hot"]) for row in rows)
    lines += [
        "## Result",
        "",
        paragraph(
            "The table gives the output error against 3.30 V in mV, from the trimmed bench (the mean over",
            "the last 2 us of each load). The codes are those that the whole bench found for that die."),
        "",
        markdown_table(rows),
        "",
        paragraph(
            f"The worst error across temperature is {cross[0]:+.2f} mV (die {cross[1]}, {CASE_WORDS[cross[2]]}),",
            f"{verdict} the 3.30 V +- {BAND_MV:g} mV band. Calibrated and run at the same temperature, the worst",
            f"is {same[0]:+.2f} mV (die {same[1]}, {CASE_WORDS[same[2]]})."),
        "",
        paragraph(
            "The same-temperature error holds what the trim does not see, such as the divider's mismatch and",
            "the comparator's trip, so the drift itself is the difference between the two. Calibrating at the",
            f"other end moves the code by at most {steps} steps. The largest change it makes to the error of a",
            f"part calibrated where it runs is {added[0]:+.2f} mV (die {added[1]}, {CASE_WORDS[added[2]]}).",
            "The 400 uA errors across temperature differ from the 800 uA ones by at most",
            f"{load_difference(rows) * 1e3:.0f} uV."),
        "",
        paragraph(
            "The whole bench's own output at 800 uA after calibration agrees with the trimmed bench at the",
            f"same temperature and code within {whole_agreement(rows) * 1e3:.1f} uV on every die."),
        "",
    ]
    return "\n".join(lines)


def signoff_sim(config, bench, dies, jobs, out, extra):
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", str(dies),
               "--at", f"temp={COLD_C:g},{HOT_C:g}"] + extra + ["-j", str(jobs), "--out", str(out)]
    text = " ".join(command)
    print(f"drift: {text}", flush=True)
    log = Path(f"{out}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with log.open("w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    print(f"drift: exit status {status} after {minutes:.1f} min, log {log}", flush=True)
    return text, status, minutes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate at one temperature end, run at the other, same dies.")
    parser.add_argument("--config", default="build/drift.toml")
    parser.add_argument("--dies", type=int, default=16)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/drift")
    parser.add_argument("--doc", default="doc/drift.md")
    parser.add_argument("--reuse", action="store_true", help="gather the runs already in --out")
    args = parser.parse_args(argv)
    if args.dies < MIN_DIES:
        parser.error(f"at least {MIN_DIES} dies")
    samples = list(range(1, args.dies + 1))
    out = Path(args.out)

    commands, rows, failure = [], None, None
    try:
        # Calibrate every die at both ends
        if not args.reuse:
            commands.append(signoff_sim(args.config, "whole", args.dies, args.jobs, out / "whole", []))
        whole = collect_whole(out / "whole" / "spec" / "whole")
        codes = found_codes(whole, samples)
        print(f"drift: codes found {codes}", flush=True)

        # Run every die with every code found, at both ends
        if not args.reuse:
            extra = ["--at", "code=" + ",".join(str(code) for code in codes)]
            commands.append(signoff_sim(args.config, "trimmed", args.dies, args.jobs, out / "trimmed", extra))
        trimmed = collect_trimmed(out / "trimmed" / "spec" / "trimmed")
        rows = drift_table(whole, trimmed, samples)
    except DriftError as error:
        failure = str(error)
        print(f"drift: {failure}", flush=True)

    if args.reuse:
        commands = recorded_commands(out)
    else:
        out.mkdir(parents=True, exist_ok=True)
        (out / "commands.json").write_text(json.dumps(commands, indent=1))
    Path(args.doc).write_text(render(commands, rows, failure, args.dies))
    print(f"drift: wrote {args.doc}", flush=True)
    if failure:
        return 1
    cross = worst(rows, CROSS + CROSS_400)
    print(f"drift: worst across temperature {cross[0]:+.2f} mV, die {cross[1]}, {CASE_WORDS[cross[2]]}", flush=True)
    return 0 if abs(cross[0]) <= BAND_MV else 1


def recorded_commands(out):
    """The commands and exit statuses of the runs in out, kept when they are gathered again."""
    try:
        return [(item + [None])[:3] for item in json.loads((Path(out) / "commands.json").read_text())]
    except (OSError, ValueError):
        return [("(the commands that made these runs were not recorded)", 1, None)]


if __name__ == "__main__":
    sys.exit(main())
