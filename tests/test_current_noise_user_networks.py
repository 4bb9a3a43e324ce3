"""Use case 1 proven on users' set-ups the benches do not use (blocks/chopper_opamp/current_noise_bench.py,
USER_NETWORKS): the records that carry a user's network (their names, decks, the input current
through their R_S, R_S's played noise), their tracking against the prediction at the limit's
edges with one network alone off, the noise figure's estimator on synthetic pairs of known
densities and its gate's edges, the prediction's reader, and the table's rows and skips kept
exact against the corners the forms run.

Pure Python unless a test says need_kit (a deck needs the kit's model paths): those skip
without the kit, which CI counts as a failure (tests/conftest.py)."""
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from blocks.chopper_opamp import benches, current_noise_bench as cb
from chopflow import flow, spec
from chopflow import current_noise as cn
from chopflow import noise_sources as ns
from chopflow.closed_loop import ClosedLoopNetwork, NetworkError
from tests.kit_guard import need_kit

SPEC = yaml.safe_load(spec.SPEC.read_text())
ROWS = {r["name"]: r for r in SPEC["rows"]}
TT = benches.TYPICAL_CORNER
NET_A, NET_B = cb.USER_NETWORKS
T = benches.chop_period_s()


def _rec(network=None, **over) -> "cb.Record":
    gain = cb.user_gain(network) if network is not None else 10
    return replace(cb.Record(TT, gain, 0, 250, 130, 10, 0.25e-9, network=network), **over)


# ------------------------------------------------------------------ the networks and the records

def test_the_users_networks_are_the_two_set_ups_and_each_has_its_row():
    assert (NET_A.rs_ohm, NET_A.cs_f, NET_A.gain, NET_A.rg_ohm, NET_A.rf_ohm) == (1e6, 50e-12, 10, 20e3, 180e3)
    assert (NET_B.rs_ohm, NET_B.cs_f, NET_B.gain, NET_B.rg_ohm, NET_B.rf_ohm) == (10e3, 0.0, 5, 2e3, 8e3)
    assert [n.label for n in cb.USER_NETWORKS] == ["1meg_50p_g10_rg20k", "10k_g5_rg2k"]
    assert set(cb.USER_ROWS) == {n.label for n in cb.USER_NETWORKS}
    for name in cb.USER_ROWS.values():
        r = ROWS[name]
        assert (r["compare"], r.get("limit"), r["unit"], r["kind"], r["block"]) == ("report", None, "dB", "stretch",
                                                                                    "chopper_opamp")
        assert r["corners"] == SPEC["conditions"]["corners"] and r["views"] == ["schematic", "extracted"]
        assert SPEC["frozen"][name] is None
    # neither is the bench's own
    for n in cb.USER_NETWORKS:
        assert (n.rs_ohm, n.cs_f, n.rg_ohm) != (cb.RS_OHM, cb.CS_F, cb.RG_OHM)


def test_the_benchs_own_records_keep_their_names():
    """Without a network a record's name is what it was: its run folder, and the record the
    planted checks replay by name."""
    rec = cb.Record(TT, 10, 0, 250, 130, 10, 0.25e-9)
    assert rec.name == "tt_g10_all_0_250_250ps_130p_10s_rs"
    assert replace(rec, source="shorted").name == "tt_g10_all_0_250_250ps_130p_10s_shorted"
    assert cb.Record("ss", 1, 2, 1000, 1000, 10, 0.25e-9, "switches", 0.125e-9).name == \
        "ss_g1_switches_2_1000_250ps_nest125ps_1000p_10s_rs"
    own = sum(cb.planned_records(cb.FORMS["long"], "long", "schematic", set(benches.CORNERS))[:4], [])
    assert own and all(r.network is None and not r.rs_noise and r.name.endswith(("_rs", "_shorted")) for r in own)


def test_a_users_record_is_named_by_its_network_and_its_noisy_r_s():
    a = _rec(NET_A)
    assert a.name == "tt_g10_all_0_250_250ps_130p_10s_rs_1meg_50p_g10_rg20k"
    assert replace(a, rs_noise=True).name == a.name + "_rsnoisy"
    assert _rec(NET_B).name == "tt_g5_all_0_250_250ps_130p_10s_rs_10k_g5_rg2k"
    # R_S noisy on the bench's own network: its own suffix alone
    assert _rec(rs_noise=True).name == "tt_g10_all_0_250_250ps_130p_10s_rs_rsnoisy"


def test_a_record_refuses_a_gain_other_than_its_networks_and_a_shorted_source_with_it():
    with pytest.raises(ValueError, match="gain 5"):
        cb.Record(TT, 10, 0, 250, 130, 10, 0.25e-9, network=NET_B)
    with pytest.raises(ValueError, match="R_S in"):
        _rec(NET_A, source="shorted")
    with pytest.raises(ValueError, match="no R_S"):
        _rec(source="shorted", rs_noise=True)
    with pytest.raises(ValueError, match="gain 5"):
        cb.feedback_cards(10, NET_B)
    with pytest.raises(ValueError, match="R_S in"):
        cb.source_network("shorted", NET_A)


