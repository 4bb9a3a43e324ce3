"""Input capacitance of the chopper op-amp from the charge its input chopper draws
(Kusuda, "Analysis of input current noise and even-order harmonic folding in chopper
op-amps", section II, eq. 3, 4 and section III, eq. 6): an independent, transient cross-check of the C_IN that the AC bench measures.

At each chopping edge the input chopper swaps the pair gates, and each input pin
recharges the gate it now drives by C_IN * v_d (v_d the pin differential at the edge):
a mean current 2 * C_IN * f_CHOP * v_d into inp, the same out of inn. A differential
sinusoid at 2 f_CHOP with its peaks on the edges samples +V_AC at every edge; inverted
(phase 180) it samples -V_AC; the difference of the two mean currents cancels what does
not depend on the signal (switch charge injection, input offset), so

    C_IN_dyn = (I_avg(0) - I_avg(180)) / (2 * 2 f_CHOP * dV),

dV being half the difference of the pin differentials sampled at the edges of the two
runs (read from the records, not assumed). With its zero crossings on the edges
(phase 90) the sinusoid samples ~0 and the mean current stays at its offset.

    python -m blocks.chopper_opamp.input_charge --corner tt ss ff
"""
from __future__ import annotations

import argparse
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from blocks.chopper_opamp import benches, offset
from chopflow import ngspice
from chopflow.measure import mean_over_window, read_traces

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
TEMPLATE = HERE / "bench_input_charge.spice"
RAW = "input_charge.raw"
# The three runs: peaks on the edges (+V, -V) and zero crossings on the edges.
PHASES_DEG = (0.0, 180.0, 90.0)
SIGNAL_HZ = 2 * benches.CHOP_HZ          # eq. 6: the sinusoid at 2 f_CHOP
# 10 mV at the pins: the pair stays linear (5, 10 and 20 mV gave C_IN_dyn within 0.6 %),
# and the output, open loop at 400 kHz (|A| ~ GBW/400 kHz ~ 13), swings about +-150 mV,
# far from the rails and from slew limiting (20 uA / 5 pF = 4 V/us against 0.4 V/us).
SIGNAL_AMPLITUDE_V = 10e-3

# Servo of inn (bench-only ideal elements). Loop gain = A(s) * servo(s); above the
# amplifier's dominant pole (78 dB, 5.3 MHz: ~650 Hz) A ~ GBW/f, so the lag network's high-frequency gain
# sets the crossover at SERVO_HF_GAIN * GBW ~ 10 kHz (GBW 5.3 MHz at all three corners,
# open-loop bench): the loop settles in a few chopping periods, yet at 400 kHz inn moves
# by only SERVO_HF_GAIN * 13 * V_AC * (smoothing pole / 400 kHz) ~ 0.3 % of V_AC.
SERVO_HF_GAIN = 2e-3
SERVO_CROSSOVER_HZ = SERVO_HF_GAIN * 5.3e6
SERVO_ZERO_HZ = SERVO_CROSSOVER_HZ / 4     # lag zero a factor 4 below crossover: ~76 deg margin
SERVO_SMOOTH_HZ = SERVO_CROSSOVER_HZ * 4   # smoothing pole a factor 4 above: costs ~14 deg
SERVO_R_SHUNT_OHM = 10e3                  # series arm 5 MOhm: no load beside the 10 pF
SERVO_R_SMOOTH_OHM = 1e6
# The input switches (1.8 V gate, 0.9 V source) have only -34..+43 mV of overdrive
# ("ngspice 45 with sky130A: facts measured on this kind of machine", section "Measured on the spine op-amp"): a 10 % fall of the clock (0.18 V, two subthreshold decades)
# leaves them open, 0.5 ns into the 5 ns edge.
SWITCH_OPEN_FRACTION = 0.9
# Charge integrators on the pin currents: 1 V per fC (an edge moves ~1 fC, the window some
# 10 fC), and a leak, needed for a DC path, whose current _mean_current adds back.
# Only differences of this bench's currents are used: with 1e15 Ohm the static leakage
# (~2 pA a pin) holds the integrators near 2000 V, and with `.options gminsteps=0` added the
# mean currents read -1.8 nA into both pins (charge not conserved: 9 fC a period, where
# ngspice's relative tolerance on 2000 V across 1 fF is 2 fC); without it, +5 and -0.4 pA.
# The bias bench below, which needs the absolute mean currents, leaks through 1e9 Ohm
# (the same run with and without gminsteps=0: 229.8 and 226.6 pA).
CHARGE_SCALE_C = 1e-15
CHARGE_LEAK_OHM = 1e15


