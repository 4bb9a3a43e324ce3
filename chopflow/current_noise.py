"""Input current noise of a chopper amplifier, after Kusuda, "Analysis of input current
noise and even-order harmonic folding in chopper op-amps", sections II-V, eq. 1-14. SI units
throughout: F, Hz, V, A, Ohm, K.
Every noise density is one-sided, in A/rtHz or V/rtHz. Where the printed equation is
misprinted the function follows the physics;
"Input current noise of a chopper amplifier: the source, its errata, and how we use it",
section "Errata (printed form, corrected form used by the module)", lists each erratum.

C_IN convention (the one for which section II, eq. 3 holds): the capacitance from each input
to the pair's common node under a differential drive, i.e. twice the pin-to-pin
differential capacitance. At each chopping edge (2*f_CHOP per second) the charge
C_IN * v_d flows into the input, v_d being the differential input voltage then.

    python -m chopflow.current_noise {terms,fold,extract,worked-case} ... [--json]

`terms` computes the source's figure-6 case (both pins held, eq. 5's full kT/C): it says so in
its help and output. The op-amp's own current noise in a user's circuit, as the flow predicts
it, is `python -m chopflow.predict_noise`.
"""
from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

K_BOLTZMANN = 1.380649e-23       # J/K (the source rounds to 1.38e-23)
Q_ELECTRON = 1.602176634e-19     # C (the source rounds to 1.60e-19)
SOURCE_TEMP_K = 300.0            # Table 1

# The source's worked case (Table 1, section IV) and the figures it prints.
WORKED_CASE = dict(fchop_hz=200e3, cin_f=10e-12, cgate_sw_f=30e-15, vov_sw_v=0.5, temp_k=300.0,
                   en_rms_v={1: 68e-6, 10: 11e-6})
SOURCE_FIGURES = {  # A/rtHz; 'computed' read from the text of sections IV/V, 'measured' from V/VII
    "gin": 0.26e-12,              # eq. 5, flat over gain (figure 6)
    "sampled": {1: 0.61e-12},     # eq. 12 at gain 1 (figure 6; 2*C_IN*sqrt(f)*68 uV)
    "measured_total": {1: 0.77e-12, 10: 0.28e-12},
    "sampled_share_of_total_g10": 0.07,   # "only increases the total by 7 % at gain 10"
}


# ---------------------------------------------------------------- argument checks

def _positive(name: str, value) -> float:
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(v) or v <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return v


def _finite(name: str, value) -> float:
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(v):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return v


def _non_negative(name: str, value) -> float:
    v = _finite(name, value)
    if v < 0:
        raise ValueError(f"{name} must be >= 0, got {value!r}")
    return v


