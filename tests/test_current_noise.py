"""Tests for chopflow.current_noise: the input current noise of a chopper amplifier
after Kusuda, "Analysis of input current noise and even-order harmonic folding in chopper
op-amps", sections II-V, eq. 1-14.

Tolerance convention. Every tolerance check goes through assert_rel / assert_not_rel,
which compare *relatively* (never an absolute slack: the quantities are 1e-13 A/rtHz,
so pytest.approx's default abs=1e-12 would accept anything) and also check that the
same comparison accepts the value moved to just inside the band (0.98 tol) and
rejects it moved just past the band (1.02 tol), on the side where the value sits and
on the other side. Physically meaningful wrong values (factor-2 errors in C_IN,
f_CHOP, gain; the printed eq. 13; eq. 11/12 outside their range) are checked
separately and must fall outside the same bands.

Seeds are fixed (numpy default_rng); the brute-force simulations are module-scoped.
"""
from __future__ import annotations

import csv
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from chopflow import current_noise as cn

ROOT = Path(__file__).resolve().parent.parent

K = cn.K_BOLTZMANN
WC = cn.WORKED_CASE
FCHOP = WC["fchop_hz"]          # 200 kHz
CIN = WC["cin_f"]               # 10 pF
CGATE = WC["cgate_sw_f"]        # 30 fF
VOV = WC["vov_sw_v"]            # 0.5 V
TEMP = WC["temp_k"]             # 300 K
EN = 5.6e-9                     # V/rtHz, the op amp's flat voltage noise (abstract)


# ---------------------------------------------------------------- tolerance helpers

def rel_within(x: float, ref: float, tol: float) -> bool:
    """|x/ref - 1| <= tol: the one comparison every tolerance check uses."""
    return abs(x / ref - 1.0) <= tol


def _companions(x: float, ref: float, tol: float, what: str) -> None:
    """x moved to just inside / just past the band must pass / fail the same comparison."""
    r = x / ref - 1.0
    s = 1.0 if r >= 0 else -1.0
    just_inside = x * (1 + s * 0.98 * tol) / (1 + r)
    just_past = x * (1 + s * 1.02 * tol) / (1 + r)
    past_other_side = x * (1 - s * 1.02 * tol) / (1 + r)
    assert rel_within(just_inside, ref, tol), f"{what}: comparator rejects a value just inside {tol:g}"
    assert not rel_within(just_past, ref, tol), f"{what}: comparator accepts a value just past {tol:g}"
    assert not rel_within(past_other_side, ref, tol), f"{what}: comparator accepts a value just past -{tol:g}"


def assert_rel(x: float, ref: float, tol: float, what: str = "") -> float:
    """x within tol (relative) of ref, plus the just-inside / just-past companions.
    Returns x/ref - 1."""
    r = x / ref - 1.0
    assert abs(r) <= tol, f"{what}: {x:.6g} vs {ref:.6g}: relative error {r:+.4%} exceeds {tol:.4%}"
    _companions(x, ref, tol, what)
    return r


def assert_not_rel(x: float, ref: float, tol: float, what: str = "") -> float:
    """x must lie outside tol (relative) of ref; companion: ref moved just inside the
    band passes the same comparison, so the rejection is not vacuous."""
    r = x / ref - 1.0
    assert not rel_within(x, ref, tol), f"{what}: {x:.6g} vs {ref:.6g} ({r:+.4%}) should be outside {tol:.4%}"
    assert rel_within(ref * (1 + 0.98 * tol), ref, tol) and rel_within(ref * (1 - 0.98 * tol), ref, tol)
    assert not rel_within(ref * (1 + 1.02 * tol), ref, tol)
    return r


EXACT = 1e-10   # for closed-form identities: only floating-point rounding is allowed


def test_helpers_discriminate_at_pico_scale():
    """The helper itself: a 0.26 pA figure and 0.27 pA differ by 3.8 %, outside 2 %."""
    assert rel_within(0.26e-12, 0.26e-12, 0.02)
    assert not rel_within(0.27e-12, 0.26e-12, 0.02)
    assert 0.27e-12 == pytest.approx(0.26e-12, rel=0.02)   # the trap assert_rel avoids
    assert_rel(0.259e-12, 0.26e-12, 0.02, "helper")
    assert_not_rel(0.27e-12, 0.26e-12, 0.02, "helper")


# ---------------------------------------------------------------- 1. worked case (Table 1)

def test_worked_case_against_source_figures():
    wc = cn.worked_case()
    assert set(wc) == {1, 10}
    # eq. 5 (corrected), flat over gain: source 0.26 pA/rtHz
    for gain in (1, 10):
        assert_rel(wc[gain]["gin"], 0.26e-12, 0.05, f"gin gain {gain}")
    # eq. 12 at gain 1: source 0.61 pA/rtHz = 2*10p*sqrt(200k)*68u
    assert_rel(wc[1]["sampled"], 0.61e-12, 0.05, "sampled gain 1")
    # gain 10: e_rms 11 uV instead of 68 uV, the term scales by 11/68
    assert_rel(wc[10]["sampled"] / wc[1]["sampled"], 11 / 68, EXACT, "sampled g10/g1")
    # the computed gain-10 total beside the measured 0.28 pA (figure 9)
    assert_rel(wc[10]["total"], cn.SOURCE_FIGURES["measured_total"][10], 0.05, "total gain 10")
    # "only increases the total by 7 % at gain 10" (read as 7 +- 0.5 %)
    share = wc[10]["total"] / cn.rss(wc[10]["shot"], wc[10]["ktc"], wc[10]["gin"]) - 1
    assert_rel(share, 0.07, 0.5 / 7, "sampled share at gain 10")
    # the total is the RSS of the four terms, and matches terms() with Table 1
    for gain, en_rms in WC["en_rms_v"].items():
        t = cn.terms(CIN, FCHOP, CGATE, VOV, en_rms, TEMP)
        assert t == wc[gain]
        assert_rel(t["total"], math.sqrt(sum(t[k] ** 2 for k in ("shot", "ktc", "gin", "sampled"))),
                   EXACT, "rss")


def test_worked_case_closed_forms():
    """Each term against its equation written out here (eq. 1, 2, 5, 12)."""
    q = cn.Q_ELECTRON
    t = cn.terms(CIN, FCHOP, CGATE, VOV, 68e-6, TEMP)
    assert_rel(t["shot"], math.sqrt(2 * q * 2 * FCHOP * CGATE * VOV), EXACT, "eq. 1")
    assert_rel(t["ktc"], math.sqrt(8 * K * TEMP * CGATE * FCHOP), EXACT, "eq. 2")
    assert_rel(t["gin"], math.sqrt(4 * K * TEMP * 2 * CIN * FCHOP), EXACT, "eq. 5")
    assert_rel(t["sampled"], 2 * CIN * math.sqrt(FCHOP) * 68e-6, EXACT, "eq. 12")
    assert_rel(cn.dynamic_input_current(CIN, FCHOP, 1.0), 2 * CIN * FCHOP, EXACT, "eq. 3")
    assert_rel(cn.dynamic_conductance(CIN, FCHOP), 4e-6, EXACT, "eq. 4: 4 uS")