@dataclass(frozen=True)
class Length:
    """Transient length by counts: periods to settle (the servo, the start of the
    sinusoid), periods averaged, and the maximum time step as a count per chopping period."""
    settle_periods: int
    measure_periods: int
    points_per_period: int


# Test length. After 8 periods the servo loop (time constant ~3 periods) has settled; the
# slow tail of its lag leaves the runs' DC pin differentials 0.1-0.3 mV apart, which dV
# measures rather than assumes. Against 20 + 40 periods C_IN_dyn moved by 0.14 %, against
# 100 or 400 points per period by 0.5 %.
TEST = Length(settle_periods=8, measure_periods=20, points_per_period=200)


def signal_start_s(phase_deg: float, signal_hz: float = SIGNAL_HZ) -> float:
    """Delay of a sine that starts at a zero crossing and equals
    cos(2 pi f t + phase) afterwards (the chopping edges sit at multiples of 1/f)."""
    # sin(2 pi f (t - td)) = sin(2 pi f t + phase + 90 deg)  =>  -f td = (phase + 90 deg) / 360 mod 1
    return ((-90.0 - phase_deg) % 360.0) / 360.0 / signal_hz


def servo_values() -> dict:
    r_shunt = SERVO_R_SHUNT_OHM
    r_series = r_shunt * (1 / SERVO_HF_GAIN - 1)
    return dict(SERVO_R_SERIES_OHM=r_series, SERVO_R_SHUNT_OHM=r_shunt,
                SERVO_C_LAG_F=1 / (2 * math.pi * SERVO_ZERO_HZ * r_shunt),
                SERVO_R_SMOOTH_OHM=SERVO_R_SMOOTH_OHM,
                SERVO_C_SMOOTH_F=1 / (2 * math.pi * SERVO_SMOOTH_HZ * SERVO_R_SMOOTH_OHM))


def window_s(length: Length, chop_hz: float = benches.CHOP_HZ) -> tuple[float, float]:
    """Averaging window: whole chopping periods after settling, starting a quarter period
    in (mid phase 1), so its ends fall between edges, never on a charge spike."""
    period = 1 / chop_hz
    t0 = (length.settle_periods + 0.25) * period
    return t0, t0 + length.measure_periods * period


def deck(netlist: Path, corner: str, phase_deg: float, length: Length = TEST,
         signal_amplitude_v: float = SIGNAL_AMPLITUDE_V) -> str:
    period = benches.chop_period_s()
    tstep = period / length.points_per_period
    return ngspice.fill_template(TEMPLATE.read_text(), dict(
        **benches.deck_conditions(corner), CLOCKS=benches.chopped_clocks(period),
        SIGNAL_AMPLITUDE_V=signal_amplitude_v, SIGNAL_HZ=SIGNAL_HZ, SIGNAL_START_S=signal_start_s(phase_deg),
        **servo_values(), CHARGE_SCALE_C=CHARGE_SCALE_C, CHARGE_LEAK_OHM=CHARGE_LEAK_OHM,
        TSTEP_S=tstep, TSTOP_S=window_s(length)[1] + period / 4, TMAX_S=tstep, RAW=RAW,
        **benches.dut(netlist)))


def run_name(corner: str, phase_deg: float) -> str:
    return f"{corner}_phase{int(round(phase_deg)):03d}"


def jobs(netlist: Path, run_root: Path, corners=(benches.TYPICAL_CORNER,), phases_deg=PHASES_DEG, length: Length = TEST,
         signal_amplitude_v: float = SIGNAL_AMPLITUDE_V) -> list:
    """(deck, run folder, name) per corner and phase, for chopflow.ngspice.run_many."""
    return [(deck(netlist, c, p, length, signal_amplitude_v), Path(run_root) / run_name(c, p), "input_charge")
            for c in corners for p in phases_deg]


# ---------------------------------------------------------------- records

