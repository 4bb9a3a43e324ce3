"""Residual offset of the chopper op-amp (blocks/chopper_opamp/offset.py): what the flow's
offset steps wrote (build/chopper_opamp/offset_<view>.json) judged again here from every
seed's value, for both drives of inp (the ideal source, residual_offset_uv; use case 2's
R_S || C_S, residual_offset_uv_rs100k); the period mean and the statistics on synthetic
records; the deck's conditions against the spec; the step's verdict on planted figures and
on garbled or missing records; and a run of our own with the maximum time step halved."""
import json
import math
import re
import shutil
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches, offset
from chopflow import conditions, deck_check, flow, ngspice, spec
from chopflow.measure import mean_over_periods, read_traces
from tests import block_records
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "chopper_opamp"
ROW = next(r for r in spec.load_rows() if r.name == offset.ROW)
SOURCE_ROW = next(r for r in spec.load_rows() if r.name == offset.SOURCE_ROW)
COND = spec.load_conditions()
SOURCE = COND["current_noise_source"]          # use case 2's R_S || C_S, the spec's own numbers
# the RC view's per-phase static offset, half the phases' difference, by hand (section 13.6)
RC_TAIL_OFFSET_UV = 25.6


data = block_records.per_view("chopper_opamp", "offset")


# ------------------------------------------------------------------ the flow's figures

def test_every_cell_of_the_row_is_measured_with_the_spec_seeds(data):
    assert set(data["corners"]) == set(ROW.corners) == set(COND["corners"])
    assert data["view"] in ROW.views
    runs = COND["monte_carlo_runs_short" if data["form"] == "short" else "monte_carlo_runs"]
    assert data["seeds"] == list(range(1, runs + 1))
    for corner, c in data["corners"].items():
        assert c["per_seed"]["seed"] == data["seeds"], corner


def test_figures_recomputed_from_every_seed(data):
    by = {(f["name"], f["corner"]): f for f in data["figures"]}
    for corner, c in data["corners"].items():
        v = np.array(c["per_seed"]["chopped_uv"])
        value = abs(v.mean()) + 3 * v.std(ddof=1)
        f = by[(offset.ROW, corner)]
        assert f["value"] == pytest.approx(value, rel=1e-12) and f["unit"] == ROW.unit == "uV"
        assert f["limit"] == ROW.limit
        assert f["pass"] is bool(value <= ROW.limit)               # judged again, from the table
        assert by[("residual_offset_mean_uv", corner)]["value"] == pytest.approx(v.mean())
        assert by[("residual_offset_systematic_uv", corner)]["value"] == pytest.approx(c["systematic"]["chopped_uv"])
        r = np.array(c["per_seed"]["ripple_mv"])
        assert np.all(r >= 0)
        ripple = by[(offset.RIPPLE_ROW, corner)]
        assert ripple["unit"] == "mV" and ripple["value"] == pytest.approx(r.mean() + 3 * r.std(ddof=1), rel=1e-12)


def test_ripple_follows_the_pair_offset(data):
    """The pair's offset, modulated to f_CHOP and integrated by the Miller capacitor, is the
    ripple: seed by seed the ripple is proportional to half the phase difference of the
    static offsets ("Hand analysis of the chopper op-amp", section 8, gives the factor, about
    12 mV per mV at gain 10)."""
    for corner, c in data["corners"].items():
        ps = c["per_seed"]
        half_diff_mv = np.abs(np.subtract(ps["static_p1_uv"], ps["static_p2_uv"])) / 2e3
        ratio = np.array(ps["ripple_mv"]) / half_diff_mv
        big = half_diff_mv > 0.2          # seeds whose pair offset stands well above the rest
        assert big.sum() >= 3, corner
        assert np.std(ratio[big]) < 0.05 * np.mean(ratio[big]), (corner, ratio)
        assert 8 < np.mean(ratio[big]) < 16, (corner, ratio)


def test_chopping_removes_the_phase_dependent_offset(data):
    """The static offsets swing by millivolts with the pair's mismatch, opposite in the two
    phases; the chopped residual keeps only their common part (what the choppers cannot
    reach), so its sigma is far below theirs."""
    for corner, c in data["corners"].items():
        p1, p2 = (np.array(c["per_seed"][f"static_{p}_uv"]) for p in ("p1", "p2"))
        assert np.corrcoef(p1, p2)[0, 1] < -0.9, corner
        assert c["chopped"]["sigma"] < 0.1 * min(c["static_p1"]["sigma"], c["static_p2"]["sigma"])
        sys1, sys2 = c["systematic"]["static_p1_uv"], c["systematic"]["static_p2_uv"]
        if data["view"] == "schematic":
            # without mismatch the two phases are the same circuit mirrored: equal offsets
            assert sys1 == pytest.approx(sys2, abs=0.05)
        else:
            # the RC view's wires are not mirrored: the tail track feeds side 1 first, a static
            # offset of +-25.6 uV that flips with the phase ("Hand analysis of the chopper
            # op-amp", section 13.6: +24.8 / -26.4 uV on the full network at tt), and chopping
            # leaves the phases' mean: the schematic's within the wires' common mode (13.4:
            # 0.08 uV at tt)
            sch = block_records.load("chopper_opamp", "offset_schematic")["corners"][corner]["systematic"]
            assert (sys1 - sys2) / 2 == pytest.approx(RC_TAIL_OFFSET_UV, rel=0.10), (corner, sys1, sys2)
            assert (sys1 + sys2) / 2 == pytest.approx((sch["static_p1_uv"] + sch["static_p2_uv"]) / 2, abs=0.3), \
                (corner, sys1, sys2, sch)


