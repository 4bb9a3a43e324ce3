"""Use case 1 for a user's own set-up (`python -m chopflow.predict_noise`): its inputs checked
and refused before anything runs, its decks the flow's own, its figures the flow's digit for
digit on the benches' network, its temperature reaching kT and the models, its bias-current
DC error the deterministic method's, its input voltage noise against the voltage-noise step's
measurement (the chopped transient with the devices' noise played). The terms are Kusuda's, "Analysis of input
current noise and even-order harmonic folding in chopper op-amps", section II (eq. 1, 2, 5)."""
import json
import math
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches
from blocks.chopper_opamp import current_noise_bench as cb
from blocks.chopper_opamp import current_noise_prediction as pred
from chopflow import closed_loop, predict_noise
from chopflow import current_noise as cn
from chopflow.closed_loop import ClosedLoopNetwork, NetworkError
from chopflow.flow import Block
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
BLOCK = Block("chopper_opamp")
FLOW_JSON = BLOCK.path("current_noise_prediction.json")
BENCH_SOURCE = f"{cb.RS_OHM:g} || {cb.CS_F:g}"


def run_cmd(*args, cwd=ROOT) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "chopflow.predict_noise", *args], cwd=cwd, capture_output=True,
                          text=True, timeout=1800)


def bench_args(gains, **extra) -> Namespace:
    return Namespace(source=BENCH_SOURCE, gain=[float(g) for g in gains], rg=f"{cb.RG_OHM:g}", rf=None, **extra)


# ---------------------------------------------------------------- the network, parsed once

def test_the_networks_of_the_issue_parse_as_written():
    a = ClosedLoopNetwork.parse("1Meg || 50p", gain=10, rg="20k")
    assert (a.rs_ohm, a.cs_f, a.gain, a.rg_ohm, a.rf_ohm) == (1e6, 50e-12, 10, 20e3, 180e3)
    b = ClosedLoopNetwork.parse("10k", gain=5, rg="2k")
    assert (b.rs_ohm, b.cs_f, b.rg_ohm, b.rf_ohm) == (10e3, 0.0, 2e3, 8e3)
    assert [n.label for n in cb.USER_NETWORKS] == [a.label, b.label] == ["1meg_50p_g10_rg20k", "10k_g5_rg2k"]
    # units say what a term is, in either place; a follower has no R_G
    c = ClosedLoopNetwork.parse("50pF || 1MegOhm", gain=1)
    assert (c.rs_ohm, c.cs_f, c.rg_ohm, c.rf_ohm) == (1e6, 50e-12, None, 0.0)
    assert c.feedback_cards() == "Vshort_rf out inn 0" and c.resistors() == []
    # R_F given sets the gain; given with the gain, it must agree
    d = ClosedLoopNetwork.parse("10k", rg="2k", rf="8k")
    assert d.gain == 5
    assert ClosedLoopNetwork.parse("10k", gain=5, rg="2k", rf="8k") == b


def test_the_bench_network_is_the_benches_own_circuit():
    """The prediction's network at each of use case 2's gains carries the measuring bench's
    cards (noiseless there; the prediction's .noise turns the network's noise on to take its
    share apart)."""
    for g in cb.GAINS:
        net = pred.bench_network(g)
        assert net.feedback_cards(noisy=False) == cb.feedback_cards(g), g
        assert net.source_cards(noisy=False) == cb.source_network("rs"), g
        assert pred.feedback_cards(g) == cb.feedback_cards(g).replace(" noisy=0", "")
        assert net.load_ohm() == cb.network_load_ohm(g)
    with pytest.raises(ValueError, match="gain 3"):
        pred.bench_network(3)


