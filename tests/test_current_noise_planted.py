"""Use case 2's bench checks (spec.yaml planted_faults, kind bench_check): what its bench must
read back, as the physics says, from copies of its records, its schematic and its deck, and
from the input switches' noise played alone; never a switch in the bench. A failed one is a
broken bench, not a caught fault.

- every record zeroed in a copy: the numerical floor lies 20 dB under the figure, and above
  zero (exactly zero: the bench read no current at all);
- the input switches' noise alone: the flow's own step plays it at gain 10 at every corner it
  runs (its switches-alone records); this reads the step's figures and the prediction's
  `switches_sampled` (Kusuda, "Analysis of input current noise and even-order harmonic folding
  in chopper op-amps", section II, eq. 12 on the switches' share of the gate density) and
  judges them again, +-1.5 dB at each corner;
- the input pair twice as wide in a copy of the schematic: the measured rise follows the rise
  use case 1 predicts for the copy;
- a known current injected at inp by a copy of the deck: read back by the direct reading and
  by eq. 13 (section V), with a twin whose R_S is shorted.

The copies replay the flow's own gain-10 record at tt on the schematic: its sizing table read
back (chopflow.noise_sources.read_table), the same seeds and length, checked to write the very
netlist copy the flow's run wrote; the flow's figure is read from
build/chopper_opamp/current_noise_schematic.json. And the window step, halved, moves the
switches' term by less than 0.5 dB (nested draws). Each verdict is a small function on
numbers, tested here just inside and just past its limit."""
import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches, current_noise_bench as cb, current_noise_prediction as cnp, noise
from chopflow import ngspice
from chopflow import noise_sources as ns
from chopflow.signoff import xschem_netlist
from tests.faults import netlist, noise_record, patch
from tests.kit_guard import need_kit
from tests.planted import judge

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "chopper_opamp"
SCHEMATIC = BUILD / "netlist" / "sim" / "chopper_opamp.spice"
STEP_JSON = BUILD / "current_noise_schematic.json"
PREDICTION_JSON = BUILD / cb.PREDICTION_JSON
# the step's run folder: its sizing tables (<corner>_sizing_phases/noise_sources.*) and each
# record's netlist copy (<record name>/chopper_opamp.noisy.spice)
RUNS = BUILD / "runs" / "current_noise_schematic"
TT = benches.TYPICAL_CORNER
VIEW = "schematic"
# the form of the flow's build (CI: short; the main job: long): the checks replay its record
_BUILD_FORM = {}


def form() -> cb.CurrentForm:
    return _BUILD_FORM["form"]


# ------------------------------------------------------------------ the verdicts, on numbers

# the records zeroed: the floor at least this far under the figure
FLOOR_DB = 20.0
# the switches alone against use case 1's term: the bench's own tolerance
# (cb.SWITCHES_TOLERANCE_DB: a quarter of a factor of 2 in the current), asked again here
SWITCHES_DB = 1.5
# the pair twice as wide: the measured rise against the predicted rise
RISE_DB = 1.5
# the injected current read back, by each method
INJECTED_DB = 1.0
# the window step halved
WINDOW_STEP_DB = 0.5


def _positive(x) -> bool:
    return isinstance(x, (int, float)) and math.isfinite(x) and x > 0


def floor_caught(healthy_pa: float, floor_pa: float) -> bool:
    """Every record zeroed: the floor FLOOR_DB or more under the healthy figure, and above
    zero. The zeroed records still leave the transient's numerical floor (CI's short form at
    2777fb1: 8.9e-7 pA/rtHz, 101.6 dB under the figure; 73 dB on the bench of fee6742), so a
    floor of exactly zero means the bench read no current at all, which would pass any
    figure; neither figure may be other than a positive number."""
    if not (_positive(healthy_pa) and _positive(floor_pa)):
        return False
    return 20 * math.log10(healthy_pa / floor_pa) >= FLOOR_DB