@pytest.mark.parametrize("what, cin, fchop, gin_ratio, sampled_ratio", [
    ("2*C_IN", 2 * CIN, FCHOP, math.sqrt(2), 2.0),
    ("2*f_CHOP", CIN, 2 * FCHOP, math.sqrt(2), math.sqrt(2)),
    ("C_IN/2", CIN / 2, FCHOP, 1 / math.sqrt(2), 0.5),
    ("f_CHOP/2", CIN, FCHOP / 2, 1 / math.sqrt(2), 1 / math.sqrt(2)),
])
def test_worked_case_factor_two_errors_are_caught(what, cin, fchop, gin_ratio, sampled_ratio):
    t = cn.terms(cin, fchop, CGATE, VOV, 68e-6, TEMP)
    ref = cn.worked_case()[1]
    assert_rel(t["gin"] / ref["gin"], gin_ratio, EXACT, f"{what}: gin scaling")
    assert_rel(t["sampled"] / ref["sampled"], sampled_ratio, EXACT, f"{what}: sampled scaling")
    assert_not_rel(t["gin"], 0.26e-12, 0.05, f"{what}: gin")
    assert_not_rel(t["sampled"], 0.61e-12, 0.05, f"{what}: sampled")


def test_worked_case_gain_factor_of_eq13_is_caught():
    """Gain 10: synthesize the two output spectra (eq. 13/14, G_TOT = 10 * 100) from the
    computed total, extract it back; a factor-2 error in either gain is caught."""
    i_tot = cn.worked_case()[10]["total"]
    measured = cn.SOURCE_FIGURES["measured_total"][10]
    e_out = EN * 10 * 100
    e_rs = cn.current_noise_density_to_output(i_tot, e_out, 100e3, 10, 100, TEMP)
    assert_rel(cn.extract_current_noise(e_rs, e_out, 100e3, 10, 100, TEMP), measured, 0.05, "right gain")
    for clg, post in ((5, 100), (10, 50)):          # G_TOT halved: 3.2x too high
        got = cn.extract_current_noise(e_rs, e_out, 100e3, clg, post, TEMP)
        assert_not_rel(got, measured, 0.05, f"G_TOT halved ({clg}x{post})")
    for clg, post in ((20, 100), (10, 200)):        # G_TOT doubled: below R_S's own noise
        with pytest.raises(ValueError, match="en_out_rs_v_rthz"):
            cn.extract_current_noise(e_rs, e_out, 100e3, clg, post, TEMP)


# ---------------------------------------------------------------- 2. eq. 10 vs brute force

M_FINE = 16                    # fine-grid steps per half chopping period
N_EDGES = 2 ** 17              # chopping edges in the record
FS_FINE = 2 * FCHOP * M_FINE   # 6.4 MHz: Nyquist 16 f_CHOP
NPERSEG = 256                  # welch on the edge samples: bins of f_CHOP/128
BW_FLAT = 5.5 * FCHOP          # 1.1 MHz: 5 folded terms near 0 Hz, not a multiple of 2 f_CHOP
FC_LP = 2 * FCHOP              # first-order low-pass corner of the non-flat case
BW_LP = 15 * FCHOP             # where the low-pass record is cut (below 16 f_CHOP)


def _flat(f):
    return np.full_like(np.asarray(f, dtype=float), EN)


def _lowpass(f):
    return EN / np.sqrt(1 + (np.asarray(f, dtype=float) / FC_LP) ** 2)


def synth_record(seed: int, density, bw_hz: float) -> np.ndarray:
    """Gaussian noise on the fine grid whose one-sided density is density(f) up to bw_hz
    and zero above: white noise of one-sided density 1 V^2/Hz (variance fs/2), shaped
    in the FFT domain."""
    n = N_EDGES * M_FINE
    rng = np.random.default_rng(seed)
    w = rng.standard_normal(n) * math.sqrt(FS_FINE / 2)
    fb = np.fft.rfftfreq(n, 1 / FS_FINE)
    shape = np.where(fb <= bw_hz, density(fb), 0.0)
    return np.fft.irfft(np.fft.rfft(w) * shape, n)


def brute_force_current_psd(x: np.ndarray):
    """Sample the voltage at every chopping edge t_k = k/(2 f_CHOP) (every M_FINE-th
    grid point), take the average input current over each half period, charge
    C_IN v_k per edge, i.e. 2 C_IN f_CHOP v_k, and its one-sided PSD at fs = 2 f_CHOP.
    Returns the welch bins in (0, f_CHOP/4) and the PSD there (A^2/Hz)."""
    v = x[::M_FINE]
    i = 2 * CIN * FCHOP * v
    f, p = signal.welch(i, fs=2 * FCHOP, nperseg=NPERSEG, scaling="density")
    sel = (f > 0) & (f < FCHOP / 4)
    return f[sel], p[sel], v


def predicted_rms_over(bins, freq, dens, cin=CIN, fchop=FCHOP, func=None):
    """sqrt of the mean over the bins of the squared prediction (eq. 10 by default)."""
    func = func or (lambda a: cn.sampled_noise_fold(cin, fchop, freq, dens, a))
    return math.sqrt(float(np.mean([func(a) ** 2 for a in bins])))


@pytest.fixture(scope="module")
def flat_sim():
    assert (1 / (2 * FCHOP)) * FS_FINE == M_FINE        # edges fall on grid points
    x = synth_record(20240611, _flat, BW_FLAT)
    bins, p, v = brute_force_current_psd(x)
    return dict(x=x, bins=bins, p=p, v=v, freq=np.array([0.0, BW_FLAT]), dens=np.array([EN, EN]))


@pytest.fixture(scope="module")
def lowpass_sim():
    x = synth_record(7, _lowpass, BW_LP)
    bins, p, v = brute_force_current_psd(x)
    freq = np.linspace(0.0, BW_LP, 6001)
    return dict(x=x, bins=bins, p=p, v=v, freq=freq, dens=_lowpass(freq))