@pytest.mark.parametrize("source", ["50pF", "1n"])
def test_the_bench_refuses_a_source_of_c_s_alone_naming_why(source):
    net = ClosedLoopNetwork(None, cn.parse_si(source), 10.0, 20e3, 180e3)
    for refuse in (lambda: cb.Record(TT, 10, 0, 250, 130, 10, 0.25e-9, network=net),
                   lambda: cb.source_network("rs", net)):
        with pytest.raises(NetworkError) as e:
            refuse()
        msg = str(e.value)
        assert msg.startswith("--source:") and "no resistive path" in msg and "no DC path" in msg, msg
    # the network itself is a valid one (use case 1 predicts C_S alone): the bench alone refuses it
    assert net.source_cards() == f"Vin sn cm dc 0 ac 1\nCs sn inp {cn.parse_si(source):g}"


def test_the_users_records_read_the_input_current_through_their_own_source():
    assert cb.record_source(_rec()) == (cb.RS_OHM, cb.CS_F)
    assert cb.record_source(_rec(NET_A)) == (1e6, 50e-12)
    assert cb.record_source(_rec(NET_B)) == (10e3, 0.0)


def _resistive_trace(settle: int, periods: int, rs_ohm: float) -> tuple[dict, np.ndarray]:
    """v(inp) behind R_S alone (no C_S) when the input draws a known current: u = v_cm - v_inp
    = R_S i at every point, the current piecewise linear between points every 7 ns (the grid's
    points among them): its exact mean over each grid interval is known."""
    rng = np.random.default_rng(5)
    tg = cb.grid_times(settle, periods)
    t = np.union1d(np.arange(0.0, tg[-1] + 7e-9, 7e-9), tg)
    i = rng.standard_normal(t.size) * 1e-9
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    known = np.diff(np.interp(tg, t, q)) / np.diff(tg)
    return {"time": t, "v(inp)": benches.VCM_V - rs_ohm * i}, known


def test_the_input_current_through_r_s_alone_reads_a_known_current_and_would_show_a_c_s():
    settle, periods = 2, 5
    tr, known = _resistive_trace(settle, periods, NET_B.rs_ohm)
    got = cb.input_current(tr, settle, periods, *cb.record_source(_rec(NET_B)))
    scale = np.max(np.abs(known))
    assert got.shape == known.shape and np.max(np.abs(got - known)) <= 1e-9 * scale
    # a C_S the network does not have, or the bench's own R_S, reads another current
    for rs, cs in ((NET_B.rs_ohm, 50e-12), (cb.RS_OHM, 0.0)):
        assert np.max(np.abs(cb.input_current(tr, settle, periods, rs, cs) - known)) > 1e-2 * scale, (rs, cs)
    for rs, cs in ((0.0, 0.0), (NET_B.rs_ohm, -1e-12), (math.nan, 0.0)):
        with pytest.raises(ValueError, match="positive R_S"):
            cb.input_current(tr, settle, periods, rs, cs)


# ------------------------------------------------------------------ the decks

def _deck_lines(tmp_path, rec) -> set:
    copy = tmp_path / "copy.spice"
    copy.write_text(f".subckt {cb.CELL} inp inn ibias phi1 phi2 out vdd vss\n.ends\n")
    return set(cb.transient_deck(copy, rec, "Vbench x 0 0").splitlines())


@pytest.mark.parametrize("net, source, feedback", [
    (NET_A, ["Rs sn inp 1e+06 noisy=0", "Cs sn inp 5e-11"], ["Rf out inn 180000 noisy=0", "Rg inn cm 20000 noisy=0"]),
    (NET_B, ["Rs sn inp 10000 noisy=0"], ["Rf out inn 8000 noisy=0", "Rg inn cm 2000 noisy=0"])])
def test_a_users_deck_holds_its_network_noiseless_in_place_of_the_benchs_and_nothing_else_moves(
        tmp_path, net, source, feedback):
    need_kit()
    own = replace(_rec(), gain=cb.user_gain(net))
    a, b = _deck_lines(tmp_path, own), _deck_lines(tmp_path, _rec(net))
    mine = set(source) | set(feedback)
    benchs = set(cb.source_network("rs").splitlines()) | set(cb.feedback_cards(own.gain).splitlines())
    # Vin, the source the analyses name, stays where it was: only R_S, C_S, R_F and R_G move
    assert b - a == mine and a - b == benchs - {"Vin sn cm dc 0 ac 1"}
    assert "Vin sn cm dc 0 ac 1" in b and any(line.startswith("Cs ") for line in b) == bool(net.cs_f)


def test_the_benchs_own_deck_is_built_from_the_benchs_cards(tmp_path):
    need_kit()
    rec = _rec()
    lines = _deck_lines(tmp_path, rec)
    assert set(benches.source_network_cards("rs").splitlines()) <= lines
    assert set(benches.feedback(10, noisy=False).splitlines()) <= lines


def _one_device_sizing() -> tuple[list, ns.Sizing]:
    d = ns.NoiseDevice("xm1", "nfet", "a", "b", "g", "vss", ("xm1",))
    phases = {n: ns.PhaseSize(1e-22, 0.0, 1.0, 0.0, False, 0.0) for n in cb.CLOCK_STATES.names()}
    sizing = ns.Sizing([ns.SizedDevice(d, phases, {})], np.array([1.0, 1e7]), {}, {}, meta={"switch_keys": []})
    return [d], sizing