def _read(raw: Path) -> dict:
    return read_traces(raw, ("v(inp_charge)", "v(inn_charge)", "v(inp)", "v(inn)", "v(phi1)", "v(phi2)", "v(out)"))


def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    s = np.sign(v - level)
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def switch_openings_s(t: np.ndarray, phi1: np.ndarray, phi2: np.ndarray, vdd_v: float) -> np.ndarray:
    """The chopping edges as the instants the outgoing switches open: phi1 or phi2 falling
    through SWITCH_OPEN_FRACTION of VDD. The gate charge is frozen there (the incoming
    switch only returns it later), so that is where the edge samples the pins."""
    return np.sort(np.concatenate([_crossings(t, phi, SWITCH_OPEN_FRACTION * vdd_v, rising=False)
                                   for phi in (phi1, phi2)]))


def _cumulative(t: np.ndarray, y: np.ndarray) -> np.ndarray:
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)])


def _mean_current(t: np.ndarray, charge_v: np.ndarray, t0: float, t1: float,
                  scale_c: float = CHARGE_SCALE_C, leak_ohm: float = CHARGE_LEAK_OHM) -> float:
    """Mean pin current over [t0, t1] from the integrator's voltage (leak added back)."""
    q = scale_c * charge_v + _cumulative(t, charge_v / leak_ohm)
    return float((np.interp(t1, t, q) - np.interp(t0, t, q)) / (t1 - t0))


@dataclass(frozen=True)
class RunFigures:
    """One run over the averaging window."""
    phase_deg: float
    inp_current_a: float        # mean current into inp
    inn_current_a: float        # mean current into inn
    edge_differential_v: float  # mean of v(inp) - v(inn) at the switch openings
    edges: int
    out_min_v: float
    out_max_v: float
    inn_ripple_v: float         # peak-to-peak of v(inn): the servo must hold it still


def run_figures(raw: Path, phase_deg: float, length: Length = TEST) -> RunFigures:
    r = _read(raw)
    t = r["time"]
    t0, t1 = window_s(length)
    if t[-1] < t1:
        raise ValueError(f"{raw}: record ends at {t[-1]:.4g} s, before the window end {t1:.4g} s")
    edges = switch_openings_s(t, r["v(phi1)"], r["v(phi2)"], benches.VDD_V)
    edges = edges[(edges > t0) & (edges < t1)]
    if edges.size != 2 * length.measure_periods:
        raise ValueError(f"{raw}: {edges.size} chopping edges in the window, expected {2 * length.measure_periods}")
    inside = (t >= t0) & (t <= t1)
    return RunFigures(phase_deg=phase_deg,
                      inp_current_a=_mean_current(t, r["v(inp_charge)"], t0, t1),
                      inn_current_a=_mean_current(t, r["v(inn_charge)"], t0, t1),
                      edge_differential_v=float(np.mean(np.interp(edges, t, r["v(inp)"] - r["v(inn)"]))),
                      edges=int(edges.size),
                      out_min_v=float(r["v(out)"][inside].min()), out_max_v=float(r["v(out)"][inside].max()),
                      inn_ripple_v=float(np.ptp(r["v(inn)"][inside])))


@dataclass(frozen=True)
class InputCharge:
    """The cross-check at one corner (phases 0, 180, 90)."""
    chop_hz: float
    edge_amplitude_v: float     # dV = (vd_edges(0) - vd_edges(180)) / 2
    edge_offset_v: float        # (vd_edges(0) + vd_edges(180)) / 2: the pins' DC differential at the edges
    inp_offset_current_a: float  # (I_inp(0) + I_inp(180)) / 2: what does not follow the signal
    inn_offset_current_a: float
    runs: dict                  # phase_deg -> RunFigures

    def _swing(self, pin: str) -> float:
        """Half the difference of a pin's mean current between phases 0 and 180."""
        key = f"{pin}_current_a"
        return (getattr(self.runs[0.0], key) - getattr(self.runs[180.0], key)) / 2

    @property
    def cin_dyn_f(self) -> float:
        """(I_inp(0) - I_inp(180)) / (2 * 2 f_CHOP * dV)."""
        return self._swing("inp") / (2 * self.chop_hz * self.edge_amplitude_v)

    @property
    def cin_dyn_inn_f(self) -> float:
        """The same from inn, whose gate gives back the charge inp's takes (sign flipped)."""
        return -self._swing("inn") / (2 * self.chop_hz * self.edge_amplitude_v)

    @property
    def cin_phase90_f(self) -> float:
        """(I_inp(90) - offset) / (2 f_CHOP dV): the capacitance phase 90 would claim; ~0."""
        return ((self.runs[90.0].inp_current_a - self.inp_offset_current_a)
                / (2 * self.chop_hz * self.edge_amplitude_v))

    @property
    def cin_phase90_expected_f(self) -> float:
        """What eq. 3 gives for phase 90 from its own edge samples: the openings come
        ~30 ns before the nominal edges, where the sinusoid is not yet at zero."""
        zero = self.runs[90.0].edge_differential_v - self.edge_offset_v
        return self.cin_dyn_f * zero / self.edge_amplitude_v

    @property
    def bias_current_a(self) -> float:
        """The part common to both pins (switch charge injection)."""
        return (self.inp_offset_current_a + self.inn_offset_current_a) / 2

    @property
    def offset_current_a(self) -> float:
        """The part into inp and out of inn (input offset current)."""
        return (self.inp_offset_current_a - self.inn_offset_current_a) / 2