def _psd(freq_hz, en_v_rthz) -> tuple[np.ndarray, np.ndarray]:
    """A one-sided noise density given as arrays: frequencies strictly increasing and >= 0,
    densities finite and >= 0, at least two points."""
    f = np.asarray(freq_hz, dtype=float)
    e = np.asarray(en_v_rthz, dtype=float)
    if f.ndim != 1 or e.ndim != 1 or f.size != e.size:
        raise ValueError(f"freq_hz and en_v_rthz must be 1-D arrays of one length, got {f.shape} and {e.shape}")
    if f.size < 2:
        raise ValueError("freq_hz must hold at least two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(e))):
        raise ValueError("freq_hz and en_v_rthz must be finite")
    if np.any(f < 0):
        raise ValueError(f"freq_hz has negative frequencies (min {f.min():g} Hz): give a one-sided density")
    if np.any(np.diff(f) <= 0):
        i = int(np.argmax(np.diff(f) <= 0))
        raise ValueError(f"freq_hz must be strictly increasing (point {i + 1}: {f[i + 1]:g} after {f[i]:g} Hz)")
    if np.any(e < 0):
        raise ValueError(f"en_v_rthz has negative densities (min {e.min():g} V/rtHz)")
    return f, e


# ---------------------------------------------------------------- section II

def shot_noise(fchop_hz, cgate_sw_f, vov_sw_v) -> float:
    """Eq. (1): shot noise of the switches' channel charge, sqrt(2 q I_q_ave) with
    I_q_ave = 2 f_CHOP (W L C_ox)_SW (V_GS - V_TH)_SW. A/rtHz.
    The product cgate_sw_f * vov_sw_v is the channel charge; the strong-inversion
    form needs a positive overdrive."""
    f = _positive("fchop_hz", fchop_hz)
    c = _positive("cgate_sw_f", cgate_sw_f)
    v = _positive("vov_sw_v", vov_sw_v)
    return math.sqrt(4 * Q_ELECTRON * f * c * v)


def ktc_noise(cgate_sw_f, fchop_hz, temp_k=SOURCE_TEMP_K) -> float:
    """Eq. (2): kTC noise charge of the switch gate capacitance, carried into the
    input at each chop: sqrt(8 k T (W L C_ox)_SW f_CHOP). A/rtHz."""
    c = _positive("cgate_sw_f", cgate_sw_f)
    f = _positive("fchop_hz", fchop_hz)
    t = _positive("temp_k", temp_k)
    return math.sqrt(8 * K_BOLTZMANN * t * c * f)


def dynamic_input_current(cin_f, fchop_hz, vin_v) -> float:
    """Eq. (3), and eq. (6)/(7) for a 2 f_CHOP input peaking at the edges or its RMS:
    I_IN_ave = 2 C_IN f_CHOP V_IN. A (sign of vin_v)."""
    return dynamic_conductance(cin_f, fchop_hz) * _finite("vin_v", vin_v)


def dynamic_conductance(cin_f, fchop_hz) -> float:
    """Eq. (4): G_IN_ave = I_IN_ave / V_IN_DC = 2 C_IN f_CHOP. S."""
    return 2 * _positive("cin_f", cin_f) * _positive("fchop_hz", fchop_hz)


def gin_thermal_noise(cin_f, fchop_hz, temp_k=SOURCE_TEMP_K) -> float:
    """Eq. (5), corrected: sqrt(4 k T G_IN_ave) = sqrt(8 k T C_IN f_CHOP). A/rtHz.
    (The printed right-hand side, sqrt(8 k T f_CHOP), has lost C_IN.)"""
    t = _positive("temp_k", temp_k)
    return math.sqrt(4 * K_BOLTZMANN * t * dynamic_conductance(cin_f, fchop_hz))


# ---------------------------------------------------------------- section III

def _density_at(f, e, at) -> np.ndarray:
    """e at |at| by linear interpolation; zero above the last point (the density is
    band-limited there); below the first point is an error, never an extrapolation."""
    a = np.abs(np.asarray(at, dtype=float))
    low = a < f[0] * (1 - 1e-12)
    if np.any(low):
        raise ValueError(f"freq_hz starts at {f[0]:g} Hz but the density is needed at {a[low].min():g} Hz: "
                         "extend the density down to that frequency")
    return np.where(a <= f[-1], np.interp(a, f, e), 0.0)


def sampled_noise_harmonic(cin_f, fchop_hz, freq_hz, en_v_rthz, at_hz, n: int) -> float:
    """Eq. (8) (n = 0) and eq. (9) (n = 1): the current-noise density at f_in = at_hz
    that the voltage density at f_in + 2 n f_CHOP contributes, 2 C_IN f_CHOP e_n(f_in + 2 n f_CHOP).
    (Eq. 9 prints e_n(f_en - 2 f_CHOP) as a function of f_in: with f_en = f_in + 2 f_CHOP
    it is the same density.) A/rtHz."""
    f, e = _psd(freq_hz, en_v_rthz)
    fin = _non_negative("at_hz", at_hz)
    if int(n) != n:
        raise ValueError(f"n must be an integer, got {n!r}")
    fch = _positive("fchop_hz", fchop_hz)
    return 2 * _positive("cin_f", cin_f) * fch * float(_density_at(f, e, fin + 2 * int(n) * fch))


def sampled_noise_fold(cin_f, fchop_hz, freq_hz, en_v_rthz, at_hz) -> float:
    """Eq. (10): 2 C_IN f_CHOP sqrt(sum over all n of e_n^2(f_in - 2 n f_CHOP)), the
    voltage density (one-sided, taken as an even function of frequency) sampled at
    every chopping edge and folded. The density is zero above its last point. A/rtHz."""
    f, e = _psd(freq_hz, en_v_rthz)
    fin = _non_negative("at_hz", at_hz)
    fch = _positive("fchop_hz", fchop_hz)
    c = _positive("cin_f", cin_f)
    n_max = int(math.ceil((f[-1] + fin) / (2 * fch))) + 1
    n = np.arange(-n_max, n_max + 1)
    folded_v2 = float(np.sum(_density_at(f, e, fin - 2 * n * fch) ** 2))
    return 2 * c * fch * math.sqrt(folded_v2)


def sampled_noise_flat(cin_f, fchop_hz, en_v_rthz, bw_hz) -> float:
    """Eq. (11): a flat density e_n up to f_en_BW, 2 C_IN f_CHOP e_n sqrt(1 + f_en_BW/f_CHOP).
    As printed; it is the upper envelope of eq. (10) near f_in = 0 (exact sum there:
    1 + 2 floor(f_en_BW / (2 f_CHOP)) terms; mean over |f_in| < f_CHOP: f_en_BW/f_CHOP
    for f_en_BW >= f_CHOP). A/rtHz."""
    c = _positive("cin_f", cin_f)
    fch = _positive("fchop_hz", fchop_hz)
    e = _positive("en_v_rthz", en_v_rthz)
    bw = _positive("bw_hz", bw_hz)
    return 2 * c * fch * e * math.sqrt(1 + bw / fch)


def sampled_noise_wideband(cin_f, fchop_hz, en_rms_v) -> float:
    """Eq. (12): f_en_BW >> f_CHOP, 2 C_IN sqrt(f_CHOP) e_n_RMSINT with e_n_RMSINT =
    e_n sqrt(f_en_BW), the integrated RMS voltage noise across the inputs. A/rtHz."""
    c = _positive("cin_f", cin_f)
    fch = _positive("fchop_hz", fchop_hz)
    return 2 * c * math.sqrt(fch) * _positive("en_rms_v", en_rms_v)


def rms_integral(freq_hz, en_v_rthz, f_lo_hz=None, f_hi_hz=None) -> float:
    """sqrt of the integral of e_n^2 over [f_lo_hz, f_hi_hz] (default: the whole
    array), trapezoidal in e_n^2 on the given points. V."""
    f, e = _psd(freq_hz, en_v_rthz)
    lo = f[0] if f_lo_hz is None else _finite("f_lo_hz", f_lo_hz)
    hi = f[-1] if f_hi_hz is None else _finite("f_hi_hz", f_hi_hz)
    if not (f[0] <= lo < hi <= f[-1]):
        raise ValueError(f"f_lo_hz/f_hi_hz ({lo:g}, {hi:g}) must satisfy "
                         f"{f[0]:g} <= f_lo_hz < f_hi_hz <= {f[-1]:g}")
    p = e ** 2
    grid = np.concatenate([[lo], f[(f > lo) & (f < hi)], [hi]])
    pg = np.interp(grid, f, p)
    return math.sqrt(float(np.sum(np.diff(grid) * (pg[1:] + pg[:-1]) / 2)))


def square_wave_modulated_psd(freq_hz, psd_v2_hz, fchop_hz, at_hz, harmonics: int = 199) -> np.ndarray:
    """One-sided power density (V^2/Hz) at at_hz of a noise multiplied by a +-1 square
    wave at fchop_hz (a chopper): sum over odd k (both signs, |k| <= harmonics) of
    (2/(pi k))^2 psd(|f - k f_CHOP|). The weights sum to about 1 - 4/(pi^2 (harmonics + 1))
    (0.998 at 199): the power the truncation leaves out. psd is zero above its last point; below its first an error."""
    try:
        f, p = _psd(freq_hz, psd_v2_hz)
    except ValueError as e:
        raise ValueError(str(e).replace("en_v_rthz", "psd_v2_hz")) from None
    fch = _positive("fchop_hz", fchop_hz)
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) \
            or harmonics < 1 or harmonics % 2 == 0:
        raise ValueError(f"harmonics must be a positive odd integer, got {harmonics!r}")
    at = np.atleast_1d(np.asarray(at_hz, dtype=float))
    if np.any(at < 0) or not np.all(np.isfinite(at)):
        raise ValueError("at_hz must be finite and >= 0")
    k = np.arange(-harmonics, harmonics + 1, 2)
    weight = (2 / (np.pi * k)) ** 2
    # a block of points at a time (the fold of eq. 10 asks for tens of thousands): each row
    # summed as one point's would be, so a point's value does not depend on its block
    out = np.empty(at.size)
    for start in range(0, at.size, 2048):
        a = at[start:start + 2048]
        dens = _density_at(f, p, (a[:, None] - k[None, :] * fch).ravel()).reshape(a.size, k.size)
        out[start:start + a.size] = np.sum(weight[None, :] * dens, axis=1)
    return out


