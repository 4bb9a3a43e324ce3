"""Independent cross-checks of the chopper op-amp's residual offset (tt, schematic).

The offset bench draws each seed's mismatch with `setseed N; mc_source` inside one .control
loop and averages a chopped transient of the loop at gain 10 (inp from an ideal source, inn
from R_F || R_G = 9 kOhm), referred to the input by the gain.

Static offsets: every seed is simulated again in a process of its own, `.option seed=N`, with
the clocks as DC sources (another deck, another analysis). They must be the offset bench's
own static values (the same draw, phases not swapped).

Chopped residual: on the redesign it is almost all dynamic (the static phase mean is about
-0.6 uV of about -7.6). The bias bench (input_charge.py, bench_input_bias.spice) is another
circuit: the amplifier open loop under a slow servo, inn fed with the same 9 kOhm from an
ideal source, no R_F, no R_G, no gain to divide by. The mean voltage of that source is the
residual offset at this source imbalance; charge meters on both pins give the mean input
currents. That catches a factor of 2 or a wrong sign in the referral, a chopped value that
is a static phase (a swapped or stuck phase) and a seed that draws another sample.

Why not the bias current alone. The chopped residual is, exactly (KCL at inn, averaged),
the mean pin differential plus (R_F || R_G) * I_inn. The simple model takes the first as the
static phase mean (p1 + p2)/2 and I_inn from a bench with ideal sources. Measured (tt,
nominal): with both pins on ideal sources I_inn = -0.4 pA (the chopper pumps nothing: the
charge the switches leave is reset from equal sources), so the model gives -0.74 uV against
-7.61. With 9 kOhm on inn, I_inn = -230 pA (+234 into inp: charge pumped from inn to inp), and
9 kOhm * I_inn = -2.07 uV: with the static phase mean, -2.81 uV, still 63 % short. The rest
is the pin differential: the switch charge reset through 9 kOhm at every edge makes spikes
on inn that the input chopper demodulates, the mean pin voltage v(inn) - v(cm) = -6.13 uV
of which only -0.75 is static. Nor is the dynamic part proportional to the imbalance: at
gain 10 with R_F || R_G = 4.5 / 9 / 18 / 36 kOhm the residual was -5.23 / -7.61 / -11.55 /
-18.95 uV, so doubling the imbalance multiplied the dynamic part by 1.53-1.68, not 2.
"""
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches, input_charge, offset
from chopflow import ngspice
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"
# the same continuation as the offset bench (source stepping, gminsteps=0), so that the
# comparison tests the draw, not the solver's path: by other paths the same seed's operating
# point moved by up to 1e-3 of the value (ngspice's reltol)
STATIC_REL, STATIC_ABS_UV = 1e-4, 0.05
# Chopped residual (offset bench) against the bias bench's source voltage, as the ratio
# bench / bias - 1. Measured (tt, schematic): systematic -7.61 against -8.22 uV (-7.5 %),
# the mean over seeds 1-10 -7.66 against -8.35 uV (-8.3 %). The shortfall is physical: in
# the closed loop R_F carries the output's chopping transients back to inn, and the bias
# bench's servo filters them out. At 9 kOhm and gain 1 / 2 / 10 / 30 / 100 / 300 the
# closed-loop residual was -5.80 / -6.75 / -7.61 / -7.85 / -8.07 / -8.12 uV, tending to the
# bias bench's -8.22. On planted faults (nominal section) the two moved together: input
# switch on inp 4x wide -2.52 against -2.98 uV (-15.5 %), on inn 4x wide -26.70 against
# -27.49 (-2.9 %), all four 2x wide -17.92 against -19.05 (-5.9 %). 20 % keeps about 12 % of
# margin on today's amplifier; a factor of 2 reads -54 % or +85 %, a sign error -190 %.
SYSTEMATIC_TOLERANCE = 0.20
# Seed by seed, measured -16.5 % .. +0.7 %. The spread is the chopped offset of the pair:
# bench - bias = +0.71 uV + 0.00097 * (p1 - p2)/2 (correlation 0.90; (p1 - p2)/2 runs from
# -736 to +653 uV over seeds 1-10), the closed loop at gain 10 leaving 0.17 % of it in the
# residual, the bias bench 0.07 %. 30 % keeps about 13 % of margin on the worst seed; one
# seed off by a factor of 2 still reads -50 % or +67 % or more.
SEED_TOLERANCE = 0.30
# The bias bench's operating point (switches held in phase 1) against the offset bench's
# static phase-1 offset, seed by seed: measured within 9e-4 (0.11 uV at most), its servo
# reaching it by another path (gmin stepping) than the offset bench (source stepping).
# The other phase moves it by 4 uV (seed 10) to 1.5 mV, another seed's draw by 14 uV or more.
BIAS_DRAW_REL, BIAS_DRAW_ABS_UV = 3e-3, 0.05
# Mean pin currents: what flows into inp flows out of inn (the chopper pumps charge between
# them) but for the static leakage, measured +4.2 pA in sum (the .op reads 2-4.5 pA a pin),
# against 226-257 pA a pin.
LEAKAGE_SUM_A = 10e-12
# The meter on inn against Ohm's law on R_S (mean v(inn_source) - v(inn)): measured 1.4 %.
METER_TOLERANCE = 0.05


