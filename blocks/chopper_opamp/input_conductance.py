"""The input's dynamic conductance G_IN and the input bias current of the chopper op-amp,
measured deterministically (Kusuda, "Analysis of input current noise and even-order
harmonic folding in chopper op-amps", section II, eq. 3, 4 and section III, eq. 6).

At each chopping edge the input chopper swaps the pair gates, and each pin recharges the
gate it now drives by C_IN times the pins' differential voltage at that instant: a mean
current G_IN v_d into inp (G_IN = 2 C_IN f_CHOP), the same out of inn, on top of what does
not follow v_d (the switches' channel charge and clock feedthrough: the bias current).

The bench: the chopped closed loop at gain 10 on use case 2's feedback network
(benches.feedback(10, noisy=False): R_F = 90 kOhm, R_G = 10 kOhm), inp from an ideal source
at the common mode plus a sinusoid at 2 f_CHOP, whose period is the spacing of the edges: every
edge samples the same v_d. Eight runs put the sinusoid at eight phases, evenly over 360 deg,
against the clock. Per run, each pin's mean current over whole periods (0 V ammeters into
charge integrators) and v(inp) - v(inn) read in the middle of each dead time, averaged.
Per pin, a straight line through the eight (least squares): its slope is G_IN (inp's; inn's
is about its negative), its intercept the pin's current at zero differential voltage, the
bias current. The row input_bias_current_pa takes the larger magnitude of the two pins.
A line is refused past either of two bounds (RESIDUAL_BOUND, CURVATURE_BOUND_FRACTION: why
there). Beside it the JSON keeps, unjudged, the line against v_d read where the outgoing
clock starts to fall, the last instant before the edge's own charge moves the pins.

Measured (ngspice 45, short form, tt / ss / ff): on the schematic G_IN 0.6269 / 0.6267 /
0.6267 uS, bias currents inp +235.2 / +194.0 / +278.4 pA, inn -231.1 / -190.0 / -274.3 pA,
11-13 CPU s a corner; extracted 0.6836 / 0.6844 / 0.6833 uS, inp +244.3 / +207.2 / +285.7 pA,
inn -240.2 / -203.1 / -281.6 pA, 85-97 CPU s a corner. Eq. 4 with the prediction's C_IN
(1.620 pF, tt) gives 0.6481 uS. Read where the clocks start to fall, G_IN is 0.650 uS
(schematic) and the bias currents 15-17 pA smaller.

    python -m blocks.chopper_opamp.input_conductance --run-root DIR --corner tt ss ff [--view extracted --netlist NET]
"""
from __future__ import annotations

import argparse
import json
import math
import shutil
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from chopflow import ngspice, spec
from chopflow.measure import read_traces
from chopflow.signoff.common import StepResult, judged_step, view_netlist

from . import benches, offset

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
GIN_ROW = "dynamic_input_conductance_us"
BIAS_ROW = "input_bias_current_pa"
GAIN = benches.CLOSED_LOOP_GAIN
SIGNAL_HZ = 2 * benches.CHOP_HZ          # eq. 6: the sinusoid at 2 f_CHOP
PHASES = 8
PHASES_DEG = tuple(360.0 * k / PHASES for k in range(PHASES))
# The sinusoid's amplitude at inp. The loop is far from its limits at any of those tried (at
# 20 mV the output swings 0.37-0.64 V), but the pin currents curve: against 1 mV the bias
# current read -0.9 / -6.8 / -22 / -80 pA at 2 / 5 / 10 / 20 mV (tt, schematic), as the
# square of the amplitude, where G_IN moved by under 0.6 %. At 2 mV the pins' differential at
# the edges spans +-1.6 mV, the output +-14 mV, and the curvature (the line's bounds below)
# reads 1.3 pA; at 1 mV it reads 0.27 pA, as much as the residual's third harmonic there: the
# currents' numerical floor.
SIGNAL_AMPLITUDE_V = 2e-3
RAW = "input_conductance.raw"
PINS = ("inp", "inn")
# 1 V per fC with a 1 us leak: the integrators stay within about a volt at the nA these
# currents reach, where ngspice's relative tolerance is a small part of an edge's charge (the
# input_charge bias bench's choice; input_charge.py says why not a slower leak). The leak's
# charge is added back in Python.
CHARGE_SCALE_C = 1e-15
CHARGE_LEAK_OHM = 1e9
# the transients play no noise: a fit through eight phases, one answer a corner
EXACT = {"exact": "transients that play no noise, a line through their eight phases: one answer"}
# the feedback network's node before the inn ammeter
INN_NETWORK_NODE = "inn_network"