def input_charge(runs: dict, chop_hz: float = benches.CHOP_HZ) -> InputCharge:
    """From RunFigures at phases 0, 180 and 90."""
    missing = set(PHASES_DEG) - set(runs)
    if missing:
        raise ValueError(f"need the runs at phases {PHASES_DEG}, missing {sorted(missing)}")
    peak, trough = runs[0.0], runs[180.0]
    dv = (peak.edge_differential_v - trough.edge_differential_v) / 2
    if not dv > 0:
        raise ValueError(f"edge differential of phase 0 not above phase 180 (dV {dv:g} V): phases swapped?")
    return InputCharge(chop_hz=chop_hz, edge_amplitude_v=dv,
                       edge_offset_v=(peak.edge_differential_v + trough.edge_differential_v) / 2,
                       inp_offset_current_a=(peak.inp_current_a + trough.inp_current_a) / 2,
                       inn_offset_current_a=(peak.inn_current_a + trough.inn_current_a) / 2,
                       runs=dict(runs))


def results_by_corner(results: list, length: Length = TEST) -> dict:
    """chopflow.ngspice.run_many results of jobs() -> {corner: InputCharge}."""
    per_corner: dict = {}
    for r in results:
        if r.returncode != 0 or not (r.run_dir / RAW).is_file():
            raise RuntimeError(f"{r.run_dir}: ngspice exit {r.returncode}, no {RAW} (see {r.log})")
        corner, phase = r.run_dir.name.split("_phase")
        per_corner.setdefault(corner, {})[float(phase)] = run_figures(r.run_dir / RAW, float(phase), length)
    return {c: input_charge(runs) for c, runs in per_corner.items()}


def report(corner: str, x: InputCharge) -> str:
    ff, pa = 1e15, 1e12
    lines = [f"{corner}: C_IN_dyn {x.cin_dyn_f * ff:.2f} fF (from inn {x.cin_dyn_inn_f * ff:.2f} fF), "
             f"phase 90 {x.cin_phase90_f * ff:+.2f} fF (its edge samples give {x.cin_phase90_expected_f * ff:+.2f}), "
             f"dV {x.edge_amplitude_v * 1e3:.4f} mV, edge offset {x.edge_offset_v * 1e6:+.1f} uV",
             f"  offset currents inp {x.inp_offset_current_a * pa:+.2f} pA, inn {x.inn_offset_current_a * pa:+.2f} pA:"
             f" bias (common) {x.bias_current_a * pa:+.2f} pA, offset current {x.offset_current_a * pa:+.2f} pA"]
    for p, f in sorted(x.runs.items()):
        lines.append(f"  phase {p:5.1f}: I_inp {f.inp_current_a * pa:+9.2f} pA  I_inn {f.inn_current_a * pa:+9.2f} pA"
                     f"  vd_edges {f.edge_differential_v * 1e3:+8.4f} mV  out {f.out_min_v:.3f}..{f.out_max_v:.3f} V"
                     f"  inn p-p {f.inn_ripple_v * 1e6:.1f} uV")
    return "\n".join(lines)


