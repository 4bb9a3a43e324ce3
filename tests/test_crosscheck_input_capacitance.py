"""Cross-check of the chopper op-amp's input capacitance C_IN: the charge the input chopper
draws in a chopped transient (blocks/chopper_opamp/input_charge.py; Kusuda, "Analysis of input
current noise and even-order harmonic folding in chopper op-amps", section II, eq. 3 and
section III, eq. 6) against the AC figure the main job writes to
build/chopper_opamp/current_noise_prediction.json."""
import json
import math
from pathlib import Path

import pytest

from blocks.chopper_opamp import benches, input_charge
from chopflow import current_noise, ngspice
from chopflow.signoff import xschem_netlist
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
PREDICTION = ROOT / "build" / "chopper_opamp" / "current_noise_prediction.json"
SCH = ROOT / "blocks" / "chopper_opamp" / "chopper_opamp.sch"
CORNER = "tt"

# C_IN_dyn / C_IN_AC - 1. Measured -2.1 % at tt (92.65 against 94.55 fF; ss -2.9 %, ff -1.8 %
# against the AC value at 400 kHz). The shortfall is physical: the AC figure also counts
# the ~2-3 fF on the pin side of the chopper (the conducting switch's channel, the switches'
# pin-side overlap and junction), which is never swapped between the pins and so draws no
# net charge; an AC run metering the current into pair_g2 alone gave 91.6 fF, plus ~0.6 fF
# of the switch's own gate-side parasitics. The bench itself moved the figure by 0.5 % at
# most (100..400 points per period, 5..20 mV, 8+20 against 20+40 periods). 5 % keeps about
# 2.5 % of margin on the measured value; a factor 2 either way misses by more than 45 %.
CIN_TOLERANCE = 0.05
# |phase-90 capacitance| / C_IN_AC. Measured 8.4 %: the switches open ~30 ns before the
# nominal edges, where the sinusoid is already 7.4 % of V_AC from zero. A swapped phase
# (peaks on the edges) would read ~100 %.
PHASE90_LIMIT = 0.15
# Phase-90 current against eq. 3 fed with that run's own edge samples, as a fraction of the
# phase-0 current: measured 1.2 % (sampling at the dead-time centre instead would leave 4.6 %).
PHASE90_MODEL_TOLERANCE = 0.03


def cin_agrees(cin_dyn_f: float, cin_ac_f: float) -> bool:
    return abs(cin_dyn_f / cin_ac_f - 1) <= CIN_TOLERANCE


def test_clock_is_the_closed_loop_bench_clock(tmp_path):
    """The same phases as bench_closed_loop.spice, line for line."""
    net = tmp_path / "chopper_opamp.spice"
    net.write_text(".subckt chopper_opamp inp inn ibias phi1 phi2 out vdd vss\n.ends\n")

    def clock_lines(deck):
        return [line for line in deck.splitlines() if line.lower().startswith(("vphi1 ", "vphi2 "))]

    ours = clock_lines(input_charge.deck(net, CORNER, 0.0))
    assert len(ours) == 2
    assert ours == clock_lines(benches.gain_ripple_deck(net, CORNER, benches.FORMS["short"]))


@pytest.mark.parametrize("phase_deg", [0.0, 90.0, 180.0, 270.0])
def test_signal_start_puts_the_phase_on_the_edges(phase_deg):
    """The delayed sine equals cos(2 pi f t + phase) at the chopping edges (multiples of 1/f)."""
    f = input_charge.SIGNAL_HZ
    td = input_charge.signal_start_s(phase_deg)
    assert 0 <= td < 1 / f
    for k in (1, 2, 7):
        assert math.sin(2 * math.pi * f * (k / f - td)) == pytest.approx(
            math.cos(math.radians(phase_deg)), abs=1e-9)


