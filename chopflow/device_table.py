"""Device facts for a hand analysis of the low-noise chopper op-amp, measured in ngspice
on the kit's models and written to docs/device_table.md (`make device-table`; CI regenerates it
into build/ and fails on any difference, tests/test_device_table.py).

    python -m chopflow.device_table [--out docs/device_table.md] [--build build/device_table] [--jobs 2]

What is measured (27 C; FET corners tt/ss/ff; mismatch from tt_mm/ss_mm/ff_mm):

1. nfet_01v8 / pfet_01v8, nf = 1, W = 10 L, L in LENGTHS_UM, |Vds| = 0.3 V, I_D/(W/L) in
   DENSITIES_UA: Vgs (body at source, and body at the rail with |Vsb| = 0.5 V), Vth, Vdsat,
   gm/Id, gm/gds (.op), and from .noise of the drain current into an ideal source (gate
   driven by an ideal source): gamma of S_id,white = 4 k T gamma gm, the 1/f part referred to
   the gate at 1 kHz times sqrt(W L), the 1/f exponent and the corner frequency. The bias:
   a .dc sweep of the gate finds the current, two Newton steps on gm set it (within 0.1 %).
2. Mismatch (one process per corner, seeds SEEDS, `setseed N` then `mc_source`): two
   diode-connected devices fed the same current (sigma of dVgs; A_vt = sigma(dVgs) sqrt(W L),
   Pelgrom's pair convention), and a 1:1 mirror with the output drain held at the diode's
   voltage (sigma of dI/I at the same Vgs and Vds).
3. The chopper switch, nfet_01v8 1/0.15, body at 0 V, gate at 1.8 V, drain = source = Vs:
   on-resistance at the terminals (.ac at 1 kHz), the channel part 1/gds, Vth and Vgs - Vth
   (the model's op-point vth), Cgg (.ac at the gate, overlap included), and at tt the
   product R_on Q_channel for two widths, Q_channel = -(qd + qs) of the op point.
4. cap_mim_m3_1 20x20 and 40x40 um (.ac): area and perimeter terms; res_xhigh_po at widths
   0.35 (the _0p35 cell) and 1.41 um, lengths 20 and 40 um (.ac): Ohm per drawn square and
   the end resistance; .noise of the resistor against 4 k T R. R and C are also measured in
   the kit's ll/hh sections (the tt/ss/ff sections all use the nominal R/C parameters).

Every run has its own folder under --build; at most --jobs ngspice processes at a time.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chopflow import conditions, kit, ngspice

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "docs" / "device_table.md"
DEFAULT_BUILD = ROOT / "build" / "device_table"
COMMAND = "python -m chopflow.device_table"

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
# the subsystem's conditions (spec/spec.yaml): the devices are characterised where the benches run
COND = conditions.load()
TEMP_C = COND.temperature_c
TEMP_K = COND.temperature_k
VDD_V = COND.vdd_v

CORNERS = COND.corners
TYPICAL = COND.typical_corner
RC_CORNERS = ("ll", "hh")          # the kit's R/C corner sections (FET ss/ff as well, unused here)
KINDS = ("nfet", "pfet")
LENGTHS_UM = (0.15, 0.5, 1.0, 2.0, 4.0)
W_OVER_L = 10.0
DENSITIES_UA = (0.01, 0.1, 0.3, 1.0, 3.0)     # I_D / (W/L), uA per square
VDS_V = 0.3
PEAK_STEP_V = 0.005          # gate step of the sweep that finds the peak gm/Id
PEAK_FLOOR_A_PER_UM = 1e-12  # the peak is looked for above this current (junction leakage ~3e-14 A/um)
VSB_V = 0.5
GATE_STEP_V = 0.01        # the .dc sweep that finds the current; two Newton steps on gm follow
NOISE_SWEEP = "dec 10 1 1G"      # the report's text says so
FLICKER_AT_HZ = 1e3

MM_SIZES = ((5.0, 0.5), (16.0, 1.0), (40.0, 4.0))   # (W, L) um; 16/1 is the op-amp's pair and load
MM_DENSITIES_UA = (0.3, 1.0, 3.0)
SEEDS = tuple(range(1, 101))

SWITCH_L_UM = 0.15
SWITCH_W_UM = 1.0
SWITCH_RQ_WIDTHS_UM = (1.0, 4.0)
SWITCH_VS_V = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
SWITCH_RQ_VS_V = (0.2, 0.5, 0.8)
AC_HZ = 1e3

MIM_SIZES_UM = (20.0, 40.0)
XHIGH_WIDTHS_UM = (0.35, 1.41)
XHIGH_LENGTHS_UM = (20.0, 40.0)
NOISE_R_L_UM = 20.0
IDEAL_R_OHM = 100e3
NOISE_RESISTORS = ("xhigh", "high", "ideal", "behav")

# diffusion geometry as the repo's xschem netlists write it (nf = 1 here)
DIFFUSION = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


class DeviceTableError(RuntimeError):
    pass


# ---------------------------------------------------------------- names

def num(x: float) -> str:
    """A number as a node/figure name part: 0.15 -> 0p15, 3 -> 3."""
    return f"{x:g}".replace(".", "p").replace("-", "m")


def fig(key: str, expr: str) -> list:
    """.control lines that print one figure with numdgt digits: `fig_<key> = <value>`
    (echo would give only 6 digits). ngspice prints vector names in lower case."""
    v = f"fig_{key}".lower()
    return [f"let {v} = {expr}", f"print {v}"]


_FIG = re.compile(r"^(fig_\w+)\s*=\s*(\S+)\s*$", re.M)


def parse_figs(text: str) -> dict:
    out = {}
    for name, value in _FIG.findall(text):
        try:
            v = float(value)
        except ValueError:
            continue
        if math.isfinite(v):
            out[name[4:]] = v
    return out


def model(kind: str) -> str:
    return f"sky130_fd_pr__{kind}_01v8"


def mos(inst: str, kind: str, d: str, g: str, s: str, b: str, w: float, l: float) -> str:
    return f"X{inst} {d} {g} {s} {b} {model(kind)} L={l:g} W={w:g} nf=1 {DIFFUSION}"


def dev(inst: str, kind: str, param: str) -> str:
    """An op-point parameter of the model's transistor inside the kit subcircuit."""
    return f"@m.x{inst.lower()}.m{model(kind)}[{param}]"


def fet_key(kind: str, l: float, j: float, body: str) -> str:
    return f"fet_{kind[0]}_L{num(l)}_J{num(j)}_{body}"


# ---------------------------------------------------------------- deck parts

@dataclass
class Part:
    netlist: list
    control: list