def static_deck(seed: int) -> str:
    # the difference out - cm is printed, not the two node voltages: six digits of 0.5 V
    # would round the offset to 0.1 uV at the input
    analysis = "\n".join([f".option seed={seed}", ".options gminsteps=0", ".control",
                          "op", "let out_cm_v = v(out) - v(cm)", 'echo "FIGURE p1_out_cm_v $&out_cm_v"',
                          benches.static_phase_alters("p2"),
                          "op", "let out_cm_v = v(out) - v(cm)", 'echo "FIGURE p2_out_cm_v $&out_cm_v"', ".endc"])
    return benches.closed_loop_deck(NETLIST, "tt_mm", benches.static_clocks("p1"),
                                    benches.feedback(offset.GAIN), analysis)


@pytest.fixture(scope="module")
def runs(tmp_path_factory, healthy_offset_tt):
    need_kit("ngspice")
    root = tmp_path_factory.mktemp("offset_xcheck")
    data = healthy_offset_tt
    seeds = data["seeds"]
    results = ngspice.run_many([(static_deck(s), root / f"seed_{s}", "static") for s in seeds])
    static = {}
    for s, r in zip(seeds, results):
        assert r.returncode == 0 and not r.unparsed, r.log
        static[s] = {p: 1e6 * r.figures[f"{p}_out_cm_v"] / offset.GAIN for p in ("p1", "p2")}
    return data["corners"]["tt"], static


def test_the_static_offsets_are_the_same_draw(runs):
    bench, static = runs
    for k, s in enumerate(bench["per_seed"]["seed"]):
        for p in ("p1", "p2"):
            assert bench["per_seed"][f"static_{p}_uv"][k] == pytest.approx(static[s][p], rel=STATIC_REL, abs=STATIC_ABS_UV), (s, p)


def test_the_phases_are_not_swapped(runs):
    """Phase 1 of the offset bench is phi1 high, as in the static deck: seed by seed the
    two phases differ by millivolts, so a swap would show at once."""
    bench, static = runs
    seeds = bench["per_seed"]["seed"]
    p1 = np.array([static[s]["p1"] for s in seeds])
    p2 = np.array([static[s]["p2"] for s in seeds])
    assert np.min(np.abs(p1 - p2)) > 10 * STATIC_ABS_UV
    assert np.allclose(bench["per_seed"]["static_p1_uv"], p1, rtol=STATIC_REL, atol=STATIC_ABS_UV)


# ---------------------------------------------------------------- chopped residual

def residual_agrees(bench_uv: float, predicted_uv: float, tolerance: float) -> bool:
    """The offset bench's chopped residual against the bias bench's, as a ratio."""
    return abs(bench_uv / predicted_uv - 1) <= tolerance


@pytest.fixture(scope="module")
def bias(tmp_path_factory, healthy_offset_tt):
    """The bias bench at tt: the nominal section and every seed of the offset bench, one
    process each (about 1 CPU s a run)."""
    need_kit("ngspice")
    seeds = healthy_offset_tt["seeds"]
    results = ngspice.run_many(input_charge.bias_jobs(NETLIST, tmp_path_factory.mktemp("input_bias"), seeds))
    figures = input_charge.bias_results(results, seeds)
    bench = healthy_offset_tt["corners"]["tt"]
    for key, f in figures.items():
        chopped = bench["systematic"]["chopped_uv"] if key is None else \
            bench["per_seed"]["chopped_uv"][bench["per_seed"]["seed"].index(key)]
        print(f"{'nominal' if key is None else f'seed {key}':8s} offset bench {chopped:+7.3f} uV, bias bench "
              f"{1e6 * f.source_v:+7.3f} uV (pin {1e6 * f.pin_v:+7.3f}, R_S I_inn {1e6 * f.bias_drop_v:+6.3f}; "
              f"I_inp {1e12 * f.inp_current_a:+7.1f} pA, I_inn {1e12 * f.inn_current_a:+7.1f} pA)")
    return bench, figures


def test_the_bias_bench_is_the_same_draw_in_phase_1(bias):
    bench, figures = bias
    assert 1e6 * figures[None].static_source_v == pytest.approx(
        bench["systematic"]["static_p1_uv"], rel=BIAS_DRAW_REL, abs=BIAS_DRAW_ABS_UV)
    for k, s in enumerate(bench["per_seed"]["seed"]):
        assert 1e6 * figures[s].static_source_v == pytest.approx(
            bench["per_seed"]["static_p1_uv"][k], rel=BIAS_DRAW_REL, abs=BIAS_DRAW_ABS_UV), s


