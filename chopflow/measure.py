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
    return gain_and_ripple((read_trace(raw, "v(out)") for raw in (pos_raw, neg_raw)), vin_v, chop_hz,
                           settle_periods, measure_periods)


def gain_and_ripple(records, vin_v: float, chop_hz: float, settle_periods: int,
                    measure_periods: int) -> tuple[float, float]:
    """chopped_gain_and_ripple on the records' (time, v(out)) arrays, the +vin record first:
    the gain from the two means, the ripple the larger of the two records' tones at the
    chopping frequency (the worse record is the row's, whichever sign of input it had)."""
    means, ripples = [], []
    for t, out in records:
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


# ---------------------------------------------------------------- small-signal responses

def read_ac(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """(f, H) from an ngspice `wrdata` of one complex vector: columns frequency, real, imaginary."""
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 3:
        raise ValueError(f"{path}: {d.shape[1]} columns, a complex wrdata has 3")
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


def _first_fall(f: np.ndarray, y: np.ndarray, level: float) -> float:
    """First frequency where y (positive, falling through `level`) crosses it, interpolated
    linearly in log y against log f."""
    below = np.nonzero(y < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"the response does not fall through {level:g} inside {f[0]:.4g}-{f[-1]:.4g} Hz")
    i = below[0]
    lf = np.interp(np.log(level), np.log(y[[i, i - 1]]), np.log(f[[i, i - 1]]))
    return float(np.exp(lf))


def phase_deg(H: np.ndarray) -> np.ndarray:
    """Unwrapped phase in degrees, continuous from the sweep's first point."""
    return np.degrees(np.unwrap(np.angle(H)))


def unity_crossing(f: np.ndarray, T: np.ndarray) -> tuple[float, float]:
    """A loop gain's unity crossing and phase margin (180 deg + its phase there)."""
    fc = _first_fall(f, np.abs(T), 1.0)
    return fc, float(180 + np.interp(np.log(fc), np.log(f), phase_deg(T)))


def minus_3db(f: np.ndarray, H: np.ndarray) -> float:
    """Where |H| first falls 3 dB (1/sqrt 2) under its value at the sweep's first point."""
    return _first_fall(f, np.abs(H) / abs(H[0]), 1 / np.sqrt(2))


def second_order_fit(f: np.ndarray, H: np.ndarray) -> tuple[float, float]:
    """(f_n, zeta) of the second-order model of a unity-gain closed loop: f_n where the
    phase of H reaches -90 deg, zeta = 1 / (2 |H(f_n)|)."""
    f_n = _first_fall(f, phase_deg(H) + 180, 90.0)
    mag = np.exp(np.interp(np.log(f_n), np.log(f), np.log(np.abs(H))))
    return f_n, float(1 / (2 * mag))


def two_pole_loop(zeta: float) -> dict:
    """The loop T = w_n^2 / (s (s + 2 zeta w_n)) behind a second-order follower: its unity
    crossing and the follower's -3 dB bandwidth as fractions of w_n, and its phase margin."""
    x = np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    a = 1 - 2 * zeta ** 2
    return {"crossover": float(x), "phase_margin_deg": float(np.degrees(np.arctan2(2 * zeta, x))),
            "bandwidth": float(np.sqrt(a + np.sqrt(a * a + 1)))}


def two_pole_zeta(phase_margin_deg: float) -> float:
    """The zeta of the two-pole loop with this phase margin: tan(PM) = 2 zeta / x."""
    pm = np.radians(phase_margin_deg)
    if not 0 < pm < np.pi / 2:
        raise ValueError(f"phase margin {phase_margin_deg} deg: a two-pole loop has 0-90")
    return float(np.tan(pm) * np.sqrt(np.cos(pm)) / 2)
