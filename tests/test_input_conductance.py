"""The input's dynamic conductance G_IN and the input bias current (blocks/chopper_opamp/
input_conductance.py; Kusuda, "Analysis of input current noise and even-order harmonic
folding in chopper op-amps", section II, eq. 3, 4 and section III, eq. 6).

Without the kit: the clock's dead-time middles and the sinusoid's phase, the line fit on
synthetic points, the row's larger magnitude over the two pins in both orders, the two bounds
that refuse a line (each just past beside just inside, each pin alone), missing, garbled,
short and NaN records refused, the cross-check arithmetic and its edges, the step's wiring.

With the kit: the flow's own runs of the step (build/chopper_opamp/input_conductance_<view>.json
and its record under steps/), its decks at the specification's conditions, and three
cross-checks at every corner and view the build's form runs both steps at (a record missing
there fails; a corner or view the form leaves must stand in the table's short_form_skips, as a
cell of the rows compared or under the check's name, and the test prints which it held):
- G_IN against eq. 4's 2 C_IN f_CHOP, C_IN from use case 1's prediction, within 15 %;
- sqrt(4kT G_IN) against the current-noise step's switches with the network's noise played
  (every dissipation an edge's charge meets) within 1 dB, the switches alone more than 3 dB
  under it (the noiseless network's share);
- the bias current at inp against the offset shift that R_S || C_S on inp adds (the offset
  step's nominal sections of both drives), divided by R_S, within 20 %.
Figures: "Input current noise of a chopper amplifier: the source, its errata, and how we use it",
section "The input's dynamic conductance and bias current"."""
from __future__ import annotations

import json
import math
import shutil
import struct
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches, current_noise_bench as cb, input_conductance as ic, offset
from chopflow import conditions, deck_check, flow, ngspice, spec
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "input_conductance"
BLOCK = flow.Block("chopper_opamp")
COND = conditions.load()
FORM = ic.FORMS["short"]
PERIOD_S = benches.chop_period_s()
TYPICAL = COND.typical_corner
# the cross-checks' tolerances (the specification's row has none: it is a report row)
GIN_PREDICTION_TOLERANCE = 0.15
BIAS_OFFSET_TOLERANCE = 0.20
G_SYN_S, BIAS_SYN_A, V_SYN = 0.65e-6, 235e-12, 1.6e-3


# ------------------------------------------------------------------ the clock and the sinusoid

def test_the_dead_time_middles_lie_between_the_clocks():
    pulses = benches.clock_pulses(PERIOD_S)
    m1, m2 = ic.dead_time_middles_s(pulses)
    assert m2 - m1 == pytest.approx(PERIOD_S / 2, abs=1e-15)
    # phi1 falls to its low by half - DEAD_TIME_S, phi2 starts to rise at half: the middle of
    # the dead time, whichever threshold the edges are read at
    assert m1 == pytest.approx(PERIOD_S / 2 - benches.DEAD_TIME_S / 2, abs=1e-15)
    t = ic.sample_times_s(pulses, *ic.window_s(FORM, PERIOD_S))
    assert t.size == 2 * FORM.measure_periods
    for name, p in pulses.items():
        assert all(_fully_low(p, x) for x in t), name          # both clocks fully low there


def _fully_low(p, t):
    """Whether a PULSE is at its low level at t (its edges straight, its period repeated)."""
    v1, v2, td, tr, tf, pw, per = p
    t = t % per
    if v1 > v2:                 # high first: low from the end of its fall for pw
        return any(td + tr <= x <= td + tr + pw for x in (t, t + per))
    return t <= td or td + tr + pw + tf <= t


@pytest.mark.parametrize("phase_deg", ic.PHASES_DEG)
def test_the_sinusoid_stands_at_its_phase_in_every_dead_time(phase_deg):
    m = ic.dead_time_middles_s(benches.clock_pulses(PERIOD_S))
    delay = ic.signal_delay_s(phase_deg, m[0])
    assert 0 <= delay < 1 / ic.SIGNAL_HZ
    t = ic.sample_times_s(benches.clock_pulses(PERIOD_S), *ic.window_s(FORM, PERIOD_S))
    v = np.sin(2 * np.pi * ic.SIGNAL_HZ * (t - delay))         # the SIN source after its delay
    assert v == pytest.approx(np.full(t.size, math.cos(math.radians(phase_deg))), abs=1e-9)


