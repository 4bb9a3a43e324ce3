"""Use case 1 on our op-amp: the prediction the flow writes
(build/chopper_opamp/current_noise_prediction.json), its conditions against the spec,
its arithmetic against the module, and a planted change it must see."""
import io
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from blocks.chopper_opamp import benches
from blocks.chopper_opamp import current_noise_bench as cb, current_noise_prediction as pred
from chopflow import current_noise as cn
from chopflow import ngspice, spec
from chopflow.signoff import xschem_netlist
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "chopper_opamp"
PREDICTION = BUILD / "current_noise_prediction.json"
SPEC = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())


@pytest.fixture(scope="module")
def data():
    need_kit()
    assert PREDICTION.is_file(), f"{PREDICTION} missing: the flow's predict_current_noise step writes it"
    return json.loads(PREDICTION.read_text())


def test_every_corner_and_gain_has_every_term(data):
    assert set(data["corners"]) == set(SPEC["conditions"]["corners"])
    assert data["gains"] == [1, 2, 5, 10]
    for corner, c in data["corners"].items():
        assert [int(g) for g in c["gains"]] == [1, 2, 5, 10]
        for gain, t in c["gains"].items():
            for term in pred.TERMS + ("en_rms_v", "en_rms_pins_v", "en_rms_gates_v", "en_rms_switches_v",
                                      "en_rms_network_v"):
                v = t[term]
                # the network's share is zero where there is no network (gain 1: out drives inn)
                positive = not (term in ("network_sampled", "en_rms_network_v") and gain == "1")
                assert isinstance(v, float) and math.isfinite(v) and (v > 0 if positive else v == 0), \
                    (corner, gain, term, v)
    assert (BUILD / "current_noise_prediction.png").stat().st_size > 10_000


def test_every_corner_predicts_the_users_networks(data):
    """The users' networks the current-noise step measures (current_noise_bench.USER_NETWORKS)
    at every corner: every term, the input voltage noise, the noise figure; the network as
    run recorded beside it."""
    labels = [n.label for n in cb.USER_NETWORKS]
    assert list(data["networks"]) == labels
    for corner, c in data["corners"].items():
        assert list(c["networks"]) == labels, corner
        for label, t in c["networks"].items():
            assert t["network"] == data["networks"][label]
            for term in pred.TERMS:
                assert isinstance(t[term], float) and math.isfinite(t[term]) and t[term] > 0, (corner, label, term)
            assert 5e-9 < t["en_v_rthz_at_spot"] < 30e-9, (corner, label, t["en_v_rthz_at_spot"])
            nf = t["noise_figure"]
            assert 0 < nf["op_amp"]["band_db"] < nf["noisy_network"]["band_db"], (corner, label, nf)


def test_conditions_are_the_specs(data):
    cond = SPEC["conditions"]
    for corner, c in data["corners"].items():
        assert c["inputs"]["fchop_hz"] == cond["chop_hz"], corner
    assert benches.VDD_V == cond["vdd_v"] and benches.CLOAD_F == cond["load_f"]
    assert data["view"] == "schematic"     # before layout


def test_decks_carry_the_specs_conditions(tmp_path):
    need_kit()
    net = tmp_path / "dut.spice"
    net.write_text(".subckt chopper_opamp inp inn ibias phi1 phi2 out vdd vss\n.ends\n")
    cond = SPEC["conditions"]
    for deck in (pred.capacitance_deck(net, "ss", pred.FORMS["short"]),
                 pred.noise_deck(net, "ss", 5, pred.FORMS["short"])):
        assert re.search(rf"^Vdd vdd 0 {cond['vdd_v']:g}$", deck, re.M)
        assert re.search(r"^Cload out 0 (\S+)$", deck, re.M)
        assert float(re.search(r"^Cload out 0 (\S+)$", deck, re.M).group(1)) == cond["load_f"]
        assert re.search(r"^\.lib \S+ ss$", deck, re.M)
    cap = pred.capacitance_deck(net, "tt", pred.FORMS["short"])
    assert float(re.search(r"find cin at=(\S+)$", cap, re.M).group(1)) == cond["chop_hz"]


