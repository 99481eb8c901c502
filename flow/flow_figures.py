"""Flow figures of ctrl (usage: python3 flow/flow_figures.py SLACK_LOG ROUTE_JSON)."""
import json
import math
import re
import sys

SIDES = ("setup", "hold")
CORNERS = ("slow", "fast")
# OpenSTA reports an unconstrained design's slack as about 1e30: no path is no figure.
LARGEST_NS = 1e3


def slacks(text):
    """{(side, corner): ns} from the slack log; each of the four exactly once, finite."""
    found = {}
    for side, corner, value in re.findall(r"^sar_slack (\w+) (\w+) (\S+)\s*$", text, re.M):
        if side not in SIDES or corner not in CORNERS:
            raise ValueError(f"unknown slack line: {side} {corner}")
        if (side, corner) in found:
            raise ValueError(f"two {side} slacks at {corner}")
        number = float(value)
        if not math.isfinite(number) or abs(number) > LARGEST_NS:
            raise ValueError(f"{side} slack at {corner} is {value}: no constrained path")
        found[side, corner] = number
    missing = [key for key in ((s, c) for s in SIDES for c in CORNERS) if key not in found]
    if missing:
        raise ValueError(f"no slack for {missing}")
    return found


def worst(found, side):
    """The least slack of one side over both corners."""
    return min(found[side, corner] for corner in CORNERS)


def route_violations(text):
    """Detailed routing's violations after its last iteration, from the stage's metrics JSON."""
    value = json.loads(text)["detailedroute__route__drc_errors"]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"violation count {value!r} is not a count")
    return value


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    # read both files, then print the figures
    with open(argv[1]) as log:
        found = slacks(log.read())
    with open(argv[2]) as metrics:
        violations = route_violations(metrics.read())
    print(f"setup_slack_ns = {worst(found, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(found, 'hold'):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main(sys.argv)