# ---------------------------------------------------------------- section V

def total_gain(closed_loop_gain, post_gain) -> float:
    """Eq. (14): G_TOT = (1 + R_F/R_G) G_POST."""
    return _positive("closed_loop_gain", closed_loop_gain) * _positive("post_gain", post_gain)


def source_impedance(freq_hz, rs_ohm, cs_f) -> np.ndarray:
    """Z_S of R_S in parallel with C_S (figure 7's source), complex, Ohm."""
    f = np.asarray(freq_hz, float)
    rs = _positive("rs_ohm", rs_ohm)
    cs = _non_negative("cs_f", cs_f)
    return rs / (1 + 2j * math.pi * f * rs * cs)


def extract_current_noise_spectrum(freq_hz, s_out_rs_v2_hz, s_out_v2_hz, rs_ohm, cs_f, closed_loop_gain,
                                   post_gain, rs_noise: bool = True, temp_k=SOURCE_TEMP_K) -> np.ndarray:
    """Eq. (13), corrected, bin by bin on two output power densities (V^2/Hz, one-sided, on
    the same bins) with R_S in and shorted, and with the source's whole impedance Z_S = R_S
    || C_S where the printed equation has R_S: the current reaches the input as i Z_S, and
    R_S's thermal noise as 4kT Re(Z_S), so
        i^2(f) = ((S_RS - S) / G_TOT^2 - 4kT Re Z_S) / |Z_S|^2   (A^2/Hz).
    With C_S = 0 this is eq. 13 squared; well below R_S C_S's corner it is eq. 13 too, and
    above it the current noise is still read, where the printed form rolls off with |Z_S|
    (the source's figure 8). A bin may come out negative (two noisy estimates
    subtracted): the caller averages over a band and decides there. rs_noise False: R_S
    played noiseless (a simulation makes no noise it is not given), so no thermal term is
    subtracted."""
    f, s_rs, s0 = (np.asarray(x, float) for x in (freq_hz, s_out_rs_v2_hz, s_out_v2_hz))
    if not (f.shape == s_rs.shape == s0.shape) or f.ndim != 1 or f.size == 0:
        raise ValueError(f"freq_hz: the two densities and the frequencies must be one-dimensional and of one "
                         f"length, got {f.shape}, {s_rs.shape}, {s0.shape}")
    for name, x in (("freq_hz", f), ("s_out_rs_v2_hz", s_rs), ("s_out_v2_hz", s0)):
        if not np.all(np.isfinite(x)) or np.any(x < 0):
            raise ValueError(f"{name} must be finite and >= 0 in every bin")
    z = source_impedance(f, rs_ohm, cs_f)
    g = total_gain(closed_loop_gain, post_gain)
    t = _positive("temp_k", temp_k)
    thermal = 4 * K_BOLTZMANN * t * z.real if rs_noise else 0.0
    return ((s_rs - s0) / g ** 2 - thermal) / np.abs(z) ** 2