def test_feedback_networks():
    # gain 1 as the source measures it: R_G open, R_F a short
    assert pred.feedback_cards(1) == "Vshort_rf out inn 0"
    assert pred.network_resistors(1) == []
    # the measuring bench's network (use case 2) with its noise on: .noise gives its share,
    # which the prediction takes apart (the bench plays the same elements noiseless)
    cards = dict(line.split(" ", 1) for line in pred.feedback_cards(10).splitlines())
    assert cards == {"Rf": "out inn 90000", "Rg": "inn cm 10000"}
    cards = dict(line.split(" ", 1) for line in pred.feedback_cards(2).splitlines())
    assert cards == {"Rf": "out inn 10000", "Rg": "inn cm 10000"}
    assert "noisy" not in pred.feedback_cards(10)
    assert pred.network_resistors(10) == ["rf", "rg"]
    assert pred.contribution_vectors(10)[-2:] == ["onoise_rf", "onoise_rg"]
    for g in (1, 2, 5, 10):
        assert pred.feedback_cards(g) == cb.feedback_cards(g).replace(" noisy=0", "")
    assert pred.RG_OHM == cb.RG_OHM


def test_terms_follow_from_the_inputs(data):
    """The JSON's terms recomputed from its own inputs with the module's equations."""
    for corner, c in data["corners"].items():
        i = c["inputs"]
        assert i["vov_sw_v"] == pytest.approx(i["q_channel_sw_c"] / i["cgate_sw_f"], rel=1e-12)
        assert i["cgate_sw_f"] == pytest.approx(1e-6 * 0.15e-6 * 3.9 * pred.EPS0_F_M / i["toxe_m"], rel=1e-6)
        for gain, t in c["gains"].items():
            ref = cn.terms(i["cin_f"], i["fchop_hz"], i["cgate_sw_f"], i["vov_sw_v"], t["en_rms_v"], i["temp_k"])
            for k in ("shot", "ktc", "gin", "sampled"):
                assert t[k] == pytest.approx(ref[k], rel=1e-9), (corner, gain, k)
            sw = 2 * i["cin_f"] * math.sqrt(i["fchop_hz"]) * t["en_rms_switches_v"]
            assert t["switches_sampled"] == pytest.approx(sw, rel=1e-9)
            net = 2 * i["cin_f"] * math.sqrt(i["fchop_hz"]) * t["en_rms_network_v"]
            assert t["network_sampled"] == pytest.approx(net, rel=1e-9, abs=1e-30)
            assert t["total"] == pytest.approx(cn.rss(t["shot"], t["ktc"], sw, t["sampled_fold"]), rel=1e-9)
            assert t["total_eq12"] == pytest.approx(cn.rss(t["shot"], t["ktc"], sw, t["sampled"]), rel=1e-9)
            assert t["total_noisy_network"] == pytest.approx(math.hypot(t["total"], net), rel=1e-9)


def _pair_gate_area_m2() -> float:
    """W L of one input-pair device, read from the schematic's netlist."""
    text = (BUILD / "netlist" / "sim" / "chopper_opamp.spice").read_text()
    m = re.search(r"^XMpair1 .*? L=(\S+) W=(\S+) ", text, re.M)
    assert m, "input pair Mpair1 not found in the netlist"
    return float(m.group(1)) * float(m.group(2)) * 1e-12


def test_input_capacitance_is_the_pair_gate_and_flat_around_fchop(data):
    """C_IN is the input device's gate capacitance: the pfet pair (240/1.5: W L C_ox = 3.0 pF)
    runs in moderate inversion (g_m/I_D 16), where C_gs lies between weak inversion's few
    tenths and saturation's 2/3 of W L C_ox, plus overlap (measured 0.54). The same in both
    phases, and flat within 1.5 % a decade either side of f_CHOP (the chopping edges see no
    Miller effect)."""
    for corner, c in data["corners"].items():
        i = c["inputs"]
        cox_wl = _pair_gate_area_m2() * 3.9 * pred.EPS0_F_M / i["toxe_m"]
        assert 0.4 * cox_wl < i["cin_f"] < 0.75 * cox_wl, (corner, i["cin_f"], cox_wl)
        p1, p2 = i["cin_f_phase"]
        assert p1 == pytest.approx(p2, rel=0.01)
        for f in ("cin_f_at_fchop_over_10", "cin_f_at_fchop_times_10"):
            assert i[f] == pytest.approx(i["cin_f"], rel=0.015), (corner, f)