# ---------------------------------------------------------------- input bias at a source imbalance
# The residual-offset bench (offset.py) runs the chopped loop at gain 10: inp from an ideal
# source, inn from R_F || R_G = 9 kOhm. At each chopping edge the input switches' charge
# flows through those unequal impedances, and that, not the static offset, is most of the
# redesign's residual ("Hand analysis of the chopper op-amp", section 3.4). The bias bench
# (bench_input_bias.spice) gives inn the same 9 kOhm from an ideal, servo-held source and
# reads, with no gain to divide by, the source voltage the amplifier needs there (the residual
# offset), the pin voltage and the mean pin currents: source = pin + R_S * I_inn.

BIAS_TEMPLATE = HERE / "bench_input_bias.spice"
BIAS_RAW = "input_bias.raw"
# R_F || R_G of the closed-loop benches (90k || 10k at gain 10)
BIAS_SOURCE_OHM = benches.RG_OHM * (benches.CLOSED_LOOP_GAIN - 1) / benches.CLOSED_LOOP_GAIN
# Loop gain A(s) * SERVO_GAIN: its crossover SERVO_GAIN * GBW (5.3 MHz) = 53 kHz settles the
# loop (tau 3 us) within the settling periods, the smoothing pole 4x above it costs ~14 deg,
# and at DC it is high enough that the static phase-1 offsets this bench reads at its
# operating point match the offset bench's within 1e-3 (seeds 1-10, tt). Measured (tt
# nominal): servo gain 3e-3 / 1e-2 / 3e-2 gave -8.24 / -8.22 / -8.12 uV, smoothing at 8x -8.21 uV.
BIAS_SERVO_GAIN = 1e-2
BIAS_SERVO_SMOOTH_HZ = 4 * BIAS_SERVO_GAIN * 5.3e6
BIAS_SERVO_R_SMOOTH_OHM = 1e6
# 1 V per fC with a 1 us leak: the integrators stay within ~1 V (mean currents ~0.2 nA)
BIAS_CHARGE_SCALE_C = 1e-15
BIAS_CHARGE_LEAK_OHM = 1e9
# Test length. Against 12 + 16 periods the nominal source voltage moved by 0.6 % (seeds 5, 8,
# 9, whose static phase offsets of 0.6-0.7 mV the servo must first unwind: < 0.03 uV);
# against 1000 points per period by 1.2 %.
BIAS_TEST = Length(settle_periods=6, measure_periods=8, points_per_period=200)


def bias_deck(netlist: Path, corner: str, seed: int | None = None, length: Length = BIAS_TEST,
              source_ohm: float = BIAS_SOURCE_OHM) -> str:
    """seed None: the nominal section (the systematic part); else `<corner>_mm` with
    `.option seed=N`, the draw of the offset bench's `setseed N; mc_source`."""
    period = benches.chop_period_s()
    tstep = period / length.points_per_period
    options = "* nominal section: no mismatch drawn" if seed is None else f".option seed={int(seed)}"
    return ngspice.fill_template(BIAS_TEMPLATE.read_text(), dict(
        **benches.deck_conditions(corner if seed is None else f"{corner}_mm"), OPTIONS=options,
        TRANSIENT_OPTIONS=offset.TRANSIENT_OPTIONS,
        CLOCKS=benches.chopped_clocks(period), CHARGE_SCALE_C=BIAS_CHARGE_SCALE_C,
        CHARGE_LEAK_OHM=BIAS_CHARGE_LEAK_OHM, SERVO_GAIN=BIAS_SERVO_GAIN, SERVO_R_SMOOTH_OHM=BIAS_SERVO_R_SMOOTH_OHM,
        SERVO_C_SMOOTH_F=1 / (2 * math.pi * BIAS_SERVO_SMOOTH_HZ * BIAS_SERVO_R_SMOOTH_OHM), SOURCE_OHM=source_ohm,
        TSTEP_S=tstep, TSTOP_S=window_s(length)[1] + period / 4, TMAX_S=tstep, RAW=BIAS_RAW,
        **benches.dut(netlist)))


def bias_jobs(netlist: Path, run_root: Path, seeds=(), corner: str = benches.TYPICAL_CORNER,
              length: Length = BIAS_TEST) -> list:
    """(deck, run folder, name): the nominal section, then one process per seed."""
    run_root = Path(run_root)
    return ([(bias_deck(netlist, corner, None, length), run_root / f"{corner}_nominal", "input_bias")]
            + [(bias_deck(netlist, corner, s, length), run_root / f"{corner}_seed_{s}", "input_bias") for s in seeds])