def extract_current_noise(en_out_rs_v_rthz, en_out_v_rthz, rs_ohm, closed_loop_gain, post_gain,
                          temp_k=SOURCE_TEMP_K) -> float:
    """Eq. (13), corrected: i_n_IN = sqrt((e_OUT_RS^2 - e_OUT^2)/G_TOT^2 - 4 k T R_S) / R_S,
    the two densities measured at the post-gain output with R_S in and shorted. (As
    printed, 4kTR_S is subtracted before dividing by G_TOT: an input-referred term taken
    from output-referred ones.) A/rtHz."""
    e_rs = _positive("en_out_rs_v_rthz", en_out_rs_v_rthz)
    e0 = _non_negative("en_out_v_rthz", en_out_v_rthz)
    rs = _positive("rs_ohm", rs_ohm)
    g = total_gain(closed_loop_gain, post_gain)
    t = _positive("temp_k", temp_k)
    i2 = float(extract_current_noise_spectrum([0.0], [e_rs ** 2], [e0 ** 2], rs, 0.0, closed_loop_gain, post_gain,
                                              True, t)[0])
    if i2 <= 0:
        diff_in_v2 = (e_rs ** 2 - e0 ** 2) / g ** 2
        thermal_v2 = 4 * K_BOLTZMANN * t * rs
        raise ValueError(
            f"en_out_rs_v_rthz: the spectrum difference referred to the input, "
            f"{math.sqrt(max(diff_in_v2, 0.0)):.4g} V/rtHz, is not above the resistor's own "
            f"noise sqrt(4kTR_S) = {math.sqrt(thermal_v2):.4g} V/rtHz (R_S {rs:g} Ohm, G_TOT {g:g})")
    return math.sqrt(i2)


