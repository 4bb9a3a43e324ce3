"""Every worst, least or greatest value the flow judges, reports or writes, on unequal inputs
given in both orders: the same, right answer either way, and an answer that would change
if the least and the greatest changed places.

Each test feeds made-up numbers to the function that reduces them (pure Python, no
simulator): the open-loop figures' worse phase is proven in
tests/test_crosscheck_chopper_opamp.py, the current-noise tracking's largest error in
tests/test_current_noise_bench.py and the RC proof's worst node in tests/test_rc_proof.py;
the table of the README's section "How each figure is proven" lists where each one is."""
from __future__ import annotations

import copy
import dataclasses
import math
import re

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from blocks.chopper_opamp import benches, input_charge, noise, offset
from blocks.chopper_opamp import current_noise_bench as cb
from blocks.chopper_opamp import current_noise_prediction as pred
from chopflow import conditions, deck_check, device_table, flow, ngspice, spec
from chopflow import current_noise as cn
from chopflow import noise_sources as ns
from chopflow.measure import gain_and_ripple
from tests import clock_edges

# a figure of the tests' own: one answer, no scatter (chopflow.spec.interval_text)
EXACT = {"exact": "a test's figure"}

ORDERS = ("as_given", "reversed")
PHASES = tuple(benches.STATIC_PHASES)
TT = benches.TYPICAL_CORNER


def ordered(items, order: str) -> list:
    items = list(items)
    return items if order == "as_given" else items[::-1]


def swapped_phases(by_phase: dict, order: str) -> dict:
    """The same two values with the phases' roles exchanged in the 'reversed' order."""
    if order == "as_given":
        return dict(by_phase)
    a, b = PHASES
    return {a: by_phase[b], b: by_phase[a]}


# ------------------------------------------------------------------ worst over corners and views

ROWS = {r.name: r for r in spec.load_rows()}
# a max row (the largest cell is the worst) and a min row (the smallest is)
SENSE_ROWS = {"max": ROWS["supply_current_ua"], "min": ROWS["gbw_hz"]}
CELLS = [(c, v) for v in SENSE_ROWS["max"].views for c in SENSE_ROWS["max"].corners]


def cell_value(row: spec.Row, inside: bool) -> float:
    """1 % inside or 1 % past the row's limit, on the row's own side."""
    toward_pass = -1.0 if row.compare == "max" else 1.0
    return row.limit * (1 + (0.01 if inside else -0.01) * toward_pass)


@pytest.mark.parametrize("sense", sorted(SENSE_ROWS))
@pytest.mark.parametrize("bad", range(len(CELLS)), ids=lambda k: "_".join(CELLS[k]))
def test_a_step_misses_on_its_one_bad_cell_wherever_it_stands(monkeypatch, sense, bad):
    """A step judges each corner of its view (chopflow.flow.judge_figures): one corner past
    the limit, on the row's side, is the step's one miss whether it comes first, last or
    between, and the same corners all inside are none."""
    monkeypatch.setattr(flow.spec, "load_unmet", lambda: [])
    row = SENSE_ROWS[sense]
    bad_corner, bad_view = CELLS[bad]
    for view in row.views:
        figs = [dict(name=row.name, corner=c, view=view, unit=row.unit, interval=dict(EXACT),
                     value=cell_value(row, inside=(c, view) != (bad_corner, bad_view))) for c in row.corners]
        for order in ORDERS:
            judged, misses = flow.judge_figures(row.block, ordered(figs, order), view)
            failed = [(j["corner"], j["pass"]) for j in judged if j["pass"] is False]
            if view == bad_view:
                assert failed == [(bad_corner, False)], (order, judged)
                assert len(misses) == 1 and misses[0].startswith(f"{row.name} {bad_corner} {view}:"), misses
            else:
                assert failed == [] and misses == [], (order, judged)


@pytest.mark.parametrize("sense", sorted(SENSE_ROWS))
@pytest.mark.parametrize("bad", range(len(CELLS)), ids=lambda k: "_".join(CELLS[k]))
def test_the_row_is_met_only_when_its_worst_cell_passes(sense, bad):
    """The spec check reduces a row over every corner and view (chopflow.spec.row_met): one
    cell 1 % past the limit misses the row wherever it stands, in either order of the
    figures; every cell 1 % inside meets it."""
    row = SENSE_ROWS[sense]
    figs = [dict(name=row.name, block=row.block, corner=c, view=v, unit=row.unit, interval=dict(EXACT),
                 value=cell_value(row, inside=k != bad)) for k, (c, v) in enumerate(CELLS)]
    for order in ORDERS:
        cells = spec.evaluate([row], ordered(figs, order))
        assert not spec.row_met(cells, row.name), order
        assert [(c.corner, c.view) for c in cells if not c.passed] == [CELLS[bad]], order
        inside = [dict(f, value=cell_value(row, True)) for f in ordered(figs, order)]
        assert spec.row_met(spec.evaluate([row], inside), row.name), order


# ------------------------------------------------------------------ the ripple's largest tone

def chopped_record(mean_v: float, tone_v: float, form: benches.Form) -> tuple:
    """(t, v(out)): a mean and a tone at f_CHOP, 997 points a period: off the grid the
    measurement resamples to, as the simulator's points are."""
    period = benches.chop_period_s()
    n = (form.settle_periods + form.measure_periods) * 997
    t = np.linspace(0.0, (form.settle_periods + form.measure_periods) * period, n + 1)
    return t, mean_v + tone_v * np.sin(2 * np.pi * benches.CHOP_HZ * t + 0.3)


