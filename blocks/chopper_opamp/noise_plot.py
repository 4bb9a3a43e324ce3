"""The sign-off plots of the chopped-noise benches (long form): per view, the static
transient against .noise (the proof, schematic only) and the chopped input-referred
density against the unchopped one, 10 Hz to 1 MHz, at tt."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from chopflow import noise_sources as ns

from . import benches, noise

PLOT_CORNER = noise.PLOT_CORNER
PLOT_HZ = (10.0, 1e6)


def log_bins(f: np.ndarray, density: np.ndarray, per_decade: int = 20) -> tuple[np.ndarray, np.ndarray]:
    """Mean density in log-spaced bins (the plot's smoothing; the figures are not taken
    from it)."""
    lo, hi = PLOT_HZ
    edges = np.logspace(np.log10(lo), np.log10(hi), int(per_decade * np.log10(hi / lo)) + 1)
    fc, dc = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        m = (f >= a) & (f < b)
        if m.any():
            fc.append(np.sqrt(a * b))
            dc.append(np.mean(density[m]))
    return np.array(fc), np.array(dc)


def segment_s(form: noise.NoiseForm, played: list) -> float:
    """The plot's Welch segment: the form's (10 Hz up) where the records hold it; else the
    row's segment (the view without the long record, noise.PLOT_VIEW: its plot starts
    there). A record shorter than both is refused."""
    shortest = min(p.rec.periods for p in played)
    for periods in (form.plot_segment_periods, form.segment_periods):
        if 0 < periods <= shortest:
            return periods * benches.chop_period_s()
    raise ValueError(f"records of {shortest} periods hold neither the plot's segment "
                     f"({form.plot_segment_periods}) nor the row's ({form.segment_periods})")


def plot(png: Path, view: str, played: list, sizings: dict, form: noise.NoiseForm) -> None:
    # a Figure of its own, no pyplot state: the flow may run this step beside another
    from matplotlib.figure import Figure
    s = sizings[PLOT_CORNER]
    fn = s.freq_hz[(s.freq_hz >= PLOT_HZ[0]) & (s.freq_hz <= PLOT_HZ[1])]
    static = [p for p in played if p.rec.kind.startswith("static") and p.rec.corner == PLOT_CORNER]
    chopped = [p for p in played if p.rec.kind == "chopped" and p.rec.corner == PLOT_CORNER]
    panels = 2 if static else 1
    fig = Figure(figsize=(6.5 * panels, 4.6))
    axes = fig.subplots(1, panels, squeeze=False)
    ax = axes[0][0]
    if static:
        seg = segment_s(form, static)
        psd = ns.welch([p.out_v for p in static], static[0].rec.dt_s, seg)
        fb, db = log_bins(psd.freq_hz, psd.density)
        ax.loglog(fb, np.sqrt(db) * 1e9, label=f"transient, {psd.segments} segments of {seg * 1e3:.0f} ms")
        ax.loglog(fn, np.sqrt(ns.interp_loglog(fn, s.freq_hz, s.output_density[noise.PROOF_PHASE])) * 1e9,
                  "--", label=".noise")
        for lo, hi in noise.PROOF_DECADES_HZ:
            ax.axvline(lo, color="0.8", lw=0.8)
        ax.set_title(f"proof: switches static ({noise.PROOF_PHASE}), output, {PLOT_CORNER}, {view}")
        ax.set_ylabel("output noise, nV/rtHz")
        ax.set_xlabel("frequency, Hz")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
        ax = axes[0][1]
    seg = segment_s(form, chopped)
    psd = ns.welch([p.out_v for p in chopped], chopped[0].rec.dt_s, seg)
    keep = (psd.freq_hz >= PLOT_HZ[0]) & (psd.freq_hz <= PLOT_HZ[1])
    fb, db = log_bins(psd.freq_hz[keep], psd.density[keep] / noise.gain2(s, psd.freq_hz[keep]))
    ax.loglog(fb, np.sqrt(db) * 1e9, label=f"chopped {benches.chop_period_s() ** -1 / 1e3:.0f} kHz, transient, "
                                           f"{psd.segments} segments of {seg * 1e3:.0f} ms")
    for p in noise.PHASES:
        ax.loglog(fn, np.sqrt(noise.unchopped_input_density(s, p, fn)) * 1e9, "--", label=f"unchopped, .noise, {p}")
    ax.axvspan(*noise.BAND_HZ, color="0.9", label="row's band")
    ax.set_title(f"input-referred, closed loop gain {noise.GAIN:g}, {PLOT_CORNER}, {view}")
    ax.set_ylabel("input noise, nV/rtHz")
    ax.set_xlabel("frequency, Hz")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