@dataclass(frozen=True)
class BiasFigures:
    """One bias run over the averaging window; voltages against v(cm)."""
    source_v: float          # mean v(inn_source): the residual offset at this imbalance
    pin_v: float             # mean v(inn)
    inp_current_a: float     # mean current into inp
    inn_current_a: float     # mean current into inn
    static_source_v: float   # v(inn_source) at the operating point (switches held in phase 1)
    source_ohm: float
    out_min_v: float
    out_max_v: float

    @property
    def bias_drop_v(self) -> float:
        """R_S * I_inn: the part of the source voltage the mean inn current carries."""
        return self.source_ohm * self.inn_current_a


def bias_figures(raw: Path, length: Length = BIAS_TEST, source_ohm: float = BIAS_SOURCE_OHM) -> BiasFigures:
    r = read_traces(raw, ("v(inp_charge)", "v(inn_charge)", "v(inn_source)", "v(inn)", "v(cm)", "v(out)"))
    t = r["time"]
    t0, t1 = window_s(length)
    if t[-1] < t1:
        raise ValueError(f"{raw}: record ends at {t[-1]:.4g} s, before the window end {t1:.4g} s")
    inside = (t >= t0) & (t <= t1)
    return BiasFigures(
        source_v=mean_over_window(t, r["v(inn_source)"] - r["v(cm)"], t0, t1),
        pin_v=mean_over_window(t, r["v(inn)"] - r["v(cm)"], t0, t1),
        inp_current_a=_mean_current(t, r["v(inp_charge)"], t0, t1, BIAS_CHARGE_SCALE_C, BIAS_CHARGE_LEAK_OHM),
        inn_current_a=_mean_current(t, r["v(inn_charge)"], t0, t1, BIAS_CHARGE_SCALE_C, BIAS_CHARGE_LEAK_OHM),
        static_source_v=float(r["v(inn_source)"][0] - r["v(cm)"][0]), source_ohm=source_ohm,
        out_min_v=float(r["v(out)"][inside].min()), out_max_v=float(r["v(out)"][inside].max()))


def bias_results(results: list, seeds=(), length: Length = BIAS_TEST) -> dict:
    """chopflow.ngspice.run_many results of bias_jobs() -> {None (nominal) or seed: BiasFigures}."""
    keys = [None] + list(seeds)
    if len(results) != len(keys):
        raise ValueError(f"{len(results)} results for the nominal run and {len(seeds)} seeds")
    out = {}
    for key, r in zip(keys, results):
        if r.returncode != 0 or not (r.run_dir / BIAS_RAW).is_file():
            raise RuntimeError(f"{r.run_dir}: ngspice exit {r.returncode}, no {BIAS_RAW} (see {r.log})")
        out[key] = bias_figures(r.run_dir / BIAS_RAW, length)
    return out


# ---------------------------------------------------------------- command line

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.chopper_opamp.input_charge",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", type=Path,
                    default=ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice")
    ap.add_argument("--corner", nargs="+", default=[benches.TYPICAL_CORNER], choices=benches.CORNERS)
    ap.add_argument("--run-root", type=Path, default=ROOT / "build" / "chopper_opamp" / "runs" / "input_charge")
    ap.add_argument("--settle-periods", type=int, default=TEST.settle_periods)
    ap.add_argument("--measure-periods", type=int, default=TEST.measure_periods)
    ap.add_argument("--points-per-period", type=int, default=TEST.points_per_period)
    ap.add_argument("--amplitude-v", type=float, default=SIGNAL_AMPLITUDE_V)
    a = ap.parse_args(argv)
    length = Length(a.settle_periods, a.measure_periods, a.points_per_period)
    start = time.monotonic()
    results = ngspice.run_many(jobs(a.netlist, a.run_root, a.corner, length=length, signal_amplitude_v=a.amplitude_v))
    by_corner = results_by_corner(results, length)
    print(f"{len(results)} runs in {time.monotonic() - start:.1f} s")
    for corner, x in by_corner.items():
        print(report(corner, x))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
