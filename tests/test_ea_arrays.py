"""cells/ea.spice holds exactly the lines that cells/ea_arrays.py types out."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import ea_arrays  # noqa: E402


def lines_of(prefix):
    text = (ROOT / "cells" / "ea.spice").read_text()
    return [re.sub(r"\s+", " ", line.strip()) for line in text.splitlines() if re.match(prefix, line)]


def test_sink_stacks_are_the_generated_ones():
    assert lines_of(r"XMS[AB]\d") == ea_arrays.sinks()


def test_divider_chain_is_the_generated_one():
    assert lines_of(r"XRB\d") == ea_arrays.divider()
    assert len(ea_arrays.divider()) == 72