def test_the_feedback_network_is_use_case_2s_at_gain_10_with_an_ammeter():
    cards = ic.feedback_cards()
    assert "Rf out inn_network 90000 noisy=0" in cards and "Rg inn_network cm 10000 noisy=0" in cards
    assert "Vinn_meter inn_network inn 0" in cards
    assert benches.feedback(10, noisy=False) == "Rf out inn 90000 noisy=0\nRg inn cm 10000 noisy=0"
    assert ic.renamed_node("Rx innx inn 5\n* inn comment", "inn", "n2") == "Rx innx n2 5\n* inn comment"
    assert ic.input_cards(0.0).startswith("Vin inp_dc cm dc 0 ac 1\n")


# ------------------------------------------------------------------ the line

@pytest.mark.parametrize("slope_s, intercept_a", [(G_SYN_S, BIAS_SYN_A), (-G_SYN_S, -BIAS_SYN_A),
                                                  (G_SYN_S, -BIAS_SYN_A), (-G_SYN_S, BIAS_SYN_A)])
def test_the_line_fit_returns_a_known_slope_and_intercept(slope_s, intercept_a):
    x = _x(V_SYN)
    line = ic.fit_line(x, slope_s * x + intercept_a)
    assert line.slope_s == pytest.approx(slope_s, rel=1e-9)
    assert line.intercept_a == pytest.approx(intercept_a, abs=1e-18)
    assert line.residual_ratio < 1e-9


def _phases():
    return np.radians(ic.PHASES_DEG)


def _x(v, offset_v=-23e-6, lag_deg=30.0):
    return offset_v + v * np.cos(_phases() + math.radians(lag_deg))


@pytest.mark.parametrize("inp_a, inn_a, want", [
    (300e-12, -100e-12, 300e-12), (100e-12, -300e-12, 300e-12),       # |inp| larger, |inn| larger
    (-100e-12, 300e-12, 300e-12), (-300e-12, 100e-12, 300e-12),       # the same magnitudes, signs turned
    (235e-12, 231e-12, 235e-12), (231e-12, 235e-12, 235e-12)])
def test_the_row_takes_the_larger_magnitude_of_the_two_pins(inp_a, inn_a, want):
    assert ic.bias_figure_a(inp_a, inn_a) == want
    fit = ic.corner_fit(_points(inp_a, inn_a))
    assert fit.bias_figure_a == pytest.approx(want, rel=1e-9)
    assert fit.bias_a == pytest.approx({"inp": inp_a, "inn": inn_a}, rel=1e-9, abs=1e-20)


def _points(inp_a, inn_a, inp_extra=None, inn_extra=None, x=None):
    x = _x(V_SYN) if x is None else x
    zero = np.zeros(x.size)
    ya = G_SYN_S * x + inp_a + (zero if inp_extra is None else inp_extra)
    yb = -G_SYN_S * x + inn_a + (zero if inn_extra is None else inn_extra)
    return [ic.PhasePoint(phase_deg=p, differential_v=float(v), edge_start_differential_v=float(v),
                          inp_current_a=float(a), inn_current_a=float(b), samples=2 * FORM.measure_periods,
                          out_min_v=0.49, out_max_v=0.51)
            for p, v, a, b in zip(ic.PHASES_DEG, x, ya, yb)]


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_a_value_that_is_not_a_number_fails(bad):
    x = _x(V_SYN)
    y = G_SYN_S * x + BIAS_SYN_A
    with pytest.raises(ValueError, match="finite"):
        ic.fit_line(x, np.where(np.arange(x.size) == 3, bad, y))
    with pytest.raises(ValueError, match="finite"):
        ic.fit_line(np.where(np.arange(x.size) == 5, bad, x), y)
    with pytest.raises(ValueError, match="finite"):
        ic.bias_figure_a(bad, 1e-12)
    with pytest.raises(ValueError, match="finite"):
        ic.bias_figure_a(1e-12, bad)


def test_points_without_spread_or_too_few_fail():
    with pytest.raises(ValueError, match="spread"):
        ic.fit_line(np.full(8, 1e-3), np.arange(8.0))
    with pytest.raises(ValueError, match="three or more"):
        ic.fit_line([1e-3, 2e-3], [1e-12, 2e-12])


def _quadrature_for(ratio):
    """The amplitude of a current in quadrature with x whose residual is `ratio` of the spread."""
    return ratio * G_SYN_S * V_SYN / math.sqrt(1 - ratio ** 2)


def _curvature_coefficient(curvature_a):
    """c of c x^2 (x = V cos) whose second harmonic has amplitude curvature_a."""
    return 2 * curvature_a / V_SYN ** 2