def test_the_r_s_noisy_record_plays_4kt_over_r_s_across_r_s_and_the_op_amps_draw_is_the_quiet_ones(tmp_path):
    """The noise figure's pair: the noisy record's bench cards add R_S's thermal current, sn to
    inp, whose record reads back 4kT/R_S within half a dB (a factor of 2 is 3 dB); the op-amp's
    record files are the quiet record's, sample for sample (the same seeds)."""
    from tests.faults import noise_record
    net = tmp_path / "dut.spice"
    net.write_text(f".subckt {cb.CELL} inp inn ibias phi1 phi2 out vdd vss\n.ends\n")
    devices, sizing = _one_device_sizing()
    quiet, noisy = (replace(r, periods=40, settle_periods=2) for r in cb.noise_figure_records(cb.FORMS["long"]))
    assert (quiet.rs_noise, noisy.rs_noise) == (False, True) and replace(quiet, rs_noise=True) == noisy
    out = {}
    for r in (quiet, noisy):
        d = tmp_path / r.name
        d.mkdir()
        out[r] = (d, *cb.noisy_netlist(net, devices, sizing, r, d))
    (dq, _, cards_q), (dn, _, cards_n) = out[quiet], out[noisy]
    assert np.array_equal(noise_record.read(dq / "device_record_0.txt"), noise_record.read(dn / "device_record_0.txt"))
    extra = set(cards_n.splitlines()) - set(cards_q.splitlines())
    assert set(cards_q.splitlines()) <= set(cards_n.splitlines()) and any("%id(sn inp)" in c for c in extra), extra
    assert not (dq / "source_record.txt").exists()
    data = noise_record.read(dn / "source_record.txt")
    scale = float(re.findall(r"amplscale\s*=\s*\[([^\]]*)\]", cards_n, re.I)[-1].split()[0])
    grid = noisy.grid()
    # what the filesource plays (linear between its samples), averaged over a uniform grid of the
    # coarse step: the windows' fine samples weigh by their share of time, as in the circuit
    t, x = data[:, 0], data[:, 1] * scale
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)])
    uniform = np.arange(grid.times[0], grid.times[-1], noisy.dt_s)
    means = np.diff(np.interp(uniform, t, q)) / noisy.dt_s
    psd = ns.welch([means], noisy.dt_s, 20 * T)
    got, _ = ns.band_average(psd.freq_hz, psd.density, 20e3, 2e6)
    assert abs(10 * math.log10(got / cb.thermal_a2_hz(NET_A.rs_ohm))) < 0.5
    assert cb.source_noise_cards(quiet, grid, tmp_path) == []


# ------------------------------------------------------------------ the records each form plans

def test_the_users_records_run_where_the_forms_say_on_the_steps_sizing():
    for form_name in ("short", "long"):
        form = cb.FORMS[form_name]
        for view in ("schematic", "extracted"):
            recs = cb.planned_records(form, form_name, view, set(benches.CORNERS))
            users, pair = recs[4], recs[5]
            corners = cb.user_network_corners(view, form_name)
            step = {c for c, _ in cb.cases(view, form_name)}
            assert set(corners) <= step, "a user's record plays the step's sizing of its corner"
            assert sorted((r.corner, r.network.label) for r in users) == sorted(
                (c, n.label) for c in corners for n in cb.USER_NETWORKS)
            assert all(r.periods == form.periods and r.chunk == 0 and not r.rs_noise for r in users)
            assert bool(pair) == (form_name == "long" and view == "schematic")
    # CI: one record each at tt on the schematic (benches.SHORT_FORM_CORNERS); the main job:
    # every corner of both views
    assert cb.user_network_corners("schematic", "short") == [TT]
    assert cb.user_network_corners("extracted", "short") == []
    for view in ("schematic", "extracted"):
        assert cb.user_network_corners(view, "long") == list(benches.CORNERS)
    assert cb.FORMS["short"].noise_figure_periods == 0 and cb.FORMS["long"].noise_figure_periods == 1000


def test_a_noise_figure_record_that_is_a_users_record_runs_once():
    """Where the pair is as long as the rows' records (the cut long form of the long-form test),
    its R_S-noiseless record is network (a)'s own at tt: planned once, one run folder."""
    form = replace(cb.FORMS["long"], noise_figure_periods=cb.FORMS["long"].periods)
    recs = cb.planned_records(form, "long", "schematic", set(benches.CORNERS))
    quiet, noisy = cb.noise_figure_records(form)
    assert quiet in recs[4] and recs[5] == [noisy]
    names = [r.name for r in sum(recs, [])]
    assert len(names) == len(set(names))