def switches_alone_misses(alone: dict, predicted_pa: dict, corners) -> list:
    """alone: corner -> {value_pa}; predicted_pa: corner -> use case 1's switches_sampled at
    gain 10, pA/rtHz. Every corner must have both, each a positive number, within
    +-SWITCHES_DB; what misses, as text (empty: read back)."""
    out = []
    for c in corners:
        a, p = alone.get(c), predicted_pa.get(c)
        if a is None:
            out.append(f"{c}: the switches alone not measured")
            continue
        if not _positive(p):
            out.append(f"{c}: no prediction of the switches' term ({p!r})")
            continue
        v = a.get("value_pa")
        if not _positive(v):
            out.append(f"{c}: the switches alone read {v!r}, not a positive figure")
            continue
        err = 20 * math.log10(v / p)
        if not abs(err) <= SWITCHES_DB:
            out.append(f"{c}: {v:.4f} pA/rtHz against {p:.4f} ({err:+.2f} dB, +-{SWITCHES_DB} asked)")
    return out


def rise_caught(measured_db: float, predicted_db: float) -> bool:
    return math.isfinite(measured_db) and math.isfinite(predicted_db) and abs(measured_db - predicted_db) <= RISE_DB


def injected_caught(direct_err_db: float, eq13_err_db: float) -> bool:
    """Both methods read the injected current back within INJECTED_DB (NaN: not read)."""
    return abs(direct_err_db) <= INJECTED_DB and abs(eq13_err_db) <= INJECTED_DB


# the injected current read back against its nominal density: the record's own draw scatters
# it (long form: -0.45 dB, 2.2 standard deviations, where the read-back matched the played
# current within 0.01 dB), so the limit holds any healthy draw, five of the estimator's
# standard deviations on the record's length (a Gaussian draw past it: under one in a million),
# and stays under 3 dB (half a factor of 2 in the current) so a record played at the wrong
# scale still fails
NOMINAL_SIGMAS = 5.0
NOMINAL_CEILING_DB = 3.0


def nominal_limit_db(form_: cb.CurrentForm, periods: int) -> float:
    """NOMINAL_SIGMAS of the bench's estimator's scatter (dB) on records of this length."""
    _, _, err = cb.estimator_interval_db(form_, periods=periods)
    return NOMINAL_SIGMAS * float(np.std(err))


def nominal_holds(read_back_db: float, limit_db: float) -> bool:
    """The read-back within +-limit_db of the nominal density (NaN, -inf: not read)."""
    return math.isfinite(read_back_db) and abs(read_back_db) <= limit_db


def window_step_holds(a_pa: float, b_pa: float) -> bool:
    return _positive(a_pa) and _positive(b_pa) and abs(20 * math.log10(a_pa / b_pa)) <= WINDOW_STEP_DB


@pytest.mark.parametrize("db_off, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False),
                                        (math.nan, False), (-math.inf, False)])
def test_the_nominal_verdict_just_inside_and_just_past_its_limit_either_side(db_off, ok):
    assert nominal_holds(db_off, 1.0) is ok


@pytest.mark.parametrize("form_name", sorted(cb.FORMS))
def test_the_nominal_limit_holds_a_healthy_draw_and_sees_a_wrong_scale(form_name):
    """Each form's record length: the limit is wider than the estimator's 95 % interval (a
    healthy draw is not failed one time in twenty) and under NOMINAL_CEILING_DB."""
    f = cb.FORMS[form_name]
    periods = cb.record_periods(f, "schematic")
    lo, hi, _ = cb.estimator_interval_db(f, periods=periods)
    limit = nominal_limit_db(f, periods)
    assert 2 * max(-lo, hi) < limit < NOMINAL_CEILING_DB, (form_name, lo, hi, limit)


def _db(x: float) -> float:
    return 10 ** (x / 20)


@pytest.mark.parametrize("under_db, ok", [(20.01, True), (19.99, False), (73.0, True), (125.0, True), (0.0, False)])
def test_the_floor_verdict_just_inside_and_just_past_20_db(under_db, ok):
    assert floor_caught(0.1, 0.1 / _db(under_db)) is ok


@pytest.mark.parametrize("healthy, floor, ok", [(0.1, 0.0, False), (0.1, -0.0, False), (0.1, math.nan, False),
                                                (math.nan, 1e-6, False), (0.0, 0.0, False), (0.1, -1e-6, False),
                                                (math.inf, 1e-6, False), (0.1, math.inf, False),
                                                (0.1, 5e-324, True)])