# ------------------------------------------------------------------ the measurement

def _record(dc, spike_area, freq=200e3, periods=6, seed=0):
    """A non-uniform record: dc, a tone and its third harmonic, and a 2 ns triangular spike
    of the given area (V s) at every half period, as the switching edges give."""
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate([np.linspace(0, periods / freq, 3001), rng.uniform(0, periods / freq, 2000)]))
    edges = np.arange(2 * periods + 1) / (2 * freq) + 1e-7
    fine = np.concatenate([e + np.linspace(-1e-9, 1e-9, 21) for e in edges])
    t = np.unique(np.concatenate([t, fine[fine < periods / freq]]))
    v = dc + 0.05 * np.sin(2 * np.pi * freq * t) + 0.01 * np.sin(6 * np.pi * freq * t + 0.3)
    for e in edges:
        v += spike_area / 1e-9 * np.clip(1 - np.abs(t - e) / 1e-9, 0, None)
    return t, v


def test_period_mean_keeps_dc_and_spike_area_and_drops_the_tone():
    freq = 200e3
    t, v = _record(1e-3, 2e-12)
    # two spikes per period: they add 2 f_CHOP times their area to the mean
    want = 1e-3 + 2 * freq * 2e-12
    assert mean_over_periods(t, v, freq, 2, 3) == pytest.approx(want, rel=1e-4)
    t, v = _record(-1e-3, 0.0)
    assert mean_over_periods(t, v, freq, 1, 4) == pytest.approx(-1e-3, rel=1e-5)


def test_period_mean_refuses_a_short_record():
    t, v = _record(0.0, 0.0, periods=4)
    with pytest.raises(ValueError):
        mean_over_periods(t, v, 200e3, 2, 3)


def test_statistics_is_abs_mean_plus_three_sample_sigmas():
    s = offset.statistics([-1.0, -3.0])
    assert s["mean"] == -2.0 and s["sigma"] == pytest.approx(math.sqrt(2))
    assert s["value"] == pytest.approx(2 + 3 * math.sqrt(2))
    with pytest.raises(ValueError):
        offset.statistics([5.0])


@pytest.mark.parametrize("row", [ROW, SOURCE_ROW], ids=lambda r: r.name)
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.0, True), (1.001, False)])
def test_row_gate_at_its_edge(row, factor, passes):
    assert row.compare == "max" and row.unit == "uV"
    fig = dict(name=row.name, corner="tt", view="schematic", value=row.limit * factor, unit="uV")
    judged, _ = flow.judge_figures("chopper_opamp", [fig], "schematic")
    assert judged[0]["pass"] is passes


@pytest.mark.parametrize("drive", offset.DRIVES, ids=lambda d: d.name)
def test_deck_conditions_are_the_spec_values(drive):
    net = BUILD / "netlist" / "sim" / "chopper_opamp.spice"
    need_kit()
    assert net.is_file()
    form = drive.forms["short"]
    seeds = offset.seeds_of(form)
    assert len(seeds) == COND["monte_carlo_runs_short"] and len(offset.seeds_of(drive.forms["long"])) == COND["monte_carlo_runs"]
    text = offset.deck(net, "ss", True, seeds, form, input_cards=drive.input_cards)
    assert inp_drive(text) == ("rs" if drive.network else "ideal")
    tstop = float(re.search(r"^\s*tran \S+ (\S+)", text, re.M).group(1))
    assert tstop == pytest.approx((form.settle_periods + form.measure_periods) / COND["chop_hz"], rel=1e-9)
    assert re.search(r"^\.lib \S+ ss_mm$", text, re.M)
    assert re.search(r"^foreach seed " + " ".join(map(str, seeds)) + "$", text, re.M)
    assert re.search(rf"^Vdd vdd 0 {COND['vdd_v']:g}$", text, re.M)
    assert re.search(r"^Cload out 0 (\S+)$", text, re.M).group(1) == f"{COND['load_f']:g}"
    periods = [float(m.group(1)) for m in re.finditer(r"pulse\((?:\S+ ){6}(\S+)\)", text)]
    assert len(periods) == 2 and periods == pytest.approx([1 / COND["chop_hz"]] * 2, rel=1e-9)
    assert offset.corners_of() == list(COND["corners"])
    # the gain the offset is referred by is the bench's feedback
    rf = float(re.search(r"^Rf out inn (\S+)", text, re.M).group(1))
    rg = float(re.search(r"^Rg inn cm (\S+)", text, re.M).group(1))
    assert 1 + rf / rg == offset.GAIN == benches.CLOSED_LOOP_GAIN