def test_the_tables_skips_of_the_users_rows_are_exactly_the_cells_the_short_form_leaves():
    skips = {(k["row"], k["corner"], k["view"]) for k in spec.load_short_form_skips()}
    for name in cb.USER_ROWS.values():
        r = ROWS[name]
        cells = {(c, v) for c in r["corners"] for v in r["views"]}
        ran = {(c, v) for v in r["views"] for c in cb.user_network_corners(v, "short")}
        assert {(c, v) for n, c, v in skips if n == name} == cells - ran, name
        assert {(c, v) for v in r["views"] for c in cb.user_network_corners(v, "long")} == cells
    # the noise figure's check is the step's own (a problem of the step, not a cell of the table
    # nor a cross-check between two steps' records): the main job holds it at tt on the
    # schematic, and the short form's step says plainly that it leaves it
    held = {(TT, v) for v in ("schematic", "extracted")
            if cb.noise_figure_runs(cb.FORMS["long"], v, benches.CORNERS)}
    assert held == {(TT, "schematic")}
    assert not any(cb.noise_figure_runs(cb.FORMS["short"], v, benches.CORNERS) for v in ("schematic", "extracted"))
    assert not any(k["check"].startswith("noise_figure") for k in spec.load_short_form_check_skips())


# ------------------------------------------------------------------ the tracking, checked

PRED = {"tt": {NET_A.label: 0.131, NET_B.label: 0.118}, "ss": {NET_A.label: 0.127, NET_B.label: 0.114}}
LIMIT = ROWS[cb.TRACKING]["limit"]
FORM = cb.FORMS["short"]


def _cases(db: dict, corner: str = TT, periods: int = FORM.periods) -> dict:
    return {f"{corner}_{label}": dict(corner=corner, label=label, network=label, periods=periods,
                                      value_pa=PRED[corner][label] * 10 ** (d / 20)) for label, d in db.items()}


def test_the_limit_is_the_specifications_tracking_limit_and_a_table_without_it_fails():
    assert cb.tracking_limit_db() == LIMIT == 3
    rows = [r for r in spec.load_rows() if r.name != cb.TRACKING]
    with pytest.raises(ValueError, match=cb.TRACKING):
        cb.tracking_limit_db(rows)


@pytest.mark.parametrize("off", [NET_A.label, NET_B.label])
@pytest.mark.parametrize("db, ok", [(2.99, True), (-2.99, True), (3.01, False), (-3.01, False)])
def test_one_network_alone_just_inside_or_just_past_the_limit_on_either_side(off, db, ok):
    """One network off its prediction by db, the other on it: the step's problem names the one
    alone, and only past the limit."""
    figs, problems, _ = cb.user_network_figures(_cases({n.label: (db if n.label == off else 0.0)
                                                        for n in cb.USER_NETWORKS}), PRED, FORM, "schematic", LIMIT)
    by = {f["name"]: f for f in figs}
    assert set(by) == set(cb.USER_ROWS.values())
    f = by[cb.USER_ROWS[off]]
    assert f["value"] == pytest.approx(abs(db)) and f["difference_db"] == pytest.approx(db)
    assert f["measured_pa"] == pytest.approx(PRED[TT][off] * 10 ** (db / 20)) and f["predicted_pa"] == PRED[TT][off]
    assert (problems == []) is ok
    if not ok:
        assert len(problems) == 1 and problems[0].startswith(f"{cb.USER_ROWS[off]} {TT} schematic:"), problems
        assert f"beyond {cb.TRACKING}'s 3 dB" in problems[0]


def test_both_networks_past_the_limit_are_two_problems_and_the_other_corner_is_its_own():
    cases = {**_cases({NET_A.label: 3.2, NET_B.label: -3.5}), **_cases({NET_A.label: 0.1, NET_B.label: 0.1}, "ss")}
    figs, problems, _ = cb.user_network_figures(cases, PRED, FORM, "extracted", LIMIT)
    assert len(figs) == 4 and all(f["view"] == "extracted" for f in figs)
    assert sorted(p.split(":")[0] for p in problems) == sorted(f"{cb.USER_ROWS[n.label]} tt extracted"
                                                               for n in cb.USER_NETWORKS)


@pytest.mark.parametrize("side", ["lo", "hi"])
@pytest.mark.parametrize("past, noted", [(-0.01, False), (0.01, True)])
def test_a_difference_outside_the_records_interval_is_said_even_inside_the_limit(side, past, noted):
    lo, hi, _ = cb.estimator_interval_db(FORM, periods=FORM.periods)
    db = (hi + past) if side == "hi" else (lo - past)
    assert abs(db) < LIMIT
    figs, problems, notes = cb.user_network_figures(_cases({NET_A.label: db, NET_B.label: 0.0}), PRED, FORM,
                                                    "schematic", LIMIT)
    assert problems == []
    assert len(notes) == noted and all(cb.USER_ROWS[NET_A.label] in n and "outside the record's interval" in n
                                       for n in notes), notes
    iv = next(f for f in figs if f["name"] == cb.USER_ROWS[NET_A.label])["interval"]
    assert (iv["lo"], iv["hi"], iv["unit"]) == (lo, hi, "dB") and spec.interval_text(iv)


