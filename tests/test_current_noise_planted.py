"""Use case 2's bench checked by patches on copies (its records, its schematic, its deck),
never by a switch in the bench: every record zeroed (the numerical floor), every record but
the input switches' zeroed (the term of Kusuda, "Analysis of input current noise and
even-order harmonic folding in chopper op-amps", section II, eq. 5 alone), the input pair
twice as wide (the current noise follows C_IN as the prediction says), a known current
injected at inp (read back).
Each replays the flow's own gain-10 record at tt on the schematic (same seeds, same form),
whose figure build/chopper_opamp/current_noise_schematic.json holds; and the window step,
halved, moves the switches' term by less than 0.5 dB (nested draws)."""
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
TT = benches.TYPICAL_CORNER
# the form of the flow's build (CI: short; the main job: long): the checks replay its record
_BUILD_FORM = {}


def form() -> cb.CurrentForm:
    return _BUILD_FORM["form"]
# a white current played at inp by the injected check: ten times the row's limit, so that
# the op-amp's own 0.1 pA/rtHz moves the read-back by 0.004 dB
INJECTED_A_RTHZ = 3e-12


def flow_record(gain: int = 10) -> cb.Record:
    f = form()
    return cb.Record(TT, gain, 0, f.steps_per_period, f.periods, f.settle_periods, f.window_fine_s)


@pytest.fixture(scope="module")
def flow_figures():
    need_kit()
    path = BUILD / "current_noise_schematic.json"
    assert path.is_file(), f"{path} missing: the flow's current_noise_schematic step writes it"
    data = json.loads(path.read_text())
    _BUILD_FORM["form"] = cb.FORMS[data["form"]]
    return data


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory, flow_figures):
    """The flow's circuit at tt, gain 10: merged netlist, noise devices, sizing."""
    need_kit()
    root = tmp_path_factory.mktemp("cn_planted")
    merged, _ = noise.merged_netlist(SCHEMATIC, root)
    devices, _ = ns.find_devices(merged, cb.CELL)
    sizings, problems = cb.size(merged, devices, [(TT, 10)], form(), root, cb.input_switch_keys(SCHEMATIC))
    assert not problems, problems
    return merged, devices, sizings[(TT, 10)], root


def _value(played: cb.Played) -> float:
    assert not played.problem, played.problem
    return cb.density([played], form())["value_pa"]


# the zeroed copy needs no draw of the flow's: a shorter record reads its floor (measured 73 dB
# under the figure)
FLOOR_PERIODS = 40


def _prepare(schematic_tt, rec: cb.Record, name: str):
    merged, devices, sizing, root = schematic_tt
    run_dir = root / name
    run_dir.mkdir(parents=True, exist_ok=True)
    copy, bench = cb.noisy_netlist(merged, devices, sizing, rec, run_dir)
    return copy, bench, rec, devices, run_dir


@pytest.fixture(scope="module")
def prepared(schematic_tt):
    """The flow's gain-10 record at tt written once (records kept for the patched copies)."""
    return _prepare(schematic_tt, flow_record(), "healthy")


@pytest.fixture(scope="module")
def prepared_floor(schematic_tt):
    f = form()
    return _prepare(schematic_tt, cb.Record(TT, 10, 0, f.steps_per_period, FLOOR_PERIODS, f.settle_periods,
                                            f.window_fine_s), "healthy_floor")


def _prepare_patched(prepared, name: str, device_factor, bench_factor: float, extra_cards: str = ""):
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
    bench_src = src_dir / "bench_record.txt"
    n_bench = noise_record.read(bench_src).shape[1] - 1
    cards = noise_record.repoint(bench, bench_src, noise_record.scaled_columns_copy(
        bench_src, dest / bench_src.name, [bench_factor] * n_bench))
    return new_copy, cards + ("\n" + extra_cards if extra_cards else ""), dest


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
    period = benches.chop_period_s()
    tg = rec.settle_periods * period + np.arange(rec.periods * cb.GRID_PER_PERIOD + 1) * period / cb.GRID_PER_PERIOD
    return cards, np.diff(np.interp(tg, grid.times, q)) / (period / cb.GRID_PER_PERIOD)


def _band_pa(i: np.ndarray) -> float:
    psd = ns.welch([i], benches.chop_period_s() / cb.GRID_PER_PERIOD, form().segment_periods * benches.chop_period_s())
    return 1e12 * math.sqrt(ns.band_average(psd.freq_hz, psd.density, *form().band_hz)[0])