def current_noise_density_to_output(in_a_rthz, en_out_v_rthz, rs_ohm, closed_loop_gain, post_gain,
                                    temp_k=SOURCE_TEMP_K) -> float:
    """The inverse of eq. (13): the output density with R_S in, for a current noise
    in_a_rthz and an output density en_out_v_rthz with R_S shorted (uncorrelated). V/rtHz."""
    i = _non_negative("in_a_rthz", in_a_rthz)
    rs = _positive("rs_ohm", rs_ohm)
    g = total_gain(closed_loop_gain, post_gain)
    t = _positive("temp_k", temp_k)
    e0 = _non_negative("en_out_v_rthz", en_out_v_rthz)
    return math.sqrt(e0 ** 2 + g ** 2 * (4 * K_BOLTZMANN * t * rs + (i * rs) ** 2))


# ---------------------------------------------------------------- the noise figure at the source

def source_noise_v2_hz(zs_ohm, temp_k) -> np.ndarray:
    """The source's own thermal noise at its open-circuit terminals, 4kT Re Z_S, V^2/Hz."""
    z = np.asarray(zs_ohm, complex)
    return 4 * K_BOLTZMANN * _positive("temp_k", temp_k) * z.real


def amplifier_noise_v2_hz(en_v2_hz, in_a2_hz, zs_ohm, gin_s=0.0) -> np.ndarray:
    """The amplifier's noise referred to the source's open-circuit voltage, V^2/Hz:
    i_n^2 |Z_S|^2 + e_n^2 |1 + G_IN Z_S|^2. The input current divides between Z_S and the
    input's own dynamic conductance G_IN (eq. 4) as the source's signal does, so its term
    keeps |Z_S|; the voltage noise across the pins draws G_IN e_n through Z_S, which adds
    to it (in phase), so its term grows by |1 + G_IN Z_S|^2. e_n and i_n uncorrelated."""
    z = np.asarray(zs_ohm, complex)
    en = np.asarray(en_v2_hz, float)
    i2 = np.asarray(in_a2_hz, float)
    if np.any(en < 0) or np.any(i2 < 0) or not (np.all(np.isfinite(en)) and np.all(np.isfinite(i2))):
        raise ValueError("en_v2_hz and in_a2_hz must be finite and >= 0")
    g = _non_negative("gin_s", gin_s)
    return i2 * np.abs(z) ** 2 + en * np.abs(1 + g * z) ** 2


def noise_figure_db(freq_hz, en_v2_hz, in_a2_hz, zs_ohm, temp_k, band_hz=None, gin_s=0.0) -> float:
    """The noise figure at the source, dB: 10 log10((S_src + S_amp) / S_src), with S_src the
    source's 4kT Re Z_S and S_amp amplifier_noise_v2_hz, both on freq_hz (en_v2_hz and zs_ohm
    arrays there; in_a2_hz a scalar or an array). band_hz (lo, hi): both powers integrated
    over the band (log-log interpolation onto 2001 points a decade apart evenly, so the
    grid's spacing does not weigh the result); None: at the single frequency freq_hz holds.
    A band outside the grid, or a source with no resistive part in it, is an error."""
    f = np.atleast_1d(np.asarray(freq_hz, float))
    src = np.atleast_1d(source_noise_v2_hz(zs_ohm, temp_k))
    amp = np.atleast_1d(amplifier_noise_v2_hz(en_v2_hz, in_a2_hz, zs_ohm, gin_s))
    if not (f.shape == src.shape == amp.shape):
        raise ValueError(f"freq_hz, en_v2_hz and zs_ohm must have one shape, got {f.shape}, {src.shape}, {amp.shape}")
    if band_hz is None:
        if f.size != 1:
            raise ValueError("give band_hz, or one frequency")
        if not src[0] > 0:
            raise ValueError("the source has no thermal noise (no resistive part): no noise figure")
        return float(10 * math.log10(1 + amp[0] / src[0]))
    lo, hi = (_positive("band_hz", b) for b in band_hz)
    if not lo < hi:
        raise ValueError(f"band_hz: {lo:g} to {hi:g} Hz is no band")
    if f.size < 2 or np.any(np.diff(f) <= 0) or lo < f[0] * (1 - 1e-12) or hi > f[-1] * (1 + 1e-12):
        raise ValueError(f"band_hz {lo:g}-{hi:g} Hz lies outside the densities' {f[0]:g}-{f[-1]:g} Hz")
    if np.any(src[(f >= lo) & (f <= hi)] <= 0) or np.any(src <= 0):
        raise ValueError("the source has no thermal noise (no resistive part): no noise figure")
    n = max(2, int(round(2000 * math.log10(hi / lo))) + 1)
    grid = np.geomspace(lo, hi, n)
    lf = np.log(f)

    def loglog(y):
        y = np.maximum(y, 1e-300)
        return np.exp(np.interp(np.log(grid), lf, np.log(y)))

    s, a = loglog(src), loglog(amp)
    trap = lambda y: float(np.sum(np.diff(grid) * (y[1:] + y[:-1]) / 2))
    return float(10 * math.log10((trap(s) + trap(a)) / trap(s)))