def test_halving_the_time_step_moves_the_mean_by_under_a_tenth_of_sigma(tmp_path, healthy_offset_tt):
    net = BUILD / "netlist" / "sim" / "chopper_opamp.spice"
    steps = offset.FORMS["short"].steps_per_period
    assert healthy_offset_tt["steps_per_period"] == steps
    data, problems = offset.measure(net, "schematic", "short", tmp_path, corners=["tt"], steps_per_period=2 * steps)
    assert not problems, problems
    coarse, fine = healthy_offset_tt["corners"]["tt"]["chopped"], data["corners"]["tt"]["chopped"]
    moved = abs(fine["mean"] - coarse["mean"])
    assert moved < 0.1 * coarse["sigma"], (moved, coarse, fine)


@pytest.mark.parametrize("out_v, latched", [(0.0999, False), (-0.0999, False), (0.1001, True), (-0.1001, True)])
def test_a_static_point_past_the_latch_limit_is_refused(out_v, latched):
    """A static output 0.1 V from the common mode (17 mV is the pair's 3 sigma at the output)
    is a latched operating point: refused, never a value of the statistics."""
    assert offset.latched_phases({"p1": 0.001, "p2": out_v}) == (["p2"] if latched else [])


@pytest.mark.parametrize("fell_back", [False, True])
def test_a_pseudo_transient_operating_point_is_refused(tmp_path, fell_back):
    """Where source stepping fails ngspice seeks the point by a short transient, which once
    stopped on a stale state (a phase-2 point that read phase 1's offset): a run whose log
    shows it is refused whole, never averaged."""
    from chopflow.ngspice import RunResult
    b = offset.Batch("tt", True, (1,), tmp_path)
    (tmp_path / "ngspice.log").write_text("FIGURE seeds_done 1\nNote: Starting source stepping\n"
                                         + ("Warning: source stepping failed\nNote: Transient op started\n"
                                            if fell_back else "Note: Source stepping completed\n"))
    values, problems = offset.read_batch(b, RunResult("offset", tmp_path, 0, {"seeds_done": 1}), offset.FORMS["short"])
    if fell_back:
        assert values == {} and len(problems) == 1 and "pseudo-transient" in problems[0]
    else:
        # past the guard: the seed's records are missing here, which is its own problem
        assert all("pseudo-transient" not in p for p in problems) and "seed 1 not measured" in problems[0]


# ------------------------------------------------------------------ use case 2's source on inp (residual_offset_uv_rs100k)

RS = offset.RS100K
# the static points behind R_S against the ideal source's, per seed: R_S carries no DC, and
# the static solve's tolerance (reltol 1e-3, analysis_offset_mc.spice) moves them by up to
# 0.9 uV (measured, tt/ss/ff schematic, seeds 1-10; ngspice's gmin moved the nominal by 0.2)
STATIC_AGREE_UV = 2.0
# once settled a whole period's mean moves from one period to the next by the tail of the
# R_S C_S exponential: measured 0.015-0.027 uV after 12 periods (tt/ss/ff schematic); 0.15
# after 8. A tenth of the seeds' sigma (about 0.9 uV) is the bar
SETTLED_STEP_UV = 0.1


def inp_drive(text: str) -> str:
    """How a deck's cards (those before .control) drive inp: 'ideal' (Vin inp cm dc 0) or
    'rs' (Vin sn cm dc 0, R_S and C_S from sn to inp at the spec's current_noise_source
    values); anything else fails."""
    cards = [c.split() for c in ngspice.cards(text.split(".control")[0])]
    elements = [t for t in cards if len(t) >= 4 and t[0][0].upper() in "RCLVIEGFH"]
    on_inp = {t[0]: t for t in elements if "inp" in (t[1].lower(), t[2].lower())}
    def at_dc_zero(t, plus, minus):
        return t[1:4] == [plus, minus, "dc"] and deck_check.spice_number(t[4]) == 0.0
    if set(on_inp) == {"Vin"}:
        assert at_dc_zero(on_inp["Vin"], "inp", "cm"), on_inp
        return "ideal"
    assert set(on_inp) == {"Rs", "Cs"}, f"inp driven by {sorted(on_inp)}"
    rs, cs = on_inp["Rs"], on_inp["Cs"]
    assert rs[1:3] == cs[1:3] == ["sn", "inp"], (rs, cs)
    assert deck_check.spice_number(rs[3]) == pytest.approx(SOURCE["rs_ohm"], rel=1e-12)
    assert deck_check.spice_number(cs[3]) == pytest.approx(SOURCE["cs_f"], rel=1e-12)
    vin = [t for t in elements if t[0] == "Vin"]
    assert len(vin) == 1 and at_dc_zero(vin[0], "sn", "cm"), vin
    return "rs"