@pytest.mark.parametrize("side", ["measured", "predicted"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -0.1, None])
def test_a_network_that_is_no_figure_leaves_no_row_and_is_a_problem_naming_it(side, bad):
    cases = _cases({n.label: 0.0 for n in cb.USER_NETWORKS})
    pred = json.loads(json.dumps(PRED))
    if side == "measured":
        cases[f"{TT}_{NET_B.label}"]["value_pa"] = bad
    elif bad is None:
        del pred[TT][NET_B.label]
    else:
        pred[TT][NET_B.label] = bad
    figs, problems, _ = cb.user_network_figures(cases, pred, FORM, "schematic", LIMIT)
    assert [f["name"] for f in figs] == [cb.USER_ROWS[NET_A.label]]
    assert len(problems) == 1 and problems[0].startswith(f"{cb.USER_ROWS[NET_B.label]} {TT} schematic:")
    assert f"{side} {bad!r}" in problems[0], problems


def test_the_flows_judge_reports_the_users_rows_and_never_passes_or_misses_them():
    figs, _, _ = cb.user_network_figures(_cases({NET_A.label: 3.5, NET_B.label: 0.2}), PRED, FORM, "schematic",
                                         LIMIT)
    judged, misses = flow.Block("chopper_opamp").judge(figs, "schematic")
    assert misses == [] and all(f["pass"] is None and f["limit"] is None for f in judged)


def _played(rec, current=None, problem="", out_v=None):
    return cb.Played(rec, current, T / cb.GRID_PER_PERIOD, 1.0, problem, out_v)


def test_reading_the_users_records_names_a_network_whose_record_did_not_run():
    rng = np.random.default_rng(2)
    ok = _played(_rec(NET_A), rng.standard_normal(130 * cb.GRID_PER_PERIOD) * 1e-6)
    failed = _played(_rec(NET_B), problem="ngspice exit 1")
    cases, problems = cb.read_user_networks([ok, failed], FORM, [TT])
    assert list(cases) == [f"{TT}_{NET_A.label}"] and cases[f"{TT}_{NET_A.label}"]["periods"] == 130
    assert problems == [f"{TT} {NET_B.label}: 0 of 1 records"]
    _, problems = cb.read_user_networks([ok], FORM, [TT, "ss"])
    assert sorted(problems) == sorted([f"{TT} {NET_B.label}: 0 of 1 records", f"ss {NET_A.label}: 0 of 1 records",
                                       f"ss {NET_B.label}: 0 of 1 records"])


# ------------------------------------------------------------------ the noise figure

DT = T / cb.GRID_PER_PERIOD
NF_SEGMENT = cb.FORMS["long"].noise_figure_segment_periods * T


def _pair(nf_db: float, periods: int, seed: int, source_shape=None) -> tuple:
    """A same-seed pair of output records: the amplifier's share (white) in both, the source's
    (white, or shaped like R_S's noise through network (a)'s impedance) in the noisy one; the
    amplifier's density set for a noise figure of nf_db over the band's bins."""
    rng = np.random.default_rng(seed)
    n = periods * cb.GRID_PER_PERIOD
    f = np.geomspace(1.0, 1e7, 400)
    src = np.ones_like(f) if source_shape is None else source_shape(f)
    fb = np.arange(20e3, 100e3 + 1, 1 / NF_SEGMENT)
    s_src = float(np.mean(np.exp(np.interp(np.log(fb), np.log(f), np.log(src)))))
    amp = np.full_like(f, (10 ** (nf_db / 10) - 1) * s_src)
    s = cb._shaped_record(rng.standard_normal(n) / math.sqrt(2 * DT), DT, f, src)
    a = cb._shaped_record(rng.standard_normal(n) / math.sqrt(2 * DT), DT, f, amp)
    return a + s, a, (f, src, amp)


def _rs_shape(f):
    return np.real(NET_A.source_impedance(f)) / NET_A.rs_ohm


# pairs enough for the mean's standard error (0.02-0.035 dB) to stand well under the bias asked
# for: at 40 pairs a block of seeds read -0.16 dB where 300 pairs read under 0.02
PAIRS = 100


@pytest.mark.parametrize("nf_db", [1.0, 5.0, 10.0])
@pytest.mark.parametrize("shape", ["white", "rs"])
def test_the_noise_figure_reads_known_pairs_back_without_bias_and_inside_its_interval(nf_db, shape):
    """On PAIRS independent pairs of known densities: the errors' mean within 0.15 dB of none (a
    bias of a third of the tolerance would show), and at most three pairs in twenty outside
    noise_figure_interval_db's 95 % (one in twenty expected)."""
    errors, lo, hi = [], None, None
    for seed in range(1000, 1000 + PAIRS):
        noisy, quiet, dens = _pair(nf_db, 1000, seed=seed, source_shape=_rs_shape if shape == "rs" else None)
        got = cb.noise_figure_measured(noisy, quiet, DT, NF_SEGMENT, cb.BAND_HZ)
        errors.append(got["measured_db"] - nf_db)
        if lo is None:
            assert got["bins"] == 41 and got["span_hz"] == pytest.approx([19e3, 101e3])
            assert cb.noise_figure_span_hz(cb.FORMS["long"]) == pytest.approx((19e3, 101e3))
            lo, hi = cb.noise_figure_interval_db(*dens, noisy.size, DT, NF_SEGMENT, cb.BAND_HZ, trials=100, seed=21)
    assert abs(np.mean(errors)) < 0.15, np.mean(errors)
    outside = sum(not lo <= e <= hi for e in errors)
    assert outside <= 0.15 * PAIRS, (outside, lo, hi)
    assert max(-lo, hi) < 1.0