SIDES = {"just inside": 1 - 1e-3, "just past": 1 + 1e-3}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("pin", ic.PINS)
def test_a_residual_past_its_bound_fails_on_its_pin_alone(side, pin):
    lag = math.radians(30.0)
    q = _quadrature_for(ic.RESIDUAL_BOUND * SIDES[side]) * np.sin(_phases() + lag)
    pts = _points(BIAS_SYN_A, -BIAS_SYN_A, x=V_SYN * np.cos(_phases() + lag),
                  **{f"{pin}_extra": q})
    fit = ic.corner_fit(pts)
    assert fit.lines[pin].residual_ratio == pytest.approx(ic.RESIDUAL_BOUND * SIDES[side], rel=1e-9)
    found = fit.problems("tt schematic")
    if side == "just inside":
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith(f"tt schematic {pin}: fit residual"), found
    # a quadrature current moves neither the slope nor the intercept
    assert fit.lines[pin].intercept_a == pytest.approx(BIAS_SYN_A if pin == "inp" else -BIAS_SYN_A, rel=1e-9)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("pin", ic.PINS)
def test_a_curvature_past_its_bound_fails_on_its_pin_alone(side, pin):
    bound = ic.curvature_bound_a()
    x = V_SYN * np.cos(_phases() + math.radians(30.0))
    c = _curvature_coefficient(bound * SIDES[side])
    pts = _points(BIAS_SYN_A, -BIAS_SYN_A, x=x, **{f"{pin}_extra": c * x ** 2})
    fit = ic.corner_fit(pts)
    line = fit.lines[pin]
    assert ic.curvature_a(line.residuals_a, fit.phases_deg) == pytest.approx(bound * SIDES[side], rel=1e-9)
    # what the bound stands for: the intercept moved by the curvature, the residual ratio small
    base = BIAS_SYN_A if pin == "inp" else -BIAS_SYN_A
    assert line.intercept_a - base == pytest.approx(bound * SIDES[side], rel=1e-9)
    assert line.residual_ratio < ic.RESIDUAL_BOUND / 10
    found = fit.problems("ss extracted")
    if side == "just inside":
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith(f"ss extracted {pin}: curvature"), found


def test_the_curvature_bound_is_a_twentieth_of_the_rows_limit():
    row = next(r for r in spec.load_rows() if r.name == ic.BIAS_ROW)
    assert row.kind == "binding" and row.compare == "max" and row.unit == "pA"
    assert ic.curvature_bound_a() == pytest.approx(row.limit * 1e-12 / 20, rel=1e-12)


def test_the_curvature_needs_evenly_spaced_phases():
    r = np.ones(8)
    with pytest.raises(ValueError, match="evenly spaced"):
        ic.curvature_a(r, [0, 45, 90, 135, 180, 225, 270, 300])
    with pytest.raises(ValueError, match="evenly spaced"):
        ic.curvature_a(r[:4], [0, 90, 180, 270])
    assert ic.curvature_a(np.cos(2 * _phases()) * 3e-12, ic.PHASES_DEG) == pytest.approx(3e-12, rel=1e-12)


# ------------------------------------------------------------------ records refused

def _write_raw(path: Path, traces: dict) -> Path:
    """A real-valued binary transient record in ngspice's layout (time first)."""
    names = list(traces)
    n = len(traces["time"])
    # the Command line names the simulator: spicelib reads the file's dialect from it
    head = ["Title: deliberate test input: a synthetic transient record", "Date: none", "Command: ngspice-45",
            "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *(float(traces[k][j]) for k in names)) for j in range(n))
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)
    return path


def _synthetic_traces(tstop_s, n=2001):
    t = np.linspace(0.0, tstop_s, n)
    return {"time": t, "v(inp_charge)": np.full(n, 0.2), "v(inn_charge)": np.full(n, -0.1),
            "v(inp)": np.full(n, 0.5 + 1e-3), "v(inn)": np.full(n, 0.5), "v(out)": np.full(n, 0.5)}


def test_a_synthetic_record_reads_back(tmp_path):
    tstop = ic.window_s(FORM, PERIOD_S)[1] + PERIOD_S / 4
    p = ic.read_point(_write_raw(tmp_path / "ok.raw", _synthetic_traces(tstop)), 45.0, FORM)
    # a still integrator holds its current in the leak: 0.2 V over 1 GOhm
    assert p.inp_current_a == pytest.approx(0.2 / ic.CHARGE_LEAK_OHM, rel=1e-9)
    assert p.inn_current_a == pytest.approx(-0.1 / ic.CHARGE_LEAK_OHM, rel=1e-9)
    assert p.differential_v == pytest.approx(1e-3, rel=1e-9)
    assert p.samples == 2 * FORM.measure_periods