def currents_conserved(f: input_charge.BiasFigures) -> bool:
    """What flows into inp flows out of inn but for the leakage, and more than that flows."""
    return (abs(f.inp_current_a + f.inn_current_a) < LEAKAGE_SUM_A
            and abs(f.inn_current_a) > 10 * LEAKAGE_SUM_A)


def meter_agrees(f: input_charge.BiasFigures) -> bool:
    """The charge meter on inn against the mean drop across R_S."""
    return abs(f.bias_drop_v / (f.source_v - f.pin_v) - 1) < METER_TOLERANCE


def test_the_bias_bench_meters_the_pin_currents(bias):
    """Both pins' mean currents are measured, not the integrators' drift; the amplifier
    stayed linear."""
    _, figures = bias
    for key, f in figures.items():
        assert 0.3 < f.out_min_v and f.out_max_v < benches.VDD_V - 0.3, (key, f)
        assert currents_conserved(f), (key, f)
        assert meter_agrees(f), (key, f.bias_drop_v, f.source_v - f.pin_v)


def test_the_meter_gates_have_an_edge_on_each_side(bias):
    _, figures = bias
    f = figures[None]
    for side in (-1, 1):
        inside = replace(f, inp_current_a=-f.inn_current_a + side * 0.99 * LEAKAGE_SUM_A)
        outside = replace(f, inp_current_a=-f.inn_current_a + side * 1.01 * LEAKAGE_SUM_A)
        assert currents_conserved(inside) and not currents_conserved(outside)
        drop_a = (f.source_v - f.pin_v) / f.source_ohm
        assert meter_agrees(replace(f, inn_current_a=drop_a * (1 + side * 0.99 * METER_TOLERANCE)))
        assert not meter_agrees(replace(f, inn_current_a=drop_a * (1 + side * 1.01 * METER_TOLERANCE)))
    # what the 1e15-Ohm integrator read with gminsteps=0 (input_charge.py): -1.8 nA into both pins
    assert not currents_conserved(replace(f, inp_current_a=-1.82e-9, inn_current_a=-1.83e-9))
    # a pin that draws no more than the leakage is not a measured bias current
    assert not currents_conserved(replace(f, inp_current_a=5e-12, inn_current_a=-0.4e-12))


def test_chopped_residual_is_the_bias_bench_source_voltage(bias):
    bench, figures = bias
    seeds = bench["per_seed"]["seed"]
    chopped = np.array(bench["per_seed"]["chopped_uv"])
    predicted = np.array([1e6 * figures[s].source_v for s in seeds])
    systematic = bench["systematic"]["chopped_uv"]
    assert residual_agrees(systematic, 1e6 * figures[None].source_v, SYSTEMATIC_TOLERANCE), \
        (systematic, 1e6 * figures[None].source_v)
    assert residual_agrees(chopped.mean(), predicted.mean(), SYSTEMATIC_TOLERANCE), (chopped, predicted)
    for s, c, p in zip(seeds, chopped, predicted):
        assert residual_agrees(c, p, SEED_TOLERANCE), (s, c, p)


def test_the_residual_gate_has_an_edge_on_each_side(bias):
    """On today's measured values: just inside each tolerance passes, just outside fails, and
    what the cross-check is there to catch fails by far."""
    bench, figures = bias
    for tolerance in (SYSTEMATIC_TOLERANCE, SEED_TOLERANCE):
        for key, f in figures.items():
            p = 1e6 * f.source_v
            for side in (-1, 1):
                assert residual_agrees(p * (1 + side * 0.99 * tolerance), p, tolerance)
                assert not residual_agrees(p * (1 + side * 1.01 * tolerance), p, tolerance)
    for k, s in enumerate(bench["per_seed"]["seed"]):
        chopped, p = bench["per_seed"]["chopped_uv"][k], 1e6 * figures[s].source_v
        p1, p2 = bench["per_seed"]["static_p1_uv"][k], bench["per_seed"]["static_p2_uv"][k]
        for wrong in (2 * chopped, chopped / 2, -chopped,   # a factor of 2 in the referral, a sign
                      p1, p2,                              # a stuck or swapped phase: a static offset
                      (p1 + p2) / 2):                      # the dynamic part lost
            assert not residual_agrees(wrong, p, SEED_TOLERANCE), (s, wrong, p)
        # the draw gate: this seed's phase 1 passes (test above), its phase 2 does not
        assert 1e6 * figures[s].static_source_v != pytest.approx(p2, rel=BIAS_DRAW_REL, abs=BIAS_DRAW_ABS_UV), s