# ---------------------------------------------------------------- totals

def rss(*terms) -> float:
    """Root sum of squares of uncorrelated noise densities."""
    vals = [_finite(f"term {i}", t) for i, t in enumerate(terms)]
    if any(v < 0 for v in vals):
        raise ValueError(f"noise terms must be >= 0, got {vals}")
    return math.sqrt(sum(v * v for v in vals))


def terms(cin_f, fchop_hz, cgate_sw_f, vov_sw_v, en_rms_v, temp_k=SOURCE_TEMP_K) -> dict:
    """The four terms of figure 6 (eq. 1, 2, 5, 12) and their RSS total, A/rtHz."""
    out = dict(shot=shot_noise(fchop_hz, cgate_sw_f, vov_sw_v),
               ktc=ktc_noise(cgate_sw_f, fchop_hz, temp_k),
               gin=gin_thermal_noise(cin_f, fchop_hz, temp_k),
               sampled=sampled_noise_wideband(cin_f, fchop_hz, en_rms_v))
    out["total"] = rss(*out.values())
    return out


def worked_case() -> dict:
    """The source's case at gains 1 and 10: each term, the total, and the source's figures."""
    w = WORKED_CASE
    out = {}
    for gain, en_rms in w["en_rms_v"].items():
        out[gain] = terms(w["cin_f"], w["fchop_hz"], w["cgate_sw_f"], w["vov_sw_v"], en_rms, w["temp_k"])
    return out


# ---------------------------------------------------------------- command line

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_UNITS = {"v", "a", "hz", "ohm", "s"}   # unit words allowed without a scale ('0.5V'); 'F' is femto
_NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkgt])?([a-zA-Z]*)\s*$",
                     re.IGNORECASE)


def parse_si(text: str) -> float:
    """A plain float or a SPICE-suffixed number: '10p', '200k', '11u', '1meg', '30fF'.
    The letters after a suffix are a unit and are ignored, as SPICE does; anything else
    is an error."""
    return parse_si_unit(text)[0]


def parse_si_unit(text: str) -> tuple[float, str]:
    """parse_si's number and the unit letters written after its scale, lower case ('' for
    none): '50pF' -> (5e-11, 'f'), '1MegOhm' -> (1e6, 'ohm'). A caller that must tell a
    resistance from a capacitance reads them; SPICE itself ignores them."""
    m = _NUMBER.match(str(text))
    if not m:
        raise ValueError(f"not a number: {text!r}")
    value = float(m.group(1))
    if m.group(2) == "M":
        # SPICE reads M as milli; '1MHz' almost always means mega: refuse rather than guess
        raise ValueError(f"ambiguous: {text!r} (SPICE reads M as milli: write 'meg' or 'm')")
    suffix = (m.group(2) or "").lower()
    if suffix == "" and m.group(3) and m.group(3).lower() not in _UNITS:
        raise ValueError(f"not a number: {text!r} (unknown suffix {m.group(3)!r})")
    return value * _SI.get(suffix, 1.0), (m.group(3) or "").lower()