def test_the_noise_figure_needs_the_same_seeds_and_one_length():
    """A quiet record of another draw leaves the op-amp's noise in the difference: the figure
    then reads several dB low (the same amplifier counted on both sides)."""
    noisy, quiet, _ = _pair(6.0, 1000, seed=7)
    _, other, _ = _pair(6.0, 1000, seed=8)
    right = cb.noise_figure_measured(noisy, quiet, DT, NF_SEGMENT, cb.BAND_HZ)["measured_db"]
    wrong = cb.noise_figure_measured(noisy, other, DT, NF_SEGMENT, cb.BAND_HZ)["measured_db"]
    assert abs(right - 6.0) < 0.7 and right - wrong > 3.0
    with pytest.raises(ValueError, match="same-seed pair"):
        cb.noise_figure_measured(noisy, quiet[:-1], DT, NF_SEGMENT, cb.BAND_HZ)
    with pytest.raises(ValueError, match="no noise figure"):
        cb.noise_figure_measured(quiet, quiet, DT, NF_SEGMENT, cb.BAND_HZ)


@pytest.mark.parametrize("db, ok", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_the_noise_figure_just_inside_and_just_past_half_a_db_of_the_prediction(db, ok):
    """The measured figure of a synthetic pair against a prediction db under it (above it for a
    negative db): a problem of the step only past NOISE_FIGURE_TOLERANCE_DB."""
    noisy, quiet, _ = _pair(5.0, 1000, seed=9, source_shape=_rs_shape)
    measured = cb.noise_figure_measured(noisy, quiet, DT, NF_SEGMENT, cb.BAND_HZ)["measured_db"]
    problems = cb.noise_figure_problems(measured, measured - db)
    assert (problems == []) is ok and cb.NOISE_FIGURE_TOLERANCE_DB == 0.5
    assert cb.noise_figure_problems(math.nan, 5.0), "no figure is a problem"


def test_the_predicted_noise_figure_integrates_the_source_and_the_op_amp_over_the_band():
    """White e_n and i_n behind network (a) with no G_IN: the figure is the ratio of the band's
    integrals of 4kT Re Z_S + i_n^2 |Z_S|^2 + e_n^2 and of 4kT Re Z_S (a plain sum on a fine grid
    here), whatever the prediction's grid; a G_IN adds to the voltage noise's term."""
    f = np.geomspace(1.0, 1e7, 1401)
    inputs = dict(en_freq_hz=f, en_v2_hz=np.full_like(f, (12e-9) ** 2), in_a2_hz=(0.12e-12) ** 2, gin_s=0.0,
                  temp_k=cb.TEMP_K)
    got = cb.noise_figure_predicted_db(inputs, NET_A, (19e3, 101e3))
    fl = np.linspace(19e3, 101e3, 200001)
    z = NET_A.source_impedance(fl)
    src = 4 * cn.K_BOLTZMANN * cb.TEMP_K * z.real
    want = 10 * math.log10(np.sum(src + (0.12e-12) ** 2 * np.abs(z) ** 2 + (12e-9) ** 2) / np.sum(src))
    assert got == pytest.approx(want, abs=0.01)
    # 10 uS against |Z_S| of 32-160 kOhm over the band: |1 + G_IN Z_S|^2 well above 1
    assert cb.noise_figure_predicted_db(dict(inputs, gin_s=10e-6), NET_A, (19e3, 101e3)) > got + 0.05


def test_reading_the_noise_figure_refuses_a_pair_that_is_not_one():
    quiet, noisy = cb.noise_figure_records(replace(cb.FORMS["long"], noise_figure_periods=30))
    n = 30 * cb.GRID_PER_PERIOD
    rng = np.random.default_rng(4)
    a, s = rng.standard_normal(n), rng.standard_normal(n)
    nf, problems = cb.read_noise_figure([_played(quiet, out_v=a), _played(noisy, out_v=a + s)],
                                        replace(cb.FORMS["long"], noise_figure_segment_periods=10))
    assert problems == [] and nf["corner"] == TT and nf["label"] == NET_A.label and math.isfinite(nf["measured_db"])
    other = replace(noisy, chunk=1)
    _, problems = cb.read_noise_figure([_played(quiet, out_v=a), _played(other, out_v=a + s)], cb.FORMS["long"])
    assert problems and "not the R_S-noisy twin" in problems[0]
    _, problems = cb.read_noise_figure([_played(quiet, problem="ngspice exit 1"), _played(noisy, out_v=a)],
                                       cb.FORMS["long"])
    assert problems == ["noise figure: ngspice exit 1"]


# ------------------------------------------------------------------ the prediction's JSON

def _prediction(tmp_path, change=None) -> Path:
    f = list(np.geomspace(1.0, 1e7, 71))
    data = dict(view="schematic", rg_ohm=cb.RG_OHM, gains=list(cb.GAINS), corners={})
    for k, c in enumerate(benches.CORNERS):
        data["corners"][c] = dict(gains={}, networks={
            n.label: dict(total=(0.12 + 0.01 * k + 0.001 * j) * 1e-12, switches_sampled=0.05e-12, en_freq_hz=f,
                          en_v2_hz=[(12e-9) ** 2] * len(f), en_network_v2_hz=[(14e-9) ** 2] * len(f), gin_s=0.65e-6,
                          temp_k=cb.TEMP_K) for j, n in enumerate(cb.USER_NETWORKS)})
    if change:
        change(data)
    (tmp_path / cb.PREDICTION_JSON).write_text(json.dumps(data))
    return tmp_path


def test_the_network_predictions_are_read_per_corner_and_network_in_pa():
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        build = _prediction(Path(d))
        got = cb.network_predictions(build)
        assert set(got) == set(benches.CORNERS)
        assert got["ss"][NET_B.label] == pytest.approx(0.131) and got["tt"][NET_A.label] == pytest.approx(0.12)
        assert cb.network_predictions(build, "switches_sampled", corners=[TT]) == {
            TT: {n.label: pytest.approx(0.05) for n in cb.USER_NETWORKS}}
        inputs = cb.noise_figure_inputs(build)
        assert inputs["in_a2_hz"] == pytest.approx((0.12e-12) ** 2) and inputs["gin_s"] == 0.65e-6
        assert inputs["en_v2_hz"].shape == inputs["en_freq_hz"].shape == (71,)


def _drop_corner(d):
    del d["corners"]["ff"]


def _drop_networks(d):
    del d["corners"]["ss"]["networks"]


def _drop_label(d):
    del d["corners"]["tt"]["networks"][NET_B.label]


@pytest.mark.parametrize("change, error, phrase", [
    (_drop_corner, ValueError, "no prediction at corner ff"),
    (_drop_networks, ValueError, "corner ss holds no users' networks"),
    (_drop_label, ValueError, f"no prediction for the network {NET_B.label}"),
    (lambda d: d["corners"]["ss"]["networks"][NET_A.label].pop("total"), KeyError, "no term 'total'"),
] + [(lambda d, v=v: d["corners"]["ff"]["networks"][NET_A.label].update(total=v), ValueError,
      "not a positive number") for v in (0.0, -1e-13, "0.1", None, True)])
def test_the_network_predictions_refuse_what_is_missing_or_no_density(tmp_path, change, error, phrase):
    build = _prediction(tmp_path, change)
    with pytest.raises(error, match=re.escape(phrase)):
        cb.network_predictions(build)


def test_the_network_predictions_refuse_a_network_predicted_with_other_values(tmp_path):
    described = {n.label: dict(label=n.label, rs_ohm=n.rs_ohm, cs_f=n.cs_f, gain=n.gain, rg_ohm=n.rg_ohm,
                               rf_ohm=n.rf_ohm) for n in cb.USER_NETWORKS}
    build = _prediction(tmp_path, lambda d: d.update(networks=described))
    assert set(cb.network_predictions(build)) == set(benches.CORNERS)
    described[NET_B.label]["rg_ohm"] = 10e3
    build = _prediction(tmp_path, lambda d: d.update(networks=described))
    with pytest.raises(ValueError, match=r"10k_g5_rg2k was predicted with rg_ohm 10000.0 \(the bench's 2000.0\)"):
        cb.network_predictions(build)


def test_the_network_predictions_refuse_a_missing_file_and_nan_is_no_density(tmp_path):
    with pytest.raises(FileNotFoundError, match="predict_current_noise"):
        cb.network_predictions(tmp_path)
    path = _prediction(tmp_path) / cb.PREDICTION_JSON
    path.write_text(path.read_text().replace("1.2e-13", "NaN", 1))
    with pytest.raises(ValueError, match="not a positive number"):
        cb.network_predictions(tmp_path)


@pytest.mark.parametrize("key, value, error, phrase", [
    ("temp_k", cb.TEMP_K + 10, ValueError, "the bench plays R_S's noise at"),
    ("gin_s", -1e-6, ValueError, "not a prediction"),
    ("en_v2_hz", [0.0] * 71, ValueError, "positive densities"),
    ("en_freq_hz", list(np.geomspace(1e7, 1.0, 71)), ValueError, "rising grid"),
    ("en_v2_hz", None, KeyError, "en_v2_hz")])
def test_the_noise_figures_inputs_refuse_another_temperature_and_no_density(tmp_path, key, value, error, phrase):
    def change(d):
        entry = d["corners"][TT]["networks"][NET_A.label]
        if value is None:
            del entry[key]
        else:
            entry[key] = value
    with pytest.raises(error, match=re.escape(phrase)):
        cb.noise_figure_inputs(_prediction(tmp_path, change))


def test_the_step_refuses_to_run_without_the_users_predictions(tmp_path):
    """Before any record: a prediction JSON without the users' networks fails the step, naming
    what is missing."""
    block = flow.Block("chopper_opamp", build_root=tmp_path / "build")
    net = block.sim_netlist
    net.parent.mkdir(parents=True)
    net.write_text("* a netlist\n")
    data = dict(view="schematic", rg_ohm=cb.RG_OHM, gains=list(cb.GAINS), corners={
        c: dict(gains={str(g): dict(total=1e-13, switches_sampled=5e-14) for g in cb.GAINS}) for c in benches.CORNERS})
    block.path(cb.PREDICTION_JSON).write_text(json.dumps(data))
    result = cb.run(block, "schematic", "short", block.judge)
    assert not result.passed and "holds no users' networks" in result.details["problems"][0], result.details
    assert not block.path("runs").exists()


def test_the_step_refuses_to_run_where_the_predictions_voltage_density_stops_short_of_the_bins(tmp_path):
    """The noise figure is predicted over what its bins cover (19-101 kHz in the long form): a
    prediction whose input voltage density stops at 100 kHz fails the step before any record."""
    def short_grid(d):
        for c in d["corners"].values():
            c["gains"] = {str(g): dict(total=1e-13, switches_sampled=5e-14) for g in cb.GAINS}
            for e in c["networks"].values():
                e["en_freq_hz"] = list(np.geomspace(1.0, 1e5, 101))
                e["en_v2_hz"] = [(12e-9) ** 2] * 101
                e["en_network_v2_hz"] = [(14e-9) ** 2] * 101
    block = flow.Block("chopper_opamp", build_root=tmp_path / "build")
    _prediction(_mkdir(block.build), short_grid)
    block.sim_netlist.parent.mkdir(parents=True)
    block.sim_netlist.write_text("* a netlist\n")
    result = cb.run(block, "schematic", "long", block.judge)
    assert not result.passed and "must reach them" in result.details["problems"][0], result.details
    assert "19000-101000 Hz" in result.details["problems"][0]
    assert not block.path("runs").exists()


def _mkdir(path: Path) -> Path:
    path.mkdir(parents=True, exist_ok=True)
    return path


# ---------------------------------------------------------------- the loop with a user's network as its load

@pytest.mark.parametrize("failing", [None, 0, 1])
def test_the_loop_check_holds_each_users_network_as_a_load(tmp_path, monkeypatch, failing):
    """The users' networks load the output too (network (b): 10 kOhm, the heaviest load measured):
    each gets its open-loop run with its own R_F + R_G, judged like the gains'; one network alone
    reading a GBW just under the specification's fails, naming it."""
    from chopflow import ngspice
    from tests.test_current_noise_bench import LOOP_LIMITS, _loop_run_figures
    net = tmp_path / "dut.spice"
    net.write_text(".subckt chopper_opamp inp inn ibias phi1 phi2 out vdd vss\n.ends\n")
    seen = {}

    def run_many(jobs):
        out = []
        for text, run_dir, name in jobs:
            tag = Path(run_dir).name
            seen[tag] = text
            figs = _loop_run_figures()
            if failing is not None and tag == f"loop_tt_{cb.USER_NETWORKS[failing].label}":
                figs["gbw_hz_p1"] = LOOP_LIMITS["gbw_hz"][1] * 0.999
            out.append(ngspice.RunResult(name, Path(run_dir), 0, figs, []))
        return out

    monkeypatch.setattr(ngspice, "run_many", run_many)
    out, problems = cb.loop_check(net, ["tt"], "short", tmp_path / "loop", ["tt"])
    for n in cb.USER_NETWORKS:
        tag = f"loop_tt_{n.label}"
        assert f"Rnetwork_load out cm {n.load_ohm():g}" in seen[tag], tag
        assert out[f"tt_{n.label}"]["load_ohm"] == n.load_ohm() and out[f"tt_{n.label}"]["network"] == n.label
    if failing is None:
        assert problems == []
    else:
        assert len(problems) == 1 and cb.USER_NETWORKS[failing].label in problems[0] and "gbw_hz" in problems[0], problems


# ---------------------------------------------------------------- which term a network's difference lies in

SPLIT = Path(__file__).resolve().parent / "cases" / "current_noise" / "user_network_split_tt_400p.json"


def test_the_split_names_the_term_network_b_reads_under_in():
    """The recorded split (tests/cases/current_noise/make_user_network_split.py): each user
    network played as its input switches alone, all but them, and all. Network (a) reads every
    part inside the record's interval; network (b)'s switches do too, and its difference lies in
    the rest (use case 1's fold term: Kusuda, "Analysis of input current noise and even-order
    harmonic folding in chopper op-amps", section III, eq. 10), past the interval's low end: the term the
    current-noise document names. A re-recorded split where that changes fails here."""
    data = json.loads(SPLIT.read_text())
    lo, hi = data["interval_95_db"]
    a, b = (data["networks"][n.label] for n in cb.USER_NETWORKS)
    for part in ("switches", "others", "all"):
        assert lo <= a[part]["difference_db"] <= hi, ("a", part, a[part])
        for net in (a, b):
            got = 20 * math.log10(net[part]["measured_pa"] / net[part]["predicted_pa"])
            assert got == pytest.approx(net[part]["difference_db"], abs=1e-9)
    assert lo <= b["switches"]["difference_db"] <= hi, b["switches"]
    assert b["others"]["difference_db"] < lo and b["all"]["difference_db"] < lo, b
    # the parts' predictions make the total's (uncorrelated terms: RSS)
    for net in (a, b):
        assert math.hypot(net["switches"]["predicted_pa"], net["others"]["predicted_pa"]) == \
            pytest.approx(net["all"]["predicted_pa"], rel=1e-9)