def _wide_pair(tmp: Path):
    """The schematic with the pair twice as wide, netlisted, predicted at tt and gain 10 and
    sized: (merged netlist, devices, sizing, prediction)."""
    sch = patch.apply("input_pair_twice_as_wide", ROOT / "blocks" / "chopper_opamp" / "chopper_opamp.sch", tmp / "sch")
    net = xschem_netlist.netlist(sch, tmp / "sim", lvs=False)
    removed, added = netlist.card_changes(BUILD / "netlist" / "sim" / "chopper_opamp.spice", net)
    assert sorted(c.split()[0] for c in added) == ["XMpair1", "XMpair2"] and all(" W=480 " in c for c in added)
    assert sorted(c.split()[0] for c in removed) == ["XMpair1", "XMpair2"], removed
    jobs = [j for j in cnp.jobs(net, tmp / "predict", "short", corners=(TT,))
            if j[2] == "cin" or j[1].name.endswith("_g10")]
    pred = predict_gain10(jobs)
    merged, _ = noise.merged_netlist(net, tmp / "merged")
    devices, _ = ns.find_devices(merged, cb.CELL)
    sizings, problems = cb.size(merged, devices, [(TT, 10)], form(), tmp / "size", cb.input_switch_keys(net))
    assert not problems, problems
    return merged, devices, sizings[(TT, 10)], pred


def predict_gain10(jobs) -> dict:
    """The prediction's total at gain 10 and C_IN from a copy's runs (the step's own functions)."""
    from chopflow import current_noise as cn
    results = ngspice.run_many(jobs)
    sw = cnp.switches_and_cin(next(r for r in results if r.name == "cin"))
    d = cnp.densities(next(r for r in results if r.name == "noise"))
    fchop = benches.CHOP_HZ
    total = cn.rss(cn.shot_noise(fchop, sw["cgate_sw_f"], sw["vov_sw_v"]), cn.ktc_noise(sw["cgate_sw_f"], fchop, cnp.TEMP_K),
                   cn.gin_thermal_noise(sw["cin_f"], fchop, cnp.TEMP_K), cnp.sampled_fold(d, sw["cin_f"], fchop))
    return dict(total=total, cin_f=sw["cin_f"])


@pytest.fixture(scope="module")
def planted(prepared, prepared_floor, schematic_tt, tmp_path_factory):
    """Every patched copy and the window-step pair, run side by side (one ngspice a core):
    name -> Played, and the extras the checks need."""
    merged, devices, sizing, root = schematic_tt
    rec = prepared[2]
    inj_dir = root / "injected_src"
    inj_dir.mkdir(parents=True, exist_ok=True)
    inj_cards, inj_played = _injection_record(rec, inj_dir)
    switch_keys = cb.input_switch_keys(SCHEMATIC)
    copies = {"zeroed": (_prepare_patched(prepared_floor, "zeroed", lambda d: 0.0, 0.0), prepared_floor[2]),
              "switches_only": (_prepare_patched(prepared, "switches_only",
                                                 lambda d: 1.0 if d.net_key in switch_keys else 0.0, 0.0), rec),
              "injected": (_prepare_patched(prepared, "injected", lambda d: 1.0, 1.0, inj_cards), rec)}
    # eq. 13's twin of the injected copy: the same netlist copy, records and bench cards, with
    # R_S shorted (the injected current then circulates in the short)
    copies["injected_shorted"] = (copies["injected"][0], replace(rec, source="shorted"))
    calls = {k: (lambda c=c, r=r, k=k: cb.play_prepared(c[0], c[1], r, c[2].parent / f"{k}_run"))
             for k, (c, r) in copies.items()}
    wide = _wide_pair(tmp_path_factory.mktemp("wide_pair"))
    calls["wide_pair"] = lambda: cb.play(wide[0], wide[1], wide[2], rec, root / "wide_pair_run")
    # nested draws: the two differ by the step alone, so a short record shows it
    steps = [cb.Record(TT, 10, 0, form().steps_per_period, 30, form().settle_periods, fine, "switches",
                       window_nest_s=form().window_fine_s / 2) for fine in (form().window_fine_s, form().window_fine_s / 2)]
    for k, r in enumerate(steps):
        calls[f"step_{k}"] = lambda r=r: cb.play(merged, devices, sizing, r, root / f"step_{r.name}")
    names = list(calls)
    runs = dict(zip(names, noise.run_parallel([calls[n] for n in names])))
    return dict(runs=runs, injected_played=inj_played, wide_prediction=wide[3])