@pytest.mark.parametrize("order", ORDERS)
def test_the_ripple_is_the_larger_records_tone(order):
    """chopflow.measure.gain_and_ripple (the closed-loop bench's gain and ripple): the +vin
    and -vin records carry tones of 3 and 1 mV, or 1 and 3 mV; the ripple is 3 mV either way,
    and the gain does not move."""
    form = benches.FORMS["short"]
    gain, vin = benches.CLOSED_LOOP_GAIN, benches.VIN_V
    tones_v = ordered((3e-3, 1e-3), order)
    records = [chopped_record(gain * vin, tones_v[0], form), chopped_record(-gain * vin, tones_v[1], form)]
    got_gain, ripple_v = gain_and_ripple(records, vin, benches.CHOP_HZ, form.settle_periods, form.measure_periods)
    assert ripple_v == pytest.approx(3e-3, rel=1e-4)
    assert got_gain == pytest.approx(gain, rel=1e-6)


# ------------------------------------------------------------------ the offset bench

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("sign", (+1, -1))
def test_the_offset_row_is_abs_mean_plus_three_sigma(order, sign):
    """offset.statistics over the seeds: the row is |mean| + 3 sigma for a mean of either
    sign (a negative mean is as far off as a positive one) in either order of the seeds."""
    values = ordered([sign * 4.0, sign * 10.0, sign * 7.0], order)
    s = offset.statistics(values)
    assert s["mean"] == pytest.approx(sign * 7.0)
    assert s["sigma"] == pytest.approx(3.0)
    assert s["value"] == pytest.approx(7.0 + 9.0)


@pytest.mark.parametrize("order", ORDERS)
def test_dynamic_max_is_the_largest_departure_of_either_sign(order):
    """offset.dynamic_max_uv: chopped - (p1 + p2)/2 is +2 uV on one seed and -5 uV on the
    other; the figure is 5 uV (not 2, not -5, not 0.7 of a near-cancelling seed)."""
    chopped = ordered([12.0, -5.0, 3.0], order)
    static_mean = ordered([10.0, 0.0, 2.3], order)
    assert offset.dynamic_max_uv(chopped, static_mean) == pytest.approx(5.0)


@pytest.mark.parametrize("order", ORDERS)
def test_a_latched_seed_is_reported_by_its_larger_static_output(tmp_path, order):
    """offset.read_batch: a seed latched in both phases (0.2 V and -0.5 V from the common
    mode) is refused, and its problem quotes the larger, 0.500 V."""
    static = swapped_phases({"p1": 0.2, "p2": -0.5}, order)
    b = offset.Batch("tt", True, (1,), tmp_path)
    (tmp_path / "ngspice.log").write_text("FIGURE seeds_done 1\n")
    (tmp_path / "seed_1.raw").write_text("")
    r = ngspice.RunResult("offset", tmp_path, 0, {"seeds_done": 1, **{f"static_{p}_out_v_1": v for p, v in static.items()}})
    values, problems = offset.read_batch(b, r, offset.FORMS["short"])
    assert values == {} and len(problems) == 1, problems
    assert "output 0.500 V from the common mode" in problems[0], problems


# ------------------------------------------------------------------ the unchopped noise's larger phase

F_HZ = np.logspace(0, 6, 61)


def flat_sizing(input_nv_by_phase: dict, gain: float = 10.0) -> ns.Sizing:
    """A sizing whose output density refers to input_nv_by_phase at every frequency."""
    out = {p: (gain * 1e-9 * v) ** 2 * np.ones_like(F_HZ) for p, v in input_nv_by_phase.items()}
    return ns.Sizing([], F_HZ, {p: gain * np.ones_like(F_HZ) for p in input_nv_by_phase}, out)


@pytest.mark.parametrize("order", ORDERS)
def test_the_unchopped_row_is_the_worse_phase(order):
    """noise.unchopped_nv_by_phase and noise.worse_phase_nv: 30 and 20 nV/rtHz in the two
    phases give 30 whichever phase holds it; with the wires added in power (0 and 25 nV) the
    quieter phase becomes the worse one, sqrt(20^2 + 25^2) = 32.0, and the row follows it."""
    devices = swapped_phases({"p1": 30.0, "p2": 20.0}, order)
    s = flat_sizing(devices)
    by_phase = noise.unchopped_nv_by_phase(s)
    assert by_phase == pytest.approx(devices, rel=1e-9)
    assert noise.worse_phase_nv(by_phase) == pytest.approx(30.0, rel=1e-9)
    wires = swapped_phases({"p1": 0.0, "p2": 25.0}, order)
    with_wires = noise.unchopped_nv_by_phase(s, wires)
    assert noise.worse_phase_nv(with_wires) == pytest.approx(math.hypot(20.0, 25.0), rel=1e-9)


def test_wire_noise_keeps_the_difference_and_floors_rounding_at_zero():
    """noise.wire_input_nv: the noisy-wire total over the quiet copy's is the wires' power
    (here 4e-16 V2/Hz at the output, 2 nV/rtHz at the input at gain 10); a total a hair
    under the quiet copy's (rounding; the caller refuses more) is no wire noise."""
    quiet = 1e-14
    assert noise.wire_input_nv(quiet + 4e-16, quiet, 10.0) == pytest.approx(2.0, rel=1e-9)
    assert noise.wire_input_nv(quiet * (1 - 1e-12), quiet, 10.0) == 0.0