def _source(data: dict) -> dict:
    assert RS.name in data, f"offset_{data['view']}.json has no record of the drive {RS.name}"
    return data[RS.name]


def test_the_source_rows_cells_are_measured_with_the_spec_seeds(data):
    rs = _source(data)
    assert rs["row"] == SOURCE_ROW.name and data["view"] in SOURCE_ROW.views
    assert set(SOURCE_ROW.corners) == set(COND["corners"])
    assert set(rs["corners"]) == set(benches.step_corners(f"offset_{data['view']}_{RS.name}", data["form"]))
    assert set(rs["corners"]) <= set(SOURCE_ROW.corners)
    runs = COND["monte_carlo_runs_short" if data["form"] == "short" else "monte_carlo_runs"]
    assert rs["seeds"] == data["seeds"] == list(range(1, runs + 1))
    for corner, c in rs["corners"].items():
        assert c["per_seed"]["seed"] == rs["seeds"], corner
    assert rs["form_counts"] == asdict(offset.SOURCE_FORMS[data["form"]])
    # settled for six R_S C_S of the spec's source, read over whole periods
    tau = SOURCE["rs_ohm"] * SOURCE["cs_f"]
    assert rs["source_tau_s"] == pytest.approx(tau, rel=1e-12)
    assert rs["form_counts"]["settle_periods"] == math.ceil(round(6 * tau * COND["chop_hz"], 6))
    assert inp_drive(rs["input_cards"]) == "rs"


def test_the_source_figures_recomputed_from_every_seed(data):
    rs = _source(data)
    by = {(f["name"], f["corner"]): f for f in data["figures"]}
    assert {c for (n, c) in by if n == SOURCE_ROW.name} == set(rs["corners"])
    for corner, c in rs["corners"].items():
        v = np.array(c["per_seed"]["chopped_uv"])
        value = abs(v.mean()) + 3 * v.std(ddof=1)
        f = by[(SOURCE_ROW.name, corner)]
        assert f["value"] == pytest.approx(value, rel=1e-12) and f["unit"] == SOURCE_ROW.unit == "uV"
        assert f["limit"] == SOURCE_ROW.limit
        assert f["pass"] is bool(value <= SOURCE_ROW.limit)          # judged again, from the table
        assert by[(f"residual_offset_{RS.name}_mean_uv", corner)]["value"] == pytest.approx(v.mean(), rel=1e-12)
        assert by[(f"residual_offset_{RS.name}_sigma_uv", corner)]["value"] == pytest.approx(v.std(ddof=1), rel=1e-12)
        assert by[(f"residual_offset_{RS.name}_systematic_uv", corner)]["value"] == c["systematic"]["chopped_uv"]
        assert f["pass"] is None or by[(f"residual_offset_{RS.name}_mean_uv", corner)]["pass"] is None


def _window_mean_uv(raw: Path, settle_periods: int, periods: int, gain: float) -> float:
    """A whole-period window's mean of v(out) - v(cm), referred to the input: the record's
    running trapezoid integral read at the window's ends (interpolated within their steps);
    not offset.py's nor chopflow.measure's routine."""
    tr = read_traces(raw, ["v(out)", "v(cm)"])
    t, v = tr["time"], tr["v(out)"] - tr["v(cm)"]
    running = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])

    def integral_to(x):
        assert t[0] <= x <= t[-1] * (1 + 1e-12), (x, t[-1])
        k = min(int(np.searchsorted(t, x, side="right")) - 1, t.size - 2)
        vx = v[k] + (v[k + 1] - v[k]) * (x - t[k]) / (t[k + 1] - t[k])
        return running[k] + (x - t[k]) * (v[k] + vx) / 2
    t0, t1 = settle_periods / COND["chop_hz"], (settle_periods + periods) / COND["chop_hz"]
    return 1e6 * (integral_to(t1) - integral_to(t0)) / (t1 - t0) / gain


def _deck_gain(deck: Path) -> float:
    text = deck.read_text()
    rf = deck_check.spice_number(re.search(r"^Rf out inn (\S+)", text, re.M).group(1))
    rg = deck_check.spice_number(re.search(r"^Rg inn cm (\S+)", text, re.M).group(1))
    return 1 + rf / rg


def _source_records(data: dict):
    """(corner, seed or None for the nominal run, raw, gain) of every transient record of
    the source drive the flow's step left under build/chopper_opamp/runs/offset_<view>."""
    rs = _source(data)
    root = BUILD / "runs" / f"offset_{data['view']}"
    for b in offset.batches(list(rs["corners"]), rs["seeds"], root, RS.tag):
        gain = _deck_gain(b.run_dir / "offset.spice")
        for s in b.seeds:
            yield b.corner, (s if b.mismatch else None), b.run_dir / f"seed_{s}.raw", gain


