"""Residual offset of the chopper op-amp (blocks/chopper_opamp/offset.py): what the flow's
offset steps wrote (build/chopper_opamp/offset_<view>.json) judged again here from every
seed's value; the period mean and the statistics on synthetic records; the deck's
conditions against the spec; and a run of our own with the maximum time step halved."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches, offset
from chopflow import flow, spec
from chopflow.measure import mean_over_periods
from tests import block_records
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "chopper_opamp"
ROW = next(r for r in spec.load_rows() if r.name == offset.ROW)
COND = spec.load_conditions()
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


@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.0, True), (1.001, False)])
def test_row_gate_at_its_edge(factor, passes):
    fig = dict(name=offset.ROW, corner="tt", view="schematic", value=ROW.limit * factor, unit="uV")
    judged, _ = flow.judge_figures("chopper_opamp", [fig], "schematic")
    assert judged[0]["pass"] is passes


def test_deck_conditions_are_the_spec_values():
    net = BUILD / "netlist" / "sim" / "chopper_opamp.spice"
    need_kit()
    assert net.is_file()
    form = offset.FORMS["short"]
    seeds = offset.seeds_of(form)
    assert len(seeds) == COND["monte_carlo_runs_short"] and len(offset.seeds_of(offset.FORMS["long"])) == COND["monte_carlo_runs"]
    text = offset.deck(net, "ss", True, seeds, form)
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