def test_synthetic_record_has_the_intended_density(flat_sim, lowpass_sim):
    """Sanity of the synthesis itself, before it is used to test eq. 10."""
    for name, sim, bw in (("flat", flat_sim, BW_FLAT), ("lowpass", lowpass_sim, BW_LP)):
        f, p = signal.welch(sim["x"], fs=FS_FINE, nperseg=4096, scaling="density")
        band = (f > 0.05 * bw) & (f < 0.95 * bw)
        intended = _flat(f[band]) if name == "flat" else _lowpass(f[band])
        ratio = math.sqrt(float(np.mean(p[band] / intended ** 2)))
        assert_rel(ratio, 1.0, 0.03, f"{name} record density / intended")
        stop = (f > 1.05 * bw) & (f < 0.95 * FS_FINE / 2)
        if np.any(stop):   # only the flat record has a stop band below Nyquist
            stop_level = float(np.mean(p[stop])) / EN ** 2
            assert stop_level < 1e-6, f"{name}: stop band at {stop_level:g} of e_n^2"
            assert not float(np.mean(p[band])) / EN ** 2 < 1e-6   # the pass band would fail it
    # the edge samples carry the whole band's power: e_n_RMSINT = e_n sqrt(B)
    assert_rel(float(np.std(flat_sim["v"])), EN * math.sqrt(BW_FLAT), 0.02, "edge-sample RMS")


def test_eq10_matches_brute_force_flat(flat_sim):
    bins, p = flat_sim["bins"], flat_sim["p"]
    measured = math.sqrt(float(np.mean(p)))
    predicted = predicted_rms_over(bins, flat_sim["freq"], flat_sim["dens"])
    # near 0 Hz eq. 10 is exactly 5 folded terms of a flat density
    assert_rel(predicted, 2 * CIN * FCHOP * EN * math.sqrt(5), EXACT, "eq. 10 closed form, B = 5.5 f_CHOP")
    assert_rel(measured, predicted, 0.10, "brute force / eq. 10 (flat)")
    # a tighter look: the record resolves eq. 10 from eq. 12 (sqrt(5.5/5), +4.9 %)
    assert_rel(measured, predicted, 0.03, "brute force / eq. 10 (flat), 3 %")
    eq12 = cn.sampled_noise_wideband(CIN, FCHOP, EN * math.sqrt(BW_FLAT))
    assert_not_rel(measured, eq12, 0.03, "brute force vs eq. 12 at 3 %")
    # predictions that must not agree within 10 %
    assert_not_rel(measured, predicted_rms_over(bins, flat_sim["freq"], flat_sim["dens"], cin=2 * CIN),
                   0.10, "eq. 10 with 2*C_IN")
    assert_not_rel(measured, predicted_rms_over(bins, flat_sim["freq"], flat_sim["dens"], fchop=2 * FCHOP),
                   0.10, "eq. 10 with 2*f_CHOP")
    eq11 = cn.sampled_noise_flat(CIN, FCHOP, EN, BW_FLAT)
    assert_not_rel(measured, eq11, 0.10, "eq. 11 (sqrt(6.5) vs sqrt(5))")
    # the one-fold (no aliasing) answer, eq. 8 alone, is far off too
    assert_not_rel(measured, 2 * CIN * FCHOP * EN, 0.10, "eq. 8 alone")


def test_eq10_matches_brute_force_lowpass(lowpass_sim):
    bins, p = lowpass_sim["bins"], lowpass_sim["p"]
    measured = math.sqrt(float(np.mean(p)))
    predicted = predicted_rms_over(bins, lowpass_sim["freq"], lowpass_sim["dens"])
    assert_rel(measured, predicted, 0.10, "brute force / eq. 10 (first-order low-pass)")
    assert_rel(measured, predicted, 0.03, "brute force / eq. 10 (first-order low-pass), 3 %")
    assert_not_rel(measured, predicted_rms_over(bins, lowpass_sim["freq"], lowpass_sim["dens"], cin=2 * CIN),
                   0.10, "low-pass, eq. 10 with 2*C_IN")
    assert_not_rel(measured, predicted_rms_over(bins, lowpass_sim["freq"], lowpass_sim["dens"], fchop=2 * FCHOP),
                   0.10, "low-pass, eq. 10 with 2*f_CHOP")
    # eq. 12 with the record's integrated RMS is the RMS of eq. 10 over 0..f_CHOP for any
    # density; this smooth density folds nearly flat there, so eq. 12 also matches
    e_rms = cn.rms_integral(lowpass_sim["freq"], lowpass_sim["dens"])
    assert_rel(e_rms, EN * math.sqrt(FC_LP * math.atan(BW_LP / FC_LP)), 1e-4, "rms_integral, low-pass")
    assert_rel(measured, cn.sampled_noise_wideband(CIN, FCHOP, e_rms), 0.03, "low-pass, eq. 12")


# ---------------------------------------------------------------- 3. eq. 8, 9, 11, 12 against eq. 10

def _flat_psd(bw):
    return np.array([0.0, bw]), np.array([EN, EN])


@pytest.mark.parametrize("at_hz", [10.0, 0.25 * FCHOP])
def test_wideband_eq10_eq11_eq12_agree(at_hz):
    bw = 200 * FCHOP
    f, e = _flat_psd(bw)
    eq10 = cn.sampled_noise_fold(CIN, FCHOP, f, e, at_hz)
    eq11 = cn.sampled_noise_flat(CIN, FCHOP, EN, bw)
    eq12 = cn.sampled_noise_wideband(CIN, FCHOP, EN * math.sqrt(bw))
    assert_rel(eq10, 2 * CIN * FCHOP * EN * math.sqrt(200), EXACT, "eq. 10: 200 folded terms")
    assert_rel(eq11, eq10, 0.03, "eq. 11 vs eq. 10, B = 200 f_CHOP")
    assert_rel(eq12, eq10, 0.03, "eq. 12 vs eq. 10, B = 200 f_CHOP")
    assert_rel(eq12, eq11, 0.03, "eq. 12 vs eq. 11, B = 200 f_CHOP")


def test_narrowband_eq12_is_off_by_sqrt2():
    bw = 0.5 * FCHOP
    f, e = _flat_psd(bw)
    eq10 = cn.sampled_noise_fold(CIN, FCHOP, f, e, 10.0)
    eq11 = cn.sampled_noise_flat(CIN, FCHOP, EN, bw)
    eq12 = cn.sampled_noise_wideband(CIN, FCHOP, EN * math.sqrt(bw))
    assert_rel(eq10, 2 * CIN * FCHOP * EN, EXACT, "eq. 10: a single term below B < f_CHOP")
    assert_not_rel(eq12, eq10, 0.03, "eq. 12, B = f_CHOP/2")
    assert_rel(eq10 / eq12, math.sqrt(2), EXACT, "eq. 10 / eq. 12 = sqrt(2)")
    assert_not_rel(eq11, eq10, 0.03, "eq. 11, B = f_CHOP/2")
    assert_rel(eq11 / eq10, math.sqrt(1.5), EXACT, "eq. 11 / eq. 10 = sqrt(1.5)")