# ------------------------------------------------------------------ the dead time's shorter side

SYN_DEAD_S, SYN_EDGE_S, SYN_PERIOD_S = 10e-9, 2e-9, 1e-6
SHORT_BY_S = 2e-9


def syn_pulses() -> dict:
    """1 us period, 10 ns fully low, 2 ns edges: each dead time is 12 ns at VDD/2."""
    vdd, half = conditions.load().vdd_v, SYN_PERIOD_S / 2
    return {"phi1": (vdd, 0.0, half - SYN_DEAD_S - SYN_EDGE_S, SYN_EDGE_S, SYN_EDGE_S, half + SYN_DEAD_S, SYN_PERIOD_S),
            "phi2": (0.0, vdd, half, SYN_EDGE_S, SYN_EDGE_S, half - SYN_DEAD_S - 2 * SYN_EDGE_S, SYN_PERIOD_S)}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("short_after", ["phi1", "phi2"])
def test_the_shorter_dead_time_stays_on_its_own_side(order, short_after):
    """chopflow.deck_check.phase_timing and clock_timing_problems: one dead time 2 ns short
    (the next phase rises early), the cards in either order. The reader gives each dead time
    to the clock it follows, so the shorter (10 ns) and the longer (12 ns) come out the same
    whichever card stands first, and the bench's check names the short side alone."""
    vdd = conditions.load().vdd_v
    pulses = syn_pulses()
    rises_early = "phi2" if short_after == "phi1" else "phi1"
    pulses[rises_early] = clock_edges.move_edge(pulses[rises_early], "rise", -SHORT_BY_S)
    names = ordered(("phi1", "phi2"), order)
    text = "\n".join(clock_edges.pulse_card(n, pulses[n]) for n in names) + "\n"
    clocks = deck_check.read(text).clocks
    t = deck_check.phase_timing(clocks[0], clocks[1], vdd / 2)
    want = SYN_DEAD_S + SYN_EDGE_S
    by_clock = {c.node: d for c, d in zip(clocks, t.dead_s)}
    assert by_clock[short_after] == pytest.approx(want - SHORT_BY_S, abs=1e-15)
    assert by_clock[rises_early] == pytest.approx(want, abs=1e-15)
    found = deck_check.clock_timing_problems(clocks, vdd, dead_time_s=SYN_DEAD_S, edge_s=SYN_EDGE_S)
    after = [p for p in found if p.startswith("dead time after")]
    assert len(after) == 1 and after[0].startswith(f"dead time after V{short_after} 10.000000 ns"), found


@pytest.mark.parametrize("falling", [False, True])
def test_a_pulse_crosses_a_level_between_its_two_levels_whichever_is_first(falling):
    """deck_check.pulse_crossings takes the lower and the higher of v1 and v2, whichever
    comes first: 0.9 V lies between 0 and 1.8 V for a rising and a falling pulse alike; 2 V
    and -0.1 V lie outside both; a negative edge or width in any place is refused."""
    pulse = syn_pulses()["phi1" if falling else "phi2"]
    # (upward, downward) crossings from td on: phi1 falls first (at 489 ns), phi2 rises first
    want_s = (1001e-9, 489e-9) if falling else (501e-9, 989e-9)
    assert deck_check.pulse_crossings(pulse, 0.9) == pytest.approx(want_s, abs=1e-15)
    for level in (2.0, -0.1):
        with pytest.raises(deck_check.DeckParseError, match="never crosses"):
            deck_check.pulse_crossings(pulse, level)
    for k in (3, 4, 5):                    # tr, tf, pw
        bad = list(pulse)
        bad[k] = -1e-12
        with pytest.raises(deck_check.DeckParseError, match="do not fit"):
            deck_check.pulse_crossings(tuple(bad), 0.9)


# ------------------------------------------------------------------ the device table's ranges

FIT_F_HZ = np.logspace(0, 9, 91)


@pytest.mark.parametrize("order", ORDERS)
def test_the_noise_fit_reports_its_largest_residual(order):
    """device_table.fit_noise: an exact 1/f + white spectrum with one point 5 % high and one
    3 % low (at either end); the largest residual reported is the 5 %, not the near-zero
    of the points the fit meets."""
    s = 1e-22 / FIT_F_HZ + 1e-25
    off = ordered((1.05, 0.97), order)
    s[10] *= off[0]
    s[80] *= off[1]
    got = device_table.fit_noise(FIT_F_HZ, s)
    assert 0.04 < got["max_resid"] < 0.06, got