def fet_part(kind: str, lengths=LENGTHS_UM, densities=DENSITIES_UA, bodies=("s", "r"),
             noise: bool = True) -> Part:
    """One device per (L, body): body 's' = at the source (source at the rail, noise measured),
    'r' = at the rail with |Vsb| = VSB_V. Per density: .dc of the gate, meas, two Newton steps
    on gm, .op (figures) and for 's' .noise (spectrum written to noise_<key>.txt)."""
    nmos = kind == "nfet"
    net, ctl = [], []
    for l in lengths:
        w = W_OVER_L * l
        for body in bodies:
            tag = f"{kind[0]}{num(l)}{body}"
            vs = (0.0 if body == "s" else VSB_V) if nmos else (VDD_V if body == "s" else VDD_V - VSB_V)
            vd = vs + VDS_V if nmos else vs - VDS_V
            bnode = f"s_{tag}" if body == "s" else ("0" if nmos else "vdd_rail")
            net += [mos(tag, kind, f"d_{tag}", f"g_{tag}", f"s_{tag}", bnode, w, l),
                    f"Vg_{tag} g_{tag} 0 dc {vs:g} ac 1",
                    f"Vd_{tag} d_{tag} 0 dc {vd:g}",
                    f"Vs_{tag} s_{tag} 0 dc {vs:g}"]
            if body == "s" and noise:
                # the drain current as a voltage, 1 V per A (a CCVS is noiseless)
                net.append(f"H_{tag} o_{tag} 0 Vd_{tag} 1")
            # |Vgs| up to VDD_V whatever the source voltage (the rail-body pfet needs more than its 1.3 V)
            lo, hi = (vs, vs + VDD_V) if nmos else (vs - VDD_V, vs)
            sgn = -1 if nmos else 1            # i(Vd) = sgn * |I_D|
            if body == "s":
                # the peak of gm/Id over a fine gate sweep (deep weak inversion), above a floor of
                # PEAK_FLOOR_A_PER_UM x W that keeps the junction leakage out
                key = f"pk_{kind[0]}_L{num(l)}"
                ctl += [f"dc Vg_{tag} {lo:g} {hi:g} {PEAK_STEP_V:g}",
                        f"let idabs = abs(i(Vd_{tag}))",
                        f"let gmid = abs(deriv(idabs))/idabs * (idabs ge {PEAK_FLOOR_A_PER_UM * w:g})",
                        "let pk = vecmax(gmid)",
                        "let atpk = gmid ge pk"]
                ctl += fig(f"{key}_gmid", "pk")
                ctl += fig(f"{key}_id", "vecmax(idabs * atpk)")
                ctl += fig(f"{key}_vgs", f"vecmax(abs(v(g_{tag}) - v(s_{tag})) * atpk)")
                ctl.append("destroy all")
            for j in densities:
                i_a = j * 1e-6 * w / l
                key = fet_key(kind, l, j, body)
                newton = "+" if nmos else "-"
                measured = f"(-i(Vd_{tag}))" if nmos else f"i(Vd_{tag})"
                ctl += [f"* {key}: I_D = {i_a:.6g} A",
                        f"dc Vg_{tag} {lo:g} {hi:g} {GATE_STEP_V:g}",
                        f"meas dc vg0 find v(g_{tag}) when i(Vd_{tag})={sgn * i_a:.6g}",
                        f"alter Vg_{tag} dc = $&vg0",
                        "op",
                        f"let vg1 = v(g_{tag}) {newton} ({i_a:.6g} - {measured})/abs({dev(tag, kind, 'gm')})",
                        f"alter Vg_{tag} dc = $&vg1",
                        "op",
                        f"let vg1 = v(g_{tag}) {newton} ({i_a:.6g} - {measured})/abs({dev(tag, kind, 'gm')})",
                        f"alter Vg_{tag} dc = $&vg1",
                        "op"]
                figs = {"vgs": f"abs(v(g_{tag}) - v(s_{tag}))", "id": f"abs(i(Vd_{tag}))"}
                for p in ("gm", "gds", "vth", "vdsat", "cgg"):
                    figs[p] = f"abs({dev(tag, kind, p)})"
                for name, expr in figs.items():
                    ctl += fig(f"{key}_{name}", expr)
                ctl.append("destroy all")
                if body == "s" and noise:
                    ctl += [f"noise v(o_{tag}) Vg_{tag} {NOISE_SWEEP}",
                            "setplot noise1",
                            f"wrdata noise_{key}.txt onoise_spectrum",
                            "destroy all"]
    if not nmos:
        net.append(f"Vrail_{kind} vdd_rail 0 {VDD_V:g}")
    return Part(net, ctl)


