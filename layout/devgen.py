"""Kit device generation through Magic."""
import os
import subprocess

GEN = {"pfet": "sky130_fd_pr__pfet_g5v0d10v5", "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
       "res": "sky130_fd_pr__res_high_po_0p69", "mim": "sky130_fd_pr__cap_mim_m3_1"}

TCL = """
proc gen {name gen params} {
  load $name -silent
  box values 0 0 0 0
  set p [dict merge [sky130::${gen}_defaults] $params]
  sky130::${gen}_check $p
  sky130::${gen}_draw $p
  save $name
  gds write $name
}
"""


def generate(devices, folder):
    os.makedirs(folder, exist_ok=True)
    script = TCL + "".join(f"gen {name} {GEN[kind]} {{{' '.join(f'{k} {v}' for k, v in params.items())}}}\n"
                           for name, (kind, params) in sorted(devices.items())) + "quit -noprompt\n"
    stamp = os.path.join(folder, "generate.tcl")
    if os.path.exists(stamp) and open(stamp).read() == script and \
            all(os.path.exists(os.path.join(folder, f"{name}.gds")) for name in devices):
        return
    with open(os.path.join(folder, "run.tcl"), "w") as f:
        f.write(script)
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    # cd into the folder: Magic names a cell after the path it is saved under
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "run.tcl"], cwd=folder,
                         capture_output=True, text=True)
    missing = [name for name in devices if not os.path.exists(os.path.join(folder, f"{name}.gds"))]
    if run.returncode or missing:
        raise SystemExit(f"magic failed to draw {missing}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    with open(stamp, "w") as f:
        f.write(script)