def test_b_5p5_fchop_eq11_vs_exact_fold():
    bw = 5.5 * FCHOP
    f, e = _flat_psd(bw)
    unit = 2 * CIN * FCHOP * EN
    eq10 = cn.sampled_noise_fold(CIN, FCHOP, f, e, 0.0)
    eq11 = cn.sampled_noise_flat(CIN, FCHOP, EN, bw)
    assert_rel(eq10, unit * math.sqrt(5), EXACT, "eq. 10 at 0 Hz: sqrt(5)")
    assert_rel(eq11, unit * math.sqrt(6.5), EXACT, "eq. 11: sqrt(6.5)")
    assert_not_rel(eq11, eq10, 0.03, "eq. 11 vs eq. 10 at B = 5.5 f_CHOP")
    # 0.5 f_CHOP < f_in < f_CHOP: the image from 6 f_CHOP enters, 6 terms
    assert_rel(cn.sampled_noise_fold(CIN, FCHOP, f, e, 0.75 * FCHOP), unit * math.sqrt(6), EXACT, "6 terms")


@pytest.mark.parametrize("bw_over_fchop", [0.5, 3.2, 4.0, 5.5, 40.0])
def test_eq11_is_upper_envelope_of_eq10(bw_over_fchop):
    """Over 0 <= f_in <= f_CHOP eq. 10 never exceeds eq. 11; it touches it when B/f_CHOP
    is an integer; its mean square over [0, f_CHOP] is (2 C f e)^2 B/f_CHOP (power)."""
    bw = bw_over_fchop * FCHOP
    f, e = _flat_psd(bw)
    unit = 2 * CIN * FCHOP * EN
    n = 2000
    grid = (np.arange(n) + 0.5) / n * FCHOP          # midpoints: the steps fall between
    eq10 = np.array([cn.sampled_noise_fold(CIN, FCHOP, f, e, a) for a in grid])
    eq11 = cn.sampled_noise_flat(CIN, FCHOP, EN, bw)
    ends = [cn.sampled_noise_fold(CIN, FCHOP, f, e, a) for a in (0.0, FCHOP)]
    peak = max(float(eq10.max()), *ends)
    assert peak <= eq11 * (1 + 1e-12)
    if float(bw_over_fchop).is_integer():   # at f_in = 0 (B/f_CHOP even) or f_CHOP (odd) only
        assert_rel(max(ends), eq11, EXACT, "envelope touched")
        assert_not_rel(float(eq10.max()), eq11, 0.005, "envelope touched only at the ends")
    else:
        assert_not_rel(peak, eq11, 0.01, "envelope not touched")
    assert_rel(float(np.mean(eq10 ** 2)) / unit ** 2, bw_over_fchop, 0.005, "mean folded power")


def test_eq8_eq9_are_the_n0_n1_terms_and_rss_to_eq10():
    freq = np.linspace(0.0, BW_LP, 6001)
    dens = _lowpass(freq)
    at = 0.3 * FCHOP
    k = 2 * CIN * FCHOP
    eq8 = cn.sampled_noise_harmonic(CIN, FCHOP, freq, dens, at, 0)
    eq9 = cn.sampled_noise_harmonic(CIN, FCHOP, freq, dens, at, 1)
    assert_rel(eq8, k * float(_lowpass(at)), 1e-5, "eq. 8 = 2 C f e_n(f_in)")
    assert_rel(eq9, k * float(_lowpass(at + 2 * FCHOP)), 1e-5, "eq. 9 = 2 C f e_n(f_in + 2 f_CHOP)")
    assert_rel(cn.sampled_noise_harmonic(CIN, FCHOP, freq, dens, at, -1), k * float(_lowpass(2 * FCHOP - at)),
               1e-5, "n = -1: e_n(|f_in - 2 f_CHOP|)")
    ns = range(-10, 11)     # |f_in - 2 n f_CHOP| <= 20.3 f_CHOP covers the 15 f_CHOP band
    rss = cn.rss(*[cn.sampled_noise_harmonic(CIN, FCHOP, freq, dens, at, n) for n in ns])
    eq10 = cn.sampled_noise_fold(CIN, FCHOP, freq, dens, at)
    assert_rel(rss, eq10, EXACT, "RSS of eq. 8, 9, ... = eq. 10")
    only_8_9 = cn.rss(eq8, eq9)
    assert_not_rel(only_8_9, eq10, 0.05, "eq. 8 and 9 alone miss the other images")


# ---------------------------------------------------------------- 4. eq. 13/14 round trip

RS = 100e3
I_TRUE = 0.28e-12
E_OUT = 5.6e-6      # 5.6 nV/rtHz * 10 * 100


def printed_eq13(e_rs, e0, rs, clg, post, temp=TEMP):
    """Eq. 13 exactly as printed: 4kTR_S subtracted from output-referred spectra."""
    g = clg * post
    return math.sqrt((e_rs ** 2 - e0 ** 2) - 4 * K * temp * rs) / (g * rs)


@pytest.mark.parametrize("i_in, clg, post", [(I_TRUE, 10, 100), (0.77e-12, 1, 100), (0.05e-12, 10, 100)])
def test_eq13_round_trip(i_in, clg, post):
    e_rs = cn.current_noise_density_to_output(i_in, E_OUT, RS, clg, post, TEMP)
    assert_rel(cn.extract_current_noise(e_rs, E_OUT, RS, clg, post, TEMP), i_in, EXACT, "round trip")
    assert_rel(cn.total_gain(clg, post), clg * post, EXACT, "eq. 14")


def test_eq13_gain_factor_two_is_caught():
    e_rs = cn.current_noise_density_to_output(I_TRUE, E_OUT, RS, 10, 100, TEMP)
    got = cn.extract_current_noise(e_rs, E_OUT, RS, 5, 100, TEMP)     # closed-loop gain halved
    assert_not_rel(got, I_TRUE, 0.05, "closed-loop gain /2")
    got = cn.extract_current_noise(e_rs, E_OUT, RS, 10, 50, TEMP)     # post gain halved
    assert_not_rel(got, I_TRUE, 0.05, "post gain /2")
    with pytest.raises(ValueError, match="en_out_rs_v_rthz"):         # doubled: below 4kTR_S
        cn.extract_current_noise(e_rs, E_OUT, RS, 20, 100, TEMP)
    with pytest.raises(ValueError, match="en_out_rs_v_rthz"):
        cn.extract_current_noise(e_rs, E_OUT, RS, 10, 200, TEMP)
    # at gain 1 (larger current noise) doubling the gain gives a wrong value, not an error
    e_rs1 = cn.current_noise_density_to_output(0.77e-12, E_OUT, RS, 1, 100, TEMP)
    assert_not_rel(cn.extract_current_noise(e_rs1, E_OUT, RS, 2, 100, TEMP), 0.77e-12, 0.05, "gain 1 doubled")