def switch_part(vs_list=SWITCH_VS_V, widths=SWITCH_RQ_WIDTHS_UM) -> Part:
    """nfet switches, gate at VDD, body at 0, drain = source = Vs. Per width: one device
    whose drain carries the .ac drive (R_on) and one whose gate does (C_gg)."""
    net = [f"Vg_sw g_sw 0 dc {VDD_V:g}"]
    ctl = []
    for w in widths:
        t = f"sw{num(w)}"
        net += [mos(t, "nfet", f"d_{t}", "g_sw", f"s_{t}", "0", w, SWITCH_L_UM),
                f"Vd_{t} d_{t} 0 dc 0 ac 1", f"Vs_{t} s_{t} 0 dc 0",
                mos(f"{t}c", "nfet", f"d_{t}c", f"g_{t}c", f"s_{t}c", "0", w, SWITCH_L_UM),
                f"Vg_{t}c g_{t}c 0 dc {VDD_V:g} ac 1", f"Vd_{t}c d_{t}c 0 dc 0", f"Vs_{t}c s_{t}c 0 dc 0"]
    for vs in vs_list:
        for w in widths:
            t = f"sw{num(w)}"
            ctl += [f"alter Vd_{t} dc = {vs:g}", f"alter Vs_{t} dc = {vs:g}",
                    f"alter Vd_{t}c dc = {vs:g}", f"alter Vs_{t}c dc = {vs:g}"]
        ctl.append("op")
        for w in widths:
            t = f"sw{num(w)}"
            key = f"sw_W{num(w)}_Vs{num(vs)}"
            figs = {p: dev(t, "nfet", p) for p in ("vth", "gds", "cgg", "qd", "qs", "leff", "weff")}
            for name, expr in figs.items():
                ctl += fig(f"{key}_{name}", expr)
        ctl += ["destroy all", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        for w in widths:
            t = f"sw{num(w)}"
            key = f"sw_W{num(w)}_Vs{num(vs)}"
            ctl += fig(f"{key}_ron", f"-1/real(i(Vd_{t}))")
            ctl += fig(f"{key}_cgg_ac", f"-imag(i(Vg_{t}c))/(2*pi*{AC_HZ:g})")
        ctl.append("destroy all")
    return Part(net, ctl)


def passive_part(noise: bool = True) -> Part:
    """MIM capacitors and xhigh_po resistors each on their own .ac source (zero bias); the
    resistor noise runs drive the resistor with an ideal current source."""
    net, ac = [], []
    for s in MIM_SIZES_UM:
        t = f"mim{num(s)}"
        net += [f"X{t} c_{t} 0 sky130_fd_pr__cap_mim_m3_1 W={s:g} L={s:g} MF=1 m=1", f"V_{t} c_{t} 0 dc 0 ac 1"]
        ac += fig(f"{t}_c", f"-imag(i(V_{t}))/(2*pi*{AC_HZ:g})")
    for w in XHIGH_WIDTHS_UM:
        for l in XHIGH_LENGTHS_UM:
            t = f"rx{num(w)}_{num(l)}"
            cell = ("X{t} r_{t} 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={l:g} mult=1 m=1" if w == 0.35 else
                    "X{t} r_{t} 0 0 sky130_fd_pr__res_xhigh_po W={w:g} L={l:g} mult=1 m=1")
            net += [cell.format(t=t, w=w, l=l), f"V_{t} r_{t} 0 dc 0 ac 1"]
            ac += fig(f"{t}_r", f"-1/real(i(V_{t}))")
    ctl = [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"] + ac + ["destroy all"]
    if noise:
        # the same resistors as above, fed by a current source, their own noise at the node
        noisy = {"xhigh": f"sky130_fd_pr__res_xhigh_po_0p35 L={NOISE_R_L_UM:g} mult=1 m=1",
                 "high": f"sky130_fd_pr__res_high_po_0p35 L={NOISE_R_L_UM:g} mult=1 m=1"}
        for name, cell in noisy.items():
            net += [f"Xn_{name} n_{name} 0 0 {cell}", f"I_{name} 0 n_{name} dc 0 ac 1"]
        net += [f"Rn_ideal n_ideal 0 {IDEAL_R_OHM:g}", f"I_ideal 0 n_ideal dc 0 ac 1",
                # a resistor whose value is an expression of a voltage, like xhigh_po's body
                f"Rn_behav n_behav 0 r = {{{IDEAL_R_OHM:g}*(1+1e-3*abs(v(n_behav)))}}",
                f"I_behav 0 n_behav dc 0 ac 1"]
        for name in NOISE_RESISTORS:
            ctl += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"] + fig(f"rn_{name}_r", f"real(v(n_{name}))") + [
                    "destroy all",
                    f"noise v(n_{name}) I_{name} lin 2 {AC_HZ:g} {2 * AC_HZ:g}",
                    "setplot noise1"] + fig(f"rn_{name}_en", "onoise_spectrum[0]") + ["destroy all"]
    return Part(net, ctl)


def deck(lib: Path, section: str, parts, title: str) -> str:
    lines = [f"* device table: {title}", f'.lib "{lib}" {section}', f".temp {TEMP_C:g}"]
    for p in parts:
        lines += p.netlist
    lines += [".control", "set numdgt=10"]
    for p in parts:
        lines += p.control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(lib: Path, section: str, seeds=SEEDS, sizes=MM_SIZES, densities=MM_DENSITIES_UA,
                  kinds=KINDS) -> str:
    """Per kind, size, density: diode-connected A and C fed the same current (dVgs = vA - vC);
    diode D and mirror B with B's drain held at D's voltage by a VCVS (dI/I = I_B/I - 1)."""
    net, per_seed = [f"Vrail vdd_rail 0 {VDD_V:g}"], []
    for kind in kinds:
        nmos = kind == "nfet"
        rail = "0" if nmos else "vdd_rail"
        for w, l in sizes:
            for j in densities:
                i_a = j * 1e-6 * w / l
                t = f"{kind[0]}{num(w)}_{num(l)}_{num(j)}"
                key = f"mm_{kind[0]}_W{num(w)}_L{num(l)}_J{num(j)}"
                for d in ("a", "c", "d"):
                    net.append(mos(f"{d}{t}", kind, f"g{d}_{t}", f"g{d}_{t}", rail, rail, w, l))
                    # nfet: the current flows into the diode node; pfet: out of it
                    net.append(f"I{d}_{t} 0 g{d}_{t} {i_a:.6g}" if nmos else f"I{d}_{t} g{d}_{t} 0 {i_a:.6g}")
                net += [mos(f"b{t}", kind, f"db_{t}", f"gd_{t}", rail, rail, w, l),
                        f"Vsense_{t} db_{t} eb_{t} 0",
                        f"E_{t} eb_{t} 0 gd_{t} 0 1"]
                ib = f"{'-' if nmos else ''}i(Vsense_{t})"
                per_seed += [(f"{key}_dvgs", f"v(ga_{t}) - v(gc_{t})"),
                             (f"{key}_dii", f"{ib}/{i_a:.6g} - 1")]
    ctl = [".control", "set numdgt=10"]
    for s in seeds:
        ctl += [f"setseed {s}", "mc_source", "op"]
        for name, expr in per_seed:
            ctl += fig(f"s{s}_{name}", expr)
        ctl.append("destroy all")
    head = [f"* device table: mismatch, {section}, seeds {seeds[0]}..{seeds[-1]}", f'.lib "{lib}" {section}',
            f".temp {TEMP_C:g}"]
    return "\n".join(head + net + ctl + [".endc", ".end", ""])


# ---------------------------------------------------------------- analysis

def fit_noise(f: np.ndarray, s_a2: np.ndarray) -> dict:
    """S(f) = K f^-alpha + S_white + B f^2 fitted with relative weights: BSIM4's fnoimod=1
    flicker noise is exactly K f^-alpha and its channel noise white; B f^2 is the thermal
    noise of the model's body resistors (rbodymod=1) reaching the drain through the junction
    capacitance, visible above ~100 MHz on the large devices. For each alpha the three
    coefficients are a non-negative linear least-squares problem; alpha by a bounded search.
    Returns K, alpha, white, B, the corner (K/white)^(1/alpha) and the largest relative residual."""
    from scipy.optimize import minimize_scalar, nnls
    f = np.asarray(f, float)
    s = np.asarray(s_a2, float)
    if np.any(s <= 0) or len(f) < 8:
        raise DeviceTableError("noise spectrum has non-positive values or too few points")

    def solve(alpha):
        a = np.column_stack([f ** -alpha, np.ones_like(f), f ** 2]) / s[:, None]
        scale = np.linalg.norm(a, axis=0)
        x, _ = nnls(a / scale, np.ones_like(f))
        x = x / scale
        return x, np.column_stack([f ** -alpha, np.ones_like(f), f ** 2]) @ x / s - 1

    r = minimize_scalar(lambda a: float(np.sum(solve(a)[1] ** 2)), bounds=(0.3, 2.0), method="bounded",
                        options=dict(xatol=1e-7))
    (k, white, b), resid = solve(r.x)
    if k <= 0 or white <= 0:
        raise DeviceTableError("noise spectrum is not 1/f plus white")
    alpha = float(r.x)
    return dict(k=k, alpha=alpha, white=white, b=b, corner_hz=(k / white) ** (1 / alpha),
                max_resid=float(np.max(np.abs(resid))))


def read_spectrum(path: Path) -> tuple[np.ndarray, np.ndarray]:
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1] ** 2


