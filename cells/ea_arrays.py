"""Arrays of cells/ea.spice (usage: python3 cells/ea_arrays.py sinks|divider)."""

import sys

NFET = "sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
UNIT = "sky130_fd_pr__res_high_po w=0.69 l=80"


def sinks():
    lines = []
    for side in "AB":
        for k in range(1, 5):
            lines.append(f"XMS{side}{k}T FL{side} IBIAS S{side}{k} VSS {NFET}")
            lines.append(f"XMS{side}{k}B S{side}{k} IBIAS VSS VSS {NFET}")
    return lines


def divider(units=72):
    node = ["VREFM"] + [f"RB{k}" for k in range(1, units)] + ["VSS"]
    return [f"XRB{k} {node[k - 1]} {node[k]} VSS {UNIT}" for k in range(1, units + 1)]


if __name__ == "__main__":
    arrays = {"sinks": sinks, "divider": divider}
    if len(sys.argv) != 2 or sys.argv[1] not in arrays:
        sys.exit(__doc__)
    print("\n".join(arrays[sys.argv[1]]()))