def test_switch_overdrive_is_written_both_ways(data):
    """V_GS - V_TH of the input switches at the 0.5 V common mode: 0.42-0.48 V from the plain
    1.8 V clock (device table), ordered ss < tt < ff; the channel charge gives the overdrive
    of Kusuda, "Analysis of input current noise and even-order harmonic folding in chopper
    op-amps", section II, eq. 1 within 10 % of it."""
    vgt = {k: c["inputs"]["vgs_minus_vth_sw_v"] for k, c in data["corners"].items()}
    assert vgt["ss"] < vgt["tt"] < vgt["ff"]
    for corner, c in data["corners"].items():
        assert 0.38 < vgt[corner] < 0.52, (corner, vgt[corner])
        assert c["inputs"]["vov_sw_v"] == pytest.approx(vgt[corner], rel=0.1), corner


def test_prediction_stands_beside_the_spec_row_unjudged(data):
    out = io.StringIO()
    spec.check(ROOT / "build", released=False, out=out)
    text = out.getvalue()
    row = pred.SPEC_ROW
    lines = text.splitlines()
    for corner in ("tt", "ss", "ff"):
        i = next(n for n, l in enumerate(lines) if l.startswith(row) and f" {corner} " in l and "schematic" in l)
        assert lines[i + 1].lstrip().startswith("predicted, not measured"), lines[i:i + 2]
        want = data["corners"][corner]["gains"]["10"]["total"] * 1e12
        assert f"{want:.4g}" in lines[i + 1]
        # the row's cell holds the measurement (use case 2's bench), never the prediction
        measured = json.loads((ROOT / "build" / "chopper_opamp" / "current_noise_schematic.json").read_text())
        value = next(c["value_pa"] for c in measured["cases"].values() if c["corner"] == corner and c["gain"] == 10)
        assert f"{value:.4g}" in lines[i] and f"{value:.4g}" != f"{want:.4g}"


# ---------------------------------------------------------------- the arithmetic on densities

def _densities(rest, flicker, sw=None):
    f = np.logspace(0, 10, 201)
    rest = np.broadcast_to(rest, f.shape).astype(float)
    fl = flicker(f)
    sw = np.zeros_like(f) if sw is None else sw
    return pred.Densities(f, pins=rest + fl, gates=rest + fl + sw, switches=sw, chopped_flicker=fl,
                          network=np.zeros_like(f))


def test_fold_without_flicker_is_eq10_on_the_rest():
    d = _densities(np.where(np.logspace(0, 10, 201) < 50e6, (20e-9) ** 2, 0.0), lambda f: 0 * f)
    got = pred.sampled_fold(d, 100e-15, 200e3)
    ref = cn.sampled_noise_fold(100e-15, 200e3, d.freq_hz, np.sqrt(d.rest), pred.FOLD_AT_HZ)
    assert got == pytest.approx(ref, rel=0.02)
    # a switch share is taken out of the rest's fold (it is sampled on its own, switches_sampled)
    d_sw = _densities(d.rest, lambda f: 0 * f, sw=np.full_like(d.freq_hz, (50e-9) ** 2))
    assert pred.sampled_fold(d_sw, 100e-15, 200e3) == pytest.approx(got, rel=1e-9)


def test_chopped_flicker_folds_from_the_odd_harmonics():
    """1/f at the pair, chopped: the fold at 10 Hz sees sum over odd m of S(m f_CHOP),
    not the 1/f at 10 Hz."""
    k1 = (300e-9) ** 2 * 1e3          # (300 nV)^2 at 1 kHz
    d = _densities(0.0, lambda f: k1 / f)
    got = pred.sampled_fold(d, 100e-15, 200e3)
    m = np.arange(1, 2 * int(1e10 / 200e3), 2)
    expect = 2 * 100e-15 * 200e3 * math.sqrt(2 * np.sum(k1 / (m * 200e3)))
    assert got == pytest.approx(expect, rel=0.05)
    unchopped = 2 * 100e-15 * 200e3 * math.sqrt(k1 / pred.FOLD_AT_HZ)
    assert got < unchopped / 3