def test_the_commands_decks_are_the_flows(tmp_path):
    """The command's networks for the benches' source and R_G, through its own argument path,
    give the flow's .noise decks character for character at every gain and corner (so the
    same simulator run makes the same figures), at the spec's temperature written as a user
    would (27)."""
    net = tmp_path / "dut.spice"
    net.write_text(".subckt chopper_opamp inp inn out ibias phi1 phi2 vdd vss\n.ends\n")
    nets = predict_noise.networks_from(bench_args(cb.GAINS))
    assert [n.gain for n in nets] == list(cb.GAINS)
    form = pred.FORMS["short"]
    for corner in benches.CORNERS:
        assert pred.capacitance_deck(net, corner, form, pred.check_temperature("27")) == \
            pred.capacitance_deck(net, corner, form)
        for g, n in zip(cb.GAINS, nets):
            flow = pred.noise_deck(net, corner, g, form)
            mine = pred.noise_deck(net, corner, n, form, pred.check_temperature("27"))
            assert mine == flow, (corner, g)
            assert f".temp {benches.TEMP_C}" in flow
    # a user's temperature reaches the deck (the models' temperature and kT)
    hot = pred.noise_deck(net, "tt", nets[-1], form, 125.0)
    assert ".temp 125.0" in hot and ".temp 27" not in hot


# ---------------------------------------------------------------- refusals: one test each, before anything runs

REFUSALS = {
    "negative R_S": (["--source", "-1Meg || 50p", "--gain", "10", "--rg", "20k"], "--source"),
    "zero R_S": (["--source", "0", "--gain", "10", "--rg", "20k"], "--source"),
    "zero C_S": (["--source", "1Meg || 0", "--gain", "10", "--rg", "20k"], "--source"),
    "a capacitance without its unit read as a resistance": (["--source", "50p", "--gain", "10", "--rg", "20k"],
                                                            "--source"),
    "no resistive path (C_S alone)": (["--source", "50pF", "--gain", "10", "--rg", "20k"], "--source"),
    "two resistors": (["--source", "1kOhm || 2kOhm", "--gain", "10", "--rg", "20k"], "--source"),
    "ambiguous M": (["--source", "1M || 50p", "--gain", "10", "--rg", "20k"], "--source"),
    "garbled value": (["--source", "1Meg || 5x0p", "--gain", "10", "--rg", "20k"], "--source"),
    "gain below 1": (["--source", "1Meg", "--gain", "0.5", "--rg", "20k"], "--gain"),
    "gain zero": (["--source", "1Meg", "--gain", "0", "--rg", "20k"], "--gain"),
    "negative gain": (["--source", "1Meg", "--gain", "-10", "--rg", "20k"], "--gain"),
    "gain without R_G": (["--source", "1Meg", "--gain", "10"], "--rg"),
    "zero R_G": (["--source", "1Meg", "--gain", "10", "--rg", "0"], "--rg"),
    "negative R_G": (["--source", "1Meg", "--gain", "10", "--rg", "-20k"], "--rg"),
    "R_F against the gain": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--rf", "100k"], "--rf"),
    "negative R_F": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--rf", "-180k"], "--rf"),
    "R_F with two gains": (["--source", "1Meg", "--gain", "2", "5", "--rg", "20k", "--rf", "20k"], "--rf"),
    "a follower given R_G": (["--source", "1Meg", "--gain", "1", "--rg", "20k"], "--gain"),
    "unknown corner": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--corner", "tt", "sf"], "--corner"),
    "temperature above 125 C": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--temp", "125.1"], "--temp"),
    "temperature below -40 C": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--temp", "27", "-40.1"],
                                "--temp"),
    "temperature not a number": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--temp", "warm"], "--temp"),
    "unknown view": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--view", "layout"], "--view"),
    "band below the .noise's start": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--band", "0.5", "1k"],
                                      "--band"),
    "band above f_CHOP/2": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--band", "1", "101k"], "--band"),
    "band upside down": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--band", "1k", "1"], "--band"),
    "unknown form": (["--source", "1Meg", "--gain", "10", "--rg", "20k", "--form", "medium"], "--form"),
    "unknown block": (["--block", "nokit_amp", "--source", "1Meg", "--gain", "10", "--rg", "20k"], "--block"),
    "no source": (["--gain", "10", "--rg", "20k"], "--source"),
}