def test_printed_eq13_erratum_is_visibly_wrong():
    """As printed, 4kTR_S (input-referred, 1.7e-15 V^2/Hz) is taken from output-referred
    spectra (~1e-9 V^2/Hz): the resistor's noise is not removed, and the answer is
    ~sqrt(i^2 + 4kT/R_S) = 0.49 pA instead of 0.28 pA."""
    e_rs = cn.current_noise_density_to_output(I_TRUE, E_OUT, RS, 10, 100, TEMP)
    corrected = cn.extract_current_noise(e_rs, E_OUT, RS, 10, 100, TEMP)
    printed = printed_eq13(e_rs, E_OUT, RS, 10, 100)
    assert_rel(corrected, I_TRUE, EXACT, "corrected eq. 13")
    assert_not_rel(printed, I_TRUE, 0.05, "printed eq. 13")
    assert_rel(printed, math.sqrt(I_TRUE ** 2 + 4 * K * TEMP / RS), 1e-3, "printed = sqrt(i^2 + 4kT/R_S)")
    assert_rel(printed / corrected, 1.76, 0.01, "printed / corrected")


CS = 100e-12
FC_S = 1 / (2 * math.pi * RS * CS)      # R_S C_S's corner, 15.9 kHz


def test_eq13_spectrum_with_c_s_zero_is_eq13_squared():
    """The bin-by-bin form with no C_S is the scalar eq. 13, squared, for each bin."""
    e_rs = cn.current_noise_density_to_output(I_TRUE, E_OUT, RS, 10, 100, TEMP)
    f = np.array([10.0, 1e3, 1e5])
    i2 = cn.extract_current_noise_spectrum(f, np.full(3, e_rs ** 2), np.full(3, E_OUT ** 2), RS, 0.0, 10, 100,
                                           True, TEMP)
    for x in i2:
        assert_rel(x, cn.extract_current_noise(e_rs, E_OUT, RS, 10, 100, TEMP) ** 2, EXACT, "C_S = 0")


def test_eq13_spectrum_divides_by_z_s_and_takes_r_s_noise_through_it():
    """At R_S C_S's corner |Z_S|^2 = R_S^2 / 2 and Re Z_S = R_S / 2: a current i and R_S's
    own noise reach the input as i^2 R_S^2 / 2 and 4kT R_S / 2; the form reads i back. The
    printed form (R_S for Z_S) would read it 3 dB low there."""
    z = cn.source_impedance([0.0, FC_S], RS, CS)
    assert_rel(z[0].real, RS, EXACT, "Z_S at DC")
    assert_rel(abs(z[1]) ** 2, RS ** 2 / 2, 1e-12, "|Z_S|^2 at the corner")
    assert_rel(z[1].real, RS / 2, 1e-12, "Re Z_S at the corner")
    g, e0 = 10.0, 1e-6
    s_rs = e0 ** 2 + g ** 2 * (I_TRUE ** 2 * RS ** 2 / 2 + 4 * K * TEMP * RS / 2)
    i2 = cn.extract_current_noise_spectrum([FC_S], [s_rs], [e0 ** 2], RS, CS, g, 1.0, True, TEMP)[0]
    assert_rel(i2, I_TRUE ** 2, 1e-9, "read back at the corner")
    printed = cn.extract_current_noise_spectrum([FC_S], [s_rs], [e0 ** 2], RS, 0.0, g, 1.0, True, TEMP)[0]
    assert_not_rel(printed, I_TRUE ** 2, 0.05, "R_S for Z_S")
    # R_S played noiseless: no thermal term is subtracted, and none is in the spectra
    s_quiet = e0 ** 2 + g ** 2 * I_TRUE ** 2 * RS ** 2 / 2
    assert_rel(cn.extract_current_noise_spectrum([FC_S], [s_quiet], [e0 ** 2], RS, CS, g, 1.0, False, TEMP)[0],
               I_TRUE ** 2, 1e-9, "rs_noise False")
    # the thermal term subtracted where none was played reads far too low (here negative)
    assert cn.extract_current_noise_spectrum([FC_S], [s_quiet], [e0 ** 2], RS, CS, g, 1.0, True, TEMP)[0] < 0


def test_eq13_spectrum_keeps_a_bin_below_zero_for_the_band_to_decide():
    i2 = cn.extract_current_noise_spectrum([1e3, 2e3], [1.0e-12, 0.9e-12], [0.95e-12, 0.95e-12], RS, CS, 1, 1,
                                           False, TEMP)
    assert i2[0] > 0 > i2[1]


@pytest.mark.parametrize("args", [
    ([1e3, 2e3], [1e-12], [1e-12, 1e-12]),            # lengths differ
    ([1e3], [float("nan")], [1e-12]),                 # not finite
    ([1e3], [1e-12], [-1e-12]),                       # negative density
    ([], [], []),                                     # nothing
    ([-1.0], [1e-12], [1e-12]),                       # negative frequency
])
def test_eq13_spectrum_refuses_bad_densities(args):
    with pytest.raises(ValueError):
        cn.extract_current_noise_spectrum(*args, RS, CS, 10, 1, False, TEMP)
    with pytest.raises(ValueError):
        cn.source_impedance([1e3], -RS, CS)
    with pytest.raises(ValueError):
        cn.source_impedance([1e3], RS, -CS)


# ---------------------------------------------------------------- 5. bad inputs

F_OK = np.array([0.0, 1e6])
E_OK = np.array([EN, EN])