def test_the_floor_verdict_refuses_what_is_no_figure_and_a_bench_that_read_nothing(healthy, floor, ok):
    """A floor of exactly zero fails: the bench read no current at all. The smallest positive
    float is still a floor read."""
    assert floor_caught(healthy, floor) is ok


CORNERS = ("tt", "ss", "ff")
PRED_SW = {"tt": 0.0545, "ss": 0.0575, "ff": 0.0516}


def _alone(**db_off):
    """Every corner on its prediction, the named ones off by the given dB."""
    return {c: {"value_pa": PRED_SW[c] * _db(db_off.get(c, 0.0))} for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("db, ok", [(1.49, True), (-1.49, True), (1.51, False), (-1.51, False)])
def test_the_switches_alone_verdict_at_its_edges_one_corner_alone(corner, db, ok):
    misses = switches_alone_misses(_alone(**{corner: db}), PRED_SW, CORNERS)
    assert (misses == []) is ok
    assert all(m.startswith(f"{corner}:") for m in misses), misses


@pytest.mark.parametrize("value", [0.0, -0.05, math.nan, math.inf, None])
def test_the_switches_alone_verdict_refuses_a_figure_that_is_none(value):
    alone = _alone()
    alone["ss"] = {"value_pa": value}
    assert [m.split(":")[0] for m in switches_alone_misses(alone, PRED_SW, CORNERS)] == ["ss"]


def test_the_switches_alone_verdict_refuses_a_missing_corner_or_prediction():
    alone = _alone()
    del alone["ff"]
    assert switches_alone_misses(alone, PRED_SW, CORNERS) == ["ff: the switches alone not measured"]
    for bad in (None, 0.0, math.nan):
        pred = dict(PRED_SW, tt=bad)
        if bad is None:
            del pred["tt"]
        assert [m.split(":")[0] for m in switches_alone_misses(_alone(), pred, CORNERS)] == ["tt"]


@pytest.mark.parametrize("measured, ok", [(2.88 + 1.49, True), (2.88 - 1.49, True), (2.88 + 1.51, False),
                                          (2.88 - 1.51, False), (math.nan, False)])
def test_the_wide_pair_verdict_at_its_edges(measured, ok):
    assert rise_caught(measured, 2.88) is ok
    assert rise_caught(2.88, math.nan) is False


@pytest.mark.parametrize("direct, eq13, ok", [(0.99, 0.0, True), (-0.99, 0.0, True), (1.01, 0.0, False),
                                              (-1.01, 0.0, False), (0.0, 0.99, True), (0.0, -0.99, True),
                                              (0.0, 1.01, False), (0.0, -1.01, False), (math.nan, 0.0, False),
                                              (0.0, math.nan, False)])
def test_the_injected_verdict_at_its_edges_each_method_alone(direct, eq13, ok):
    assert injected_caught(direct, eq13) is ok


@pytest.mark.parametrize("db, ok", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_the_window_step_verdict_at_its_edges(db, ok):
    assert window_step_holds(0.05 * _db(db), 0.05) is ok
    assert window_step_holds(0.05, 0.0) is False and window_step_holds(math.nan, 0.05) is False


# ------------------------------------------------------------------ the sizing table read back

def _sized(name: str, states: dict) -> ns.SizedDevice:
    d = ns.NoiseDevice(name, "sky130_fd_pr__nfet_01v8", f"{name}_d", "tail", f"{name}_g", "vdd",
                       (name, f"{name}_f2"))
    return ns.SizedDevice(d, states, {"p1": np.ones(3)})


def _sizing() -> ns.Sizing:
    """Two devices, four states, awkward numbers: a silent state, 1/f and none."""
    s = ns.Sizing([_sized("xmchop_in1", {"p1": ns.PhaseSize(2.3530730795856484e-24, 0.0, 1.0, 1.1e-7, False, 1 / 3),
                                         "p2": ns.PhaseSize(0.0, 0.0, 1.0, 0.0, True, 2.5e-9),
                                         "p1e0": ns.PhaseSize(math.pi * 1e-23, 0.0, 1.0, 0.01, False, 0.1),
                                         "p2e0": ns.PhaseSize(0.0, 0.0, 1.0, 0.0, True, 0.0)}),
                   _sized("xmpair1", {s: ns.PhaseSize(1.7e-25 * (k + 1), 1.1879837687704187e-19, 0.8400000001767621,
                                                      8.7e-7, False, 0.2 * k) for k, s in
                                      enumerate(("p1", "p2", "p1e0", "p2e0"))})],
                  np.logspace(0, 7, 3), {"p1": np.ones(3)}, {"p1": np.ones(3)})
    return s


def test_a_sizing_table_reads_back_the_densities_it_was_written_with(tmp_path):
    s = _sizing()
    ns.write_table(s, tmp_path / "noise_sources", dict(corner="tt", gain=10))
    back = ns.read_table(tmp_path / "noise_sources")
    assert back.meta == {"corner": "tt", "gain": 10}
    assert [sd.device for sd in back.devices] == [sd.device for sd in s.devices]
    f = np.logspace(0, 8, 41)
    for a, b in zip(s.devices, back.devices):
        assert b.phases == a.phases                                   # every field, exactly
        for st in a.phases:
            assert np.array_equal(b.phases[st].density(f), a.phases[st].density(f))
        assert b.flicker_exponent == a.flicker_exponent
    # what a record is drawn from: the same draw from the table as from the sizing
    grid = ns.RecordGrid.uniform(64, 1e-9)
    names = list(s.devices[0].phases)
    a = np.arange(64) % len(names)
    for x, y in zip(s.devices, back.devices):
        # a seed sequence spawns new children each time: one of its own for each draw
        assert np.array_equal(
            ns.device_record_grid(x, a, a, np.ones(64), names, grid, ns.seed_for("round trip", x.device.key)),
            ns.device_record_grid(y, a, a, np.ones(64), names, grid, ns.seed_for("round trip", y.device.key)))


@pytest.mark.parametrize("garble, phrase", [
    (lambda d: d["rows"][0].pop("white_a2_hz"), "has no ['white_a2_hz']"),
    (lambda d: d["rows"][1].update(corner="ss"), "disagrees with the table's meta"),
    (lambda d: d["rows"].append(dict(d["rows"][0])), "stands twice"),
    (lambda d: d["rows"].pop(), "not sized in the same states"),
    (lambda d: d.update(rows=[]), "no meta or no rows"),
])
def test_a_garbled_sizing_table_is_refused(tmp_path, garble, phrase):
    ns.write_table(_sizing(), tmp_path / "t", dict(corner="tt", gain=10))
    data = json.loads((tmp_path / "t.json").read_text())
    garble(data)
    (tmp_path / "t.json").write_text(json.dumps(data))
    with pytest.raises(ns.NoiseSizingError, match=phrase.replace("[", r"\[").replace("]", r"\]")):
        ns.read_table(tmp_path / "t")
    with pytest.raises(ns.NoiseSizingError, match="missing"):
        ns.read_table(tmp_path / "none")


# ------------------------------------------------------------------ the flow's own build

def flow_record(gain: int = 10) -> cb.Record:
    """The flow's record at tt (chunk 0, its length on the schematic in the build's form)."""
    f = form()
    return cb.Record(TT, gain, 0, cb.row_steps_per_period(f, VIEW), cb.record_periods(f, VIEW), f.settle_periods,
                     f.window_fine_s)


@pytest.fixture(scope="module")
def flow_figures():
    need_kit()
    assert STEP_JSON.is_file(), f"{STEP_JSON} missing: the flow's current_noise_schematic step writes it"
    data = json.loads(STEP_JSON.read_text())
    _BUILD_FORM["form"] = cb.FORMS[data["form"]]
    return data


@pytest.fixture(scope="module")
def prediction():
    assert PREDICTION_JSON.is_file(), f"{PREDICTION_JSON} missing: the flow's predict_current_noise step writes it"
    return json.loads(PREDICTION_JSON.read_text())


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory, flow_figures):
    """The flow's circuit at tt as its step plays it (current_noise_bench.measure): merged
    netlist, wires quieted but the input paths' (none on the schematic), noise devices, and the
    step's own sizing table read back."""
    need_kit()
    root = tmp_path_factory.mktemp("cn_planted")
    merged, _ = noise.merged_netlist(SCHEMATIC, root)
    quiet, quieted = noise.quiet_wires(merged, root, keep_nets=cb.INPUT_PATH_NETS)
    assert quieted == flow_figures["quiet_wires"], (quieted, flow_figures["quiet_wires"])
    devices, _ = ns.find_devices(quiet, cb.CELL)
    table = RUNS / f"{TT}_sizing_phases" / "noise_sources"
    sizing = ns.read_table(table)
    assert sizing.meta == {"corner": TT, "gain": cb.SIZING_GAIN}, sizing.meta
    # the table sizes the devices the step finds, in its order, in every clock state
    assert [sd.device for sd in sizing.devices] == devices, f"{table}: not the devices of {SCHEMATIC}"
    assert all(set(sd.phases) == set(cb.CLOCK_STATES.names()) for sd in sizing.devices)
    sizing.meta = dict(sizing.meta, switch_keys=sorted(cb.input_switch_keys(SCHEMATIC)))
    return quiet, devices, sizing, root


def _value(played: cb.Played) -> float:
    assert not played.problem, played.problem
    return cb.density([played], form())["value_pa"]


# the zeroed copy needs no draw of the flow's: a shorter record reads its floor (101.6 dB under
# the figure in CI's short form at 2777fb1)
FLOOR_PERIODS = 40


def _prepare(schematic_tt, rec: cb.Record, name: str):
    net, devices, sizing, root = schematic_tt
    run_dir = root / name
    run_dir.mkdir(parents=True, exist_ok=True)
    copy, bench = cb.noisy_netlist(net, devices, sizing, rec, run_dir)
    return copy, bench, rec, devices, run_dir


@pytest.fixture(scope="module")
def prepared(schematic_tt):
    """The flow's gain-10 record at tt written again from its sizing table and seeds (records
    kept for the patched copies), checked to be the flow's own: the netlist copy, with every
    record's scale, is the one the step's run wrote, but for the folder it lies in."""
    p = _prepare(schematic_tt, flow_record(), "healthy")
    copy, rec, run_dir = p[0], p[2], p[4]
    flow_copy = RUNS / rec.name / copy.name
    assert flow_copy.is_file(), f"{flow_copy} missing: the step ran no record {rec.name} (another form?)"
    mine = copy.read_text().replace(str(run_dir.resolve()), "<run>")
    theirs = flow_copy.read_text().replace(str((RUNS / rec.name).resolve()), "<run>")
    assert mine == theirs, f"the records written from {RUNS}'s sizing table are not the flow's ({flow_copy})"
    return p


@pytest.fixture(scope="module")
def prepared_floor(schematic_tt):
    f = form()
    return _prepare(schematic_tt, cb.Record(TT, 10, 0, f.steps_per_period, FLOOR_PERIODS, f.settle_periods,
                                            f.window_fine_s), "healthy_floor")


def _prepare_patched(prepared, name: str, device_factor, extra_cards: str = ""):
    """Copies of the prepared records with their columns scaled (device_factor: a callable
    of the device), and the netlist copy and bench cards that play them: (copy, cards, dir)."""
    copy, bench, rec, devs, src_dir = prepared
    dest = src_dir.parent / name
    shutil.rmtree(dest, ignore_errors=True)
    dest.mkdir(parents=True)
    text = copy.read_text()
    for k, part in enumerate(ns.record_parts(len(devs))):
        src = src_dir / f"device_record_{k}.txt"
        factors = [device_factor(devs[i]) for i in part]
        text = noise_record.repoint(text, src, noise_record.scaled_columns_copy(src, dest / src.name, factors))
    new_copy = dest / copy.name
    new_copy.write_text(text)
    return new_copy, bench + ("\n" + extra_cards if extra_cards else ""), dest


# a white current played at inp by the injected check: ten times the row's limit, so that
# the op-amp's own 0.1 pA/rtHz moves the read-back by 0.004 dB
INJECTED_A_RTHZ = 3e-12


def _injection_record(rec: cb.Record, dest: Path) -> tuple[str, np.ndarray]:
    """The cards that inject a white current of INJECTED_A_RTHZ across R_S || C_S into inp, and the
    current's mean over each grid interval after settling (the exact integral of the played
    piecewise-linear record: what the bench should read)."""
    grid = rec.grid()
    x = INJECTED_A_RTHZ * grid.white(np.random.default_rng(ns.seed_for("injected", rec.chunk)))
    path = dest / "injected_record.txt"
    scale = ns.write_record(path, rec.dt_s, x[:, None], grid.times)
    xr = noise_record.read(path)[:, 1] * scale[0]
    dev = ns.NoiseDevice("inj", "resistor", "sn", "inp", "", "", ("inj",))
    cards = "\n".join(ns.filesource_cards([dev], path, scale, 91))
    q = np.concatenate([[0.0], np.cumsum(np.diff(grid.times) * (xr[1:] + xr[:-1]) / 2)])
    tg = cb.grid_times(rec.settle_periods, rec.periods)
    return cards, np.diff(np.interp(tg, grid.times, q)) / np.diff(tg)


def _band_pa(i: np.ndarray) -> float:
    psd = ns.welch([i], benches.chop_period_s() / cb.GRID_PER_PERIOD, form().segment_periods * benches.chop_period_s())
    return 1e12 * math.sqrt(ns.band_average(psd.freq_hz, psd.density, *form().band_hz)[0])


def _wide_pair(tmp: Path, prediction: dict):
    """The schematic with the pair twice as wide, netlisted, predicted at tt (use case 1's own
    step functions, in the healthy prediction's form) and sized: (netlist, devices, sizing,
    the copy's prediction at tt)."""
    sch = patch.apply("input_pair_twice_as_wide", ROOT / "blocks" / "chopper_opamp" / "chopper_opamp.sch", tmp / "sch")
    net = xschem_netlist.netlist(sch, tmp / "sim", lvs=False)
    removed, added = netlist.card_changes(SCHEMATIC, net)
    assert sorted(c.split()[0] for c in added) == ["XMpair1", "XMpair2"] and all(" W=480 " in c for c in added)
    assert sorted(c.split()[0] for c in removed) == ["XMpair1", "XMpair2"], removed
    pred = predict_tt(cnp.jobs(net, tmp / "predict", prediction["form"], corners=(TT,), networks=cb.GAINS))
    merged, _ = noise.merged_netlist(net, tmp / "merged")
    quiet, _ = noise.quiet_wires(merged, tmp / "merged", keep_nets=cb.INPUT_PATH_NETS)
    devices, _ = ns.find_devices(quiet, cb.CELL)
    sizings, problems = cb.size(quiet, devices, [TT], form(), tmp / "size", cb.input_switch_keys(net))
    assert not problems, problems
    return quiet, devices, sizings[TT], pred


def predict_tt(jobs) -> dict:
    """Use case 1 at tt on a copy's runs: the prediction step's own predict_corner (every
    term: shot, kT/C, the switches' share sampled, the fold of the rest)."""
    results = ngspice.run_many(jobs)
    cin = next(r for r in results if r.name == "cin")
    noise_runs = {cnp.split_run_name(r.run_dir.name)[1]: r for r in results if r.name == "noise"}
    assert sorted(noise_runs) == sorted(cb.GAINS), sorted(noise_runs)
    return cnp.predict_corner(cin, noise_runs)


@pytest.fixture(scope="module")
def planted(prepared, prepared_floor, schematic_tt, prediction, tmp_path_factory):
    """Every patched copy and the window-step pair, run side by side (one ngspice a core):
    name -> Played, and the extras the checks need."""
    net, devices, sizing, root = schematic_tt
    rec = prepared[2]
    inj_dir = root / "injected_src"
    inj_dir.mkdir(parents=True, exist_ok=True)
    inj_cards, inj_played = _injection_record(rec, inj_dir)
    copies = {"zeroed": (_prepare_patched(prepared_floor, "zeroed", lambda d: 0.0), prepared_floor[2]),
              "injected": (_prepare_patched(prepared, "injected", lambda d: 1.0, inj_cards), rec)}
    # eq. 13's twin of the injected copy: the same netlist copy, records and bench cards, with
    # R_S shorted (the injected current then circulates in the short)
    copies["injected_shorted"] = (copies["injected"][0], replace(rec, source="shorted"))
    # name -> (run folder, call): noise.run_parallel refuses two calls in one folder
    calls = {k: (c[2].parent / f"{k}_run", lambda c=c, r=r, k=k: cb.play_prepared(c[0], c[1], r, c[2].parent / f"{k}_run"))
             for k, (c, r) in copies.items()}
    wide = _wide_pair(tmp_path_factory.mktemp("wide_pair"), prediction)
    calls["wide_pair"] = (root / "wide_pair_run", lambda: cb.play(wide[0], wide[1], wide[2], rec, root / "wide_pair_run"))
    # nested draws: the two differ by the step alone, so a short record shows it
    fine_s = form().window_fine_s
    steps = [cb.Record(TT, 10, 0, form().steps_per_period, 30, form().settle_periods, fine, "switches",
                       window_nest_s=fine_s / 2) for fine in (fine_s, fine_s / 2)]
    for k, r in enumerate(steps):
        calls[f"step_{k}"] = (root / f"step_{r.name}", lambda r=r: cb.play(net, devices, sizing, r, root / f"step_{r.name}"))
    names = list(calls)
    runs = dict(zip(names, noise.run_parallel([calls[n] for n in names])))
    return dict(runs=runs, injected_played=inj_played, wide_prediction=wide[3])


@pytest.mark.planted_fault
def test_every_record_zeroed_leaves_a_floor_20_db_under_the_figure(planted, flow_figures):
    healthy = flow_figures["cases"]["tt_g10"]["value_pa"]
    off = _value(planted["runs"]["zeroed"])
    under = (f"{20 * math.log10(healthy / off):.1f} dB under" if off > 0
             else "exactly zero: the bench read no current at all")
    judge("current_noise_records_zeroed", floor_caught(healthy, off),
          f"records zeroed: {off:.4g} pA/rtHz against the figure {healthy:.4f} ({under}, "
          f"{FLOOR_DB:g} dB under and above zero asked)")


@pytest.mark.planted_fault
def test_the_switches_alone_read_use_case_1s_switches_term_where_the_step_ran_them(flow_figures, prediction):
    """The step's own switches-alone records (gain 10, each corner of `cb.switches_corners`,
    form.switches_periods long) against use case 1's switches_sampled at gain 10 from the prediction's JSON; the step
    must have judged against that very term."""
    # the corners the step runs these records at in the build's form (CI: the typical one alone;
    # the main job: every corner the step runs)
    corners = cb.switches_corners(flow_figures["view"], flow_figures["form"])
    assert TT in corners, corners
    alone = flow_figures.get("switches_alone", {})
    for c, a in alone.items():
        assert a["gain"] == cb.SIZING_GAIN and a["periods"] == form().switches_periods, (c, a)
    predicted = {c: 1e12 * v["gains"][str(cb.SIZING_GAIN)]["switches_sampled"]
                 for c, v in prediction["corners"].items()}
    step_predicted = flow_figures.get("predicted_switches_pa", {})
    assert all(step_predicted.get(c) == pytest.approx(predicted.get(c), rel=1e-12) for c in corners), \
        (step_predicted, predicted)
    misses = switches_alone_misses(alone, predicted, corners)
    story = "; ".join(f"{c} {alone[c]['value_pa']:.4f} against {predicted[c]:.4f} pA/rtHz "
                      f"({20 * math.log10(alone[c]['value_pa'] / predicted[c]):+.2f} dB)"
                      for c in corners if c in alone and _positive(alone[c].get("value_pa"))
                      and _positive(predicted.get(c)))
    judge("current_noise_switches_only", not misses,
          f"switches alone at gain {cb.SIZING_GAIN}, {form().switches_periods} periods, against use case 1's "
          f"switches_sampled (+-{SWITCHES_DB} dB asked): {story}" + (f"; misses: {misses}" if misses else ""))


def _eq13_read_back(planted) -> tuple[float, float, dict]:
    """Eq. 13 on the injected copy and its twin with R_S shorted, against the played current's
    own density on eq. 13's segments and band (the long form's, whatever form the build ran:
    a short record holds one segment, which the played current's density shares)."""
    runs = planted["runs"]
    reading = cb.paper_reading(runs["injected"], runs["injected_shorted"], cb.FORMS["long"])
    f = cb.FORMS["long"]
    psd = ns.welch([planted["injected_played"]], benches.chop_period_s() / cb.GRID_PER_PERIOD,
                   f.paper_segment_periods * benches.chop_period_s())
    realised = 1e12 * math.sqrt(float(np.mean(psd.density[ns.band_mask(psd.freq_hz, *f.paper_band_hz)])))
    return reading["eq13_pa"], realised, reading


@pytest.mark.planted_fault
def test_a_known_current_injected_at_inp_is_read_back(planted, flow_figures):
    """Both methods read the injected current back within 1 dB of what was played: the
    direct reading at the input, and eq. 13 from the output densities with R_S in and shorted."""
    got = _value(planted["runs"]["injected"])
    healthy = flow_figures["cases"]["tt_g10"]["value_pa"]
    read_back = math.sqrt(max(got ** 2 - healthy ** 2, 0.0))
    # against what was played (its own density on the bench's grid and band) and, looser,
    # against its nominal density (within the estimator's 95 % interval on the record's length)
    realised = _band_pa(planted["injected_played"])
    err = 20 * math.log10(read_back / realised) if read_back > 0 else -math.inf
    limit = nominal_limit_db(form(), flow_record().periods)
    nominal_db = 20 * math.log10(read_back / (1e12 * INJECTED_A_RTHZ)) if read_back > 0 else -math.inf
    assert limit < NOMINAL_CEILING_DB, limit
    assert nominal_holds(nominal_db, limit), (f"read back {nominal_db:+.2f} dB from the nominal "
                                              f"{1e12 * INJECTED_A_RTHZ:g} pA/rtHz, +-{limit:.2f} asked")
    eq13, eq13_realised, reading = _eq13_read_back(planted)
    err13 = 20 * math.log10(eq13 / eq13_realised)
    judge("current_noise_injected", injected_caught(err, err13),
          f"injected {1e12 * INJECTED_A_RTHZ:.2f} pA/rtHz; direct: played {realised:.4f} in its band, read back "
          f"{read_back:.4f} ({err:+.2f} dB, +-{INJECTED_DB:g} asked; the op-amp's {healthy:.4f} taken out); eq. 13: "
          f"played {eq13_realised:.4f} in {reading['band_hz'][0] / 1e3:g}-{reading['band_hz'][1] / 1e3:g} kHz, read "
          f"{eq13:.4f} ({err13:+.2f} dB, +-{INJECTED_DB:g} asked)")


@pytest.mark.planted_fault
def test_a_pair_twice_as_wide_raises_the_current_noise_as_predicted(planted, flow_figures, prediction):
    """The pair's gate capacitance doubled in a copy of the schematic: C_IN and use case 1's
    prediction for the copy move, and the measured rise must follow the predicted one."""
    healthy_pred = prediction["corners"][TT]
    p = planted["wide_prediction"]
    rise_pred = 20 * math.log10(p["gains"]["10"]["total"] / healthy_pred["gains"]["10"]["total"])
    cin_ratio = p["inputs"]["cin_f"] / healthy_pred["inputs"]["cin_f"]
    assert 1.7 < cin_ratio < 2.1, cin_ratio
    wide = _value(planted["runs"]["wide_pair"])
    healthy = flow_figures["cases"]["tt_g10"]["value_pa"]
    rise = 20 * math.log10(wide / healthy)
    judge("input_pair_twice_as_wide", rise_caught(rise, rise_pred),
          f"C_IN x{cin_ratio:.2f}: predicted {rise_pred:+.2f} dB ({1e12 * healthy_pred['gains']['10']['total']:.4f} -> "
          f"{1e12 * p['gains']['10']['total']:.4f} pA/rtHz), measured {healthy:.4f} -> {wide:.4f} pA/rtHz "
          f"({rise:+.2f} dB; +-{RISE_DB:g} dB asked)")


def test_halving_the_window_step_moves_the_switches_term_under_half_a_db(planted):
    """The switches alone, the same draw played with the flow's window step and with half
    of it (nested records): the measured current noise moves by less than 0.5 dB (the study
    in "Input current noise of a chopper amplifier: the source, its errata, and how we use it",
    section "What the switches' noise needs that the voltage-noise bench did not": +0.02 dB
    from 0.25 to 0.125 ns)."""
    a, b = _value(planted["runs"]["step_0"]), _value(planted["runs"]["step_1"])
    assert window_step_holds(a, b), (a, b)