def notes_rows() -> dict:
    """Rows of the device table with every value the notes range over distinct after its
    printed rounding, so that a range printed greatest first reads high..low."""
    jw = min(device_table.DENSITIES_UA)
    peak, fet = [], []
    for kind, gm_ids in (("nfet", (30.0, 34.0)), ("pfet", (26.0, 29.0))):
        for l, g, j_pa in zip((0.5, 1.0), gm_ids, (3.0, 40.0)):
            peak.append(dict(kind=kind, corner=TT, l=l, gm_id=g, j_pa=j_pa))

    def fet_row(kind, corner, l, j, gm_id, gamma, resid):
        i_d = j * 10e-6
        return dict(kind=kind, corner=corner, l=l, j=j, gm_id=gm_id, gamma=gamma, gm=gm_id * i_d, id=i_d,
                    fit_resid=resid, alpha=1.0)
    fet += [fet_row("nfet", TT, 0.5, jw, 25.0, 0.80, 1e-4), fet_row("nfet", TT, 1.0, jw, 20.0, 1.20, 2e-3),
            fet_row("pfet", TT, 0.5, jw, 22.0, 0.70, 3e-4), fet_row("pfet", TT, 1.0, jw, 18.0, 0.95, 4e-4),
            fet_row("pfet", TT, 0.5, 0.1, 21.0, 0.75, 5e-4),
            # the largest gamma stands in another corner and density: "up to" must find it
            fet_row("nfet", "ss", 0.5, 3.0, 5.0, 1.90, 6e-4)]
    sw = [dict(corner=TT, vs=0.2, vov=0.9, rq_ch=2.0e-12), dict(corner=TT, vs=0.5, vov=0.6, rq_ch=2.5e-12),
          dict(corner=TT, vs=0.8, vov=0.1, rq_ch=4.0e-12)]
    passive = [dict(corner=TT, noise_behav_ratio=0.001, noise_xhigh_ratio=0.2, noise_high_ratio=1.0)]
    return dict(peak=peak, fet=fet, switch=sw, passive=passive)


NUMBER = r"-?\d+(?:\.\d+)?(?:e[+-]?\d+)?"
RANGE = re.compile(rf"({NUMBER})\.\.({NUMBER})")


@pytest.mark.parametrize("order", ORDERS)
def test_the_device_tables_ranges_read_least_to_greatest(order):
    """device_table.check_notes: every "a..b" range the page prints reads least to greatest
    with the rows in either order, and each "up to" / "at most" is the greatest."""
    res = {k: ordered(v, order) for k, v in notes_rows().items()}
    text = "\n".join(device_table.check_notes(res, {}))
    ranges = [(float(a), float(b)) for a, b in RANGE.findall(text)]
    assert len(ranges) >= 16, text
    assert all(a < b for a, b in ranges), [r for r in ranges if not r[0] < r[1]]
    assert "nfet deep weak inversion (peak gm/Id, tt): 30.0..34.0 1/V" in text, text
    assert "pfet at 0.01 uA/sq (tt, every L): gm/Id 18.0..22.0 1/V" in text, text
    assert "gamma = 0.80..1.20." in text and "gamma over every row: 0.70..1.90" in text, text
    assert "gamma up to 1.90" in text, text
    assert "leaves at most 0.2 % on any spectrum point" in text, text
    assert "Ron ch Q_channel at tt: 2.000..2.500 ps" in text and "(up to 4.000 ps)" in text, text
    # the rows' order changes nothing on the page
    assert text == "\n".join(device_table.check_notes(notes_rows(), {}))


# ------------------------------------------------------------------ use case 2: current noise

@pytest.mark.parametrize("order", ORDERS)
def test_a_record_lasts_the_longer_of_the_two_lengths(order):
    """current_noise_bench.record_periods: where the source's reading runs (Kusuda, "Analysis
    of input current noise and even-order harmonic folding in chopper op-amps", section V,
    eq. 13), a record lasts the longer of the direct reading's and eq. 13's pair (one
    simulation serves both), whichever is longer."""
    long_form = cb.FORMS["long"]
    periods, paper = ordered((400, 1000), order)
    form = dataclasses.replace(long_form, periods=periods, paper_periods=paper)
    assert cb.record_periods(form, "schematic") == 1000
    assert cb.record_periods(form, "extracted") == periods


@pytest.mark.parametrize("order", ORDERS)
def test_the_time_step_study_nests_at_its_finest_step(order):
    """current_noise_bench.study_records: every record of the study draws at the finest
    window step (0.125 ns), whatever order the steps are listed in."""
    steps = ordered((2e-9, 0.125e-9, 1e-9, 0.5e-9), order)
    form = dataclasses.replace(cb.FORMS["long"], study_window_steps_s=tuple(steps))
    recs = cb.study_records(form)
    assert [r.window_fine_s for r in recs] == list(steps)
    assert {r.window_nest_s for r in recs} == {0.125e-9}