BAD_INPUTS = [
    ("cin_f zero", lambda: cn.gin_thermal_noise(0.0, FCHOP), r"\bcin_f\b"),
    ("cin_f negative", lambda: cn.dynamic_conductance(-10e-12, FCHOP), r"\bcin_f\b"),
    ("cin_f nan", lambda: cn.sampled_noise_wideband(float("nan"), FCHOP, 68e-6), r"\bcin_f\b"),
    ("cin_f text", lambda: cn.sampled_noise_flat("ten", FCHOP, EN, 1e6), r"\bcin_f\b"),
    ("cin_f fold", lambda: cn.sampled_noise_fold(0.0, FCHOP, F_OK, E_OK, 10.0), r"\bcin_f\b"),
    ("cgate_sw_f zero shot", lambda: cn.shot_noise(FCHOP, 0.0, VOV), r"\bcgate_sw_f\b"),
    ("cgate_sw_f negative ktc", lambda: cn.ktc_noise(-30e-15, FCHOP), r"\bcgate_sw_f\b"),
    ("fchop_hz zero", lambda: cn.dynamic_conductance(CIN, 0.0), r"\bfchop_hz\b"),
    ("fchop_hz negative shot", lambda: cn.shot_noise(-FCHOP, CGATE, VOV), r"\bfchop_hz\b"),
    ("fchop_hz fold", lambda: cn.sampled_noise_fold(CIN, -1.0, F_OK, E_OK, 10.0), r"\bfchop_hz\b"),
    ("fchop_hz inf", lambda: cn.ktc_noise(CGATE, float("inf")), r"\bfchop_hz\b"),
    ("vov_sw_v zero", lambda: cn.shot_noise(FCHOP, CGATE, 0.0), r"\bvov_sw_v\b"),
    ("vov_sw_v negative", lambda: cn.shot_noise(FCHOP, CGATE, -0.5), r"\bvov_sw_v\b"),
    ("temp_k zero", lambda: cn.gin_thermal_noise(CIN, FCHOP, 0.0), r"\btemp_k\b"),
    ("rs_ohm zero extract", lambda: cn.extract_current_noise(1e-5, E_OUT, 0.0, 10, 100), r"\brs_ohm\b"),
    ("rs_ohm negative extract", lambda: cn.extract_current_noise(1e-5, E_OUT, -RS, 10, 100), r"\brs_ohm\b"),
    ("rs_ohm zero to_output", lambda: cn.current_noise_density_to_output(I_TRUE, E_OUT, 0.0, 10, 100),
     r"\brs_ohm\b"),
    ("closed_loop_gain zero", lambda: cn.total_gain(0, 100), r"\bclosed_loop_gain\b"),
    ("post_gain negative", lambda: cn.total_gain(10, -100), r"\bpost_gain\b"),
    ("en_out_v_rthz negative", lambda: cn.extract_current_noise(1e-5, -E_OUT, RS, 10, 100), r"\ben_out_v_rthz\b"),
    ("in_a_rthz negative", lambda: cn.current_noise_density_to_output(-I_TRUE, E_OUT, RS, 10, 100),
     r"\bin_a_rthz\b"),
    ("difference below 4kTR_S", lambda: cn.extract_current_noise(5.7e-6, 5.6e-6, RS, 10, 100),
     r"^en_out_rs_v_rthz: .*4kTR_S"),
    ("R_S in below R_S shorted", lambda: cn.extract_current_noise(5.0e-6, 5.6e-6, RS, 10, 100),
     r"^en_out_rs_v_rthz\b"),
    ("psd unsorted", lambda: cn.sampled_noise_fold(CIN, FCHOP, [0.0, 2e6, 1e6], [EN] * 3, 10.0),
     r"^freq_hz must be strictly increasing"),
    ("psd repeated frequency", lambda: cn.rms_integral([0.0, 1e6, 1e6], [EN] * 3),
     r"^freq_hz must be strictly increasing"),
    ("psd negative frequency", lambda: cn.sampled_noise_fold(CIN, FCHOP, [-1e3, 0.0, 1e6], [EN] * 3, 10.0),
     r"^freq_hz has negative"),
    ("psd negative density", lambda: cn.sampled_noise_fold(CIN, FCHOP, [0.0, 5e5, 1e6], [EN, -EN, EN], 10.0),
     r"^en_v_rthz has negative"),
    ("psd nan density", lambda: cn.rms_integral([0.0, 1e6], [EN, float("nan")]), r"\ben_v_rthz\b"),
    ("psd lengths", lambda: cn.rms_integral([0.0, 1e6, 2e6], [EN, EN]), r"\bfreq_hz\b.*\ben_v_rthz\b"),
    ("psd one point", lambda: cn.rms_integral([0.0], [EN]), r"\bfreq_hz\b"),
    ("rms_integral f_lo below", lambda: cn.rms_integral(F_OK, E_OK, f_lo_hz=-1.0), r"\bf_lo_hz\b"),
    ("rms_integral f_hi above", lambda: cn.rms_integral(F_OK, E_OK, f_hi_hz=2e6), r"\bf_hi_hz\b"),
    ("rms_integral lo >= hi", lambda: cn.rms_integral(F_OK, E_OK, 5e5, 5e5), r"f_lo_hz < f_hi_hz"),
    ("at_hz below first PSD point, fold", lambda: cn.sampled_noise_fold(CIN, FCHOP, [10.0, 1e6], [EN, EN], 1.0),
     r"^freq_hz starts at 10 Hz but the density is needed at 1 Hz"),
    ("at_hz below first PSD point, harmonic",
     lambda: cn.sampled_noise_harmonic(CIN, FCHOP, [10.0, 1e6], [EN, EN], 1.0, 0), r"^freq_hz starts at 10 Hz"),
    ("at_hz negative", lambda: cn.sampled_noise_fold(CIN, FCHOP, F_OK, E_OK, -1.0), r"\bat_hz\b"),
    ("n not integer", lambda: cn.sampled_noise_harmonic(CIN, FCHOP, F_OK, E_OK, 10.0, 1.5), r"^n must be an integer"),
    ("rss negative term", lambda: cn.rss(1e-12, -1e-12), r"noise terms"),
]


@pytest.mark.parametrize("call, pattern", [(c, p) for _, c, p in BAD_INPUTS], ids=[i for i, _, _ in BAD_INPUTS])
def test_bad_input_raises_value_error_naming_argument(call, pattern):
    with pytest.raises(ValueError, match=pattern):
        call()


def test_rms_integral_bounds_inside_are_accepted():
    """The companion of the bounds errors: the extreme legal bounds work, and a flat
    density integrates to e_n sqrt(f_hi - f_lo)."""
    assert_rel(cn.rms_integral(F_OK, E_OK, 0.0, 1e6), EN * math.sqrt(1e6), EXACT, "whole band")
    assert_rel(cn.rms_integral(F_OK, E_OK, 2.5e5, 5e5), EN * math.sqrt(2.5e5), EXACT, "sub band")
    assert_rel(cn.sampled_noise_fold(CIN, FCHOP, [10.0, 1e6], [EN, EN], 10.0),
               2 * CIN * FCHOP * EN * math.sqrt(5), EXACT, "at_hz exactly at the first point")


# ---------------------------------------------------------------- 6. command line

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "chopflow.current_noise", *args], cwd=ROOT,
                          capture_output=True, text=True)


def write_psd_csv(path: Path, freq, dens, header=("freq_hz", "en_v_rthz")):
    with path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(header)
        for f, e in zip(freq, dens):
            w.writerow([repr(float(f)), repr(float(e))])
    return path


TERMS_ARGS = ["--cin", "10p", "--fchop", "200k", "--cgate-sw", "30fF", "--vov-sw", "0.5", "--en-rms", "11u"]