def test_a_short_record_fails(tmp_path):
    tstop = ic.window_s(FORM, PERIOD_S)[1] * 0.999
    with pytest.raises(ValueError, match="before the window end"):
        ic.read_point(_write_raw(tmp_path / "short.raw", _synthetic_traces(tstop)), 0.0, FORM)


@pytest.mark.parametrize("trace", ["v(inp_charge)", "v(inn_charge)", "v(inp)", "v(inn)", "v(out)"])
def test_a_nan_in_a_record_fails(tmp_path, trace):
    tstop = ic.window_s(FORM, PERIOD_S)[1] + PERIOD_S / 4
    tr = _synthetic_traces(tstop)
    t0, t1 = ic.window_s(FORM, PERIOD_S)
    tr[trace] = np.where(np.abs(tr["time"] - (t0 + t1) / 2) < PERIOD_S, np.nan, tr[trace])
    with pytest.raises(ValueError, match="not a finite number"):
        ic.read_point(_write_raw(tmp_path / "nan.raw", tr), 0.0, FORM)


@pytest.mark.parametrize("case", ["missing_record.bin", "garbled_record.bin", "truncated_record.bin"])
def test_a_missing_or_garbled_record_fails(case):
    assert (CASES / case).is_file() or case == "missing_record.bin"
    with pytest.raises(ValueError, match="no record|unreadable"):
        ic.read_point(CASES / case, 0.0, FORM)


def _fake_results(tmp_path, corner, bad_phase=None, returncode=0, raw_case=None):
    """run_many's results for one corner: every phase a good synthetic record on a line, one
    phase replaced by a failed run or a garbled record."""
    tstop = ic.window_s(FORM, PERIOD_S)[1] + PERIOD_S / 4
    out = []
    for phase, x in zip(ic.PHASES_DEG, _x(V_SYN)):
        d = tmp_path / ic.run_name(corner, phase)
        d.mkdir()
        tr = _synthetic_traces(tstop)
        tr["v(inp)"] = tr["v(inn)"] + x
        tr["v(inp_charge)"] = np.full(tr["time"].size, (G_SYN_S * x + BIAS_SYN_A) * ic.CHARGE_LEAK_OHM)
        tr["v(inn_charge)"] = np.full(tr["time"].size, (-G_SYN_S * x - BIAS_SYN_A) * ic.CHARGE_LEAK_OHM)
        _write_raw(d / ic.RAW, tr)
        rc = 0
        if phase == bad_phase:
            rc = returncode
            if raw_case is not None:
                shutil.copy(CASES / raw_case, d / ic.RAW)
        out.append(ngspice.RunResult("input_conductance", d, rc, {"records_written": 1.0}, [], cpu_s=1.0))
    return out


def test_the_results_give_the_line_of_good_records(tmp_path):
    fits, cpu, problems = ic.results_by_corner(_fake_results(tmp_path, TYPICAL), FORM)
    assert problems == [] and cpu == {TYPICAL: 8.0}
    assert fits[TYPICAL].gin_s == pytest.approx(G_SYN_S, rel=1e-6)
    assert fits[TYPICAL].bias_a["inp"] == pytest.approx(BIAS_SYN_A, rel=1e-6)


@pytest.mark.parametrize("how", [dict(returncode=1), dict(raw_case="garbled_record.bin"),
                                 dict(raw_case="truncated_record.bin")])
def test_one_failed_run_leaves_its_corner_without_a_line(tmp_path, how):
    fits, _, problems = ic.results_by_corner(_fake_results(tmp_path, TYPICAL, bad_phase=135.0, **how), FORM)
    assert TYPICAL not in fits
    assert any("phase135" in p for p in problems), problems
    assert any("the line needs" in p for p in problems), problems


# ------------------------------------------------------------------ the cross-checks' arithmetic

def test_the_cross_check_arithmetic():
    assert ic.predicted_gin_s(1.62e-12) == pytest.approx(2 * 1.62e-12 * COND.chop_hz)
    # a current into inp through R_S pulls inp below the common mode: the offset goes negative
    assert ic.bias_from_offset_shift_a(-30.03, -7.20, 100e3) == pytest.approx(228.3e-12, rel=1e-9)
    assert ic.bias_from_offset_shift_a(-7.20, -30.03, 100e3) == pytest.approx(-228.3e-12, rel=1e-9)
    # each side of the tolerance, just inside and just past
    assert ic.within(1.15 * (1 - 1e-9), 1.0, 0.15) and not ic.within(1.15 * (1 + 1e-9), 1.0, 0.15)
    assert ic.within(0.85 * (1 + 1e-9), 1.0, 0.15) and not ic.within(0.85 * (1 - 1e-9), 1.0, 0.15)
    with pytest.raises(ValueError):
        ic.relative_error(1.0, 0.0)
    with pytest.raises(ValueError):
        ic.relative_error(float("nan"), 1.0)