@dataclass(frozen=True)
class ConductanceForm:
    """Counts only: periods to settle, whole periods averaged, the maximum time step as a
    count per chopping period."""
    settle_periods: int
    measure_periods: int
    points_per_period: int


# The loop settles within a period (offset.py); against 4 + 20 periods at 500 points a period
# the short form's G_IN and bias currents moved by under 1e-4 and 0.01 pA (tt, schematic):
# the long form repeats the measurement finer, as a check that nothing moved. Its figures
# are means over whole periods of transients that play no noise, so 8 measured periods read
# what 20 did (20 to 85c4689, for 2.5 times the CPU on the RC view).
FORMS = {"short": ConductanceForm(2, 8, 250), "long": ConductanceForm(4, 8, 500)}


# ---------------------------------------------------------------- the clock and the sinusoid

def dead_time_middles_s(pulses: dict) -> tuple:
    """The middles of the two dead times within one period, from the clocks' PULSE arguments
    (benches.clock_pulses): between phi1's fall and phi2's rise, and between phi2's fall and
    phi1's rise, each edge taken at half its swing. Sorted, in [0, period)."""
    def crossings(p):
        v1, v2, td, tr, tf, pw, per = p
        first, second = td + tr / 2, td + tr + pw + tf / 2      # v1 -> v2, v2 -> v1 at half swing
        return (first, second) if v2 > v1 else (second, first)  # (rise, fall)
    (rise1, fall1), (rise2, fall2) = crossings(pulses["phi1"]), crossings(pulses["phi2"])
    per = pulses["phi1"][6]
    middles = [(fall + ((rise - fall) % per) / 2) % per for fall, rise in ((fall1, rise2), (fall2, rise1))]
    return tuple(sorted(middles))


def signal_delay_s(phase_deg: float, middle_s: float, signal_hz: float = SIGNAL_HZ) -> float:
    """Delay of a SIN source that starts at a zero crossing and afterwards equals
    cos(2 pi f (t - middle_s) + phase): at every dead time's middle (one signal period
    apart) the sinusoid stands at cos(phase) of its amplitude. A SIN source holds its
    offset before its delay, so the operating point stays at the common mode."""
    # sin(2 pi f (t - td)) = cos(2 pi f (t - m) + phase)  <=>  f td = f m - (phase + 90)/360  (mod 1)
    period = 1 / signal_hz
    return (middle_s - (phase_deg + 90.0) / 360.0 * period) % period