def test_cli_terms_json():
    r = run_cli("terms", *TERMS_ARGS, "--json")
    assert r.returncode == 0, r.stderr
    got = json.loads(r.stdout)
    want = cn.terms(10e-12, 200e3, 30e-15, 0.5, 11e-6)
    # it says which case it computes (pins held, eq. 5's full kT/C) and where the op-amp's own
    # total for a user's circuit is: a total that differs from the flow's says why
    case = got.pop("case")
    assert "held" in case and "eq. 5" in case and "chopflow.predict_noise" in case, case
    text = run_cli("terms", *TERMS_ARGS)
    assert text.returncode == 0 and "case: the source's figure-6 case" in text.stdout, text.stdout
    assert "chopflow.predict_noise" in run_cli("terms", "--help").stdout
    assert set(got) == set(want)
    for k in want:
        assert_rel(got[k], want[k], 1e-12, f"cli terms {k}")


def test_cli_fold_json(tmp_path):
    freq, dens = [0.0, BW_FLAT], [EN, EN]
    path = write_psd_csv(tmp_path / "psd.csv", freq, dens)
    r = run_cli("fold", "--cin", "10p", "--fchop", "200k", "--psd", str(path), "--at-hz", "10", "--json")
    assert r.returncode == 0, r.stderr
    got = json.loads(r.stdout)["sampled"]
    assert_rel(got, cn.sampled_noise_fold(CIN, FCHOP, freq, dens, 10.0), 1e-12, "cli fold")
    assert_rel(got, 2 * CIN * FCHOP * EN * math.sqrt(5), EXACT, "cli fold closed form")
    # the CSV's values may carry SPICE suffixes too; f_CHOP doubled gives 3 terms, not 5
    path2 = tmp_path / "psd_si.csv"
    path2.write_text("freq_hz,en_v_rthz\n0,5.6n\n1.1meg,5.6nV\n")
    r2 = run_cli("fold", "--cin", "10pF", "--fchop", "400kHz", "--psd", str(path2), "--at-hz", "10", "--json")
    assert r2.returncode == 0, r2.stderr
    got2 = json.loads(r2.stdout)["sampled"]
    assert_rel(got2, 2 * CIN * 2 * FCHOP * EN * math.sqrt(3), EXACT, "cli fold, SPICE CSV, 2 f_CHOP")
    assert_not_rel(got2, got, 0.10, "2 f_CHOP is caught")


def test_cli_extract_json():
    e_rs = cn.current_noise_density_to_output(I_TRUE, E_OUT, RS, 10, 100, TEMP)
    r = run_cli("extract", "--en-out-rs", repr(e_rs), "--en-out", "5.6u", "--rs", "100k",
                "--closed-loop-gain", "10", "--post-gain", "100", "--json")
    assert r.returncode == 0, r.stderr
    assert_rel(json.loads(r.stdout)["in"], I_TRUE, 1e-9, "cli extract")


def test_cli_worked_case_json_and_text():
    r = run_cli("worked-case", "--json")
    assert r.returncode == 0, r.stderr
    got = json.loads(r.stdout)
    wc = cn.worked_case()
    for gain in ("1", "10"):
        for name in ("shot", "ktc", "gin", "sampled", "total"):
            assert_rel(got[gain][name]["computed"], wc[int(gain)][name], 1e-12, f"cli worked {gain} {name}")
    assert got["1"]["gin"]["source"] == 0.26e-12 and got["1"]["sampled"]["source"] == 0.61e-12
    assert got["1"]["shot"]["source"] is None and got["1"]["shot"]["ratio"] is None
    assert_rel(got["1"]["sampled"]["ratio"], wc[1]["sampled"] / 0.61e-12, 1e-12, "cli ratio")
    assert_rel(got["sampled_share_of_total_g10"], 0.07, 0.5 / 7, "cli share")
    text = run_cli("worked-case")
    assert text.returncode == 0 and text.stderr == ""
    assert "0.2574 pA/rtHz" in text.stdout and "0.6082 pA/rtHz" in text.stdout
    assert "by 6.8 %" in text.stdout


def _cli_error_cases():
    def unsorted(tmp):
        return ["fold", "--cin", "10p", "--fchop", "200k", "--at-hz", "10",
                "--psd", str(write_psd_csv(tmp / "u.csv", [0.0, 2e6, 1e6], [EN] * 3))]

    def no_header(tmp):
        return ["fold", "--cin", "10p", "--fchop", "200k", "--at-hz", "10",
                "--psd", str(write_psd_csv(tmp / "h.csv", [0.0, 1e6], [EN] * 2, header=("f", "e")))]

    def bad_value(tmp):
        path = tmp / "b.csv"
        path.write_text("freq_hz,en_v_rthz\n0,1e-9\n1e6,1e-9x\n")
        return ["fold", "--cin", "10p", "--fchop", "200k", "--at-hz", "10", "--psd", str(path)]

    return [
        ("cin negative", lambda tmp: ["terms", "--cin=-10p", *TERMS_ARGS[2:]], r"--cin \(cin_f\) must be a positive"),
        ("cin bad suffix", lambda tmp: ["terms", "--cin", "10x", *TERMS_ARGS[2:]], r"--cin\b.*10x"),
        ("fchop zero", lambda tmp: ["terms", *TERMS_ARGS[:2], "--fchop", "0", *TERMS_ARGS[4:]],
         r"--fchop \(fchop_hz\)"),
        ("psd missing", lambda tmp: ["fold", "--cin", "10p", "--fchop", "200k", "--at-hz", "10",
                                     "--psd", str(tmp / "nope.csv")], r"--psd\b.*nope\.csv"),
        ("psd unsorted", unsorted, r"--psd \(freq_hz\) must be strictly increasing"),
        ("psd bad value", bad_value, r"--psd\b.*b\.csv.*not a number: '1e-9x'"),
        ("psd no header", no_header, r"--psd\b.*freq_hz,en_v_rthz"),
        ("rs zero", lambda tmp: ["extract", "--en-out-rs", "10u", "--en-out", "5.6u", "--rs", "0",
                                 "--closed-loop-gain", "10", "--post-gain", "100"], r"--rs \(rs_ohm\)"),
        ("below resistor noise", lambda tmp: ["extract", "--en-out-rs", "5.7u", "--en-out", "5.6u", "--rs", "100k",
                                              "--closed-loop-gain", "10", "--post-gain", "100"],
         r"--en-out-rs \(en_out_rs_v_rthz\): .*4kTR_S"),
        ("missing option", lambda tmp: ["terms", "--cin", "10p"], r"--fchop"),
    ]


@pytest.mark.parametrize("build, pattern", [(b, p) for _, b, p in _cli_error_cases()],
                         ids=[i for i, _, _ in _cli_error_cases()])