# ------------------------------------------------------------------ the step's wiring

def test_the_steps_are_wired():
    from blocks.chopper_opamp import steps
    for view in ("schematic", "extracted"):
        name = f"input_conductance_{view}"
        assert name in steps.STEPS and name in BLOCK.steps
        assert benches.STEP_RUN_FOLDERS[name] == f"{name}/"
        assert benches.step_corners(name, "long") == tuple(COND.corners)
        make = (ROOT / "blocks" / "chopper_opamp" / "Makefile").read_text()
        assert f"\n{name}: " in make and f"$(FLOW) {name}\n" in make


def test_the_rows_name_this_bench():
    rows = {r.name: r for r in spec.load_rows()}
    for name in (ic.GIN_ROW, ic.BIAS_ROW):
        assert str(rows[name].raw["bench"]).split()[0] == "blocks/chopper_opamp/input_conductance.py"
        assert set(rows[name].corners) == set(COND.corners)


# ------------------------------------------------------------------ with the kit: the step on the schematic

@dataclass
class _StepResult:
    passed: bool
    details: dict


def _flow_step(view: str):
    """The flow's own run of the step (its record in build/<block>/steps and its JSON): CI's
    sign-off runs it before the tests, so the tests read it, never run it again."""
    need_kit()
    rec = BLOCK.path("steps", f"input_conductance_{view}.json")
    out = BLOCK.path(f"input_conductance_{view}.json")
    assert rec.is_file() and out.is_file(), f"{rec} / {out} missing: the flow's input_conductance_{view} step writes them"
    r = json.loads(rec.read_text())
    return BLOCK, _StepResult(r["passed"], r["details"]), json.loads(out.read_text())


@pytest.fixture(scope="module")
def step():
    return _flow_step("schematic")


def test_the_step_measures_every_corner_and_judges_the_rows(step):
    block, res, data = step
    d = res.details
    assert d["problems"] == [], d["problems"]
    assert set(data["corners"]) == set(benches.step_corners("input_conductance_schematic", data["form"]))
    unmet = set(spec.load_unmet())
    for f in d["figures"]:
        if f["name"] == ic.BIAS_ROW:
            assert f["pass"] is (f["value"] <= f["limit"])
    bias = {f["corner"]: f for f in d["figures"] if f["name"] == ic.BIAS_ROW}
    assert set(bias) == set(data["corners"])
    want_misses = [] if ic.BIAS_ROW in unmet else [c for c, f in bias.items() if not f["pass"]]
    assert [m.split()[1] for m in d["misses"]] == want_misses, d["misses"]
    assert all(m.startswith(ic.BIAS_ROW) for m in d["misses"])
    assert res.passed is (not d["misses"])
    assert block.path("input_conductance_schematic.png").is_file()
    for c in data["corners"].values():
        assert c["bias_figure_pa"] == max(abs(v) for v in c["bias_pa"].values())
        assert len(c["points"]) == len(ic.PHASES_DEG) and c["cpu_s"] > 0
        for line in c["lines"].values():
            assert line["residual_ratio"] <= ic.RESIDUAL_BOUND and line["curvature_pa"] <= data["curvature_bound_pa"]
        # inn's line mirrors inp's: the charge inp's gate takes, inn's gives back
        assert c["lines"]["inn"]["slope_us"] == pytest.approx(-c["gin_us"], rel=0.01)


def test_the_steps_decks_are_at_the_specs_conditions(step):
    block, _, _ = step
    root = block.path("runs", "input_conductance_schematic")
    decks = deck_check.decks_in(root)
    assert len(decks) == len(data_corners(block)) * len(ic.PHASES_DEG)
    clock = dict(dead_time_s=benches.DEAD_TIME_S, edge_s=benches.EDGE_S)
    for d in decks:
        corner = deck_check.corner_in_path(str(d.relative_to(root)), COND.corners)
        text = d.read_text()
        assert deck_check.problems(text, COND, corner=corner, mismatch_ok=False, **clock) == [], d
        # and one condition off is caught in this bench's own deck
        planted = text.replace(f"Cload out 0 {COND.load_f}", f"Cload out 0 {COND.load_f * 2}")
        assert planted != text and deck_check.problems(planted, COND, corner=corner, **clock)