def fet_results(figs: dict, run_dir: Path, corner: str, kinds=KINDS, lengths=LENGTHS_UM,
                densities=DENSITIES_UA, noise: bool = True, bodies=("s", "r")) -> list:
    rows = []
    for kind in kinds:
        for l in lengths:
            w = W_OVER_L * l
            for j in densities:
                k = fet_key(kind, l, j, "s")
                g = lambda name, key=k: _need(figs, f"{key}_{name}")
                row = dict(kind=kind, corner=corner, l=l, w=w, j=j, id=g("id"), vgs=g("vgs"), vth=g("vth"),
                           vdsat=g("vdsat"), gm=g("gm"), gds=g("gds"), cgg=g("cgg"))
                for body in bodies:
                    got = _need(figs, f"{fet_key(kind, l, j, body)}_id")
                    want = j * 1e-6 * w / l
                    if abs(got / want - 1) > 1e-3:   # the simulator's reltol
                        raise DeviceTableError(f"{run_dir}: {fet_key(kind, l, j, body)} biased at "
                                               f"{got:.4g} A, not {want:.4g} A (see ngspice.log)")
                row["gm_id"] = row["gm"] / row["id"]
                row["gm_gds"] = row["gm"] / row["gds"]
                if "r" in bodies:
                    kr = fet_key(kind, l, j, "r")
                    row["vgs_rail"] = _need(figs, f"{kr}_vgs")
                    row["vth_rail"] = _need(figs, f"{kr}_vth")
                if noise:
                    f, s = read_spectrum(run_dir / f"noise_{k}.txt")
                    fit = fit_noise(f, s)
                    row["gamma"] = fit["white"] / (4 * K_BOLTZMANN * TEMP_K * row["gm"])
                    flick_v2 = fit["k"] * FLICKER_AT_HZ ** -fit["alpha"] / row["gm"] ** 2
                    row["flicker_nv_um"] = math.sqrt(flick_v2) * 1e9 * math.sqrt(w * l)
                    row["alpha"] = fit["alpha"]
                    row["corner_hz"] = fit["corner_hz"]
                    row["fit_resid"] = fit["max_resid"]
                rows.append(row)
    return rows


def peak_results(figs: dict, corner: str, kinds=KINDS, lengths=LENGTHS_UM) -> list:
    rows = []
    for kind in kinds:
        for l in lengths:
            k = f"pk_{kind[0]}_L{num(l)}"
            i_a = _need(figs, f"{k}_id")
            rows.append(dict(kind=kind, corner=corner, l=l, gm_id=_need(figs, f"{k}_gmid"),
                             j_pa=1e12 * i_a / W_OVER_L, vgs=_need(figs, f"{k}_vgs")))
    return rows


def switch_results(figs: dict, corner: str, vs_list=SWITCH_VS_V, widths=SWITCH_RQ_WIDTHS_UM) -> list:
    rows = []
    for w in widths:
        for vs in vs_list:
            k = f"sw_W{num(w)}_Vs{num(vs)}"
            g = lambda name, key=k: _need(figs, f"{key}_{name}")
            vth = g("vth")
            q = -(g("qd") + g("qs"))
            ron_ch = 1 / g("gds")
            rows.append(dict(corner=corner, w=w, vs=vs, ron=g("ron"), ron_ch=ron_ch, vth=vth,
                             vov=VDD_V - vs - vth, cgg=g("cgg_ac"), cgg_intr=g("cgg"), q=q,
                             leff=g("leff"), weff=g("weff"), rq_ch=ron_ch * q, rq=g("ron") * q,
                             mu_cm2=1e4 * g("leff") ** 2 / (ron_ch * q)))
    return rows


def passive_results(figs: dict, corner: str, noise: bool = True) -> dict:
    (s1, s2) = MIM_SIZES_UM
    c1, c2 = _need(figs, f"mim{num(s1)}_c"), _need(figs, f"mim{num(s2)}_c")
    # C = ca * W L + cp * 2 (W + L), square devices: two equations, two unknowns
    a = np.array([[s1 * s1, 4 * s1], [s2 * s2, 4 * s2]])
    ca, cp = np.linalg.solve(a, np.array([c1, c2]))
    out = dict(corner=corner, c_small=c1, c_large=c2, ca_ff_um2=ca * 1e15, cp_ff_um=cp * 1e15)
    for w in XHIGH_WIDTHS_UM:
        (l1, l2) = XHIGH_LENGTHS_UM
        r1 = _need(figs, f"rx{num(w)}_{num(l1)}_r")
        r2 = _need(figs, f"rx{num(w)}_{num(l2)}_r")
        rs = (r2 - r1) / (l2 - l1) * w           # Ohm per drawn square
        out[f"r_{num(w)}_{num(l1)}"] = r1
        out[f"r_{num(w)}_{num(l2)}"] = r2
        out[f"rs_{num(w)}"] = rs
        out[f"rend_{num(w)}"] = (r1 - rs * l1 / w) / 2   # per end: heads and length offsets
    if noise:
        for name in NOISE_RESISTORS:
            r = _need(figs, f"rn_{name}_r")
            en = _need(figs, f"rn_{name}_en")
            out[f"noise_{name}_r"] = r
            out[f"noise_{name}_ratio"] = en ** 2 / (4 * K_BOLTZMANN * TEMP_K * r)
    return out


def mismatch_results(figs: dict, corner: str, seeds=SEEDS, sizes=MM_SIZES, densities=MM_DENSITIES_UA,
                     kinds=KINDS) -> list:
    rows = []
    for kind in kinds:
        for w, l in sizes:
            for j in densities:
                key = f"mm_{kind[0]}_W{num(w)}_L{num(l)}_J{num(j)}"
                dv = np.array([_need(figs, f"s{s}_{key}_dvgs") for s in seeds])
                di = np.array([_need(figs, f"s{s}_{key}_dii") for s in seeds])
                sd_v = float(np.std(dv, ddof=1))
                rows.append(dict(kind=kind, corner=corner, w=w, l=l, j=j, n=len(seeds),
                                 sigma_dvgs_mv=1e3 * sd_v, avt_mv_um=1e3 * sd_v * math.sqrt(w * l),
                                 sigma_di_pct=100 * float(np.std(di, ddof=1)),
                                 mean_dvgs_mv=1e3 * float(np.mean(dv))))
    return rows


