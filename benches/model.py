"""Model bench: block extraction, then the model's and the transistors' load step."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "models" / "ilmfastrail.va"
NGSPICE_MINUTES = 20
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]@#-]*)\s*=\s*({NUMBER})\s*$")

PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
MP = f"@m.xdut.xfvf.xmp.m{PMOS}"
MC = f"@m.xdut.xfvf.xmc.m{PMOS}"
MS = f"@m.xdut.xfvf.xms.m{PMOS}"
MN = "@m.xdut.xfvf.xmn.msky130_fd_pr__nfet_g5v0d10v5"
LOADS = [300e-6, 400e-6, 600e-6, 800e-6, 900e-6]
BIAS_SCALES = [0.6, 0.8, 1.0, 1.2, 1.4]
STEP_LOW, STEP_HIGH = 400e-6, 800e-6
FIT_TOLERANCE = 0.08


class ExtractError(ValueError):
    """A block run or its numbers do not allow the extraction."""


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ---- results of ngspice -----------------------------------------------------------------------

def parse_values(text, names):
    """Values printed as 'name = number'; raises when one of names is missing or garbled."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ExtractError(f"not printed: {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ExtractError(f"not finite: {', '.join(bad)}")
    return values


# ---- extraction -------------------------------------------------------------------------------

def ekv_current(v, beta, vt, n, ut):
    """EKV drain current, weak to strong inversion, against the gate drive v."""
    x = (np.asarray(v, dtype=float) - vt) / (2 * n * ut)
    return 2 * n * beta * ut**2 * np.logaddexp(0, x) ** 2


def ekv_gm(v, beta, vt, n, ut):
    x = (np.asarray(v, dtype=float) - vt) / (2 * n * ut)
    return 2 * beta * ut * np.logaddexp(0, x) / (1 + np.exp(-x))


def fit_ekv(vgs, current, gm, ut):
    """Fit beta, vt and n of the EKV law to points of gate drive, current and gm (>= 2 points)."""
    vgs, current, gm = (np.asarray(a, dtype=float) for a in (vgs, current, gm))
    if vgs.size < 2 or not (vgs.size == current.size == gm.size):
        raise ExtractError("the law needs at least two points of gate drive, current and gm")
    if np.any(current <= 0) or np.any(gm <= 0):
        raise ExtractError("the law needs positive currents and transconductances")

    # start from the square law through the strongest point
    k = np.argmax(current)
    overdrive = 2 * current[k] / gm[k]
    start = [current[k] / overdrive**2, vgs[k] - overdrive, 1.3]

    def residual(p):
        beta, vt, n = p
        return np.concatenate([
            ekv_current(vgs, beta, vt, n, ut) / current - 1,
            ekv_gm(vgs, beta, vt, n, ut) / gm - 1,
        ])

    result = least_squares(residual, start, bounds=([1e-9, -1, 1.0], [10, 3, 3]))
    if not result.success or np.max(np.abs(result.fun)) > FIT_TOLERANCE:
        raise ExtractError(f"the EKV law misses its points by {np.max(np.abs(result.fun)):.1%}")
    return tuple(float(v) for v in result.x)


def divider_caps(h_real, h_imag, freq, r_top, r_bottom):
    """CT across the top leg and C_FB to VSS from the divider's transfer FB/VOUT at freq."""
    if min(r_top, r_bottom, freq) <= 0:
        raise ExtractError("the divider needs positive resistors and frequency")
    if abs(h_imag) < 1e-12:
        raise ExtractError("the divider's transfer has no phase, so its capacitances are unknown")
    g_top, g = 1 / r_top, 1 / r_top + 1 / r_bottom
    w = 2 * math.pi * freq
    total = (h_real * g - g_top) / (h_imag * w)
    c_top = (h_imag * g + h_real * w * total) / w
    return c_top, total - c_top


def trim_unit(i_code63, i_code0, gm_in):
    """Iu/gm_in from the amplifier's output current at codes 63 and 0 (126 units apart)."""
    if gm_in <= 0:
        raise ExtractError("gm_in must be positive")
    unit = (i_code63 - i_code0) / (126 * gm_in)
    if unit <= 0:
        raise ExtractError("a higher code must raise the output current")
    return unit


def deviations(t, v, t_rise, t_fall, span):
    """Undershoot after the rising load edge and overshoot after the falling one (V)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 10 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ExtractError("the load step's waveform is missing or garbled")
    if t[0] > t_rise - span or t[-1] < t_fall + span:
        raise ExtractError("the load step's waveform does not cover both edges")

    def mean(a, b):
        keep = (t >= a) & (t <= b)
        return np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0])

    before_rise = mean(t_rise - span / 2, t_rise)
    before_fall = mean(t_fall - span / 2, t_fall)
    low = v[(t >= t_rise) & (t <= t_fall)].min()
    high = v[(t >= t_fall) & (t <= t_fall + span)].max()
    return before_rise - low, high - before_fall


def agreement_pct(under_t, over_t, under_m, over_m):
    """The larger relative error of the model's undershoot and overshoot (%)."""
    if under_t <= 0 or over_t <= 0:
        raise ExtractError("the transistors' deviations must be positive")
    return 100 * max(abs(under_m - under_t) / under_t, abs(over_m - over_t) / over_t)


# ---- decks ------------------------------------------------------------------------------------

class Corner:
    def __init__(self, env):
        try:
            self.dir = Path(env["SIGNOFF_DIR"])
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.ibias = float(env["SIGNOFF_IBIAS"])
            self.vlogic = float(env["SIGNOFF_VLOGIC"])
        except (KeyError, ValueError) as err:
            raise ExtractError(f"the corner's setting is missing or garbled: {err}") from err
        self.ut = 1.380649e-23 * (self.temp + 273.15) / 1.602176634e-19

    def params(self, **extra):
        values = {"vdd": self.vdd, "vlogic": self.vlogic, "ibias": self.ibias, "cl": 10e-12}
        values.update(extra)
        return ".param " + " ".join(f"{k}={v:.9g}" for k, v in values.items())

    def cells(self):
        return (f".include {self.header}\n.include {self.netlist}\n"
                f".include {ROOT}/cells/ilmfastrail.spice\n")


def run_deck(corner, name, text, names):
    path = corner.dir / f"{name}.cir"
    path.write_text(text)
    log(f"running {name}")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.dir, capture_output=True,
                              text=True, timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired as err:
        raise ExtractError(f"{name} ran out of time") from err
    (corner.dir / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*Error", done.stdout + done.stderr, re.M):
        raise ExtractError(f"{name} failed, see {name}.log")
    return parse_values(done.stdout, names)


def load_step_source():
    return (f"ILOAD vout 0 pwl(0 {STEP_LOW} 5u {STEP_LOW} 5.1u {STEP_HIGH} "
            f"15u {STEP_HIGH} 15.1u {STEP_LOW})\n")


def fvf_deck(corner):
    """Top level in run mode: MP at five loads, MC over the bias, MP's gate and MC's drain."""
    lines = [f"* model extraction: fvf in the regulator\n{corner.params()}\n{corner.cells()}",
             f".include {ROOT}/benches/run_mode.inc\n",
             "VVIN vin_s 0 {vdd}\nRVIN vin_s vin 1\nILOAD vout 0 800u\n.control\n"]
    names = []
    for k, load in enumerate(LOADS):
        lines.append(f"alter @iload[dc] = {load:g}\nop\n"
                     f"let mp_vsg_{k} = v(vin) - v(xdut.xfvf.x)\nlet mp_vsd_{k} = v(vin) - v(vout)\n"
                     f"let mp_id_{k} = {MP}[id]\nlet mp_gm_{k} = {MP}[gm]\nlet mp_gds_{k} = {MP}[gds]\n"
                     f"print mp_vsg_{k} mp_vsd_{k} mp_id_{k} mp_gm_{k} mp_gds_{k}\n")
        names += [f"mp_{q}_{k}" for q in ("vsg", "vsd", "id", "gm", "gds")]
    lines.append("alter @iload[dc] = 800u\n")
    for k, scale in enumerate(BIAS_SCALES):
        lines.append(f"alter @ibias[dc] = {scale * corner.ibias:g}\nop\n"
                     f"let mc_vsg_{k} = v(vout) - v(xdut.vset)\nlet mc_id_{k} = {MC}[id]\n"
                     f"let mc_gm_{k} = {MC}[gm]\nprint mc_vsg_{k} mc_id_{k} mc_gm_{k}\n")
        names += [f"mc_{q}_{k}" for q in ("vsg", "id", "gm")]
    lines.append(f"alter @ibias[dc] = {corner.ibias:g}\nop\n"
                 f"let mc_gds = {MC}[gds]\nlet v_f = v(xdut.xfvf.f)\nlet mc_vsd = v(vout) - v(xdut.xfvf.f)\n"
                 f"let mn_id = {MN}[id]\nlet ms_id = {MS}[id]\nlet mp_cgg = {MP}[cgg]\n"
                 f"let mp_cgd = {MP}[cgd]\nlet vset0 = v(xdut.vset)\nlet vout0 = v(vout)\n"
                 "print mc_gds v_f mc_vsd mn_id ms_id mp_cgg mp_cgd vset0 vout0\n"
                 "let c_f = @c.xdut.xfvf.xcf.c1[capacitance]\n"
                 "let c_z = @c.xdut.xfvf.xcz.c1[capacitance]\n"
                 "let r_z = @r.xdut.xfvf.xrz.rhead[resistance] + @r.xdut.xfvf.xrz.rbody[resistance]\n"
                 "print c_f c_z r_z\nquit\n.endc\n.end\n")
    names += ["mc_gds", "v_f", "mc_vsd", "mn_id", "ms_id", "mp_cgg", "mp_cgd", "vset0", "vout0",
              "c_f", "c_z", "r_z"]
    return "".join(lines), names


def code_sources(code):
    """Trim bits and their complements from VDD18, as the logic's buffers drive them."""
    lines = []
    for k in range(6):
        high = (code >> k) & 1
        lines.append(f"VT{k} trim{k} 0 {{{'vlogic' if high else 0}}}\n")
        lines.append(f"VTB{k} trimb{k} 0 {{{0 if high else 'vlogic'}}}\n")
    return "".join(lines)


def set_code(code, vlogic):
    lines = []
    for k in range(6):
        high = (code >> k) & 1
        lines.append(f"alter vt{k} dc = {vlogic if high else 0:g}\n")
        lines.append(f"alter vtb{k} dc = {0 if high else vlogic:g}\n")
    return "".join(lines)


def ea_deck(corner, vset0):
    """Amplifier in run mode with VSET held: gm_in, output conductance, currents, trim unit."""
    ports = " ".join([f"trim{k}" for k in range(6)] + [f"trimb{k}" for k in range(6)])
    text = f"""* model extraction: the amplifier with its level shifter
{corner.params()}
{corner.cells()}
XEA vin 0 ibias vref fb vset aout {ports} cal_hv calb_hv ea
XLS vin vdd18 0 aout cal cmp cal_hv calb_hv lvlshift
CCMP cmp 0 5f
VVIN vin_s 0 {{vdd}} ac 0
RVIN vin_s vin 1
VV18 vdd18 0 {{vlogic}}
VCAL cal 0 0
VREF vref_s 0 1.2
RREF vref_s vref 1k
IBIAS vin ibias {{ibias}}
EFB fb_s 0 vref 0 1
VFB fb fb_s dc 0 ac 0
VVSET vset 0 dc {vset0:.6f} ac 0
{code_sources(32)}.control
op
let i_mid = i(vvset)
print i_mid
alter vfb dc = -0.3
op
let i_up = i(vvset)
print i_up
alter vfb dc = 0.3
op
let i_down = -i(vvset)
print i_down
alter vfb dc = 0
{set_code(63, corner.vlogic)}op
let i_code63 = i(vvset)
print i_code63
{set_code(0, corner.vlogic)}op
let i_code0 = i(vvset)
print i_code0
{set_code(32, corner.vlogic)}alter vfb acmag = 1
ac lin 1 100 100
let gm_in = -real(i(vvset))
print gm_in
ac lin 1 1e6 1e6
let c_in_fb = -imag(i(vfb))/(2*pi*1e6)
print c_in_fb
alter vfb acmag = 0
alter vvset acmag = 1
ac lin 1 100 100
let g_out = -real(i(vvset))
print g_out
ac lin 1 1e5 1e5
let c_vset = -imag(i(vvset))/(2*pi*1e5)
print c_vset
alter vvset acmag = 0
alter vvin acmag = 1
ac lin 1 100 100
let gm_vin = real(i(vvset))
print gm_vin
alter vvin acmag = 0
alter vfb dc = -0.3
dc vvset {corner.vdd - 1.5:g} {corner.vdd:g} 0.05
let half = i(vvset)[0]/2
meas dc v_high when i(vvset)=half fall=1
alter vfb dc = 0.3
dc vvset 1.5 0 -0.05
let half = i(vvset)[0]/2
meas dc v_low when i(vvset)=half rise=1
quit
.endc
.end
"""
    names = ["i_mid", "i_up", "i_down", "i_code63", "i_code0", "gm_in", "c_in_fb", "g_out",
             "c_vset", "gm_vin", "v_high", "v_low"]
    return text, names


def div_deck(corner):
    """Divider alone from a stiff VOUT: its resistors and, at 1 MHz, its capacitances."""
    text = f"""* model extraction: the divider
{corner.params()}
{corner.cells()}
XDIV vout fb raillo railhi 0 div
VOUT vout 0 dc 3.3 ac 1
.control
op
let r_total = 3.3/abs(i(vout))
let ratio = v(fb)/3.3
print r_total ratio
ac lin 1 1e6 1e6
let h_real = real(v(fb))
let h_imag = imag(v(fb))
print h_real h_imag
quit
.endc
.end
"""
    return text, ["r_total", "ratio", "h_real", "h_imag"]


STEP_MEASURES = """tran 5n 25u 0 20n
wrdata {name}.txt v(vout)
quit
"""


def transistor_step_deck(corner):
    text = (f"* model bench: the transistors' load step\n{corner.params()}\n{corner.cells()}"
            f".include {ROOT}/benches/run_mode.inc\nVVIN vin_s 0 {{vdd}}\nRVIN vin_s vin 1\n"
            + load_step_source() + ".control\n" + STEP_MEASURES.format(name="step_transistors")
            + ".endc\n.end\n")
    return text


def model_step_deck(corner, osdi, params, vos):
    """The model in run mode, code 100000, with the die's offset on its vos input."""
    values = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    text = f"""* model bench: the model's load step
{corner.params()}
.model ilm ilmfastrail {values}
VVIN vin_s 0 {{vdd}}
RVIN vin_s vin 1
VREF vref_s 0 1.2
RREF vref_s vref 1k
VCAL cal 0 0
VHI hi 0 {{vlogic}}
VOS vos 0 {vos:.9g}
NDUT vin 0 vout vref vset aout fb cal 0 0 0 0 0 hi vos ilm
CL vout 0 {{cl}}
{load_step_source()}.control
pre_osdi {osdi}
""" + STEP_MEASURES.format(name="step_model") + ".endc\n.end\n"
    return text


def read_wave(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as err:
        raise ExtractError(f"{path.name} is missing or garbled") from err
    if data.ndim != 2 or data.shape[1] < 2:
        raise ExtractError(f"{path.name} is garbled")
    return data[:, 0], data[:, 1]


# ---- parameters -------------------------------------------------------------------------------

def fvf_parameters(corner, fvf):
    """MP and MC laws, the folding currents and node X from the fvf run."""
    n = len(LOADS)
    vsg = [fvf[f"mp_vsg_{k}"] for k in range(n)]
    vsd = [fvf[f"mp_vsd_{k}"] for k in range(n)]
    i_mp = [fvf[f"mp_id_{k}"] for k in range(n)]
    gm_mp = [fvf[f"mp_gm_{k}"] for k in range(n)]
    vsd_fit = float(np.mean(vsd))
    lambda_mp = fvf[f"mp_gds_{LOADS.index(800e-6)}"] / fvf[f"mp_id_{LOADS.index(800e-6)}"]
    # refer the currents to the mean drain voltage before the fit
    i_ref = [i / (1 + lambda_mp * (d - vsd_fit)) for i, d in zip(i_mp, vsd)]
    beta_mp, vt_mp, n_mp = fit_ekv(vsg, i_ref, gm_mp, corner.ut)

    m = len(BIAS_SCALES)
    beta_mc, vt_mc, n_mc = fit_ekv([fvf[f"mc_vsg_{k}"] for k in range(m)],
                                   [fvf[f"mc_id_{k}"] for k in range(m)],
                                   [fvf[f"mc_gm_{k}"] for k in range(m)], corner.ut)
    i_mc = fvf[f"mc_id_{BIAS_SCALES.index(1.0)}"]
    i_mpl = fvf["mn_id"]
    return {
        "beta_mp": beta_mp, "vt_mp": vt_mp, "n_mp": n_mp, "lambda_mp": lambda_mp,
        "vsd_mp_fit": vsd_fit,
        "beta_mc": beta_mc, "vt_mc": vt_mc, "n_mc": n_mc,
        "lambda_mc": fvf["mc_gds"] / i_mc, "v_f": fvf["v_f"], "vsd_mc_fit": fvf["mc_vsd"],
        "i_mb": i_mpl + i_mc, "i_mpl": i_mpl,
        "c_x_vin": fvf["mp_cgg"], "c_x_vout": max(0.0, -fvf["mp_cgd"]),
        "c_f": fvf["c_f"], "r_z": fvf["r_z"], "c_z": fvf["c_z"],
        "sense_ratio": fvf[f"mp_id_{LOADS.index(800e-6)}"] / fvf["ms_id"],
        "i_threshold": 2 * corner.ibias,
    }


def ea_parameters(corner, ea):
    gm = ea["gm_in"]
    if gm <= 0 or ea["i_up"] <= 0 or ea["i_down"] <= 0:
        raise ExtractError("the amplifier's gain or output currents have the wrong sign")
    unit = trim_unit(ea["i_code63"], ea["i_code0"], gm)
    return {
        "gm_in": gm, "i_up": ea["i_up"], "i_down": ea["i_down"],
        "g_out_vss": max(ea["g_out"], 1e-12), "gm_vin": ea["gm_vin"], "vin_fit": corner.vdd,
        "v_out_low": ea["v_low"], "drop_out_high": corner.vdd - ea["v_high"],
        "c_vset": ea["c_vset"], "trim_unit": unit, "v_logic": corner.vlogic,
    }, ea["i_mid"] / gm - unit


def div_parameters(div, c_in_fb):
    r_top = div["r_total"] * (1 - div["ratio"])
    r_bottom = div["r_total"] * div["ratio"]
    c_top, c_fb = divider_caps(div["h_real"], div["h_imag"], 1e6, r_top, r_bottom)
    return {"r_top": r_top, "r_bottom": r_bottom, "c_top": c_top, "c_fb": c_fb + c_in_fb}


def compile_model(corner):
    osdi = corner.dir / "ilmfastrail.osdi"
    log("compiling the model")
    done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True,
                          text=True, timeout=300)
    if done.returncode != 0 or not osdi.exists():
        raise ExtractError(f"openvaf failed: {done.stdout}{done.stderr}")
    return osdi


def extract(corner):
    """Compile the model and take its parameters from the block runs at this corner."""
    osdi = compile_model(corner)
    fvf_text, fvf_names = fvf_deck(corner)
    fvf = run_deck(corner, "extract_fvf", fvf_text, fvf_names)
    ea_text, ea_names = ea_deck(corner, fvf["vset0"])
    ea = run_deck(corner, "extract_ea", ea_text, ea_names)
    div_text, div_names = div_deck(corner)
    div = run_deck(corner, "extract_div", div_text, div_names)

    # print the block figures before any fit can stop the bench
    block = {
        "gm_mp_400_ms": fvf[f"mp_gm_{LOADS.index(400e-6)}"] * 1e3,
        "gm_mp_800_ms": fvf[f"mp_gm_{LOADS.index(800e-6)}"] * 1e3,
        "gm_mc_us": fvf[f"mc_gm_{BIAS_SCALES.index(1.0)}"] * 1e6,
        "i_mc_ua": fvf[f"mc_id_{BIAS_SCALES.index(1.0)}"] * 1e6,
    }
    for name, value in block.items():
        print(f"{name} = {value:.6g}", flush=True)

    params = fvf_parameters(corner, fvf)
    ea_params, vos = ea_parameters(corner, ea)
    params.update(ea_params)
    params.update(div_parameters(div, ea["c_in_fb"]))
    (corner.dir / "parameters.txt").write_text(
        "".join(f"{k} {v:.9g}\n" for k, v in params.items()) + f"vos {vos:.9g}\n")
    return osdi, params, vos, fvf


def main():
    corner = Corner(os.environ)
    osdi, params, vos, fvf = extract(corner)

    run_deck(corner, "step_transistors", transistor_step_deck(corner), [])
    run_deck(corner, "step_model", model_step_deck(corner, osdi, params, vos), [])
    under_t, over_t = deviations(*read_wave(corner.dir / "step_transistors.txt"), 5e-6, 15e-6, 2e-6)
    under_m, over_m = deviations(*read_wave(corner.dir / "step_model.txt"), 5e-6, 15e-6, 2e-6)

    figures = {
        "dev_err_pct": agreement_pct(under_t, over_t, under_m, over_m),
        "under_transistors_mv": under_t * 1e3, "under_model_mv": under_m * 1e3,
        "over_transistors_mv": over_t * 1e3, "over_model_mv": over_m * 1e3,
        "gm_in_us": params["gm_in"] * 1e6,
        "trim_step_mv": 2 * params["trim_unit"] * 1e3,
        "cf_pf": params["c_f"] * 1e12,
        "cg_pf": params["c_vset"] * 1e12,
        "offset_mv": vos * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ExtractError as err:
        log(f"failed: {err}")
        sys.exit(1)