@pytest.fixture(scope="module")
def cin_ac_f():
    need_kit("ngspice", "xschem")
    assert PREDICTION.is_file(), (f"{PREDICTION} missing: the AC C_IN comes from the main job; "
                                  "run it first (make signoff, or the flow's prediction step)")
    cin = json.loads(PREDICTION.read_text()).get("corners", {}).get(CORNER, {}).get("inputs", {}).get("cin_f")
    assert isinstance(cin, float), f"{PREDICTION}: no number at corners/{CORNER}/inputs/cin_f"
    return cin


@pytest.fixture(scope="module")
def measured(tmp_path_factory, cin_ac_f):
    """The three phases at tt, in parallel."""
    tmp = tmp_path_factory.mktemp("input_charge")
    netlist = xschem_netlist.netlist(SCH, tmp / "netlist", lvs=False)
    results = ngspice.run_many(input_charge.jobs(netlist, tmp / "runs", corners=(CORNER,)))
    by_corner = input_charge.results_by_corner(results)
    print(input_charge.report(CORNER, by_corner[CORNER]))
    return by_corner[CORNER]


def test_bench_kept_the_amplifier_linear_and_inn_still(measured):
    for phase, run in measured.runs.items():
        assert 0.3 < run.out_min_v and run.out_max_v < benches.VDD_V - 0.3, (phase, run)
        # the servo's 400 kHz (and 200 kHz) ripple on inn, against the pins' peak-to-peak
        assert run.inn_ripple_v < 0.02 * 2 * measured.edge_amplitude_v, (phase, run)
    # dV is measured, but it must be the sinusoid the deck asked for
    assert measured.edge_amplitude_v == pytest.approx(input_charge.SIGNAL_AMPLITUDE_V, rel=0.05)


def test_cin_dyn_agrees_with_ac(measured, cin_ac_f):
    got = measured.cin_dyn_f
    assert cin_agrees(got, cin_ac_f), (f"C_IN_dyn {got * 1e15:.2f} fF against AC {cin_ac_f * 1e15:.2f} fF: "
                                       f"ratio {got / cin_ac_f:.3f}, tolerance {CIN_TOLERANCE:.0%}")
    # the charge inp's new gate takes, inn's gives back
    assert cin_agrees(measured.cin_dyn_inn_f, cin_ac_f), measured.cin_dyn_inn_f
    # the same comparison refuses an AC figure off by a factor 2 either way
    assert not cin_agrees(got, 2 * cin_ac_f)
    assert not cin_agrees(got, cin_ac_f / 2)


def test_mean_currents_follow_eq3(measured, cin_ac_f):
    """I_avg - offset = 2 C_IN f_CHOP v_d (eq. 3/6), v_d sampled at the edges, in sign and size."""
    for phase in (0.0, 180.0):
        run = measured.runs[phase]
        v_d = run.edge_differential_v - measured.edge_offset_v
        expected = current_noise.dynamic_input_current(cin_ac_f, benches.CHOP_HZ, v_d)
        got = run.inp_current_a - measured.inp_offset_current_a
        assert math.copysign(1, got) == math.copysign(1, expected) == (1 if phase == 0 else -1), (phase, got)
        assert abs(got / expected - 1) <= CIN_TOLERANCE, (phase, got, expected)
    full = current_noise.dynamic_input_current(cin_ac_f, benches.CHOP_HZ, measured.edge_amplitude_v)
    zero = measured.runs[90.0]
    expected = current_noise.dynamic_input_current(cin_ac_f, benches.CHOP_HZ,
                                                   zero.edge_differential_v - measured.edge_offset_v)
    got = zero.inp_current_a - measured.inp_offset_current_a
    assert abs(got - expected) <= PHASE90_MODEL_TOLERANCE * full, (got, expected, full)


def test_zero_crossings_on_the_edges_draw_no_signal_charge(measured, cin_ac_f):
    c90 = measured.cin_phase90_f
    assert abs(c90) < PHASE90_LIMIT * cin_ac_f, (f"phase 90 reads {c90 * 1e15:+.2f} fF against "
                                                 f"C_IN {cin_ac_f * 1e15:.2f} fF: phases swapped?")
    assert abs(c90 - measured.cin_phase90_expected_f) < PHASE90_MODEL_TOLERANCE * cin_ac_f