def test_the_source_seeds_recomputed_from_the_records(data):
    """Every seed's chopped value (and the nominal run's) computed again from its record,
    over the window the spec's source gives (six R_S C_S settled, the form's periods)."""
    rs = _source(data)
    settle, periods = rs["form_counts"]["settle_periods"], rs["form_counts"]["measure_periods"]
    for corner, seed, raw, gain in _source_records(data):
        assert gain == offset.GAIN
        c = rs["corners"][corner]
        got = _window_mean_uv(raw, settle, periods, gain)
        want = c["systematic"]["chopped_uv"] if seed is None else \
            c["per_seed"]["chopped_uv"][c["per_seed"]["seed"].index(seed)]
        assert got == pytest.approx(want, abs=1e-3), (corner, seed, got, want)


def test_the_source_window_is_settled(data):
    """The last period of the window against the one before: the R_S C_S tail is gone. The
    ideal source's own two settle periods, read from the same records, would be off by more
    than a microvolt at every seed: the longer settle is needed."""
    rs = _source(data)
    settle, periods = rs["form_counts"]["settle_periods"], rs["form_counts"]["measure_periods"]
    ideal = offset.FORMS[data["form"]]
    for corner, seed, raw, gain in _source_records(data):
        end = settle + periods
        step = _window_mean_uv(raw, end - 1, 1, gain) - _window_mean_uv(raw, end - 2, 1, gain)
        assert abs(step) < SETTLED_STEP_UV, (corner, seed, step)
        if ideal.settle_periods + ideal.measure_periods <= end:
            early = _window_mean_uv(raw, ideal.settle_periods, ideal.measure_periods, gain)
            assert abs(early - _window_mean_uv(raw, settle, periods, gain)) > 1.0, (corner, seed, early)


def test_the_source_moves_every_seed_and_not_the_static_points(data):
    """Seed by seed (the same mismatch drawn in both drives): R_S carries no DC, so the static
    points agree; chopped, the switches' charge on the inp side is a mean current through
    R_S, which moves every seed the same way by about the same amount."""
    rs = _source(data)
    for corner, c in rs["corners"].items():
        ideal = data["corners"][corner]["per_seed"]
        mine = c["per_seed"]
        assert mine["seed"] == ideal["seed"]
        for p in offset.PHASES:
            diff = np.subtract(mine[f"static_{p}_uv"], ideal[f"static_{p}_uv"])
            assert np.max(np.abs(diff)) < STATIC_AGREE_UV, (corner, p, diff)
        shift = np.subtract(mine["chopped_uv"], ideal["chopped_uv"])
        assert np.all(shift < 0), (corner, shift)
        assert np.std(shift, ddof=1) < 0.1 * abs(shift.mean()), (corner, shift)


def test_the_flows_decks_drive_inp_as_their_folder_says(data):
    """Every deck of the step: the source drive's folders (<corner>_rs100k_...) hold R_S and
    C_S on inp at the spec's values and the source's record length; the ideal drive's hold
    the ideal source; and the folders are exactly both drives' runs, no more, no fewer."""
    root = BUILD / "runs" / f"offset_{data['view']}"
    need_kit()
    decks = deck_check.decks_in(root)
    want = {b.run_dir.name: (d, b) for d in offset.DRIVES
            for b in offset.batches(list((data if d is offset.IDEAL else data[d.name])["corners"]),
                                    data["seeds"], root, d.tag)}
    assert sorted(d.parent.name for d in decks) == sorted(want)
    for deck in decks:
        d, b = want[deck.parent.name]
        text = deck.read_text()
        assert inp_drive(text) == ("rs" if d.network else "ideal"), deck
        form = d.forms[data["form"]]
        tstop = float(re.search(r"^\s*tran \S+ (\S+)", text, re.M).group(1))
        assert tstop == pytest.approx((form.settle_periods + form.measure_periods) / COND["chop_hz"], rel=1e-9), deck
        assert deck_check.problems(text, conditions.load(), corner=b.corner) == [], deck


def test_the_inp_drive_reader_refuses_other_sources():
    """Deliberate test bug: decks whose inp is driven otherwise than the two drives, each by
    one card off (R_S 1 % high, C_S missing, C_S on another node, the ideal source's DC
    1 uV, a second source on inp): each refused."""
    rs_cards = benches.source_network_cards("rs")
    deck = lambda cards: f"* test deck\n{cards}\nRf out inn 90000\n.control\ntran 1n 1u\n.endc\n"
    assert inp_drive(deck(rs_cards)) == "rs"
    assert inp_drive(deck(benches.ideal_input())) == "ideal"
    bad = {
        "R_S 1 % high": rs_cards.replace(f"Rs sn inp {SOURCE['rs_ohm']:g}", f"Rs sn inp {SOURCE['rs_ohm'] * 1.01:g}"),
        "C_S missing": "\n".join(l for l in rs_cards.splitlines() if not l.startswith("Cs ")),
        "C_S to the common mode": rs_cards.replace("Cs sn inp", "Cs sn cm"),
        "ideal source at 1 uV": benches.ideal_input(1e-6),
        "a second source on inp": benches.ideal_input() + "\nVin2 inp 0 dc 0.5",
    }
    for name, cards in bad.items():
        assert cards != rs_cards, name
        with pytest.raises(AssertionError):
            inp_drive(deck(cards))