def _need(figs: dict, name: str) -> float:
    if name.lower() not in figs:
        raise DeviceTableError(f"ngspice printed no figure {name}")
    return figs[name.lower()]


# ---------------------------------------------------------------- the kit's own numbers (for checks)

def kit_mismatch_vth() -> dict:
    """sw_mm_vth0 of nfet_01v8/pfet_01v8 from the kit's models_global.spice (V um, per device)."""
    text = (kit.ngspice_full_lib().parent / "continuous" / "models_global.spice").read_text()
    out = {}
    for kind in KINDS:
        m = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}_01v8\s*=\s*([0-9.eE+-]+)", text)
        if m:
            out[kind] = float(m.group(1))
    return out


def ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    except (OSError, subprocess.SubprocessError):
        return "ngspice (version unknown)"
    m = re.search(r"ngspice-(\S+)", out)
    return f"ngspice {m.group(1)}" if m else "ngspice"


def kit_version() -> str:
    try:
        info = json.loads((kit.kit_dir() / ".config" / "nodeinfo.json").read_text())
        return (f"open_pdks {info['build']['open_pdks']}, sky130_fd_pr "
                f"{info['reference']['sky130_fd_pr'][:10]}")
    except (OSError, KeyError, ValueError):
        return "version unknown"


# ---------------------------------------------------------------- running

def run_jobs(jobs: list, n_jobs: int) -> list:
    n = max(1, min(n_jobs, ngspice.workers()))
    dirs = [Path(j[1]).resolve() for j in jobs]
    if len(set(dirs)) != len(dirs):
        raise DeviceTableError("two runs would share one run folder")
    with ThreadPoolExecutor(max_workers=n) as pool:
        return list(pool.map(lambda j: ngspice.run_deck(*j), jobs))


def check(result: ngspice.RunResult) -> dict:
    """The run's figures; any ngspice error (a failed meas leaves the bias of the point
    before, for instance) fails the whole table."""
    text = result.log.read_text(errors="replace")
    errors = [ln for ln in text.splitlines() if re.match(r"\s*error\b", ln, re.I)]
    if result.returncode != 0 or errors:
        raise DeviceTableError(f"{result.run_dir}: ngspice exit {result.returncode}, "
                               f"{len(errors)} error lines, first {errors[:1]} (see {result.log})")
    return parse_figs(text)


def corner_jobs(lib: Path, corner: str, build: Path) -> list:
    """Per corner one run per FET kind and one for the switch and passives: the .dc sweeps
    evaluate every device of the circuit, so FETs of the other kind would only cost time."""
    jobs = [(deck(lib, corner, [fet_part(k)], f"{k}_01v8 at {corner}"), build / f"fet_{k}_{corner}", "fet")
            for k in KINDS]
    jobs.append((deck(lib, corner, [switch_part(), passive_part()], f"switch and passives at {corner}"),
                 build / f"swpas_{corner}", "swpas"))
    return jobs


def rc_library(build: Path) -> Path:
    """The reduced library for the R/C corner sections, generated from the kit (never committed)."""
    return kit.fast_library(sections=RC_CORNERS, out=build / "kit" / "sky130_fast_rc.lib.spice")


def measure(build: Path = DEFAULT_BUILD, n_jobs: int = 2) -> dict:
    kit.require_kit()
    # absolute: every deck runs in its own folder, where a relative library path finds nothing
    build = Path(build).resolve()
    lib = kit.ngspice_lib()
    rc_lib = rc_library(build)
    jobs = []
    for c in CORNERS:
        jobs.append((mismatch_deck(lib, f"{c}_mm"), build / f"mismatch_{c}", "mismatch"))
    for c in CORNERS:
        jobs += corner_jobs(lib, c, build)
    for c in RC_CORNERS:
        jobs.append((deck(rc_lib, c, [passive_part(noise=False)], f"passives at {c}"), build / f"rc_{c}", "rc"))
    t0 = time.time()
    results = run_jobs(jobs, n_jobs)
    wall = time.time() - t0
    out = dict(fet=[], peak=[], switch=[], passive=[], mismatch=[], wall_s=wall,
               cpu_s=sum(r.cpu_s for r in results))
    for r in results:
        figs = check(r)
        section = r.run_dir.name.rsplit("_", 1)[1]
        if r.name == "mismatch":
            out["mismatch"] += mismatch_results(figs, section)
        elif r.name == "fet":
            kinds = (r.run_dir.name.split("_")[1],)
            out["fet"] += fet_results(figs, r.run_dir, section, kinds=kinds)
            out["peak"] += peak_results(figs, section, kinds=kinds)
        elif r.name == "swpas":
            out["switch"] += switch_results(figs, section)
            out["passive"].append(passive_results(figs, section))
        else:
            out["passive"].append(passive_results(figs, section, noise=False))
    return out


# ---------------------------------------------------------------- report

def _table(header: list, rows: list) -> list:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out + [""]


def _g(x: float, digits: int = 3) -> str:
    return f"{x:.{digits}g}"


def _f(x: float, decimals: int) -> str:
    return f"{x:.{decimals}f}"