def test_cli_bad_arguments_exit_2_with_one_line(tmp_path, build, pattern):
    r = run_cli(*build(tmp_path))
    assert r.returncode == 2
    assert r.stdout == ""
    lines = r.stderr.splitlines()
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith("python -m chopflow.current_noise")
    assert "error:" in lines[0]
    assert re.search(pattern, lines[0]), lines[0]


# ---------------------------------------------------------------- 7. parse_si

@pytest.mark.parametrize("text, value", [
    ("10p", 1e-11), ("200k", 2e5), ("11u", 1.1e-5), ("1meg", 1e6), ("1MEG", 1e6), ("30fF", 3e-14),
    ("2.5", 2.5), ("-10p", -1e-11), ("1e3", 1e3), ("1.5e-3k", 1.5), (".5n", 5e-10), ("68u", 6.8e-5),
    ("2g", 2e9), ("3T", 3e12), ("4m", 4e-3), (" 7 ", 7.0),
    ("0.5V", 0.5), ("100kOhm", 1e5), ("1Hz", 1.0),   # unit words without a scale
    ("1F", 1e-15),    # SPICE: a bare F is femto, not farad
])
def test_parse_si(text, value):
    assert_rel(cn.parse_si(text), value, 1e-12, f"parse_si({text!r})")


@pytest.mark.parametrize("text", ["", "abc", "10x", "p10", "1e", "--1", "1..2", "nan", "inf", "10 x", "k", "1,5",
                                  "0.5W", "3 Hz Hz"])
def test_parse_si_garbage_raises(text):
    with pytest.raises(ValueError, match="not a number"):
        cn.parse_si(text)


@pytest.mark.parametrize("text", ["1M", "1MHz", "200M"])
def test_parse_si_refuses_capital_m(text):
    """SPICE reads M as milli; '1MHz' nearly always means mega: an error, never a guess."""
    with pytest.raises(ValueError, match="ambiguous"):
        cn.parse_si(text)


# ---------------------------------------------------------------- 8. square-wave modulation

def _weight(k):
    return (2 / (math.pi * k)) ** 2


def test_square_wave_narrow_band_reappears_at_odd_harmonics():
    """A band 0..10 kHz (1 V^2/Hz) chopped at 200 kHz: 4/pi^2 around f_CHOP, 4/(9 pi^2)
    around 3 f_CHOP, 4/(25 pi^2) around 5 f_CHOP, nothing near 0 or even harmonics."""
    freq, psd = [0.0, 10e3], [1.0, 1.0]
    off = 2e3
    at = [off, FCHOP + off, 2 * FCHOP + off, 3 * FCHOP - off, 5 * FCHOP + off]
    got = cn.square_wave_modulated_psd(freq, psd, FCHOP, at)
    assert got[0] == 0.0 and got[2] == 0.0
    assert_rel(got[1], 4 / math.pi ** 2, EXACT, "k = 1")
    assert_rel(got[3], 4 / (9 * math.pi ** 2), EXACT, "k = 3")
    assert_rel(got[4], 4 / (25 * math.pi ** 2), EXACT, "k = 5")
    assert_not_rel(got[3], 4 / math.pi ** 2, 0.05, "k = 3 is not the k = 1 weight")
    # harmonics=1 keeps only k = +-1
    h1 = cn.square_wave_modulated_psd(freq, psd, FCHOP, at, harmonics=1)
    assert_rel(h1[1], 4 / math.pi ** 2, EXACT, "harmonics=1, k = 1")
    assert h1[3] == 0.0 and h1[4] == 0.0


@pytest.mark.parametrize("bw_over_fchop", [0.05, 3.3])
def test_square_wave_power_conservation(bw_over_fchop):
    """The output power is the input power times the sum of the kept weights; for a
    wide band (3.3 f_CHOP) the images overlap and fold back at 0 Hz (negative k)."""
    h = 15
    bw = bw_over_fchop * FCHOP
    freq, psd = [0.0, bw], [1.0, 1.0]
    step = FCHOP / 1000                     # every band edge k f_CHOP +- B is a grid edge
    n = int(round((h + math.ceil(bw_over_fchop) + 1) * 1000))
    grid = (np.arange(n) + 0.5) * step      # midpoints
    out = cn.square_wave_modulated_psd(freq, psd, FCHOP, grid, harmonics=h)
    power_out = float(np.sum(out)) * step
    weights = sum(_weight(k) for k in range(-h, h + 1, 2))
    assert_rel(weights, 8 / math.pi ** 2 * sum(1 / k ** 2 for k in range(1, h + 1, 2)), EXACT, "weights")
    assert_rel(power_out, bw * weights, 0.002, f"power, B = {bw_over_fchop} f_CHOP")
    assert_not_rel(power_out, bw, 0.002, "the 15-harmonic truncation is visible")


def test_square_wave_keeps_white_noise_white():
    """Chopping white noise leaves it white: with every kept image inside the band the
    density is the sum of the weights, 1 - 8/pi^2 * sum_{odd k > H} 1/k^2."""
    freq, psd = [0.0, 1000 * FCHOP], [1.0, 1.0]
    h = 199
    got = cn.square_wave_modulated_psd(freq, psd, FCHOP, [10.0, 0.37 * FCHOP], harmonics=h)
    weights = sum(_weight(k) for k in range(-h, h + 1, 2))
    for g in got:
        assert_rel(g, weights, EXACT, "white, H = 199")
        assert_rel(g, 1.0, 0.003, "white stays white")
        assert g >= 1 - 4 / (math.pi ** 2 * h)     # the true truncation bound (tail ~ 4/(pi^2 (H+1)))
        assert_rel(g, 1 - 4 / (math.pi ** 2 * (h + 1)), 2e-5, "the docstring's truncation figure")


@pytest.mark.parametrize("h", [0, 2, -1, -3, 200, 2.5, 3.0, "3", True])
def test_square_wave_bad_harmonics_raise(h):
    with pytest.raises(ValueError, match="harmonics"):
        cn.square_wave_modulated_psd([0.0, 1e4], [1.0, 1.0], FCHOP, [FCHOP], harmonics=h)


@pytest.mark.parametrize("at", [-1.0, float("nan")])
def test_square_wave_bad_at_hz_raise(at):
    with pytest.raises(ValueError, match="at_hz"):
        cn.square_wave_modulated_psd([0.0, 1e4], [1.0, 1.0], FCHOP, [at])


def test_forward_model_refuses_negative_output_density():
    with pytest.raises(ValueError, match="en_out_v_rthz"):
        cn.current_noise_density_to_output(0.28e-12, -5.6e-6, 1e5, 10, 100)