@pytest.mark.planted_fault
def test_every_record_zeroed_leaves_a_floor_20_db_under_the_figure(planted, flow_figures):
    healthy = flow_figures["cases"]["tt_g10"]["value_pa"]
    off = _value(planted["runs"]["zeroed"])
    judge("current_noise_records_zeroed", 20 * math.log10(healthy / off) >= 20.0,
          f"records zeroed: {off:.4g} pA/rtHz against the figure {healthy:.4f} "
          f"({20 * math.log10(healthy / off):.1f} dB under, 20 asked)")


@pytest.mark.planted_fault
def test_the_switches_alone_read_eq5s_term(planted):
    pred = json.loads((BUILD / "current_noise_prediction.json").read_text())
    gin = 1e12 * pred["corners"][TT]["gains"]["10"]["gin"]
    only = _value(planted["runs"]["switches_only"])
    err = 20 * math.log10(only / gin)
    judge("current_noise_switches_only", abs(err) <= 1.5,
          f"switches alone {only:.4f} pA/rtHz against eq. 5 {gin:.4f} ({err:+.2f} dB, +-1.5 asked)")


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
    # against its nominal density (within the estimator's 95 % interval)
    realised = _band_pa(planted["injected_played"])
    err = 20 * math.log10(read_back / realised)
    lo, hi, _ = cb.estimator_interval_db(form())
    nominal_db = 20 * math.log10(read_back / (1e12 * INJECTED_A_RTHZ))
    assert lo <= nominal_db <= hi, (nominal_db, lo, hi)
    eq13, eq13_realised, reading = _eq13_read_back(planted)
    err13 = 20 * math.log10(eq13 / eq13_realised)
    judge("current_noise_injected", abs(err) <= 1.0 and abs(err13) <= 1.0,
          f"injected {1e12 * INJECTED_A_RTHZ:.2f} pA/rtHz; direct: played {realised:.4f} in its band, read back "
          f"{read_back:.4f} ({err:+.2f} dB, +-1 asked; the op-amp's {healthy:.4f} taken out); eq. 13: played "
          f"{eq13_realised:.4f} in {reading['band_hz'][0] / 1e3:g}-{reading['band_hz'][1] / 1e3:g} kHz, read "
          f"{eq13:.4f} ({err13:+.2f} dB, +-1 asked)")


@pytest.mark.planted_fault
def test_a_pair_twice_as_wide_raises_the_current_noise_as_predicted(planted, flow_figures):
    """The pair's gate capacitance doubled in a copy of the schematic: C_IN and the
    prediction move (eq. 5 with sqrt(C_IN)), and the measurement must follow."""
    healthy_pred = json.loads((BUILD / "current_noise_prediction.json").read_text())["corners"][TT]
    p = planted["wide_prediction"]
    rise_pred = 20 * math.log10(p["total"] / healthy_pred["gains"]["10"]["total"])
    cin_ratio = p["cin_f"] / healthy_pred["inputs"]["cin_f"]
    assert 1.7 < cin_ratio < 2.1, cin_ratio
    wide = _value(planted["runs"]["wide_pair"])
    healthy = flow_figures["cases"]["tt_g10"]["value_pa"]
    rise = 20 * math.log10(wide / healthy)
    judge("input_pair_twice_as_wide", abs(rise - rise_pred) <= 1.5,
          f"C_IN x{cin_ratio:.2f}: predicted {rise_pred:+.2f} dB, measured {healthy:.4f} -> {wide:.4f} pA/rtHz "
          f"({rise:+.2f} dB; +-1.5 dB asked)")


def test_halving_the_window_step_moves_the_switches_term_under_half_a_db(planted):
    """The switches alone, the same draw played with the flow's window step and with half
    of it (nested records): the measured current noise moves by less than 0.5 dB (the study
    in "Input current noise of a chopper amplifier: the source, its errata, and how we use it",
    section "What the switches' noise needs that the voltage-noise bench did not": +0.02 dB
    from 0.25 to 0.125 ns)."""
    a, b = _value(planted["runs"]["step_0"]), _value(planted["runs"]["step_1"])
    assert abs(20 * math.log10(a / b)) <= 0.5, (a, b)