@pytest.mark.parametrize("order", ORDERS)
def test_the_tracking_and_methods_rows_are_the_largest_error_over_the_gains(order):
    """current_noise_bench.figures: gain 2 reads 1 dB high and gain 5 2.5 dB low against the
    prediction, eq. 13 2 dB high at gain 2 and 0.5 dB low at gain 5 against the direct
    reading; the rows are 2.5 and 2 dB with the cases in either order."""
    predicted = {2: 0.11, 5: 0.12}
    direct = {2: predicted[2] * 10 ** (1.0 / 20), 5: predicted[5] * 10 ** (-2.5 / 20)}
    eq13 = {2: direct[2] * 10 ** (2.0 / 20), 5: direct[5] * 10 ** (-0.5 / 20)}
    cases = {f"{TT}_g{g}": dict(corner=TT, gain=g, value_pa=direct[g], paper=dict(eq13_pa=eq13[g]))
             for g in ordered((2, 5), order)}
    figs, problems = cb.figures(dict(view="schematic", cases=cases), {TT: predicted}, cb.FORMS["short"])
    assert problems == []
    by = {f["name"]: f for f in figs}
    assert by[cb.TRACKING]["value"] == pytest.approx(2.5, rel=1e-9)
    assert by[cb.METHODS]["value"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_shares_past_the_total_are_reported_where_they_exceed_it_most(order):
    """current_noise_prediction.Densities.rest: the switches' share exceeds the total by 20 %
    at one frequency and by 50 % at another; the error names the worse one."""
    f = np.array([10.0, 100.0, 1e3, 1e4])
    gates = np.full_like(f, 1e-16)
    over = np.array(ordered((1.2, 1.5), order))
    switches = np.array([0.5, over[0], 0.5, over[1]]) * gates
    worst_hz = f[1] if over[0] > over[1] else f[3]
    d = pred.Densities(f, pins=gates, gates=gates, switches=switches, chopped_flicker=np.zeros_like(f),
                       network=np.zeros_like(f))
    with pytest.raises(pred.PredictionError, match=rf"shares exceed the total at {worst_hz:g} Hz"):
        _ = d.rest


@pytest.mark.parametrize("order", ORDERS)
def test_a_density_input_is_refused_naming_its_least_value(order):
    """chopflow.current_noise: negative frequencies or densities, and a frequency below the
    density's first point, are refused quoting the least offending value, -5 Hz, -3e-09
    V/rtHz and 2 Hz, whichever comes first."""
    e = np.full(4, 1e-8)
    f_neg = np.array(ordered((-5.0, -2.0), order) + [10.0, 100.0])
    with pytest.raises(ValueError, match=r"\(min -5 Hz\)"):
        cn.sampled_noise_harmonic(1e-13, 2e5, f_neg, e, 20.0, 0)
    e_neg = np.array(ordered((-3e-9, -1e-9), order) + [1e-8, 1e-8])
    with pytest.raises(ValueError, match=r"\(min -3e-09 V/rtHz\)"):
        cn.sampled_noise_harmonic(1e-13, 2e5, np.array([1.0, 10.0, 100.0, 1e3]), e_neg, 20.0, 0)
    f = np.array([10.0, 100.0, 1e3, 1e4])
    with pytest.raises(ValueError, match="needed at 2 Hz"):
        cn._density_at(f, e, np.array(ordered((5.0, 2.0), order) + [50.0]))


# ------------------------------------------------------------------ the noise records

def sized(white_by_phase: dict, flicker_by_phase: dict | None = None) -> ns.SizedDevice:
    dev = ns.NoiseDevice("xm", "nfet", "a", "b", "g", "vss", ("xm",))
    flicker_by_phase = flicker_by_phase or {p: 0.0 for p in white_by_phase}
    phases = {p: ns.PhaseSize(w, flicker_by_phase[p], 1.0, 0.0, False, 0.1) for p, w in white_by_phase.items()}
    return ns.SizedDevice(dev, phases, {})


@pytest.mark.parametrize("order", ORDERS)
def test_the_dead_time_plays_the_quieter_phases_noise(order):
    """noise_sources.device_record: in the dead time every switch is off, so a device plays
    the smaller of its phases' amplitudes (white 1e-24 against 4e-24 A2/Hz): sample for
    sample the dead-time record is the quieter phase's record of the same seed."""
    sd = sized(swapped_phases({"p1": 4e-24, "p2": 1e-24}, order))
    quiet = 1 if order == "as_given" else 0
    n, dt = 4096, 2e-7
    dead = ns.device_record(sd, np.full(n, -1), list(PHASES), dt, ns.seed_for("both_orders"))
    in_quiet = ns.device_record(sd, np.full(n, quiet), list(PHASES), dt, ns.seed_for("both_orders"))
    in_loud = ns.device_record(sd, np.full(n, 1 - quiet), list(PHASES), dt, ns.seed_for("both_orders"))
    assert np.array_equal(dead, in_quiet)
    assert np.allclose(in_loud, 2 * in_quiet, rtol=1e-12, atol=0)


@pytest.mark.parametrize("order", ORDERS)
def test_flicker_plays_when_either_phase_has_it(order):
    """noise_sources.device_record: a device with 1/f noise in one phase only (and no white
    noise) plays it in that phase, whichever phase it is; the other phase is silent."""
    white = {p: 0.0 for p in PHASES}
    sd = sized(white, swapped_phases({"p1": 0.0, "p2": 1e-20}, order))
    noisy = 1 if order == "as_given" else 0
    idx = np.where(np.arange(4096) % 2 == 0, 0, 1)
    x = ns.device_record(sd, idx, list(PHASES), 2e-7, ns.seed_for("both_orders", "flicker"))
    assert np.std(x[idx == noisy]) > 0
    assert np.all(x[idx == 1 - noisy] == 0)


@pytest.mark.parametrize("order", ORDERS)
def test_the_sizing_fit_reports_its_largest_miss(order):
    """noise_sources.fit_phase: a white density with one point 0.3 dB high and one 0.2 dB
    low (at either end) is missed by 0.3 dB, the largest |fit - sized|; 0.6 dB past the
    gate's MAX_FIT_ERROR_DB is refused wherever it stands."""
    f = np.logspace(0, 7, 71)
    white = np.full_like(f, 1e-24)
    db = ordered((0.3, -0.2), order)
    white[3] *= 10 ** (db[0] / 10)
    white[60] *= 10 ** (db[1] / 10)
    ps = ns.fit_phase(f, white, None, 0.5, False, "t")
    assert ps.fit_error_db == pytest.approx(0.3, rel=1e-9)
    past = np.full_like(f, 1e-24)
    past[3 if order == "as_given" else 60] *= 10 ** ((ns.MAX_FIT_ERROR_DB + 0.1) / 10)
    with pytest.raises(ns.NoiseSizingError, match="misses the sized density"):
        ns.fit_phase(f, past, None, 0.5, False, "t")


@pytest.mark.parametrize("order", ORDERS)
def test_a_records_scale_is_its_largest_magnitude(tmp_path, order):
    """noise_sources.write_record: each column is written relative to its largest magnitude,
    a negative peak (-5) larger than the positive one (+2) included, so every written value
    lies within +-1 and the peak reads back exactly."""
    col = np.array(ordered((2.0, -5.0, 0.5), order))
    scale = ns.write_record(tmp_path / "rec.txt", 1e-6, np.column_stack([col, -col]))
    assert scale == pytest.approx([5.0, 5.0])
    d = np.loadtxt(tmp_path / "rec.txt")
    assert np.max(np.abs(d[:, 1:])) == pytest.approx(1.0)


@pytest.mark.parametrize("order", ORDERS)
def test_interpolation_refuses_a_frequency_past_either_end(order):
    """noise_sources.interp_loglog checks the lowest and the highest frequency asked for,
    in either order, against the sweep (10 Hz - 1 kHz)."""
    f, y = np.array([10.0, 100.0, 1e3]), np.array([1.0, 2.0, 3.0])
    assert ns.interp_loglog(np.array(ordered((10.0, 1e3), order)), f, y) == pytest.approx(ordered((1.0, 3.0), order))
    for outside in (5.0, 2e3):
        with pytest.raises(ValueError, match="outside the sweep"):
            ns.interp_loglog(np.array(ordered((100.0, outside), order)), f, y)


# ------------------------------------------------------------------ the spec's conditions

@pytest.mark.parametrize("order", ORDERS)
def test_use_case_2_gains_below_one_are_refused_wherever_listed(order):
    """chopflow.conditions.from_table: the least gain must be 1 or more; a gain of 0 with
    1 and 10 is refused whether it stands first or last."""
    cond = copy.deepcopy(spec.load_conditions())
    cond["current_noise_source"]["gains"] = ordered([0, 1, 10], order)
    with pytest.raises(spec.SpecError, match=">= 1"):
        conditions.from_table(cond)
    cond["current_noise_source"]["gains"] = ordered([1, 2, 10], order)
    assert conditions.from_table(cond).current_noise_gains == (1, 2, 10)


# ------------------------------------------------------------------ the input-charge benches' output swing

def write_raw(path, traces: dict) -> None:
    """A transient raw file (time first) that chopflow.measure.read_traces reads."""
    w = RawWrite(plot_name="Transient Analysis", numtype="double")
    w.add_trace(Trace("time", traces.pop("time"), whattype="time", numerical_type="double"))
    for name, v in traces.items():
        w.add_trace(Trace(name, np.asarray(v, float), whattype="voltage", numerical_type="double"))
    w.save(str(path))


def swing(t: np.ndarray, t0: float, t1: float, order: str) -> np.ndarray:
    """v(out): 0.8 V, a peak of 1.1 V and a trough of 0.6 V inside [t0, t1] (peak first or
    trough first), and 1.7 V / 0.1 V outside it, which the window must leave out."""
    v = np.full_like(t, 0.8)
    first, second = (1.1, 0.6) if order == "as_given" else (0.6, 1.1)
    span = t1 - t0
    v[np.abs(t - (t0 + 0.3 * span)) < 0.01 * span] = first
    v[np.abs(t - (t0 + 0.7 * span)) < 0.01 * span] = second
    v[t < 0.5 * t0] = 1.7
    v[t > t1 + 0.2 * (t[-1] - t1)] = 0.1
    return v


@pytest.mark.parametrize("order", ORDERS)
def test_the_bias_bench_reports_its_outputs_least_and_greatest(tmp_path, order):
    """input_charge.bias_figures: out_min_v and out_max_v are the least and the greatest of
    v(out) inside the averaging window (0.6 and 1.1 V), the peak before the trough or after."""
    length = input_charge.BIAS_TEST
    t0, t1 = input_charge.window_s(length)
    t = np.linspace(0.0, t1 + 2 * benches.chop_period_s(), 40001)
    zero = np.zeros_like(t)
    write_raw(tmp_path / "bias.raw", {"time": t, "v(inp_charge)": zero, "v(inn_charge)": zero,
                                      "v(inn_source)": zero, "v(inn)": zero, "v(cm)": zero,
                                      "v(out)": swing(t, t0, t1, order)})
    got = input_charge.bias_figures(tmp_path / "bias.raw", length)
    assert (got.out_min_v, got.out_max_v) == (pytest.approx(0.6), pytest.approx(1.1))


@pytest.mark.parametrize("order", ORDERS)
def test_the_charge_bench_reports_its_outputs_least_and_greatest(tmp_path, order):
    """input_charge.run_figures: the same on the input-charge bench's record, its clocks the
    benches' own pulses (the window must hold its count of switch openings)."""
    length = input_charge.TEST
    t0, t1 = input_charge.window_s(length)
    period = benches.chop_period_s()
    t = np.linspace(0.0, t1 + 2 * period, int((t1 + 2 * period) / period) * 400 + 1)
    pulses = benches.clock_pulses(period)
    zero = np.zeros_like(t)
    write_raw(tmp_path / "charge.raw", {"time": t, "v(inp_charge)": zero, "v(inn_charge)": zero, "v(inp)": zero,
                                        "v(inn)": zero, "v(phi1)": ns.spice_pulse(t, *pulses["phi1"]),
                                        "v(phi2)": ns.spice_pulse(t, *pulses["phi2"]),
                                        "v(out)": swing(t, t0, t1, order)})
    got = input_charge.run_figures(tmp_path / "charge.raw", 0.0, length)
    assert (got.out_min_v, got.out_max_v) == (pytest.approx(0.6), pytest.approx(1.1))


# ------------------------------------------------------------------ the noise sizing, read back

def write_sizing_run(run_dir, f: np.ndarray, flicker_by_phase: dict, share_knee_hz: float = 1e3) -> list:
    """A sizing run folder as chopflow.noise_sources.read_sizing reads it: one nfet whose drain
    current noise is 1e-24 A2/Hz white plus K/f^a (K, a per phase), a unit transfer, and an
    output total that its share falls under as 1 / (1 + f / share_knee_hz)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    element = "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8"
    for p, (k, alpha) in flicker_by_phase.items():
        flicker = k / f ** alpha
        contrib = 1e-24 + flicker
        np.savetxt(run_dir / f"gain_{p}", np.column_stack([f, np.full_like(f, 10.0)]))
        np.savetxt(run_dir / f"h_{p}_0", np.column_stack([f, np.ones_like(f)]))
        w = RawWrite(plot_name="Noise Spectral Density Curves", numtype="double")
        for name, v in (("frequency", f), ("onoise_spectrum", np.sqrt(contrib * (1 + f / share_knee_hz))),
                        (element, np.sqrt(contrib)), (f"{element}.1overf", np.sqrt(flicker))):
            w.add_trace(Trace(name, v, whattype="frequency" if name == "frequency" else "voltage",
                              numerical_type="double"))
        w.save(str(run_dir / f"noise_{p}.raw"))
    return [ns.NoiseDevice("xm1", "nfet_01v8", "d", "s", "g", "b", ("xm1",))]


@pytest.mark.parametrize("side", ("above", "below"))
def test_the_sizing_reads_the_share_at_the_point_nearest_1khz(tmp_path, side):
    """noise_sources.read_sizing: the output share written beside each device is read at the
    sweep's point nearest 1 kHz (1.07 kHz above it, or 0.93 kHz below), never at the
    sweep's far end."""
    shift_dec = 0.03 if side == "above" else -0.03
    f = np.logspace(0, 6, 61) * 10 ** shift_dec
    nearest_hz = 10 ** (3 + shift_dec)
    devices = write_sizing_run(tmp_path, f, {p: (1e-20, 1.0) for p in PHASES})
    s = ns.read_sizing(tmp_path, devices, PHASES, "xdut")
    for p in PHASES:
        assert s.devices[0].phases[p].output_share_1khz == pytest.approx(1 / (1 + nearest_hz / 1e3), rel=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_the_flicker_exponents_spread_is_judged_on_its_larger_side(tmp_path, order):
    """noise_sources.read_sizing: 1/f exponents 1.0 (K 9e-20) and 1.05 (K 1e-20) lie 0.005
    and 0.045 from their K-weighted mean 1.005; the larger, past MAX_EXPONENT_SPREAD (0.02),
    refuses the sizing whichever phase holds it. 1.0 and 1.01 (0.009 at most) pass."""
    f = np.logspace(0, 6, 61)
    past = swapped_phases({"p1": (9e-20, 1.0), "p2": (1e-20, 1.05)}, order)
    devices = write_sizing_run(tmp_path / "past", f, past)
    with pytest.raises(ns.NoiseSizingError, match=r"differs between phases by 0\.045"):
        ns.read_sizing(tmp_path / "past", devices, PHASES, "xdut")
    inside = swapped_phases({"p1": (9e-20, 1.0), "p2": (1e-20, 1.01)}, order)
    devices = write_sizing_run(tmp_path / "inside", f, inside)
    assert ns.read_sizing(tmp_path / "inside", devices, PHASES, "xdut").devices


@pytest.mark.parametrize("order", ORDERS)
def test_flicker_plays_on_a_record_grid_when_either_state_has_it(order):
    """noise_sources.device_record_grid (use case 2's records): the same as device_record,
    a device with 1/f noise in one clock state only plays it there, whichever state it is."""
    white = {p: 0.0 for p in PHASES}
    sd = sized(white, swapped_phases({"p1": 0.0, "p2": 1e-20}, order))
    noisy = 1 if order == "as_given" else 0
    n = 4096
    state = np.where(np.arange(n) % 2 == 0, 0, 1)
    x = ns.device_record_grid(sd, state, state, np.ones(n), list(PHASES), ns.RecordGrid.uniform(n, 2e-7),
                              ns.seed_for("both_orders", "grid"))
    assert np.std(x[state == noisy]) > 0
    assert np.all(x[state == 1 - noisy] == 0)


# ------------------------------------------------------------------ a failed DRC step's error count

@pytest.fixture
def no_tools(monkeypatch, tmp_path):
    """The DRC wrappers with their tool runner replaced: the test says what the tool left."""
    from chopflow import kit
    monkeypatch.setattr(kit, "require_kit", lambda: None)
    monkeypatch.setattr(kit, "klayout_drc_deck", lambda: str(tmp_path / "deck.drc"))
    monkeypatch.setattr(kit, "magicrc", lambda: str(tmp_path / "magicrc"))
    return monkeypatch


def lyrdb(top_cell: str, violations: int) -> str:
    items = "<item><category>'m1.1'</category></item>" * violations
    return (f"<?xml version='1.0'?><report-database><top-cell>{top_cell}</top-cell>"
            f"<items>{items}</items></report-database>")


@pytest.mark.parametrize("violations, errors", [(0, 1), (3, 3)])
def test_a_klayout_report_of_another_cell_fails_with_at_least_one_error(no_tools, tmp_path, violations, errors):
    """drc_klayout.run: a report for the wrong cell fails the step with its violation count,
    and with one error where it lists none (a failed step never counts 0 errors)."""
    from chopflow.signoff import common, drc_klayout
    report = tmp_path / "drc" / "cell.lyrdb"

    def fake_run_tool(cmd, run_dir, log_name, **kw):
        report.write_text(lyrdb("another_cell", violations))
        return common.ToolRun(0, "", "", 0.0, tmp_path / "klayout.log")
    no_tools.setattr(drc_klayout, "run_tool", fake_run_tool)
    res = drc_klayout.run(tmp_path / "cell.gds", "cell", report)
    assert res.passed is False and res.error_count == errors, res


@pytest.mark.parametrize("total, errors", [(0, 1), (4, 4)])
def test_a_magic_run_without_its_rule_list_fails_with_at_least_one_error(no_tools, tmp_path, total, errors):
    """drc_magic.run: Magic printed its total but left no rule list: the step fails with the
    total, and with one error where the total is 0."""
    from chopflow.signoff import common, drc_magic

    def fake_run_tool(cmd, run_dir, log_name, **kw):
        return common.ToolRun(0, f"{drc_magic.MARK} COUNTED {total}\n{drc_magic.MARK} TOTAL {total}\n", "", 0.0,
                              tmp_path / "magic.log")
    no_tools.setattr(drc_magic, "run_tool", fake_run_tool)
    res = drc_magic.run(tmp_path / "cell.gds", "cell", tmp_path / "drc_magic")
    assert res.passed is False and res.error_count == errors, res


# ------------------------------------------------------------------ layout primitives

@pytest.mark.parametrize("order", ORDERS)
def test_a_wire_segment_covers_the_same_box_drawn_either_way(order):
    """chopflow.layout.primitives.wire: a 2 um met1 segment drawn left to right or right to
    left covers the same box, from the lesser end less half the width to the greater end
    plus it."""
    import klayout.db as db

    from chopflow.layout import primitives
    layout = db.Layout()                   # held: the cell dies with its layout
    reg = primitives.wire(layout.create_cell("t"), "met1", ordered(((0, 0), (2000, 0)), order), 140)
    assert reg.bbox() == db.Box(-70, -70, 2070, 70)


@pytest.mark.parametrize("order", ORDERS)
def test_a_mim_capacitor_is_refused_on_its_narrower_side(order):
    """chopflow.layout.primitives.mim_cap: capm.1 holds the lesser of width and length to
    1 um: 0.5 x 5 um is refused whichever side is the narrow one."""
    import klayout.db as db

    from chopflow.layout import primitives
    w_um, l_um = ordered((0.5, 5.0), order)
    with pytest.raises(ValueError, match="capm.1"):
        primitives.mim_cap(db.Layout(), "c", w_um, l_um)


@pytest.mark.parametrize("f_hz, first_bad", [([1.0, 2.0, 2.0, 5.0, 4.0, 6.0], "point 2: 2 after 2 Hz"),
                                             ([1.0, 3.0, 4.0, 5.0, 5.0, 4.5], "point 4: 5 after 5 Hz")])
def test_a_sweep_out_of_order_is_refused_at_its_first_bad_point(f_hz, first_bad):
    """chopflow.current_noise: two places where the frequencies do not rise; the error
    names the first, whether the other is a repeat or a fall."""
    with pytest.raises(ValueError, match=re.escape(first_bad)):
        cn.sampled_noise_harmonic(1e-13, 2e5, np.array(f_hz), np.full(6, 1e-8), 20.0, 0)


@pytest.mark.parametrize("order", ORDERS)
def test_eq13_below_the_resistors_noise_quotes_the_difference_or_zero(order):
    """chopflow.current_noise.extract_current_noise: R_S-in and shorted output densities
    whose difference, referred to the input, is 20 nV/rtHz (under R_S's own ~40 nV/rtHz) is
    refused quoting 2e-08 V/rtHz; the same two densities the other way round (R_S-in the
    lower) quote 0, never the square root of a negative power."""
    gain, e0 = 10.0, 1e-6
    e_rs = math.sqrt(e0 ** 2 + (gain * 2e-8) ** 2)
    first, second = ordered((e_rs, e0), order)
    quoted = "2e-08" if order == "as_given" else "0"
    with pytest.raises(ValueError, match=rf"input, {quoted} V/rtHz, is not above"):
        cn.extract_current_noise(first, second, 100e3, gain, 1.0)


@pytest.mark.parametrize("order", ORDERS)
def test_the_loop_check_reads_the_worse_phase_of_each_figure(order):
    """blocks/chopper_opamp/current_noise_bench.py loop_figures: GBW, phase margin and DC gain
    with the network as the load, each the smaller of the two phases, whichever phase it is in."""
    from blocks.chopper_opamp import current_noise_bench as cb
    gbw, pm, a0 = ordered((4.1e6, 3.9e6), order), ordered((80.0, 78.0), order), ordered((114.5, 114.0), order)
    f = {}
    for k, (p1, p2) in (("gbw_hz", gbw), ("phase_margin_deg", pm), ("dc_gain_db", a0)):
        f[f"{k}_p1"], f[f"{k}_p2"] = p1, p2
    got = cb.loop_figures(f)
    assert got == {"dc_gain_db": 114.0, "gbw_hz": 3.9e6, "phase_margin_deg": 78.0}