def report(res: dict) -> str:
    ut = K_BOLTZMANN * TEMP_K / Q_ELECTRON
    lines = [
        "# SKY130 device table for the chopper op-amp's hand analysis",
        "",
        f"Generated by `make device-table` (`{COMMAND}`, chopflow/device_table.py); do not edit, regenerate. "
        f"Measured with {ngspice_version()} on the kit's continuous models "
        f"({kit_version()}; the reduced library of `chopflow.kit.ngspice_lib()`, and for ll/hh one "
        f"generated the same way), {TEMP_C:g} C, one ngspice process per corner and kind, run folders under "
        f"`build/device_table/`. tests/test_device_table.py regenerates the whole page and fails on the first "
        f"line that differs, and re-measures entries against it.",
        "",
        "## 1. nfet_01v8 and pfet_01v8",
        "",
        f"pfet: magnitudes of Vgs, Vth, Vdsat. nf = 1, W = {W_OVER_L:g} L (so I_D = 10 x the density), diffusion ad/as/pd/ps/nrd/nrs as the repo's "
        f"netlists write them, |Vds| = {VDS_V:g} V, body at source (source at 0 V / {VDD_V:g} V). "
        f"The gate voltage is found by a .dc sweep and two Newton steps on gm (current within 0.1 %, the simulator's reltol). "
        f"Vgs rail: the same current with the body at the rail (0 V / {VDD_V:g} V) and |Vsb| = {VSB_V:g} V "
        f"(source at {VSB_V:g} V / {VDD_V - VSB_V:g} V, same |Vds|). Vth and Vdsat are the model's op-point "
        f"values. Noise: .noise of the drain current into an ideal source, gate on an ideal source, "
        f"10 points per decade from 1 Hz to 1 GHz, fitted exactly by S_id = K/f^a + S_white "
        f"+ B f^2 (the model's form; B f^2 is the body-resistor noise through the junction capacitance, "
        f"seen above ~100 MHz on large devices). gamma = S_white/(4kT gm). 1/f: the 1/f part alone referred to the gate at "
        f"1 kHz, sqrt(K/1e3^a)/gm, times sqrt(W L) in um (drawn), in nV um/rtHz: divide by sqrt(W L) of "
        f"your device. fc: where the 1/f part equals S_white, for this W and L and current. "
        f"Vdsat marked * where it exceeds |Vds| = {VDS_V:g} V (the device is then in the linear region: "
        f"gm/gds is low for that reason).",
        "",
    ]
    hdr = ["L um", "W um", "I_D/(W/L) uA", "I_D uA", "Vgs V", "Vgs rail V", "Vth V", "Vdsat V", "gm/Id 1/V",
           "gm/gds", "gamma", "1/f@1k nV um/rtHz", "a", "fc Hz"]
    for kind in KINDS:
        for c in CORNERS:
            rows = [r for r in res["fet"] if r["kind"] == kind and r["corner"] == c]
            lines += [f"### {kind}_01v8 {c}", ""]
            lines += _table(hdr, [[_g(r["l"]), _g(r["w"]), _g(r["j"]), _g(r["id"] * 1e6, 4), _f(r["vgs"], 4),
                                   _f(r["vgs_rail"], 4), _f(r["vth"], 4),
                                   _f(r["vdsat"], 4) + ("*" if r["vdsat"] > VDS_V else ""), _g(r["gm_id"], 4),
                                   _g(r["gm_gds"], 3), _f(r["gamma"], 3), _g(r["flicker_nv_um"], 3),
                                   _f(r["alpha"], 3), _g(r["corner_hz"], 3)] for r in rows])

    lines += [
        f"gm/Id peak: the largest gm/Id of a {PEAK_STEP_V * 1e3:g} mV gate sweep (same devices, body at source, "
        f"|Vds| = {VDS_V:g} V, d ln I_D/d Vgs), above {PEAK_FLOOR_A_PER_UM:g} A per um of width (junction "
        f"leakage stays below it); n = 1/(Ut gm/Id) with Ut = kT/q = {1e3 * ut:.2f} mV. A peak at |Vgs| near 0 "
        f"means the device is already in weak inversion at zero gate drive (the search ends there).",
        "",
    ]
    hdr = ["device", "L um"] + [f"peak gm/Id {c} 1/V" for c in CORNERS] + ["n tt", "I_D/(W/L) at peak tt pA",
                                                                           "Vgs at peak tt V"]
    rows = []
    for kind in KINDS:
        for l in LENGTHS_UM:
            sel = {r["corner"]: r for r in res["peak"] if r["kind"] == kind and r["l"] == l}
            rows.append([f"{kind}_01v8", _g(l)] + [_f(sel[c]["gm_id"], 2) for c in CORNERS]
                        + [_f(1 / (ut * sel[TYPICAL]["gm_id"]), 3), _g(sel[TYPICAL]["j_pa"], 3), _f(sel[TYPICAL]["vgs"], 3)])
    lines += ["### gm/Id peak", ""] + _table(hdr, rows)

    mm = res["mismatch"]
    seeds = mm[0]["n"] if mm else 0
    mmk = kit_mismatch_vth()
    lines += [
        "## 2. Mismatch",
        "",
        f"Sections tt_mm/ss_mm/ff_mm, seeds {SEEDS[0]}..{SEEDS[-1]} ({seeds} samples, `setseed N` then "
        f"`mc_source` in one .control block per corner), body at source = rail, I_D = density x W/L. "
        f"sigma dVgs: two diode-connected devices fed the same current (pair difference; one device is "
        f"1/sqrt(2) of it). A_vt = sigma(dVgs) sqrt(W L), Pelgrom's pair convention (sigma of the pair "
        f"difference = A_vt/sqrt(W L)). sigma dI/I: a 1:1 mirror, output drain held at the diode's voltage "
        f"(same Vgs and Vds). The same seeds draw the same mismatch in every corner, so A_vt hardly moves "
        f"between corners. A sigma from {seeds} samples is known to about +-{100 / math.sqrt(2 * (seeds - 1)):.0f} % (1 sigma).",
        "",
    ]
    hdr = ["device", "W/L um", "I_D/(W/L) uA", "sigma dVgs tt mV"] + [f"A_vt {c} mV um" for c in CORNERS] + \
          [f"sigma dI/I {c} %" for c in CORNERS]
    rows = []
    for kind in KINDS:
        for w, l in MM_SIZES:
            for j in MM_DENSITIES_UA:
                sel = {r["corner"]: r for r in mm if r["kind"] == kind and r["w"] == w and r["l"] == l and r["j"] == j}
                rows.append([f"{kind}_01v8", f"{w:g}/{l:g}", _g(j), _f(sel[TYPICAL]["sigma_dvgs_mv"], 3)]
                            + [_f(sel[c]["avt_mv_um"], 2) for c in CORNERS]
                            + [_f(sel[c]["sigma_di_pct"], 2) for c in CORNERS])
    lines += ["### mismatch", ""] + _table(hdr, rows)

    sw = res["switch"]
    lines += [
        "## 3. The chopper switch",
        "",
        f"nfet_01v8 W/L = {SWITCH_W_UM:g}/{SWITCH_L_UM:g}, nf = 1, gate {VDD_V:g} V, body 0 V, drain = source = Vs. "
        f"Ron: terminal resistance from .ac at {AC_HZ:g} Hz with 0 V across the switch (equal to a 1 mV DC "
        f"step within 0.1 %); it includes the model's diffusion resistances rsh*nrd/nrs. Ron ch: the channel part, "
        f"1/gds of the op point. Vth: the model's op-point vth (body effect and Vds = 0 included); "
        f"Vov = {VDD_V:g} - Vs - Vth. Cgg: .ac gate current at {AC_HZ:g} Hz with source and drain held, overlap "
        f"and fringe included.",
        "",
    ]
    hdr = ["Vs V"] + [f"Ron {c} kOhm" for c in CORNERS] + [f"Ron ch {c} kOhm" for c in CORNERS] + \
          [f"Vth {c} V" for c in CORNERS] + [f"Vov {c} mV" for c in CORNERS] + [f"Cgg {c} fF" for c in CORNERS]
    rows = []
    for vs in SWITCH_VS_V:
        sel = {r["corner"]: r for r in sw if r["w"] == SWITCH_W_UM and r["vs"] == vs}
        rows.append([_g(vs)] + [_g(sel[c]["ron"] / 1e3, 4) for c in CORNERS]
                    + [_g(sel[c]["ron_ch"] / 1e3, 4) for c in CORNERS]
                    + [_f(sel[c]["vth"], 4) for c in CORNERS]
                    + [_f(1e3 * sel[c]["vov"], 1) for c in CORNERS]
                    + [_f(1e15 * sel[c]["cgg"], 3) for c in CORNERS])
    lines += ["### switch", ""] + _table(hdr, rows)
    lines += [
        f"R_on Q_channel at tt, L = {SWITCH_L_UM:g} um: Q = -(qd + qs), the inversion charge of the model's "
        f"op point (Vds = 0); Ron ch Q should be L^2/mu whatever W; mu = Leff^2/(Ron ch Q) with Leff "
        f"from the op point.",
        "",
    ]
    hdr = ["W um", "Vs V", "Ron kOhm", "Ron ch kOhm", "Q fC", "Ron ch Q ps", "Ron Q ps", "Leff um", "mu cm2/Vs"]
    rows = [[_g(r["w"]), _g(r["vs"]), _g(r["ron"] / 1e3, 4), _g(r["ron_ch"] / 1e3, 4), _f(r["q"] * 1e15, 3),
             _f(r["rq_ch"] * 1e12, 3), _f(r["rq"] * 1e12, 3), _f(r["leff"] * 1e6, 4), _f(r["mu_cm2"], 0)]
            for r in sw if r["corner"] == TYPICAL and r["vs"] in SWITCH_RQ_VS_V]
    lines += ["### switch R_on Q", ""] + _table(hdr, rows)

    pas = {p["corner"]: p for p in res["passive"]}
    order = [c for c in CORNERS + RC_CORNERS if c in pas]
    lines += [
        "## 4. Passives",
        "",
        f"cap_mim_m3_1, W = L = {MIM_SIZES_UM[0]:g} and {MIM_SIZES_UM[1]:g} um, .ac at {AC_HZ:g} Hz; "
        f"C = Ca W L + Cp 2 (W + L) solved from the two. res_xhigh_po at w = 0.35 (the _0p35 cell) and "
        f"1.41 um (the generic cell), L = {XHIGH_LENGTHS_UM[0]:g} and {XHIGH_LENGTHS_UM[1]:g} um, .ac at "
        f"0 V bias: Rs per drawn square = (R(40) - R(20))/20 um x w; R end = (R(20) - Rs 20/w)/2, so that "
        f"R = Rs L/w + 2 R end: the head resistance minus the model's 0.06 um body-length reduction "
        f"(negative for the narrow resistor, whose body is 7.4 kOhm/um). The kit's tt/ss/ff sections all read the nominal R and C "
        f"parameters; its R/C corners are the sections ll (low R, low C) and hh (high R, high C), measured "
        f"here for R and C only.",
        "",
    ]
    hdr = ["section", f"C {MIM_SIZES_UM[0]:g}x{MIM_SIZES_UM[0]:g} pF", f"C {MIM_SIZES_UM[1]:g}x{MIM_SIZES_UM[1]:g} pF",
           "Ca fF/um2", "Cp fF/um"]
    rows = [[c, _f(pas[c]["c_small"] * 1e12, 4), _f(pas[c]["c_large"] * 1e12, 4), _f(pas[c]["ca_ff_um2"], 4),
             _f(pas[c]["cp_ff_um"], 4)] for c in order]
    lines += ["### mim", ""] + _table(hdr, rows)
    hdr = ["section", "R 0.35x20 kOhm", "Rs w 0.35 Ohm/sq", "R end w 0.35 Ohm", "R 1.41x20 kOhm",
           "Rs w 1.41 Ohm/sq", "R end w 1.41 Ohm"]
    rows = [[c, _g(pas[c]["r_0p35_20"] / 1e3, 5), _g(pas[c]["rs_0p35"], 5), _g(pas[c]["rend_0p35"], 4),
             _g(pas[c]["r_1p41_20"] / 1e3, 5), _g(pas[c]["rs_1p41"], 5), _g(pas[c]["rend_1p41"], 4)] for c in order]
    lines += ["### xhigh_po", ""] + _table(hdr, rows)
    tt = pas[TYPICAL]
    lines += [
        f"Resistor noise, tt, .noise of the node voltage with the resistor fed by an ideal current "
        f"source, against 4kTR with R from .ac:",
        "",
    ]
    hdr = ["resistor", "R kOhm", "S_v/(4kTR)"]
    names = {"xhigh": f"res_xhigh_po_0p35 L={NOISE_R_L_UM:g}", "high": f"res_high_po_0p35 L={NOISE_R_L_UM:g}",
             "ideal": f"R {IDEAL_R_OHM / 1e3:g}k (control)",
             "behav": f"R = {IDEAL_R_OHM / 1e3:g}k x (1 + 1e-3 abs(v)) (control)"}
    rows = [[names[n], _g(tt[f"noise_{n}_r"] / 1e3, 5), _f(tt[f"noise_{n}_ratio"], 4)] for n in names]
    lines += ["### resistor noise", ""] + _table(hdr, rows)

    # ---- checks
    lines += ["## Checks and notes", ""]
    lines += check_notes(res, mmk)
    lines.append("")
    return "\n".join(lines)


