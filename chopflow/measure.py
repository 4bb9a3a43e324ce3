"""Measurements on simulated waveforms."""
from __future__ import annotations

from pathlib import Path

import numpy as np
from spicelib import RawRead


def read_traces(raw: Path, traces) -> dict:
    """{'time': t, trace: values, ...} from one transient raw file, read once."""
    rr = RawRead(str(raw))
    names = {n.lower(): n for n in rr.get_trace_names()}
    if "time" not in names:
        raise KeyError(f"{raw}: not a transient record (traces {sorted(names)})")
    missing = [tr for tr in traces if tr.lower() not in names]
    if missing:
        raise KeyError(f"{raw}: no trace {missing} (has {sorted(names)})")
    # ngspice raw files carry no axis flag spicelib recognises: read time as a trace
    out = {"time": np.abs(np.real(np.asarray(rr.get_trace(names["time"]).get_wave())))}
    for tr in traces:
        out[tr] = np.real(np.asarray(rr.get_trace(names[tr.lower()]).get_wave())).astype(float)
    return out


def read_trace(raw: Path, trace: str) -> tuple[np.ndarray, np.ndarray]:
    r = read_traces(raw, [trace])
    return r["time"], r[trace]


def whole_periods(t: np.ndarray, v: np.ndarray, freq_hz: float, skip_periods: int, periods: int,
                  points_per_period: int = 512) -> tuple[np.ndarray, np.ndarray]:
    """v resampled uniformly over exactly `periods` periods after `skip_periods`."""
    t0 = skip_periods / freq_hz
    t1 = t0 + periods / freq_hz
    if t[-1] < t1 * (1 - 1e-9):
        raise ValueError(f"record ends at {t[-1]:.4g} s, before the {t1:.4g} s the measurement needs")
    n = periods * points_per_period
    tu = t0 + (np.arange(n) + 0.5) * (t1 - t0) / n
    return tu, np.interp(tu, t, v)


def tone_amplitude(tu: np.ndarray, vu: np.ndarray, freq_hz: float) -> float:
    """Peak amplitude of the component at freq_hz (uniform samples over whole periods)."""
    return float(2 * np.abs(np.mean(vu * np.exp(-2j * np.pi * freq_hz * tu))))


def chopped_gain_and_ripple(pos_raw: Path, neg_raw: Path, vin_v: float, chop_hz: float,
                            settle_periods: int, measure_periods: int) -> tuple[float, float]:
    """Gain from the +vin and -vin records (the offset cancels), and the ripple at the
    chopping frequency, the larger of the two records."""
    means, ripples = [], []
    for raw in (pos_raw, neg_raw):
        t, out = read_trace(raw, "v(out)")
        tu, vu = whole_periods(t, out, chop_hz, settle_periods, measure_periods)
        means.append(float(np.mean(vu)))
        ripples.append(tone_amplitude(tu, vu, chop_hz))
    return (means[0] - means[1]) / (2 * vin_v), max(ripples)


def mean_over_periods(t: np.ndarray, v: np.ndarray, freq_hz: float, skip_periods: int,
                      periods: int) -> float:
    """Time average of v over exactly `periods` whole periods after `skip_periods`: the
    trapezoid integral over the simulator's own (non-uniform) points, the two ends
    interpolated. A component at the frequency and its harmonics averages to zero;
    narrow switching spikes count with their full area (resampling would miss them)."""
    t0 = skip_periods / freq_hz
    t1 = t0 + periods / freq_hz
    if periods < 1:
        raise ValueError(f"{periods} periods: the mean needs one or more")
    return mean_over_window(t, v, t0, t1)


def mean_over_window(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float:
    """Time average of v over [t0, t1]: the trapezoid integral over the simulator's own
    points, the two ends interpolated."""
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise ValueError(f"record spans {t[0]:.4g}-{t[-1]:.4g} s, the measurement needs {t0:.4g}-{t1:.4g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vv, tt) / (t1 - t0))