def read_psd_csv(path) -> tuple[np.ndarray, np.ndarray]:
    """CSV with a header row naming freq_hz and en_v_rthz (one-sided V/rtHz)."""
    p = Path(path)
    if not p.is_file():
        raise ValueError(f"--psd: no file {p}")
    with p.open(newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows or not {"freq_hz", "en_v_rthz"} <= set(rows[0]):
        raise ValueError(f"--psd: {p} needs a header with columns freq_hz,en_v_rthz")
    try:
        f = [parse_si(r["freq_hz"]) for r in rows]
        e = [parse_si(r["en_v_rthz"]) for r in rows]
    except (TypeError, ValueError) as exc:
        raise ValueError(f"--psd: {p}: {exc}") from None
    return _psd(f, e)


class _Parser(argparse.ArgumentParser):
    def error(self, message):   # one line naming the argument, exit 2
        self.exit(2, f"{self.prog}: error: {message}\n")


def _si_arg(name):
    def conv(text):
        try:
            return parse_si(text)
        except ValueError as e:
            raise argparse.ArgumentTypeError(f"{name}: {e}") from None
    conv.__name__ = name
    return conv


def _fmt_pa(x: float) -> str:
    return f"{x * 1e12:.4f} pA/rtHz"


# what `terms` computes, said in its help and its output: the source's figure-6 case, not an
# op-amp in a user's circuit (that is chopflow.predict_noise, which the flow's step shares)
TERMS_CASE = ("the source's figure-6 case: eq. 5's full kT/C, sqrt(4kT G_IN), counted as if both pins were "
              "held by noiseless zero-impedance sources (every resistance in series with a switch noisy or "
              "zero), and eq. 12 on a given e_n_RMSINT. Behind a real source and network the switches' sampled "
              "share is smaller (the flow's `switches_sampled`), so this total is an upper bound; for an op-amp "
              "in your circuit use `python -m chopflow.predict_noise`")


def _cmd_terms(a) -> dict:
    t = terms(a.cin, a.fchop, a.cgate_sw, a.vov_sw, a.en_rms, a.temp_k)
    return {"result": dict(t, case=TERMS_CASE),
            "text": "\n".join([f"{k:8} {_fmt_pa(v)}" for k, v in t.items()] + [f"case: {TERMS_CASE}"])}


def _cmd_fold(a) -> dict:
    f, e = read_psd_csv(a.psd)
    s = sampled_noise_fold(a.cin, a.fchop, f, e, a.at_hz)
    return {"result": {"sampled": s}, "text": f"sampled  {_fmt_pa(s)} at {a.at_hz:g} Hz (eq. 10)"}


def _cmd_extract(a) -> dict:
    i = extract_current_noise(a.en_out_rs, a.en_out, a.rs, a.closed_loop_gain, a.post_gain, a.temp_k)
    return {"result": {"in": i}, "text": f"in       {_fmt_pa(i)} (eq. 13, G_TOT {total_gain(a.closed_loop_gain, a.post_gain):g})"}


def _cmd_worked_case(a) -> dict:
    wc = worked_case()
    src = SOURCE_FIGURES
    lines = ["source's worked case: f_CHOP 200 kHz, C_IN 10 pF, (WLCox)_SW 30 fF, Vov 0.5 V, 300 K",
             f"{'gain':>4} {'term':8} {'computed':>16} {'source':>16} {'ratio':>7}"]
    result = {}
    for gain in sorted(wc):
        t = wc[gain]
        printed = {"gin": src["gin"], "sampled": src["sampled"].get(gain),
                   "total": src["measured_total"].get(gain)}
        result[str(gain)] = {}
        for name in ("shot", "ktc", "gin", "sampled", "total"):
            ref = printed.get(name)
            ratio = t[name] / ref if ref else None
            label = "total*" if name == "total" else name
            result[str(gain)][name] = {"computed": t[name], "source": ref, "ratio": ratio}
            lines.append(f"{gain:>4} {label:8} {_fmt_pa(t[name]):>16} "
                         f"{(_fmt_pa(ref) if ref else '-'):>16} {(f'{ratio:.3f}' if ratio else '-'):>7}")
    lines.append("* total: beside the source's measured total (figure 9), not a computed one")
    g10 = wc[10]
    share = g10["total"] / rss(g10["shot"], g10["ktc"], g10["gin"]) - 1
    lines.append(f"sampled term raises the gain-10 total by {100 * share:.1f} % (source: about 7 %)")
    result["sampled_share_of_total_g10"] = share
    return {"result": result, "text": "\n".join(lines)}


# the module's argument names as the command line spells them, for one-line errors
_FLAGS = {"cin_f": "--cin", "fchop_hz": "--fchop", "cgate_sw_f": "--cgate-sw", "vov_sw_v": "--vov-sw",
          "en_rms_v": "--en-rms", "temp_k": "--temp-k", "at_hz": "--at-hz", "rs_ohm": "--rs",
          "en_out_rs_v_rthz": "--en-out-rs", "en_out_v_rthz": "--en-out",
          "closed_loop_gain": "--closed-loop-gain", "post_gain": "--post-gain", "freq_hz": "--psd",
          "en_v_rthz": "--psd"}


def _parser() -> argparse.ArgumentParser:
    ap = _Parser(prog="python -m chopflow.current_noise",
                 description="Input current noise of a chopper amplifier (Kusuda, eq. 1-14). SI units; "
                             "SPICE suffixes (10p, 200k, 11u) accepted.")
    sub = ap.add_subparsers(dest="verb", required=True, parser_class=_Parser)

    def common(p):
        p.add_argument("--json", action="store_true", help="print a JSON object")
        return p

    t = common(sub.add_parser("terms", help="the four terms of figure 6 and their total (the source's case: "
                                            "pins held, eq. 5's full kT/C; an op-amp in your circuit: "
                                            "python -m chopflow.predict_noise)", description=TERMS_CASE))
    t.add_argument("--cin", type=_si_arg("--cin"), required=True, help="C_IN, F")
    t.add_argument("--fchop", type=_si_arg("--fchop"), required=True, help="f_CHOP, Hz")
    t.add_argument("--cgate-sw", type=_si_arg("--cgate-sw"), required=True, help="(WLCox)_SW, F")
    t.add_argument("--vov-sw", type=_si_arg("--vov-sw"), required=True, help="(V_GS-V_TH)_SW, V")
    t.add_argument("--en-rms", type=_si_arg("--en-rms"), required=True, help="e_n_RMSINT across the inputs, V")
    t.add_argument("--temp-k", type=_si_arg("--temp-k"), default=SOURCE_TEMP_K, help="K (default 300)")
    t.set_defaults(run=_cmd_terms)

    f = common(sub.add_parser("fold", help="eq. 10 on a voltage-noise density from a CSV"))
    f.add_argument("--cin", type=_si_arg("--cin"), required=True)
    f.add_argument("--fchop", type=_si_arg("--fchop"), required=True)
    f.add_argument("--psd", required=True, help="CSV, columns freq_hz,en_v_rthz (one-sided)")
    f.add_argument("--at-hz", type=_si_arg("--at-hz"), required=True)
    f.set_defaults(run=_cmd_fold)

    e = common(sub.add_parser("extract", help="eq. 13/14: current noise from two output densities"))
    e.add_argument("--en-out-rs", type=_si_arg("--en-out-rs"), required=True, help="V/rtHz with R_S in")
    e.add_argument("--en-out", type=_si_arg("--en-out"), required=True, help="V/rtHz with R_S shorted")
    e.add_argument("--rs", type=_si_arg("--rs"), required=True, help="R_S, Ohm")
    e.add_argument("--closed-loop-gain", type=_si_arg("--closed-loop-gain"), required=True)
    e.add_argument("--post-gain", type=_si_arg("--post-gain"), required=True)
    e.add_argument("--temp-k", type=_si_arg("--temp-k"), default=SOURCE_TEMP_K)
    e.set_defaults(run=_cmd_extract)

    w = common(sub.add_parser("worked-case", help="the source's case at gains 1 and 10"))
    w.set_defaults(run=_cmd_worked_case)
    return ap


def main(argv=None) -> int:
    ap = _parser()
    args = ap.parse_args(argv)
    try:
        out = args.run(args)
    except ValueError as exc:
        msg = " ".join(str(exc).split())          # one line
        arg = msg.split(" ", 1)[0].rstrip(":")
        if arg in _FLAGS:
            msg = f"{_FLAGS[arg]} ({arg}){msg[len(arg):]}"
        ap.exit(2, f"{ap.prog} {args.verb}: error: {msg}\n")
    print(json.dumps(out["result"], indent=1) if args.json else out["text"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