@pytest.mark.parametrize("case", sorted(REFUSALS))
def test_a_bad_input_is_refused_naming_its_argument_with_no_output(case, tmp_path, capsys):
    """In the command's own process (main(), as `python -m` runs it): exit 2, one line on
    stderr naming the argument, nothing on stdout, no run folder."""
    args, arg = REFUSALS[case]
    run_root = tmp_path / "runs"
    with pytest.raises(SystemExit) as exc:
        predict_noise.main([*args, "--run-root", str(run_root)])
    out, err = capsys.readouterr()
    assert exc.value.code == 2, (case, exc.value.code, out, err)
    assert out == "", (case, out)
    assert arg in err and "error" in err, (case, err)
    assert len(err.strip().splitlines()) == 1, (case, err)
    assert not run_root.exists(), case          # nothing ran, nothing was written


def test_a_refusal_from_the_command_line_exits_2_with_one_line(tmp_path):
    """The same through `python -m chopflow.predict_noise` (one case: the process's exit code)."""
    r = run_cmd("--source", "50pF", "--gain", "10", "--rg", "20k", "--run-root", str(tmp_path / "runs"))
    assert (r.returncode, r.stdout) == (2, ""), (r.returncode, r.stdout, r.stderr)
    assert "--source" in r.stderr and "no resistive path" in r.stderr, r.stderr
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_a_view_not_built_is_refused_saying_how_to_build_it(view, tmp_path):
    """A block with no build (a fresh clone): the view's netlist is missing, the command says
    which make target makes it, and runs nothing."""
    block = Block("chopper_opamp", build_root=tmp_path / "build")
    with pytest.raises(ValueError, match=rf"--view: {view}: .* is not built yet: run `make -C blocks/chopper_opamp "
                                         rf"{'extract' if view == 'extracted' else 'netlist'}`"):
        pred.predict_setup(block, list(cb.USER_NETWORKS), ["tt"], ["27"], view, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("temp, ok", [("-40", True), ("125", True), ("-40.01", False), ("125.01", False),
                                      ("27", True), ("nan", False), ("inf", False)])
def test_the_temperature_range_just_inside_and_just_past(temp, ok):
    if ok:
        assert pred.check_temperature(temp) == float(temp)
    else:
        with pytest.raises(ValueError, match="--temp"):
            pred.check_temperature(temp)


@pytest.mark.parametrize("band, ok", [((1.0, 1e3), True), ((1.0, 100e3), True), ((0.99, 1e3), False),
                                      ((1.0, 100.01e3), False), ((10.0, 10.0), False)])
def test_the_band_just_inside_and_just_past(band, ok):
    if ok:
        assert pred.check_band(band) == band
    else:
        with pytest.raises(ValueError, match="--band"):
            pred.check_band(band)


def test_a_source_without_resistance_gets_no_noise_figure():
    t = {"en_freq_hz": [1.0, 1e3], "en_v2_hz": [1e-16, 1e-16], "en_network_v2_hz": [0.0, 0.0], "total": 1e-13,
         "total_noisy_network": 1e-13, "temp_k": 300.0, "gin_s": 0.0}
    with pytest.raises(NetworkError, match="--source: C_S alone"):
        pred.noise_figures(t, ClosedLoopNetwork.parse("50pF", gain=10, rg="20k"))
    with pytest.raises(ValueError, match="no resistive part"):
        cn.noise_figure_db([1.0, 10.0], [0.0, 0.0], 0.0, [1e3j, 1e2j], 300.0, (1.0, 10.0))


# ---------------------------------------------------------------- the noise figure's arithmetic

@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_the_noise_figure_against_its_closed_form(order):
    """R_S alone, flat e_n and i_n: NF = 10 log10(1 + (i^2 R^2 + e^2 (1 + G R)^2) / 4kTR) at every
    frequency and over any band. R || C: the current term is frequency-independent
    (|Z|^2 / Re Z = R); a factor of 2 in i_n, a lost (1 + G R), or e_n for e_n^2 are caught."""
    t, r, g = 300.15, 1e6, 0.65e-6
    f = np.geomspace(1.0, 1e5, 101)
    if order == "reversed":
        f = f[::-1].copy()
    i2, e2 = (0.12e-12) ** 2, (11e-9) ** 2
    src = 4 * cn.K_BOLTZMANN * t * r
    want = 10 * math.log10(1 + (i2 * r * r + e2 * (1 + g * r) ** 2) / src)
    zs = np.full(f.size, r, complex)
    if order == "reversed":
        with pytest.raises(ValueError, match="outside"):
            cn.noise_figure_db(f, np.full(f.size, e2), i2, zs, t, (1.0, 1e3), g)
        return
    assert cn.noise_figure_db(f, np.full(f.size, e2), i2, zs, t, (1.0, 1e3), g) == pytest.approx(want, abs=1e-9)
    assert cn.noise_figure_db([1e3], [e2], i2, [r + 0j], t, None, g) == pytest.approx(want, abs=1e-12)
    for wrong in (dict(i2=4 * i2), dict(e2=math.sqrt(e2))):
        got = cn.noise_figure_db([1e3], [wrong.get("e2", e2)], wrong.get("i2", i2), [r + 0j], t, None, g)
        assert abs(got - want) > 0.1, wrong
    # the loading by G_IN, where e_n is large enough to show it: (1 + G R)^2 = 2.72 at 1 MOhm
    e2_big = (100e-9) ** 2
    with_g = cn.noise_figure_db([1e3], [e2_big], i2, [r + 0j], t, None, g)
    assert with_g == pytest.approx(10 * math.log10(1 + (i2 * r * r + e2_big * (1 + g * r) ** 2) / src), abs=1e-12)
    assert with_g - cn.noise_figure_db([1e3], [e2_big], i2, [r + 0j], t, None, 0.0) > 0.5
    net = ClosedLoopNetwork.parse("1Meg || 50p", gain=10, rg="20k")
    z = net.source_impedance(f)
    only_i = [cn.noise_figure_db([x], [0.0], i2, [zz], t) for x, zz in zip(f, z)]
    assert np.allclose(only_i, 10 * math.log10(1 + i2 * r / (4 * cn.K_BOLTZMANN * t)), atol=1e-9)


# ---------------------------------------------------------------- against the flow (the short sign-off's build)

@pytest.fixture(scope="module")
def flow_prediction():
    need_kit()
    assert FLOW_JSON.is_file(), f"{FLOW_JSON} missing: the flow's predict_current_noise step writes it"
    return json.loads(FLOW_JSON.read_text())


@pytest.fixture(scope="module")
def command_on_bench_network(flow_prediction, tmp_path_factory):
    """The command, as a user types it, on the benches' source and R_G at every gain and
    corner, in the flow's form, with the input bias current's short run."""
    root = tmp_path_factory.mktemp("predict_noise")
    r = run_cmd("--source", BENCH_SOURCE, "--rg", f"{cb.RG_OHM:g}", "--gain", *[str(g) for g in cb.GAINS],
                "--corner", *benches.CORNERS, "--temp", "27", "--view", "schematic", "--form",
                flow_prediction["form"], "--json", "--run-root", str(root / "runs"))
    assert r.returncode == 0, r.stderr
    return json.loads(r.stdout)


def test_the_command_gives_the_flows_figures_digit_for_digit(flow_prediction, command_on_bench_network):
    temp = command_on_bench_network["temps"][f"{benches.TEMP_C:g}"]
    assert temp["temp_k"] == benches.COND.temperature_k
    compared = 0
    for corner in benches.CORNERS:
        flow = flow_prediction["corners"][corner]
        mine = temp["corners"][corner]
        assert mine["inputs"] == flow["inputs"], corner
        by_gain = {n["gain"]: k for k, n in command_on_bench_network["networks"].items()}
        for g in cb.GAINS:
            want = flow["gains"][str(g)]
            got = mine["networks"][by_gain[g]]
            for key, value in want.items():
                assert got[key] == value, (corner, g, key, got[key], value)
                compared += 1
    print(f"{compared} figures equal, digit for digit, at {len(benches.CORNERS)} corners and gains {cb.GAINS}")
    assert compared >= len(benches.CORNERS) * len(cb.GAINS) * len(pred.TERMS)


def test_the_bias_current_is_the_deterministic_methods(command_on_bench_network):
    """The command's short run of the deterministic method at the spec's temperature against the
    flow's input_conductance step (the same decks where the build's form is short), and its DC
    error -I_inp R_S."""
    flow = json.loads(BLOCK.path("input_conductance_schematic.json").read_text())
    temp = command_on_bench_network["temps"][f"{benches.TEMP_C:g}"]
    for corner in benches.CORNERS:
        for label, t in temp["corners"][corner]["networks"].items():
            b = t["input_bias"]
            want_pa = flow["corners"][corner]["bias_pa"]["inp"]
            if flow["form"] == "short":
                assert b["inp_a"] * 1e12 == want_pa, (corner, b, want_pa)
            else:
                assert b["inp_a"] * 1e12 == pytest.approx(want_pa, rel=0.05), (corner, b, want_pa)
            assert b["dc_error_v"] == pytest.approx(-b["inp_a"] * cb.RS_OHM, rel=1e-12)


def test_the_input_voltage_noise_against_the_voltage_noise_step(flow_prediction):
    """The prediction's input voltage noise at 1 kHz (static .noise, the chopped devices' 1/f
    moved to the odd harmonics of f_CHOP by arithmetic) against the voltage-noise step's row,
    measured by another simulation: the chopped transient at gain 10, the clocks switching, the
    devices' noise played from records sized from .noise (the same device models, a different
    analysis), at every corner the build measured on the schematic: within 2 dB (a factor of 2
    is 6 dB; the unchopped 1/f left in reads 10 dB and more high)."""
    noise = json.loads(BLOCK.path("noise_schematic.json").read_text())
    rows = {f["corner"]: f["value"] for f in noise["figures"] if f["name"] == "input_noise_nv_rthz_1khz"}
    assert benches.TYPICAL_CORNER in rows, rows
    for corner, measured_nv in rows.items():
        predicted_nv = flow_prediction["corners"][corner]["gains"]["10"]["en_v_rthz_at_spot"] * 1e9
        err = 20 * math.log10(predicted_nv / measured_nv)
        print(f"{corner}: predicted {predicted_nv:.2f} nV/rtHz at 1 kHz, measured {measured_nv:.2f} ({err:+.2f} dB)")
        assert abs(err) <= 2.0, (corner, predicted_nv, measured_nv)


def test_a_users_temperature_moves_kt_and_the_models(flow_prediction, tmp_path):
    """Network (a) at tt at -40 and 125 C: eq. 2 and the source's sqrt(4kT/R_S) follow sqrt(T)
    exactly (kT at the temperature given), the switches' channel charge and the voltage noise
    move with the models (.temp), and the noise figure is given at both."""
    need_kit()
    r = run_cmd("--source", "1Meg || 50p", "--rg", "20k", "--gain", "10", "--corner", "tt", "--temp", "-40", "125",
                "--form", "short", "--no-bias", "--json", "--run-root", str(tmp_path / "runs"))
    assert r.returncode == 0, r.stderr
    data = json.loads(r.stdout)
    cold, hot = (data["temps"][t]["corners"]["tt"] for t in ("-40", "125"))
    label = cb.USER_NETWORKS[0].label
    tc, th = data["temps"]["-40"]["temp_k"], data["temps"]["125"]["temp_k"]
    assert (tc, th) == (-40 + 273.15, 125 + 273.15)
    ratio = math.sqrt(th / tc)
    a, b = cold["networks"][label], hot["networks"][label]
    assert b["source_current_noise"] / a["source_current_noise"] == pytest.approx(ratio, rel=1e-12)
    assert b["ktc"] / a["ktc"] == pytest.approx(ratio * math.sqrt(hot["inputs"]["cgate_sw_f"] /
                                                                  cold["inputs"]["cgate_sw_f"]), rel=1e-9)
    assert hot["inputs"]["q_channel_sw_c"] != cold["inputs"]["q_channel_sw_c"]
    assert b["en_v_rthz_at_spot"] > a["en_v_rthz_at_spot"]
    for t in (a, b):
        nf = t["noise_figure"]
        assert 0 < nf["op_amp"]["band_db"] < nf["noisy_network"]["band_db"], nf


# ---------------------------------------------------------------- the extracted view

def test_the_extracted_views_devices_are_found_by_their_nets():
    """The C-only extraction's cards for the schematic's input switches (one each) and chopped
    devices (their fingers, the same total width), and the gates' nodes on the pair gates."""
    need_kit()
    pex = BLOCK.pex_netlist
    assert pex.is_file(), f"{pex} missing: the flow's extract step writes it"
    dev = pred.view_devices(pex, BLOCK.sim_netlist)
    assert sorted(dev.switches) == sorted(pred.INPUT_SWITCHES)
    assert len(set(dev.switches.values())) == len(pred.INPUT_SWITCHES)
    assert (dev.gate_p, dev.gate_n) == (pred.GATE_P, pred.GATE_N)

    def widths(path, names):
        cards = {c.split()[0].lower(): c for c in path.read_text().splitlines() if c[:1] and c[:1] in "Xx"}
        total = 0.0
        for n in names:
            card = cards[f"x{n}"]
            w = float(next(t for t in card.split() if t.lower().startswith("w=")).split("=")[1])
            m = next((float(t.split("=")[1]) for t in card.split() if t.lower().startswith("m=")), 1.0)
            total += w * m
        return total

    for name, (cards, _) in dev.chopped.items():
        assert cards, name
        assert widths(pex, cards) == pytest.approx(widths(BLOCK.sim_netlist, [name]), rel=1e-6), name
    # a view with no such device is refused, naming it
    with pytest.raises(pred.PredictionError, match="no device on the nets"):
        pred.view_devices(_without_switch(pex), BLOCK.sim_netlist)


def _without_switch(pex: Path) -> Path:
    import tempfile
    dev = pred.view_devices(pex, BLOCK.sim_netlist)
    drop = f"x{dev.switches['mchop_in3']}".lower()
    out = Path(tempfile.mkdtemp()) / "cut.spice"
    out.write_text("\n".join(l for l in pex.read_text().splitlines() if not l.split() or l.split()[0].lower() != drop))
    return out


def test_the_command_runs_on_the_extracted_view(tmp_path):
    """Network (b) at tt on the C-only extraction: every term, C_IN above the schematic's (the
    layout's parasitics), the switches' gate capacitance the schematic's (the same devices)."""
    need_kit()
    r = run_cmd("--source", "10k", "--rg", "2k", "--gain", "5", "--view", "extracted", "--form", "short",
                "--no-bias", "--json", "--run-root", str(tmp_path / "runs"))
    assert r.returncode == 0, r.stderr
    data = json.loads(r.stdout)
    assert data["netlist"] == str(BLOCK.pex_netlist)
    c = data["temps"]["27"]["corners"]["tt"]
    flow = json.loads(FLOW_JSON.read_text())["corners"]["tt"]["inputs"]
    assert c["inputs"]["cin_f"] > 1.02 * flow["cin_f"], (c["inputs"]["cin_f"], flow["cin_f"])
    assert c["inputs"]["cgate_sw_f"] == pytest.approx(flow["cgate_sw_f"], rel=1e-9)
    t = c["networks"]["10k_g5_rg2k"]
    for k in pred.TERMS:
        assert t[k] > 0, k