# ------------------------------------------------------------------ the step's verdict on planted figures

# ten values of mean 0 and sample sigma 1, unequal and in no order: a corner's seeds are
# mean + sigma * Z, so that the statistics give the planted mean and sigma
_Z = np.array([0.3, -1.7, 0.9, 2.1, -0.4, -0.8, 1.3, -2.2, 0.1, 0.4])
Z = (_Z - _Z.mean()) / _Z.std(ddof=1)
INSIDE_MEAN_UV, INSIDE_SIGMA_UV = -5.0, 1.0          # 8 uV, well inside both rows


def _corner_record(mean_uv: float, sigma_uv: float, seeds: list) -> dict:
    chopped = list(mean_uv + sigma_uv * Z[:len(seeds)])
    static = {p: list(100.0 * Z[:len(seeds)] * (1 if p == "p1" else -1)) for p in offset.PHASES}
    ripple = list(0.3 + 0.01 * np.abs(Z[:len(seeds)]))          # inside the ripple row too
    static_mean = [(a + b) / 2 for a, b in zip(static["p1"], static["p2"])]
    return dict(per_seed=dict(seed=seeds, chopped_uv=chopped, static_p1_uv=static["p1"], static_p2_uv=static["p2"],
                              ripple_mv=ripple),
                chopped=offset.statistics(chopped), static_p1=offset.statistics(static["p1"]),
                static_p2=offset.statistics(static["p2"]), static_phase_mean=offset.statistics(static_mean),
                ripple=offset.statistics(ripple), dynamic_max_uv=offset.dynamic_max_uv(chopped, static_mean),
                systematic=dict(chopped_uv=mean_uv, static_p1_uv=0.0, static_p2_uv=0.0, ripple_mv=0.0), cpu_s=0.0)


def synthetic_step_data(view: str, planted: dict | None = None, drop: tuple | None = None) -> dict:
    """What measure_drives returns, every cell of both rows at 8 uV but planted[(drive name,
    corner)] = (mean, sigma); drop = (drive name, corner) left unmeasured."""
    planted = planted or {}
    seeds = list(range(1, COND["monte_carlo_runs_short"] + 1))
    out = {}
    for d in offset.DRIVES:
        corners = {c: _corner_record(*planted.get((d.name, c), (INSIDE_MEAN_UV, INSIDE_SIGMA_UV)), seeds)
                   for c in COND["corners"] if (d.name, c) != drop}
        rec = dict(form_counts=asdict(d.forms["short"]), seeds=seeds, steps_per_period=250, corners=corners)
        if d is offset.IDEAL:
            out = dict(view=view, form="short", netlist="planted", **rec)
        else:
            out[d.name] = dict(row=d.row, input_cards=d.input_cards, source_tau_s=offset.source_tau_s(), **rec)
    return out


def run_step_on(monkeypatch, tmp_path, data: dict, view: str = "schematic", with_plot: bool = False):
    """offset.run on a block built under tmp_path, measure_drives giving `data`, judged by
    the flow's judge with the unmet list emptied (a row listed there is recorded but no
    error of the step: here every miss must count)."""
    block = flow.Block("chopper_opamp", build_root=tmp_path)
    net = block.sim_netlist if view == "schematic" else block.extracted_netlist
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text("* planted: the step reads no netlist here\n")
    seen = {}

    def measure_drives(netlist, view_, form_name, root, corners_by_drive):
        seen.update(corners_by_drive)
        return data, []
    monkeypatch.setattr(offset, "measure_drives", measure_drives)
    monkeypatch.setattr(flow.spec, "load_unmet", lambda *a, **k: [])
    if not with_plot:
        monkeypatch.setattr(offset, "plot", lambda path, data: None)
    result = offset.run(block, view, "short", block.judge)
    steps = {d.name: f"offset_{view}" if d is offset.IDEAL else f"offset_{view}_{d.name}" for d in offset.DRIVES}
    assert {k: set(v) for k, v in seen.items()} == {k: set(benches.step_corners(st, "short")) for k, st in steps.items()}
    return block, result


def test_the_step_passes_every_cell_inside(monkeypatch, tmp_path):
    block, result = run_step_on(monkeypatch, tmp_path, synthetic_step_data("schematic"), with_plot=True)
    assert result.passed and result.details["problems"] == [] and result.details["misses"] == []
    rows = {f["name"] for f in result.details["figures"] if f["pass"] is not None}
    assert rows == {offset.ROW, offset.SOURCE_ROW, offset.RIPPLE_ROW}
    assert block.path("offset_hist_schematic.png").is_file()
    assert any(f"{RS.name} on inp" in line for line in result.details["summary"])