def sample_times_s(pulses: dict, t0: float, t1: float) -> np.ndarray:
    """Every dead time's middle in [t0, t1]."""
    per = pulses["phi1"][6]
    out = [m + k * per for k in range(int(t0 // per) - 1, int(t1 // per) + 2) for m in dead_time_middles_s(pulses)]
    return np.array([t for t in out if t0 <= t <= t1])


def fall_starts_s(pulses: dict, t0: float, t1: float) -> np.ndarray:
    """Every instant in [t0, t1] at which a clock starts to fall: the last instant before the
    edge's own charge (the outgoing switch's channel and its clock's feedthrough) moves the pins."""
    per = pulses["phi1"][6]
    falls = []
    for v1, v2, td, tr, tf, pw, _ in pulses.values():
        # high first: it falls from td; low first: from td + tr + pw
        falls.append(td if v1 > v2 else td + tr + pw)
    out = [f + k * per for k in range(int(t0 // per) - 1, int(t1 // per) + 2) for f in falls]
    return np.array(sorted(t for t in out if t0 <= t <= t1))


def window_s(form: ConductanceForm, period_s: float) -> tuple:
    """The averaging window: whole periods after settling, starting a quarter period in
    (mid phase 1), so that its ends fall between edges, never on an edge's charge."""
    t0 = (form.settle_periods + 0.25) * period_s
    return t0, t0 + form.measure_periods * period_s


# ---------------------------------------------------------------- decks

def _charge_integrator(pin: str) -> str:
    meter = f"V{pin}_meter"
    return (f"F{pin}_charge 0 {pin}_charge {meter} 1\nC{pin}_charge {pin}_charge 0 {CHARGE_SCALE_C:g}\n"
            f"R{pin}_charge {pin}_charge 0 {CHARGE_LEAK_OHM:g}")


def renamed_node(cards: str, node: str, new: str) -> str:
    """Two-terminal cards with `node` as either terminal renamed `new` (the values untouched)."""
    out = []
    for card in cards.splitlines():
        tok = card.split()
        if card.strip().startswith("*") or len(tok) < 3:
            out.append(card)
            continue
        tok[1:3] = [new if t == node else t for t in tok[1:3]]
        out.append(" ".join(tok))
    return "\n".join(out)


def input_cards(phase_deg: float, amplitude_v: float = SIGNAL_AMPLITUDE_V) -> str:
    """inp: the ideal source at the common mode (`Vin`, the name the closed-loop bench's
    analyses give it), the sinusoid at 2 f_CHOP in series, a 0 V ammeter into the pin."""
    middle = dead_time_middles_s(benches.clock_pulses(benches.chop_period_s()))[0]
    delay = signal_delay_s(phase_deg, middle)
    return "\n".join([
        "Vin inp_dc cm dc 0 ac 1",
        f"* the sinusoid at 2 f_CHOP, at {phase_deg:g} deg in the middle of every dead time",
        f"Vsignal inp_src inp_dc sin(0 {amplitude_v:.9g} {SIGNAL_HZ:.9g} {delay:.9g} 0 0)",
        "* 0 V ammeter: i(Vinp_meter) flows into inp; 1 V on inp_charge is CHARGE_SCALE_C,",
        "* the leak is added back in Python",
        "Vinp_meter inp_src inp 0", _charge_integrator("inp")])


def feedback_cards(network: str | None = None) -> str:
    """The feedback network (use case 2's at gain 10 unless given) with a 0 V ammeter
    between its node and the inn pin."""
    network = benches.feedback(GAIN, noisy=False) if network is None else network
    return "\n".join([renamed_node(network, "inn", INN_NETWORK_NODE),
                      "* 0 V ammeter: i(Vinn_meter) flows into inn",
                      f"Vinn_meter {INN_NETWORK_NODE} inn 0", _charge_integrator("inn")])


def deck(netlist: Path, corner: str, phase_deg: float, form: ConductanceForm,
         amplitude_v: float = SIGNAL_AMPLITUDE_V, network: str | None = None, temp_c: float | None = None) -> str:
    period = benches.chop_period_s()
    tstep = period / form.points_per_period
    tstop = window_s(form, period)[1] + period / 4
    analysis = benches.analysis_fragment("input_conductance", dict(
        TRANSIENT_OPTIONS=offset.TRANSIENT_OPTIONS, TSTEP_S=f"{tstep:.9g}", TSTOP_S=f"{tstop:.9g}",
        TMAX_S=f"{tstep:.9g}", RAW=RAW))
    return benches.closed_loop_deck(netlist, corner, benches.chopped_clocks(period), feedback_cards(network),
                                    analysis, input_cards=input_cards(phase_deg, amplitude_v), temp_c=temp_c)


def run_name(corner: str, phase_deg: float) -> str:
    return f"{corner}_phase{int(round(phase_deg)):03d}"


def jobs(netlist: Path, run_root: Path, corners, form: ConductanceForm, phases_deg=PHASES_DEG,
         amplitude_v: float = SIGNAL_AMPLITUDE_V, network: str | None = None, temp_c: float | None = None) -> list:
    """(deck, run folder, name) per corner and phase, for chopflow.ngspice.run_many; at the
    spec's temperature unless temp_c (use case 1's prediction at a user's)."""
    return [(deck(netlist, c, p, form, amplitude_v, network, temp_c), Path(run_root) / run_name(c, p),
             "input_conductance") for c in corners for p in phases_deg]


# ---------------------------------------------------------------- records

def _cumulative(t: np.ndarray, y: np.ndarray) -> np.ndarray:
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)])


def mean_current_a(t: np.ndarray, charge_v: np.ndarray, t0: float, t1: float,
                   scale_c: float = CHARGE_SCALE_C, leak_ohm: float = CHARGE_LEAK_OHM) -> float:
    """The mean pin current over [t0, t1] from its integrator's voltage, the leak's
    charge added back."""
    q = scale_c * charge_v + _cumulative(t, charge_v / leak_ohm)
    return float((np.interp(t1, t, q) - np.interp(t0, t, q)) / (t1 - t0))


@dataclass(frozen=True)
class PhasePoint:
    """One run: the sinusoid at one phase."""
    phase_deg: float
    differential_v: float        # v(inp) - v(inn) at the dead times' middles, averaged
    edge_start_differential_v: float  # the same where the outgoing clock starts to fall (a diagnostic)
    inp_current_a: float         # mean current into inp over the window
    inn_current_a: float
    samples: int                 # dead times read
    out_min_v: float
    out_max_v: float


def read_point(raw: Path, phase_deg: float, form: ConductanceForm) -> PhasePoint:
    """A run's point; a missing or garbled record, a short one or a value that is not a
    finite number raises ValueError (never a point)."""
    if not Path(raw).is_file():
        raise ValueError(f"{raw}: no record")
    try:
        r = read_traces(raw, ("v(inp_charge)", "v(inn_charge)", "v(inp)", "v(inn)", "v(out)"))
    except Exception as e:      # spicelib raises what it meets; every one is an unread record
        raise ValueError(f"{raw}: unreadable record ({type(e).__name__}: {e})") from e
    t = r["time"]
    period = benches.chop_period_s()
    t0, t1 = window_s(form, period)
    if not t.size or t[-1] < t1:
        raise ValueError(f"{raw}: record ends at {t[-1] if t.size else 0:.4g} s, before the window end {t1:.4g} s")
    pulses = benches.clock_pulses(period)
    samples = sample_times_s(pulses, t0, t1)
    edge_starts = fall_starts_s(pulses, t0, t1)
    for what, times in (("dead times", samples), ("falling edges", edge_starts)):
        if times.size != 2 * form.measure_periods:
            raise ValueError(f"{raw}: {times.size} {what} in the window, expected {2 * form.measure_periods}")
    inside = (t >= t0) & (t <= t1)
    vd = r["v(inp)"] - r["v(inn)"]
    point = PhasePoint(phase_deg=phase_deg, differential_v=float(np.mean(np.interp(samples, t, vd))),
                       edge_start_differential_v=float(np.mean(np.interp(edge_starts, t, vd))),
                       inp_current_a=mean_current_a(t, r["v(inp_charge)"], t0, t1),
                       inn_current_a=mean_current_a(t, r["v(inn_charge)"], t0, t1),
                       samples=int(samples.size),
                       out_min_v=float(r["v(out)"][inside].min()), out_max_v=float(r["v(out)"][inside].max()))
    bad = [k for k, v in asdict(point).items() if not math.isfinite(v)]
    if bad:
        raise ValueError(f"{raw}: {bad} not a finite number")
    return point


# ---------------------------------------------------------------- the line

# Two bounds refuse a line (measured: both views, tt/ss/ff, short form).
# - Its residual against the spread of the currents it explains: sqrt(1 - R^2), the rms of the
#   residuals over the rms of the currents about their mean. The middle of the dead time comes
#   15 ns after the outgoing clock starts to fall and freezes the gate's charge; over that lag
#   the sinusoid moves, and its part in quadrature with the reading stays in the residual:
#   0.061-0.066 of the spread (0.049 with inn behind 90 Ohm), and 0.002-0.006 when read where
#   the clocks start to fall (the JSON's edge_start lines). 0.1, half as much again as the most
#   measured, refuses points that do not lie on one line: a failed or unsettled run, a phase
#   misplaced against the clock, a pin's current that does not follow v_d.
# - Its curvature: the second harmonic, over the eight phases, of the residual. An even-order
#   term c v_d^2 leaves c V^2 / 2 at twice the sinusoid's phase in the residual and moves the
#   intercept, the bias current, by the same c V^2 / 2, where the quadrature above moves it by
#   nothing (its mean over evenly spaced phases is zero). Measured 1.3-1.4 pA on the schematic,
#   0.2 pA extracted at SIGNAL_AMPLITUDE_V; the bound, a twentieth of the bias row's limit,
#   keeps the intercept's error from it a twentieth of what the row judges.
RESIDUAL_BOUND = 0.1
CURVATURE_BOUND_FRACTION = 0.05


def curvature_bound_a() -> float:
    """CURVATURE_BOUND_FRACTION of the bias row's limit (the specification's, read, never copied)."""
    row = next(r for r in spec.load_rows() if r.name == BIAS_ROW)
    return CURVATURE_BOUND_FRACTION * row.limit * 1e-12


@dataclass(frozen=True)
class Line:
    slope_s: float
    intercept_a: float
    residuals_a: tuple           # per point, in the order given
    spread_rms_a: float          # rms of the currents about their mean

    @property
    def residual_rms_a(self) -> float:
        return float(np.sqrt(np.mean(np.square(self.residuals_a))))

    @property
    def residual_ratio(self) -> float:
        return self.residual_rms_a / self.spread_rms_a if self.spread_rms_a > 0 else math.inf


def fit_line(x_v, y_a) -> Line:
    """Least squares y = slope x + intercept. Fewer than three points, a value that is not
    a finite number, or x without spread raises ValueError."""
    x, y = np.asarray(x_v, dtype=float), np.asarray(y_a, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 3:
        raise ValueError(f"a line needs three or more (x, y) pairs, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"not a finite number among the points: x {x.tolist()}, y {y.tolist()}")
    if np.ptp(x) <= 0:
        raise ValueError("the differential voltages have no spread: no slope to fit")
    a = np.column_stack([x, np.ones_like(x)])
    (slope, intercept), *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - (slope * x + intercept)
    return Line(float(slope), float(intercept), tuple(float(r) for r in res),
                float(np.sqrt(np.mean((y - y.mean()) ** 2))))


def curvature_a(residuals_a, phases_deg) -> float:
    """The amplitude of the residuals' second harmonic over phases evenly spaced round the
    circle: what an even-order term adds to the intercept (see the bounds above)."""
    r, ph = np.asarray(residuals_a, dtype=float), np.radians(np.asarray(phases_deg, dtype=float))
    n = ph.size
    even = np.radians(360.0 * np.arange(n) / n)
    if r.shape != ph.shape or n < 5 or not np.allclose(np.sort(ph) - ph.min(), even, atol=1e-9):
        raise ValueError(f"phases {list(phases_deg)}: the curvature needs five or more evenly spaced round 360 deg")
    return float(abs(2 / n * np.sum(r * np.exp(-2j * ph))))


def fit_problems(line: Line, phases_deg, what: str, ratio_bound: float = RESIDUAL_BOUND,
                 curvature_bound: float | None = None) -> list:
    """A line whose residual against the spread, or whose curvature, is past its bound is refused."""
    curvature_bound = curvature_bound_a() if curvature_bound is None else curvature_bound
    out = []
    if not line.residual_ratio <= ratio_bound:
        out.append(f"{what}: fit residual {line.residual_rms_a * 1e12:.3g} pA rms, {line.residual_ratio:.4f} of the "
                   f"currents' spread ({line.spread_rms_a * 1e12:.3g} pA rms), past the bound {ratio_bound:g}")
    curv = curvature_a(line.residuals_a, phases_deg)
    if not curv <= curvature_bound:
        out.append(f"{what}: curvature {curv * 1e12:.3g} pA (the residual's second harmonic, the intercept's "
                   f"error from an even-order term), past the bound {curvature_bound * 1e12:.3g} pA")
    return out


def bias_figure_a(inp_a: float, inn_a: float) -> float:
    """The row's figure: the larger magnitude of the two pins' currents at zero differential."""
    values = [inp_a, inn_a]
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"bias currents {values}: not finite")
    return max(abs(v) for v in values)


@dataclass(frozen=True)
class CornerFit:
    points: tuple                # PhasePoint per phase, by phase
    lines: dict                  # pin -> Line against the differential in the dead times' middles
    edge_start_lines: dict       # pin -> Line against the differential where the clocks start to fall

    @property
    def phases_deg(self) -> list:
        return [p.phase_deg for p in self.points]

    @property
    def gin_s(self) -> float:
        return self.lines["inp"].slope_s

    @property
    def bias_a(self) -> dict:
        return {p: self.lines[p].intercept_a for p in PINS}

    @property
    def bias_figure_a(self) -> float:
        return bias_figure_a(self.bias_a["inp"], self.bias_a["inn"])

    def problems(self, what: str) -> list:
        return [p for pin in PINS for p in fit_problems(self.lines[pin], self.phases_deg, f"{what} {pin}")]


def corner_fit(points) -> CornerFit:
    pts = tuple(sorted(points, key=lambda p: p.phase_deg))

    def lines(x):
        return {pin: fit_line(x, [getattr(p, f"{pin}_current_a") for p in pts]) for pin in PINS}
    return CornerFit(pts, lines([p.differential_v for p in pts]), lines([p.edge_start_differential_v for p in pts]))


# ---------------------------------------------------------------- cross-checks (numbers only)

def predicted_gin_s(cin_f: float, chop_hz: float = benches.CHOP_HZ) -> float:
    """eq. 4: G_IN = 2 C_IN f_CHOP."""
    return 2 * cin_f * chop_hz


def relative_error(measured: float, reference: float) -> float:
    if not (math.isfinite(measured) and math.isfinite(reference)) or reference == 0:
        raise ValueError(f"measured {measured}, reference {reference}: no relative error")
    return measured / reference - 1


def bias_from_offset_shift_a(offset_with_source_uv: float, offset_ideal_uv: float, source_ohm: float) -> float:
    """The mean current into inp that a source resistance turns into the offset's shift:
    the current through R_S drops I R_S from the common mode to inp, the loop follows it,
    so the input-referred offset moves by -R_S I_inp."""
    return -(offset_with_source_uv - offset_ideal_uv) * 1e-6 / source_ohm


def within(measured: float, reference: float, tolerance: float) -> bool:
    return abs(relative_error(measured, reference)) <= tolerance


# ---------------------------------------------------------------- measure

def results_by_corner(results: list, form: ConductanceForm) -> tuple[dict, dict, list]:
    """run_many results of jobs() -> ({corner: CornerFit}, {corner: CPU s}, problems). A run
    that failed, a record that cannot be read and a corner short of a phase are problems,
    and leave no line."""
    points, cpu, problems = {}, {}, []
    for r in results:
        corner, phase = r.run_dir.name.split("_phase")
        cpu[corner] = cpu.get(corner, 0.0) + r.cpu_s
        if r.returncode != 0 or r.unparsed or r.figures.get("records_written") != 1:
            problems.append(f"{r.run_dir}: ngspice exit {r.returncode}, unmeasured {r.unparsed} (see {r.log})")
            continue
        try:
            points.setdefault(corner, []).append(read_point(r.run_dir / RAW, float(phase), form))
        except ValueError as e:
            problems.append(str(e))
    fits = {}
    for corner, pts in points.items():
        got = sorted(p.phase_deg for p in pts)
        if got != sorted(PHASES_DEG):
            problems.append(f"{corner}: phases {got} measured, the line needs {list(PHASES_DEG)}")
            continue
        try:
            fits[corner] = corner_fit(pts)
        except ValueError as e:
            problems.append(f"{corner}: {e}")
    return fits, cpu, problems


def _line_record(line: Line, phases_deg) -> dict:
    return dict(slope_us=line.slope_s * 1e6, intercept_pa=line.intercept_a * 1e12,
                residual_rms_pa=line.residual_rms_a * 1e12, spread_rms_pa=line.spread_rms_a * 1e12,
                residual_ratio=line.residual_ratio, curvature_pa=curvature_a(line.residuals_a, phases_deg) * 1e12,
                residuals_pa=[r * 1e12 for r in line.residuals_a])


def corner_record(f: CornerFit, cpu_s: float) -> dict:
    """What the JSON keeps of a corner: every phase's point, both lines, the figures."""
    return dict(points=[asdict(p) for p in f.points],
                lines={pin: _line_record(f.lines[pin], f.phases_deg) for pin in PINS},
                edge_start_lines={pin: _line_record(f.edge_start_lines[pin], f.phases_deg) for pin in PINS},
                gin_us=f.gin_s * 1e6, bias_pa={p: v * 1e12 for p, v in f.bias_a.items()},
                bias_figure_pa=f.bias_figure_a * 1e12, cpu_s=cpu_s)


def measure(netlist: Path, view: str, form_name: str, root: Path, corners, network: str | None = None,
            amplitude_v: float = SIGNAL_AMPLITUDE_V, temp_c: float | None = None) -> tuple[dict, list]:
    """Every value of this bench for one view; problems as text."""
    form = FORMS[form_name]
    results = ngspice.run_many(jobs(netlist, root, corners, form, amplitude_v=amplitude_v, network=network,
                                    temp_c=temp_c))
    fits, cpu, problems = results_by_corner(results, form)
    data = dict(view=view, form=form_name, form_counts=asdict(form), netlist=str(netlist),
                feedback=feedback_cards(network), signal_hz=SIGNAL_HZ, amplitude_v=amplitude_v,
                phases_deg=list(PHASES_DEG), residual_bound=RESIDUAL_BOUND,
                curvature_bound_pa=curvature_bound_a() * 1e12, corners={})
    for corner in corners:
        if corner in fits:
            problems += fits[corner].problems(f"{corner} {view}")
            data["corners"][corner] = corner_record(fits[corner], cpu.get(corner, float("nan")))
    return data, problems


def figures(data: dict) -> list:
    """The two rows' figures per corner, and beside them (unjudged) each pin's intercept and inn's slope."""
    view, figs = data["view"], []
    for corner, c in data["corners"].items():
        figs.append(dict(name=GIN_ROW, corner=corner, view=view, value=c["gin_us"], unit="uS", interval=dict(EXACT)))
        figs.append(dict(name=BIAS_ROW, corner=corner, view=view, value=c["bias_figure_pa"], unit="pA",
                         interval=dict(EXACT)))
        for pin in PINS:
            figs.append(dict(name=f"input_bias_current_{pin}_pa", corner=corner, view=view,
                             value=c["bias_pa"][pin], unit="pA"))
        figs.append(dict(name="dynamic_input_conductance_inn_us", corner=corner, view=view,
                         value=c["lines"]["inn"]["slope_us"], unit="uS"))
    return figs


def summary_lines(data: dict) -> list:
    out = []
    for corner, c in data["corners"].items():
        lines = c["lines"]
        out.append(f"{corner} {data['view']}: G_IN {c['gin_us']:.4f} uS (inn {lines['inn']['slope_us']:+.4f}), "
                   f"bias inp "
                   f"{c['bias_pa']['inp']:+.1f} pA, inn {c['bias_pa']['inn']:+.1f} pA; residual "
                   f"{max(l['residual_ratio'] for l in lines.values()):.4f} of the spread, curvature "
                   f"{max(l['curvature_pa'] for l in lines.values()):.2f} pA; {c['cpu_s']:.1f} CPU s")
    return out


def run(block, view: str, form_name: str, judge) -> StepResult:
    """The flow step input_conductance_<view>: measure, judge (judge(figures, view) ->
    (judged, misses)), write build/<block>/input_conductance_<view>.json and the plot."""
    t0 = time.monotonic()
    name = f"input_conductance_{view}"
    out_json, out_png = block.path(f"{name}.json"), block.path(f"{name}.png")
    netlist, failed = view_netlist(block, name, view, out_json, out_png)
    if failed:
        return failed
    corners = benches.step_corners(name, form_name)
    root = block.path("runs", name)
    shutil.rmtree(root, ignore_errors=True)
    if not corners:
        # written plainly where the step's reader sees it; the spec check prints the cells
        return StepResult(name, True, 0, {"problems": [], "misses": [], "form": form_name, "figures": [],
                                          "summary": [f"not run in the {form_name} form: its cells stand in the "
                                                      "table's short_form_skips, the main job measures them"]})
    data, problems = measure(netlist, view, form_name, root, corners)
    figs = figures(data)
    done = {(f["name"], f["corner"]) for f in figs}
    problems += [f"{row} {c} {view}: not measured" for row in (GIN_ROW, BIAS_ROW) for c in corners
                 if (row, c) not in done]
    return judged_step(name, view, form_name, data, figs, problems, judge, out_json, t0, summary_lines,
                       plot, out_png)


def plot(path: Path, data: dict) -> None:
    """Per corner: each pin's mean current against the differential voltage in the dead
    times' middles, with its fitted line."""
    from matplotlib.figure import Figure       # no pyplot state: the flow may run steps side by side
    corners = list(data["corners"])
    fig = Figure(figsize=(4.4 * len(corners), 4.0))
    axes = fig.subplots(1, len(corners), squeeze=False)[0]
    for ax, corner in zip(axes, corners):
        c = data["corners"][corner]
        x = np.array([p["differential_v"] for p in c["points"]])
        xs = np.linspace(min(x.min(), 0.0), max(x.max(), 0.0), 50)
        for pin, color in zip(PINS, ("tab:blue", "tab:orange")):
            y = np.array([p[f"{pin}_current_a"] for p in c["points"]])
            line = c["lines"][pin]
            ax.plot(1e3 * x, 1e9 * y, "o", color=color, label=f"{pin}: {line['slope_us']:+.3f} uS, "
                    f"{line['intercept_pa']:+.0f} pA at 0")
            # nA: uS x V x 1e3, pA x 1e-3
            ax.plot(1e3 * xs, line["slope_us"] * 1e3 * xs + 1e-3 * line["intercept_pa"], "-", color=color, lw=0.8)
        ax.axvline(0, color="k", lw=0.5)
        ax.axhline(0, color="k", lw=0.5)
        ax.set_title(f"{corner} {data['view']}: G_IN {c['gin_us']:.3f} uS, bias {c['bias_figure_pa']:.0f} pA",
                     fontsize=9)
        ax.set_xlabel("v(inp) - v(inn) in the dead times' middles (mV)")
        ax.set_ylabel("mean pin current (nA)")
        ax.legend(fontsize=7)
    fig.suptitle(f"pin currents against the differential at the switching instants, gain {GAIN:g}, "
                 f"{data['form']} form", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


# ---------------------------------------------------------------- command line

# studies, not the flow's bench: the feedback network at the same gain with inn behind 90 Ohm
NETWORKS = {"gain10": None,
            "low_impedance": f"Rf out inn {100.0 * (GAIN - 1):g} noisy=0\nRg inn cm 100 noisy=0"}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.chopper_opamp.input_conductance",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", type=Path,
                    default=ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice")
    ap.add_argument("--view", default="schematic")
    ap.add_argument("--corner", nargs="+", default=[benches.TYPICAL_CORNER], choices=benches.CORNERS)
    ap.add_argument("--run-root", type=Path, required=True)
    ap.add_argument("--form", default="short", choices=sorted(FORMS))
    ap.add_argument("--amplitude-v", type=float, default=SIGNAL_AMPLITUDE_V)
    ap.add_argument("--network", default="gain10", choices=sorted(NETWORKS))
    ap.add_argument("--json", type=Path)
    a = ap.parse_args(argv)
    start = time.monotonic()
    data, problems = measure(a.netlist, a.view, a.form, a.run_root, a.corner, NETWORKS[a.network], a.amplitude_v)
    print(f"{time.monotonic() - start:.1f} s; problems: {problems}")
    for line in summary_lines(data):
        print(line)
    for corner, c in data["corners"].items():
        e = c["edge_start_lines"]
        print(f"  {corner} read where the clocks start to fall: G_IN {e['inp']['slope_us']:.4f} uS, bias inp "
              f"{e['inp']['intercept_pa']:+.2f} pA, inn {e['inn']['intercept_pa']:+.2f} pA; residual "
              f"{e['inp']['residual_ratio']:.4f}")
    if a.json:
        a.json.write_text(json.dumps(dict(data, network=a.network, problems=problems), indent=1))
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