def test_shares_above_the_total_are_an_error():
    d = _densities((10e-9) ** 2, lambda f: 0 * f)
    bad = pred.Densities(d.freq_hz, d.pins, d.gates, switches=2 * d.gates, chopped_flicker=d.chopped_flicker,
                         network=d.network)
    with pytest.raises(pred.PredictionError, match="shares exceed"):
        _ = bad.rest


def test_a_failed_run_is_a_problem_not_a_value(tmp_path):
    r = ngspice.RunResult("cin", tmp_path, 1, {}, [])
    (tmp_path / "ngspice.log").write_text("")
    with pytest.raises(pred.PredictionError, match="exit 1"):
        pred.switches_and_cin(r)
    data, problems = pred.predict([ngspice.RunResult("cin", tmp_path / "predict_tt_cin", 0, {}, [])])
    assert data["corners"] == {} and problems and problems[0].startswith("tt:")


# ---------------------------------------------------------------- planted: the bench sees the pair

def _followed_the_pair(ratio: float) -> bool:
    # the switches and wiring add a few fF that do not double: just under x2
    return 1.8 < ratio < 2.1


def test_doubled_input_pair_doubles_cin(tmp_path):
    """A copy of the schematic with the input pair twice as wide: C_IN must follow
    (about x2, the pair's gate capacitance dominates), and eq. 5 by sqrt(2)."""
    need_kit("ngspice", "xschem")
    sch = ROOT / "blocks" / "chopper_opamp" / "chopper_opamp.sch"
    text = sch.read_text()
    wide, n = re.subn(r"(name=Mpair[12]\nL=\S+\nW=)(\S+)\n", lambda m: f"{m.group(1)}{2 * float(m.group(2)):g}\n", text)
    assert n == 2, "input pair not found in the schematic"
    copies = {}
    for name, body in (("base", text), ("wide", wide)):
        d = tmp_path / name
        d.mkdir()
        (d / "chopper_opamp.sch").write_text(body)
        copies[name] = xschem_netlist.netlist(d / "chopper_opamp.sch", d / "sim", lvs=False)
    runs = ngspice.run_many([(pred.capacitance_deck(net, "tt", pred.FORMS["short"]), tmp_path / f"run_{k}", "cin")
                             for k, net in copies.items()])
    cin = {k: pred.switches_and_cin(r)["cin_f"] for k, r in zip(copies, runs)}
    ratio = cin["wide"] / cin["base"]
    print(f"C_IN base {cin['base']:.4g} F, wide {cin['wide']:.4g} F, ratio {ratio:.3f}")
    assert _followed_the_pair(ratio), cin
    # the same comparison rejects a bench that missed the change or counted it twice
    assert not _followed_the_pair(1.0) and not _followed_the_pair(4.0)
    gin_ratio = cn.gin_thermal_noise(cin["wide"], 200e3) / cn.gin_thermal_noise(cin["base"], 200e3)
    assert gin_ratio == pytest.approx(math.sqrt(ratio), rel=1e-9)


def _same_integral(mine: float, ngspice_v: float) -> bool:
    # trapezoids in e^2 on the same log grid as ngspice's own integrator: 0.2 % seen
    return abs(mine / ngspice_v - 1) <= 0.02


def test_rms_integral_against_ngspices_own(data):
    """Eq. 12's RMS is integrated in Python; ngspice integrates the same gate density
    itself (onoise_total). A one-/two-sided slip (sqrt 2) or a lost square root fails."""
    for corner, c in data["corners"].items():
        for gain, t in c["gains"].items():
            mine, theirs = t["en_rms_gates_v"], t["en_rms_gates_ngspice_v"]
            assert _same_integral(mine, theirs), (corner, gain, mine, theirs)
            assert not _same_integral(mine * math.sqrt(2), theirs)
            assert not _same_integral(mine / math.sqrt(2), theirs)