# the terms of |mean| + 3 sigma a corner may fail by: (mean, sigma) giving limit * factor
TERMS = {"mean positive": lambda v: (v - 3 * INSIDE_SIGMA_UV, INSIDE_SIGMA_UV),
         "mean negative": lambda v: (-(v - 3 * INSIDE_SIGMA_UV), INSIDE_SIGMA_UV),
         "sigma": lambda v: (INSIDE_MEAN_UV, (v - abs(INSIDE_MEAN_UV)) / 3)}


@pytest.mark.parametrize("term", sorted(TERMS))
@pytest.mark.parametrize("factor", [0.999, 1.001])
@pytest.mark.parametrize("corner", COND["corners"])
@pytest.mark.parametrize("drive", offset.DRIVES, ids=lambda d: d.name)
def test_one_corner_alone_at_the_limit(monkeypatch, tmp_path, drive, corner, factor, term):
    """One cell of one row a thousandth past its limit (by its mean, either sign, or by its
    sigma) fails the step alone and is named alone; a thousandth inside, the step passes.
    The other row and the other corners stay at 8 uV."""
    row = next(r for r in spec.load_rows() if r.name == drive.row)
    mean, sigma = TERMS[term](row.limit * factor)
    data = synthetic_step_data("schematic", {(drive.name, corner): (mean, sigma)})
    rec = data if drive is offset.IDEAL else data[drive.name]
    assert rec["corners"][corner]["chopped"]["value"] == pytest.approx(row.limit * factor, rel=1e-12)
    _, result = run_step_on(monkeypatch, tmp_path, data)
    judged = [f for f in result.details["figures"] if f["pass"] is not None]
    failed = [(f["name"], f["corner"]) for f in judged if f["pass"] is False]
    if factor > 1:
        assert failed == [(drive.row, corner)], failed
        assert not result.passed and result.details["problems"] == []
        assert len(result.details["misses"]) == 1 and result.details["misses"][0].startswith(f"{drive.row} {corner} schematic:")
    else:
        assert failed == [] and result.passed, (failed, result.details)


@pytest.mark.parametrize("corner", COND["corners"])
@pytest.mark.parametrize("drive", offset.DRIVES, ids=lambda d: d.name)
def test_a_corner_not_measured_fails_the_step(monkeypatch, tmp_path, drive, corner):
    _, result = run_step_on(monkeypatch, tmp_path, synthetic_step_data("schematic", drop=(drive.name, corner)))
    assert not result.passed
    assert result.details["problems"] == [f"{drive.row} {corner} schematic: not measured"], result.details["problems"]


def test_a_corner_the_short_form_leaves_is_not_asked_for(monkeypatch, tmp_path):
    """Should CI's short form leave the source drive's extracted view to the typical corner
    (benches.SHORT_FORM_CORNERS under offset_extracted_rs100k; the table's short_form_skips
    then names the cells), the step measures it there alone and asks no other corner of it."""
    monkeypatch.setitem(benches.SHORT_FORM_CORNERS, f"offset_extracted_{RS.name}", (benches.TYPICAL_CORNER,))
    data = synthetic_step_data("extracted")
    data[RS.name]["corners"] = {benches.TYPICAL_CORNER: data[RS.name]["corners"][benches.TYPICAL_CORNER]}
    _, result = run_step_on(monkeypatch, tmp_path, data, view="extracted")
    assert result.passed and result.details["problems"] == [], result.details
    cells = {(f["name"], f["corner"]) for f in result.details["figures"] if f["name"] in (ROW.name, SOURCE_ROW.name)}
    assert cells == {(ROW.name, c) for c in COND["corners"]} | {(SOURCE_ROW.name, benches.TYPICAL_CORNER)}


# ------------------------------------------------------------------ the step on the flow's own records, replayed

def _replay(monkeypatch, src_root: Path, net_here: Path, net_flow: Path, plant=None):
    """ngspice.run_many as the step calls it, answered from the flow's own run folders: each
    deck must be the one the flow ran (its netlist's path aside), its folder is copied and
    `plant` may garble it."""
    def run_many(jobs):
        out = []
        for text, run_dir, name in jobs:
            run_dir = Path(run_dir)
            src = src_root / run_dir.name
            assert (src / f"{name}.spice").read_text() == text.replace(str(net_here.resolve()), str(net_flow.resolve()))
            shutil.copytree(src, run_dir)
            if plant:
                plant(run_dir)
            figures, unparsed = ngspice.parse_figures((run_dir / "ngspice.log").read_text(errors="replace"))
            out.append(ngspice.RunResult(name, run_dir, 0, figures, unparsed, cpu_s=0.0))
        return out
    monkeypatch.setattr(offset.ngspice, "run_many", run_many)


@pytest.fixture(scope="module")
def flow_schematic():
    """The flow's offset_schematic record and its run folders."""
    data = block_records.load("chopper_opamp", "offset_schematic")
    root = BUILD / "runs" / "offset_schematic"
    assert root.is_dir(), f"{root} missing: the flow's offset_schematic step writes it"
    return data, root