def check_notes(res: dict, mmk: dict) -> list:
    """The page's checks and notes from the measured rows: each range printed least..greatest
    over its rows (whatever their order), each "up to" or "at most" the greatest; mmk is
    kit_mismatch_vth()'s per-kind sw_mm_vth0."""
    ut = K_BOLTZMANN * TEMP_K / Q_ELECTRON
    sw = res["switch"]
    tt = {p["corner"]: p for p in res["passive"]}[TYPICAL]
    lines = []
    for kind in KINDS:
        pk = [r for r in res["peak"] if r["kind"] == kind and r["corner"] == TYPICAL]
        ns = [1 / (ut * r["gm_id"]) for r in pk]
        lines.append(f"- {kind} deep weak inversion (peak gm/Id, tt): {min(r['gm_id'] for r in pk):.1f}.."
                     f"{max(r['gm_id'] for r in pk):.1f} 1/V, n = {min(ns):.2f}..{max(ns):.2f}, reached at "
                     f"{min(r['j_pa'] for r in pk):.2g}..{max(r['j_pa'] for r in pk):.2g} pA per square.")
    jw = min(DENSITIES_UA)
    for kind in KINDS:
        wi = [r for r in res["fet"] if r["kind"] == kind and r["corner"] == TYPICAL and r["j"] == jw]
        pk = {r["l"]: r["gm_id"] for r in res["peak"] if r["kind"] == kind and r["corner"] == TYPICAL}
        frac = [r["gm_id"] / pk[r["l"]] for r in wi]
        shot = [r["gamma"] * 4 * K_BOLTZMANN * TEMP_K * r["gm"] / (2 * Q_ELECTRON * r["id"]) for r in wi]
        lines.append(f"- {kind} at {jw:g} uA/sq (tt, every L): gm/Id {min(r['gm_id'] for r in wi):.1f}.."
                     f"{max(r['gm_id'] for r in wi):.1f} 1/V, {100 * min(frac):.0f}..{100 * max(frac):.0f} % of "
                     f"its peak; white drain noise S_white/(2 q I_D) = {min(shot):.2f}..{max(shot):.2f}, "
                     f"gamma = {min(r['gamma'] for r in wi):.2f}..{max(r['gamma'] for r in wi):.2f}.")
    n_pk = {k: [1 / (ut * r["gm_id"]) for r in res["peak"] if r["kind"] == k and r["corner"] == TYPICAL] for k in KINDS}
    shot_n = [r["gamma"] * 4 * K_BOLTZMANN * TEMP_K * r["gm"] / (2 * Q_ELECTRON * r["id"])
              for r in res["fet"] if r["kind"] == "nfet" and r["corner"] == TYPICAL and r["j"] == jw]
    g_n = max(r["gamma"] for r in res["fet"] if r["kind"] == "nfet")
    plateau = [r["gm_id"] for r in res["fet"] if r["kind"] == "pfet" and r["corner"] == TYPICAL and r["l"] >= 0.5
               and r["j"] <= 0.1]
    pk_p = [r for r in res["peak"] if r["kind"] == "pfet" and r["corner"] == TYPICAL and r["l"] >= 0.5]
    lines.append(f"- In weak inversion a long-channel device has S_white = 2 q I_D, i.e. gamma = n/2 "
                 f"({min(n_pk['nfet']) / 2:.2f}..{max(n_pk['nfet']) / 2:.2f} for the nfet with the n above). "
                 f"The nfet model gives {min(shot_n):.1f}..{max(shot_n):.1f} x 2 q I_D near weak inversion and "
                 f"gamma up to {g_n:.2f} in moderate/strong inversion: the simulated white noise of an nfet pair "
                 f"is well above the textbook gamma = 2/3. The pfet at {jw:g} uA/sq is still in moderate "
                 f"inversion (L >= 0.5: gm/Id {min(plateau):.1f}..{max(plateau):.1f} 1/V from {jw:g} to 0.1 "
                 f"uA/sq, a plateau; {min(r['gm_id'] for r in pk_p):.1f}..{max(r['gm_id'] for r in pk_p):.1f} "
                 f"1/V only at {min(r['j_pa'] for r in pk_p):.1f}..{max(r['j_pa'] for r in pk_p):.1f} pA/sq), "
                 f"so S_white < 2 q I_D there is no contradiction.")
    g_all = [r["gamma"] for r in res["fet"]]
    lines.append(f"- gamma over every row: {min(g_all):.2f}..{max(g_all):.2f}. The models use tnoimod = 1 "
                 f"(holistic channel noise with tnoia/tnoib/rnoia/rnoib); the nfet's grows with inversion "
                 f"(nonzero tnoib), the pfet's much less.")
    resid = max(r["fit_resid"] for r in res["fet"])
    alphas = {k: sorted({round(r["alpha"], 2) for r in res["fet"] if r["kind"] == k}) for k in KINDS}
    lines.append(f"- the 1/f + white (+ f^2) fit leaves at most {100 * resid:.2g} % on any spectrum point "
                 f"(91 points, 1 Hz..1 GHz); exponents found: "
                 + ", ".join(f"{k} {'/'.join(f'{a:g}' for a in v)}" for k, v in alphas.items())
                 + " (the models' ef).")
    factors = {"nfet": "before the geometry factors the nfet's delvto multiplies it by, "
                       "(0.008*8/l+0.992)(0.035*7/w+0.965)(0.001*56/(w l)+0.999), above 1 at short L and small W",
               "pfet": "the pfet's delvto applies no geometry factor to it"}
    for kind in KINDS:
        if kind in mmk:
            lines.append(f"- {kind}: the kit's sw_mm_vth0 is {1e3 * mmk[kind]:.3f} mV um per device, "
                         f"{1e3 * math.sqrt(2) * mmk[kind]:.2f} mV um for a pair ({factors[kind]}). It is the "
                         f"FET models' only mismatch term (a Vth shift; the tox term is commented out), so "
                         f"sigma dI/I is gm/Id x sigma dVth.")
    rq = [r for r in sw if r["corner"] == TYPICAL and r["vs"] in SWITCH_RQ_VS_V]
    strong = [r for r in rq if r["vov"] > 0.3]
    lines.append(f"- Ron ch Q_channel at tt: {min(r['rq_ch'] for r in strong) * 1e12:.3f}.."
                 f"{max(r['rq_ch'] for r in strong) * 1e12:.3f} ps over W and Vs where Vov > 0.3 V "
                 f"(width-independent, as L^2/mu should be); near threshold the product grows "
                 f"(up to {max(r['rq_ch'] for r in rq) * 1e12:.3f} ps) as the charge is no longer all mobile "
                 f"strong-inversion charge.")
    lines.append(f"- xhigh_po noise: the model's body resistor is a voltage-dependent expression, which "
                 f"ngspice treats as noiseless (the control row: ratio {tt['noise_behav_ratio']:.3f}); "
                 f"only the two heads make noise (ratio "
                 f"{tt['noise_xhigh_ratio']:.4f} above). Circuits with xhigh_po resistors are too "
                 f"quiet in .noise: their thermal noise is missing but for that fraction; res_high_po's body is a "
                 f"plain resistor model "
                 f"(ratio {tt['noise_high_ratio']:.3f}).")
    return lines


# ---------------------------------------------------------------- reading the page back

def read_tables(text: str) -> dict:
    """{'### heading text': [row dict header -> cell]} for every table under a ### heading."""
    tables, heading, header = {}, None, None
    for line in text.splitlines():
        if line.startswith("### "):
            heading, header = line[4:].strip(), None
            continue
        if heading is None or not line.startswith("|"):
            if header is not None and not line.startswith("|"):
                heading, header = None, None
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            tables[heading] = []
        elif all(set(c) <= set("-:") for c in cells):
            continue
        else:
            tables[heading].append(dict(zip(header, cells)))
    return tables


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog=COMMAND, description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", type=Path, default=DEFAULT_OUT)
    ap.add_argument("--build", type=Path, default=DEFAULT_BUILD)
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default 2)")
    args = ap.parse_args(argv)
    try:
        t0 = time.time()
        res = measure(args.build, args.jobs)
        text = report(res)
    except (kit.NoKitError, DeviceTableError) as e:
        print(e, file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out} in {time.time() - t0:.1f} s (ngspice {res['wall_s']:.1f} s wall, "
          f"{res['cpu_s']:.1f} s CPU)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