def test_a_truncated_record_of_the_step_fails(step, tmp_path):
    block, _, _ = step
    src = block.path("runs", "input_conductance_schematic", ic.run_name(TYPICAL, 90.0), ic.RAW)
    ok = ic.read_point(src, 90.0, FORM)
    assert math.isfinite(ok.inp_current_a)
    cut = tmp_path / ic.RAW
    cut.write_bytes(src.read_bytes()[: src.stat().st_size // 2])
    with pytest.raises(ValueError, match="unreadable"):
        ic.read_point(cut, 90.0, FORM)


def data_corners(block) -> list:
    return list(json.loads(block.path("input_conductance_schematic.json").read_text())["corners"])


def _build_form() -> str:
    rec = BLOCK.path("steps", "input_conductance_schematic.json")
    assert rec.is_file(), f"{rec} missing: the flow's input_conductance_schematic step writes it"
    return json.loads(rec.read_text())["details"]["form"]


def _views():
    """Every view the build's form ran the step on, with its data (CI's short form runs the
    RC view in the main job only: its cells stand in short_form_skips). A view the form runs
    and whose JSON is missing fails."""
    form = _build_form()
    out = {}
    for view in ("schematic", "extracted"):
        if not benches.step_corners(f"input_conductance_{view}", form):
            continue
        path = BLOCK.path(f"input_conductance_{view}.json")
        assert path.is_file(), f"{path} missing: the flow's input_conductance_{view} step writes it"
        out[view] = json.loads(path.read_text())
    assert "schematic" in out
    return out


# ------------------------------------------------------------------ where each cross-check holds

VIEWS = ("schematic", "extracted")


def _ic_corners(view: str, form: str) -> set:
    return set(benches.step_corners(f"input_conductance_{view}", form))


# each cross-check compares two steps' records at a (view, corner): the table's rows whose
# cells it compares (a cell of one of them in short_form_skips accounts for a (view, corner)
# the form leaves), and the corners of a view at which the form runs both steps
CROSS_CHECKS = {
    "g_in_against_predicted_c_in": (
        ("dynamic_input_conductance_us",),
        lambda view, form: _ic_corners(view, form) & set(benches.step_corners("predict_current_noise", form))),
    "sqrt_4kt_g_in_against_switches_network": (
        ("dynamic_input_conductance_us", "input_current_noise_pa_rthz_g10"),
        lambda view, form: _ic_corners(view, form) & set(cb.switches_corners(view, form, "switches_network"))
        & set(cb.switches_corners(view, form, "switches"))),
    "bias_current_against_rs_offset_shift": (
        ("input_bias_current_pa", "residual_offset_uv_rs100k"),
        lambda view, form: _ic_corners(view, form) & set(benches.step_corners(f"offset_{view}_rs100k", form))),
}


def skip_problems(check: str, rows: tuple, left: list, form: str, row_skips: list, check_skips: list) -> list:
    """What the table does not say of the (view, corner) pairs a form leaves a cross-check:
    only the short form may leave any; each left must stand in short_form_skips, as a cell of
    one of the check's rows or under the check's own name (once, not both); an entry under the
    check's name that the form holds is stale."""
    if form != spec.SHORT_FORM:
        return [f"{check} {c} {v}: not held in the {form} form (only the short form may leave one)"
                for v, c in left]
    by_row = {(k["view"], k["corner"]) for k in row_skips if k["row"] in rows}
    by_name = {(k["view"], k["corner"]) for k in check_skips if k["check"] == check}
    out = [f"{check} {c} {v}: not held in the {form} form and standing nowhere in the table's short_form_skips "
           f"(neither a cell of {list(rows)} nor under checks: [{check}])"
           for v, c in left if (v, c) not in by_row | by_name]
    out += [f"{check} {c} {v}: stands in short_form_skips under its name, but the {form} form holds it"
            for v, c in sorted(by_name - set(left))]
    out += [f"{check} {c} {v}: stands in short_form_skips twice (under its name and as a cell of its rows)"
            for v, c in sorted(by_name & by_row)]
    return out


def held(check: str) -> list:
    """The (view, corner) pairs the build's form holds `check` at (each must then have its
    figures: the test fails naming the file that lacks them); fails when a pair the form
    leaves does not stand in the table's short_form_skips. Says which pairs it holds."""
    form = _build_form()
    rows, corners_of = CROSS_CHECKS[check]
    cells = [(v, c) for v in VIEWS for c in COND.corners]
    mine = [(v, c) for v, c in cells if c in corners_of(v, form)]
    left = [x for x in cells if x not in mine]
    problems = skip_problems(check, rows, left, form, spec.load_short_form_skips(), spec.load_short_form_check_skips())
    assert not problems, "\n".join(problems)
    print(f"{check} ({form} form): held at {_pairs(mine)}; left to the main job: {_pairs(left) or 'none'}")
    return mine


def _pairs(cells: list) -> str:
    return ", ".join(f"{v} {c}" for v, c in cells)


def _corner(path: Path, data: dict, corner: str, where: str = "corners"):
    """data[where][corner], failing with the file's name where the step left it out."""
    got = data.get(where, {}).get(corner)
    assert got is not None, f"{path}: no {where} {corner!r}, which the build's form runs (has {sorted(data.get(where, {}))})"
    return got


def _read(path: Path, step: str) -> dict:
    assert path.is_file(), f"{path} missing: the flow's {step} step writes it, and the build's form runs it"
    return json.loads(path.read_text())


def test_every_cross_check_the_table_names_is_one_of_these():
    named = {k["check"] for k in spec.load_short_form_check_skips()}
    assert named <= set(CROSS_CHECKS), sorted(named - set(CROSS_CHECKS))
    rows = {r.name for r in spec.load_rows()}
    assert all(set(r) <= rows for r, _ in CROSS_CHECKS.values())


def test_the_long_form_holds_every_cross_check_everywhere():
    for check, (_, corners_of) in CROSS_CHECKS.items():
        assert all(set(corners_of(v, "long")) == set(COND.corners) for v in VIEWS), check


SKIP_ROWS = ("row_a", "row_b")
LEFT = [("schematic", "ss"), ("extracted", "tt")]


def _row_skip(row, view, corner):
    return dict(row=row, view=view, corner=corner, why="x")


def _check_skip(check, view, corner):
    return dict(check=check, view=view, corner=corner, why="x")


def test_skip_problems_accept_a_left_pair_named_by_a_rows_cell_or_by_the_checks_name():
    rows = [_row_skip("row_b", "extracted", "tt"), _row_skip("other_row", "schematic", "ss")]
    checks = [_check_skip("chk", "schematic", "ss"), _check_skip("other_check", "extracted", "ff")]
    assert skip_problems("chk", SKIP_ROWS, LEFT, "short", rows, checks) == []


def test_skip_problems_name_a_left_pair_the_table_does_not():
    # another row's cell and another check's entry account for nothing
    rows = [_row_skip("row_b", "extracted", "tt"), _row_skip("other_row", "schematic", "ss")]
    got = skip_problems("chk", SKIP_ROWS, LEFT, "short", rows, [_check_skip("other_check", "schematic", "ss")])
    assert len(got) == 1 and got[0].startswith("chk ss schematic: not held"), got


def test_skip_problems_refuse_a_stale_or_doubled_entry_and_any_pair_left_in_the_long_form():
    rows = [_row_skip("row_a", "extracted", "tt")]
    stale = [_check_skip("chk", "schematic", "ss"), _check_skip("chk", "schematic", "ff")]
    got = skip_problems("chk", SKIP_ROWS, LEFT, "short", rows, stale)
    assert got == ["chk ff schematic: stands in short_form_skips under its name, but the short form holds it"]
    doubled = [_check_skip("chk", "schematic", "ss"), _check_skip("chk", "extracted", "tt")]
    got = skip_problems("chk", SKIP_ROWS, LEFT, "short", rows, doubled)
    assert got == ["chk tt extracted: stands in short_form_skips twice (under its name and as a cell of its rows)"]
    got = skip_problems("chk", SKIP_ROWS, LEFT, "long", rows, doubled)
    assert [g.split(":")[0] for g in got] == ["chk ss schematic", "chk tt extracted"]
    assert skip_problems("chk", SKIP_ROWS, [], "long", rows, doubled) == []


def test_gin_against_the_prediction():
    """eq. 4: G_IN = 2 C_IN f_CHOP, C_IN from use case 1's prediction (the schematic's), at
    every corner and view the build's form runs both steps at."""
    need_kit()
    pred = BLOCK.path("current_noise_prediction.json")
    by_corner = _read(pred, "predict_current_noise")
    views = _views()
    cells = held("g_in_against_predicted_c_in")
    for view, corner in cells:
        c = _corner(BLOCK.path(f"input_conductance_{view}.json"), views[view], corner)
        cin = _corner(pred, by_corner, corner)["inputs"]["cin_f"]
        gin_s = c["gin_us"] * 1e-6
        ref = ic.predicted_gin_s(cin)
        assert ic.within(gin_s, ref, GIN_PREDICTION_TOLERANCE), (view, corner, gin_s, ref,
                                                                 ic.relative_error(gin_s, ref))
    assert ("schematic", TYPICAL) in cells, cells


# the fluctuation-dissipation cross-check: every dissipation an edge's charge meets (the
# switches and the network) makes the current noise sqrt(4kT G_IN); the noise bench's
# switches-with-the-network records read it. 1 dB: a factor of 2 in G_IN is 3 dB, the
# network's noiseless share (the switches alone) 5.8 dB; the record's 95 % interval is
# -0.72/+0.68 dB
FDT_TOLERANCE_DB = 1.0


def fdt_error_db(gin_s: float, noise_pa: float, temp_k: float) -> float:
    """20 log10 of the measured current noise over sqrt(4kT G_IN)."""
    if not (gin_s > 0 and noise_pa > 0):
        raise ValueError(f"G_IN {gin_s!r} S and noise {noise_pa!r} pA/rtHz must be positive")
    return 20 * math.log10(noise_pa * 1e-12 / math.sqrt(4 * 1.380649e-23 * temp_k * gin_s))


@pytest.mark.parametrize("err_db, ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_the_fdt_check_just_inside_and_just_past_its_tolerance(err_db, ok):
    t = COND.temperature_k
    gin = 0.65e-6
    noise_pa = 1e12 * math.sqrt(4 * 1.380649e-23 * t * gin) * 10 ** (err_db / 20)
    assert (abs(fdt_error_db(gin, noise_pa, t)) <= FDT_TOLERANCE_DB) is ok
    # a factor of 2 in G_IN alone shows as 3 dB
    assert abs(fdt_error_db(2 * gin, noise_pa, t) - (err_db - 10 * math.log10(2))) < 1e-9
    with pytest.raises(ValueError):
        fdt_error_db(0.0, noise_pa, t)


def test_sqrt_4kt_gin_against_the_switches_with_the_network():
    """The deterministic G_IN and the noise bench's switches-with-the-network records agree
    at every corner and view the build's form runs both at (CI: the schematic at tt, the
    other pairs standing in short_form_skips; the main job: every corner of both views). The
    switches alone read the network's noiseless share less (about 5.8 dB under), which the
    same test shows, so the check tells the two apart."""
    need_kit()
    views = _views()
    cells = held("sqrt_4kt_g_in_against_switches_network")
    for view, corner in cells:
        c = _corner(BLOCK.path(f"input_conductance_{view}.json"), views[view], corner)
        cn_path = BLOCK.path(f"current_noise_{view}.json")
        cn = _read(cn_path, f"current_noise_{view}")
        gin_s = c["gin_us"] * 1e-6
        network = _corner(cn_path, cn, corner, "switches_network")["value_pa"]
        err = fdt_error_db(gin_s, network, COND.temperature_k)
        assert abs(err) <= FDT_TOLERANCE_DB, (view, corner, err)
        alone = fdt_error_db(gin_s, _corner(cn_path, cn, corner, "switches_alone")["value_pa"], COND.temperature_k)
        assert alone < -3.0, (view, corner, alone)
    assert ("schematic", TYPICAL) in cells, cells


def test_the_bias_current_against_the_offset_that_the_source_resistance_adds():
    """The offset step's nominal sections (no mismatch) with inp behind use case 2's R_S || C_S
    and from the ideal source: the mean current into inp flows in R_S and shifts the
    input-referred offset by -R_S I_inp. At every corner and view the build's form runs both
    steps at (CI: the schematic's three corners; the RC view's stand in short_form_skips)."""
    need_kit()
    views = _views()
    cells = held("bias_current_against_rs_offset_shift")
    for view, corner in cells:
        c = _corner(BLOCK.path(f"input_conductance_{view}.json"), views[view], corner)
        off_path = BLOCK.path(f"offset_{view}.json")
        off = _read(off_path, f"offset_{view}")
        with_source = _corner(off_path, off.get("rs100k", {}), corner)["systematic"]["chopped_uv"]
        ideal = _corner(off_path, off, corner)["systematic"]["chopped_uv"]
        from_offset_a = ic.bias_from_offset_shift_a(with_source, ideal, COND.source_rs_ohm)
        measured_a = c["bias_pa"]["inp"] * 1e-12
        assert ic.within(measured_a, from_offset_a, BIAS_OFFSET_TOLERANCE), \
            (view, corner, with_source, ideal, from_offset_a, measured_a, ic.relative_error(measured_a, from_offset_a))
    assert ("schematic", TYPICAL) in cells, cells