def _replayed_step(monkeypatch, tmp_path, flow_schematic, plant=None):
    data, root = flow_schematic
    block = flow.Block("chopper_opamp", build_root=tmp_path)
    block.sim_netlist.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(BUILD / "netlist" / "sim" / "chopper_opamp.spice", block.sim_netlist)
    _replay(monkeypatch, root, block.sim_netlist, BUILD / "netlist" / "sim" / "chopper_opamp.spice", plant)
    monkeypatch.setattr(flow.spec, "load_unmet", lambda *a, **k: [])
    monkeypatch.setattr(offset, "plot", lambda path, data: None)
    result = offset.run(block, "schematic", data["form"], block.judge)
    return result, json.loads(block.path("offset_schematic.json").read_text())


def test_the_replayed_records_give_the_flows_figures(monkeypatch, tmp_path, flow_schematic):
    data, _ = flow_schematic
    result, got = _replayed_step(monkeypatch, tmp_path, flow_schematic)
    assert result.details["problems"] == [], result.details["problems"]
    for key in ("corners",):
        for corner, c in data[key].items():
            assert got[key][corner]["per_seed"] == c["per_seed"]
    for corner, c in data[RS.name]["corners"].items():
        assert got[RS.name]["corners"][corner]["per_seed"] == c["per_seed"]
        assert got[RS.name]["corners"][corner]["chopped"] == c["chopped"]
    strip = lambda figs: [{k: f[k] for k in ("name", "corner", "value", "pass")} for f in figs]
    assert strip(got["figures"]) == strip(data["figures"])


def _truncated(raw: Path) -> None:
    raw.write_bytes(raw.read_bytes()[:raw.stat().st_size // 2])


def _not_a_record(raw: Path) -> None:
    raw.write_text("Deliberate test bug: not a raw file\n")


def _not_finite(raw: Path) -> None:
    """The binary section's last point overwritten with NaN (the record's length kept)."""
    b = bytearray(raw.read_bytes())
    b[-8:] = np.array([np.nan]).tobytes()
    raw.write_bytes(bytes(b))


GARBLES = {"truncated": (_truncated, "unreadable record"), "not a record": (_not_a_record, "unreadable record"),
           "NaN in the record": (_not_finite, "points not finite"), "deleted": (Path.unlink, "seed 3 not measured")}


@pytest.mark.parametrize("garble", sorted(GARBLES))
@pytest.mark.parametrize("folder", ["tt_rs100k_mm_1-5", "ff_mm_1-5"])
def test_a_garbled_or_missing_record_fails_its_cell(monkeypatch, tmp_path, flow_schematic, folder, garble):
    """Deliberate test bug: seed 3's record in one run folder garbled or deleted. The step
    names the record and the cell it leaves unmeasured, and fails; every other cell keeps
    its figure."""
    change, words = GARBLES[garble]
    corner = folder.split("_")[0]
    drive = RS if f"_{RS.tag}_" in folder else offset.IDEAL

    def plant(run_dir):
        if run_dir.name == folder:
            change(run_dir / "seed_3.raw")
    result, got = _replayed_step(monkeypatch, tmp_path, flow_schematic, plant)
    problems = result.details["problems"]
    assert not result.passed
    assert any(folder in p and words in p for p in problems), problems
    assert f"{drive.row} {corner} schematic: not measured" in problems, problems
    measured = {(f["name"], f["corner"]) for f in got["figures"]}
    cells = {(d.row, c) for d in offset.DRIVES for c in COND["corners"]}
    assert cells - measured == {(drive.row, corner)}


@pytest.mark.parametrize("order", ["as drawn", "reversed"])
def test_the_rows_interval_is_the_scatter_of_abs_mean_plus_3_sigma_over_the_seeds(order):
    """Thirty seeds of unit sigma about 0.5 uV: |mean| + 3 sigma scatters with a standard
    deviation of sqrt(1/30 + 9/(2 x 29)) = 0.434 uV (the sample mean's and three sample
    sigmas'; 0.436 by drawing 20,000 such sets), so its 95 % interval spans about +-0.85 uV.
    The bootstrap sees one set of seeds, so over six sets its half-width must average that
    within 30 % (a factor of 2, or the mean's interval alone, +-0.36, fails), each the same in
    either order of the seeds, the figure inside."""
    halves = []
    for s in range(6):
        v = np.random.default_rng(s).normal(0.5, 1.0, 30)
        v = v if order == "as drawn" else v[::-1]
        iv = offset.statistic_interval(v, "uV")
        assert iv["unit"] == "uV" and iv["lo"] < 0 < iv["hi"]
        assert iv == offset.statistic_interval(v[::-1], "uV")
        halves.append((iv["hi"] - iv["lo"]) / 2)
    assert 0.85 * 0.7 < np.mean(halves) < 0.85 * 1.3, halves
