"""Independent cross-checks of the chopper op-amp (tt, schematic): the residual offset here,
the other reported figures of the short sign-off further down (their own notes there).

The offset bench draws each seed's mismatch with `setseed N; mc_source` inside one .control
loop and averages a chopped transient of the loop at gain 10 (inp from an ideal source, inn
from R_F || R_G = 9 kOhm), referred to the input by the gain.

Static offsets: every seed is simulated again in a process of its own, `.option seed=N`, with
the clocks as DC sources (another deck, another analysis). They must be the offset bench's
own static values (the same draw, phases not swapped).

Chopped residual: on the redesign it is almost all dynamic (the static phase mean is about
-0.76 uV of about -7.2). The bias bench (input_charge.py, bench_input_bias.spice) is another
circuit: the amplifier open loop under a slow servo, inn fed with the same 9 kOhm from an
ideal source, no R_F, no R_G, no gain to divide by. The mean voltage of that source is the
residual offset at this source imbalance; charge meters on both pins give the mean input
currents. That catches a factor of 2 or a wrong sign in the referral, a chopped value that
is a static phase (a swapped or stuck phase) and a seed that draws another sample.

Why not the bias current alone. The chopped residual is, exactly (KCL at inn, averaged),
the mean pin differential plus (R_F || R_G) * I_inn. The simple model takes the first as the
static phase mean (p1 + p2)/2 and I_inn from a bench with ideal sources. Measured (tt,
nominal, on the phases and tolerances before 5150a9b and d4fd18d; today the bias bench reads
I_inn = -221 pA, 9 kOhm * I_inn = -1.99 uV and the mean pin voltage -5.69 uV of a -7.68 uV
source voltage, the offset bench -7.17 uV): with both pins on ideal sources I_inn = -0.4 pA (the chopper pumps nothing: the
charge the switches leave is reset from equal sources), so the model gives -0.74 uV against
-7.61. With 9 kOhm on inn, I_inn = -230 pA (+234 into inp: charge pumped from inn to inp), and
9 kOhm * I_inn = -2.07 uV: with the static phase mean, -2.81 uV, still 63 % short. The rest
is the pin differential: the switch charge reset through 9 kOhm at every edge makes spikes
on inn that the input chopper demodulates, the mean pin voltage v(inn) - v(cm) = -6.13 uV
of which only -0.75 is static. Nor is the dynamic part proportional to the imbalance: at
gain 10 with R_F || R_G = 4.5 / 9 / 18 / 36 kOhm the residual was -5.23 / -7.61 / -11.55 /
-18.95 uV, so doubling the imbalance multiplied the dynamic part by 1.53-1.68, not 2.
"""
import json
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches, current_noise_prediction, input_charge, offset
from chopflow import measure, ngspice
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"
# the same continuation and static tolerances as the offset bench (source stepping,
# gminsteps=0: its .options cards; offset.STATIC_OPTIONS), so that the comparison tests the
# draw, not the solver's path: by other paths the
# same seed's operating point moved by up to 1e-3 of the value (ngspice's reltol)
STATIC_REL, STATIC_ABS_UV = 1e-4, 0.05
# Chopped residual (offset bench) against the bias bench's source voltage, as the ratio
# bench / bias - 1. Measured (tt, schematic, both benches at reltol 1e-5 and chgtol 1e-16,
# equal phases): systematic -7.17 against -7.68 uV (-6.6 %), the mean over seeds 1-10 -7.20
# against -7.80 uV (-7.6 %). The shortfall is physical: in the closed loop R_F carries the
# output's chopping transients back to inn, and the bias bench's servo filters them out.
# Before 5150a9b and d4fd18d (unequal phases, ngspice's default tolerances, which put both benches
# 0.5-0.7 uV low) the systematic read -7.61 against -8.22 uV; then, at 9 kOhm and gain 1 / 2 /
# 10 / 30 / 100 / 300, the closed-loop residual was -5.80 / -6.75 / -7.61 / -7.85 / -8.07 /
# -8.12 uV, tending to the bias bench's -8.22, and on planted faults (nominal section) the two
# moved together: input switch on inp 4x wide -2.52 against -2.98 uV (-15.5 %), on inn 4x wide
# -26.70 against -27.49 (-2.9 %), all four 2x wide -17.92 against -19.05 (-5.9 %). 20 % keeps
# about 13 % of margin on today's amplifier; a factor of 2 reads -54 % or +85 %, a sign error
# -190 %.
SYSTEMATIC_TOLERANCE = 0.20
# Seed by seed, measured -14.1 % .. -3.6 % (seeds 1-10, as above). bench - bias = +0.58 uV
# - 0.00041 * (p1 - p2)/2 (correlation -0.78; (p1 - p2)/2 runs from -736 to +653 uV), most of
# it seed 9 (-6.77 against -7.88 uV). With the old unequal phases the closed loop left
# +0.17 % of (p1 - p2)/2 in the residual and the spread read -16.5 % .. +0.7 %. 30 % keeps
# about 16 % of margin on the worst seed; one seed off by a factor of 2 still reads -50 % or
# +67 % or more.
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


def offset_bench_options() -> list:
    """The offset bench's options for its static points: its .options cards, read from its
    analysis fragment, and the tolerances it sets for the static points (offset.py): not a copy."""
    text = (ROOT / "blocks" / "chopper_opamp" / "analysis_offset_mc.spice").read_text()
    return [line for line in text.splitlines() if line.lower().startswith(".options")] + \
        [f".options {offset.STATIC_OPTIONS}"]


def static_deck(seed: int) -> str:
    # the difference out - cm is printed, not the two node voltages: six digits of 0.5 V
    # would round the offset to 0.1 uV at the input
    analysis = "\n".join([f".option seed={seed}", *offset_bench_options(), ".control",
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
    # the re-draw took the bench's continuation, not the simulator's default
    assert "gminsteps=0" in " ".join(offset_bench_options())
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


# ====================================================================================
# The reported figures of the short sign-off (tt, schematic), each measured again by
# another simulation: supply current, GBW and phase margin, DC gain, closed-loop gain, the
# worse phase, and the area from the GDS. The flow's figures come from its records
# (build/chopper_opamp/steps/sim_schematic.json, signoff.json), never from a rerun of its
# benches.
# ====================================================================================

BUILD = ROOT / "build" / "chopper_opamp"
SIM_RECORD = BUILD / "steps" / "sim_schematic.json"
SIGNOFF = BUILD / "signoff.json"
GDS = BUILD / "layout" / "chopper_opamp.gds"
TT = benches.TYPICAL_CORNER
PHASES = tuple(benches.STATIC_PHASES)
# the follower's response: 10 kHz (flat) to 100 MHz (past its -3 dB point and f_n, also on the
# quarter-Miller amplifier); at 100 points a decade the crossing moved by 3e-7 and the phase
# margin by 0.001 deg against 200
CHECK_F_START_HZ, CHECK_F_STOP_HZ, LOOP_POINTS_PER_DEC = 1e4, 1e8, 100
# the gain-10 loop read at 10 Hz: its bandwidth is about 400 kHz, and 1 mHz, 1 Hz and 10 Hz
# read the same to 1e-9 (static phases, tt)
CL_GAIN_READ_HZ = 10.0
# the .dc sweeps of the DC gain (analysis_dc_gain.spice), each 40 steps: coarse over +-4 uV
# (the static offset of the schematic is 0.77 uV), medium over +-0.3 uV around the coarse
# crossing (within one coarse step), fine over +-20 nV around the medium one (output within
# about +-27 mV of the balance, 1.4 mV a step)
DC_COARSE_V, DC_MEDIUM_V, DC_FINE_V, DC_STEPS = 4e-6, 0.3e-6, 20e-9, 40
DC_RELTOL = 1e-6


def record_figures(path: Path = SIM_RECORD) -> dict:
    """The flow's figures at tt, schematic: name -> value (per-phase names included)."""
    assert path.is_file(), f"{path} missing: the flow's sim_schematic step writes it"
    figs = json.loads(path.read_text())["details"]["figures"]
    return {f["name"]: f["value"] for f in figs if f["corner"] == TT and f["view"] == "schematic"}


def response_deck(netlist: Path, phase: str, feedback_cards: str, f_start: float, f_stop: float,
                  points_per_dec: int) -> str:
    return benches.closed_loop_deck(netlist, TT, benches.static_clocks(phase), feedback_cards,
                                    benches.analysis_fragment("ac_response", dict(
                                        POINTS_PER_DEC=points_per_dec, F_START_HZ=f"{f_start:g}",
                                        F_STOP_HZ=f"{f_stop:g}", DATA="response")))


def follower_deck(netlist: Path, phase: str) -> str:
    """Unity-gain follower: inn tied to out by a 0 V source, R_G open."""
    return response_deck(netlist, phase, current_noise_prediction.feedback_cards(1),
                         CHECK_F_START_HZ, CHECK_F_STOP_HZ, LOOP_POINTS_PER_DEC)


def supply_deck(netlist: Path) -> str:
    """The chopped closed loop at gain 10, input at the common mode, the short form's counts."""
    period, form = benches.chop_period_s(), benches.FORMS["short"]
    tstep = period / form.points_per_period
    return benches.closed_loop_deck(
        netlist, TT, benches.chopped_clocks(period), benches.feedback(benches.CLOSED_LOOP_GAIN),
        benches.analysis_fragment("supply_current", dict(
            TSTEP_S=tstep, TSTOP_S=(form.settle_periods + form.measure_periods) * period, TMAX_S=tstep,
            RAW="supply.raw")))


def low_frequency_deck(netlist: Path) -> str:
    """The open loop as the flow drives it (inn through 1 GH / 1 GF), phase 1, read from
    1 mHz to 10 Hz: where the DC gain is flat and where the dominant pole bends it."""
    return benches.open_loop_bench(netlist, TT, "dc_feedback", benches.analysis_fragment("ac_response", dict(
        POINTS_PER_DEC=10, F_START_HZ="1m", F_STOP_HZ="10", DATA="response")))


def dc_gain_deck(netlist: Path, phase: str) -> str:
    return benches.open_loop_bench(netlist, TT, "held", benches.analysis_fragment("dc_gain", dict(
        RELTOL=f"{DC_RELTOL:g}", PHASE_ALTERS=benches.static_phase_alters(phase),
        COARSE_V=f"{DC_COARSE_V:g}", COARSE_STEP_V=f"{2 * DC_COARSE_V / DC_STEPS:g}",
        MEDIUM_V=f"{DC_MEDIUM_V:g}", MEDIUM_STEP_V=f"{2 * DC_MEDIUM_V / DC_STEPS:g}",
        FINE_V=f"{DC_FINE_V:g}", FINE_STEP_V=f"{2 * DC_FINE_V / DC_STEPS:g}", DATA="sweep")))


def follower_figures(run_dir: Path) -> dict:
    """The follower's two readings: the loop gain T = H / (1 - H) (exact for a unity loop),
    and the second-order model (f_n, zeta) with its crossover and phase margin."""
    f, H = measure.read_ac(run_dir / "response")
    fc, pm = measure.unity_crossing(f, H / (1 - H))
    f_n, zeta = measure.second_order_fit(f, H)
    model = measure.two_pole_loop(zeta)
    return dict(loop_gbw_hz=fc, loop_pm_deg=pm, f3db_hz=measure.minus_3db(f, H), f_n_hz=f_n, zeta=zeta,
                model_gbw_hz=model["crossover"] * f_n, model_pm_deg=model["phase_margin_deg"])


def slope_at_balance(x: np.ndarray, unbalance: np.ndarray) -> tuple[float, float]:
    """(slope, rms residual) of v(out) - v(inn) against the input at its zero: a cubic fit
    over the fine sweep (the gain moves by 0.7 % per mV of output, so the slope is taken
    where the .ac bench's operating point is, out = inn, not as a mean over the sweep)."""
    xm, xs = x.mean(), np.ptp(x) / 2
    c = np.polyfit((x - xm) / xs, unbalance, 3)
    x0 = np.interp(0.0, unbalance, (x - xm) / xs)
    for _ in range(3):
        x0 -= np.polyval(c, x0) / np.polyval(np.polyder(c), x0)
    resid = unbalance - np.polyval(c, (x - xm) / xs)
    return float(np.polyval(np.polyder(c), x0) / xs), float(np.sqrt(np.mean(resid ** 2)))


@pytest.fixture(scope="module")
def flow_record():
    need_kit()
    figs = record_figures()
    missing = [f"{n}_{p}" for n in benches.PHASE_FIGURES for p in PHASES if f"{n}_{p}" not in figs]
    assert not missing, f"{missing} not in {SIM_RECORD}: run make -C blocks/chopper_opamp sim_schematic"
    return figs


@pytest.fixture(scope="module")
def independent(tmp_path_factory):
    """Every independent run at tt, in one batch: the chopped supply transient, and per static
    phase the follower's .ac, the gain-10 loop's .ac and the open loop's .dc sweeps."""
    need_kit("ngspice")
    assert NETLIST.is_file(), f"{NETLIST} missing: the flow's netlist step writes it"
    root = tmp_path_factory.mktemp("figures_xcheck")
    jobs = [(supply_deck(NETLIST), root / "supply", "supply"),
            (low_frequency_deck(NETLIST), root / "open_loop_lf", "open_loop_lf")]
    for p in PHASES:
        jobs += [(follower_deck(NETLIST, p), root / f"follower_{p}", f"follower_{p}"),
                 (response_deck(NETLIST, p, benches.feedback(benches.CLOSED_LOOP_GAIN), CL_GAIN_READ_HZ,
                                CL_GAIN_READ_HZ, 1), root / f"gain10_{p}", f"gain10_{p}"),
                 (dc_gain_deck(NETLIST, p), root / f"dc_gain_{p}", f"dc_gain_{p}")]
    runs = {r.name: r for r in ngspice.run_many(jobs)}
    for r in runs.values():
        assert r.returncode == 0 and not r.unparsed, r.log
    out = {"cpu_s": {n: r.cpu_s for n, r in runs.items()}}
    tr = measure.read_traces(runs["supply"].run_dir / "supply.raw", ["i(vdd)"])
    form = benches.FORMS["short"]
    f, A = measure.read_ac(runs["open_loop_lf"].run_dir / "response")
    out["open_loop_lf"] = (f, A)
    out["chopped_supply_ua"] = 1e6 * measure.mean_over_periods(
        tr["time"], -tr["i(vdd)"], benches.CHOP_HZ, form.settle_periods, form.measure_periods)
    for p in PHASES:
        fol = runs[f"follower_{p}"]
        out[p] = dict(follower_figures(fol.run_dir), static_supply_ua=1e6 * fol.figures["supply_current_a"])
        f, H = measure.read_ac(runs[f"gain10_{p}"].run_dir / "response")
        assert f[0] == pytest.approx(CL_GAIN_READ_HZ)
        out[p]["ac_closed_loop_gain"] = float(abs(H[0]))
        sweep = np.loadtxt(runs[f"dc_gain_{p}"].run_dir / "sweep", ndmin=2)
        out[p]["dc_sweep"] = sweep
        out[p]["dc_slope"], out[p]["dc_fit_rms_v"] = slope_at_balance(sweep[:, 0], sweep[:, 1])
        out[p]["dc_balance_v"] = runs[f"dc_gain_{p}"].figures["balance_v"]
    print("CPU s:", {n: round(c, 2) for n, c in out["cpu_s"].items()})
    return out


# ---------------------------------------------------------------- 1. supply current

# Chopped transient mean (gain 10, input at the common mode, 2 + 4 periods) against the
# open-loop bench's .op, as a ratio. Measured (tt): 182.7309 against 182.730 uA (+5e-6; the
# record holds six digits): the chopping moves the supply by nothing measurable, its
# switches' gate charge coming from the clock sources. 3 %, far above that and under the
# 5.5 % of the 10 uA bias branch left out, still catches that branch, a factor of 2, mA for uA.
SUPPLY_TOLERANCE = 0.03


def supply_agrees(reported_ua: float, measured_ua: float, tolerance: float = SUPPLY_TOLERANCE) -> bool:
    return abs(measured_ua / reported_ua - 1) <= tolerance


def test_supply_current_is_the_chopped_mean(flow_record, independent):
    reported, chopped = flow_record["supply_current_ua"], independent["chopped_supply_ua"]
    print(f"supply: reported {reported:.4f} uA (.op, phases {flow_record['supply_current_ua_p1']:.4f} / "
          f"{flow_record['supply_current_ua_p2']:.4f}), chopped mean {chopped:.4f} uA "
          f"({chopped / reported - 1:+.2e})")
    assert supply_agrees(reported, chopped), (reported, chopped)


def test_the_supply_gate_has_an_edge_on_each_side(flow_record, independent):
    r = flow_record["supply_current_ua"]
    for side in (-1, 1):
        assert supply_agrees(r, r * (1 + side * 0.99 * SUPPLY_TOLERANCE))
        assert not supply_agrees(r, r * (1 + side * 1.01 * SUPPLY_TOLERANCE))
    m = independent["chopped_supply_ua"]
    for wrong in (2 * r, r / 2, r - 1e6 * benches.IBIAS_A, 1e-3 * r):
        assert not supply_agrees(wrong, m), wrong


# ---------------------------------------------------------------- 2. GBW and phase margin

# (a) The follower's loop gain T = H / (1 - H) against the open-loop bench: GBW as a ratio,
# phase margin in degrees. Measured (tt, both phases alike): 4.012 against 4.260 MHz
# (-5.8 %), 80.85 against 79.30 deg (+1.55). The follower is another loop: its inn loads out
# (an ideal buffer from out to inn instead of the wire: 4.181 MHz, so -4.0 % is that load)
# and moves the pair's common mode with the input (-1.7 %), and the flow reads its crossing
# between points 20 a decade apart (+0.17 % against 200 a decade). On the quarter-Miller
# amplifier: 8.296 against 8.667 MHz (-4.3 %), 17.28 against 16.32 deg (+0.96). 8 % and
# 2.5 deg keep about 2 % and 1 deg of margin; a factor of 2 in GBW, the follower's -3 dB
# point read as GBW (+27 %) or the second-order model's phase margin (-7.65 deg) fail.
LOOP_GBW_TOLERANCE = 0.08
LOOP_PM_TOLERANCE_DEG = 2.5
# (b) The second-order mapping. A two-pole loop with the reported phase margin has a
# follower bandwidth of r(PM) times its crossover (1.243 at 79.3 deg): the follower's
# -3 dB point against GBW r(PM), as a ratio, measured 5.400 against 5.293 MHz (+2.0 %), on
# the quarter-Miller amplifier 12.94 against 13.55 MHz (-4.5 %). The model fitted at the
# follower's -90 deg point (f_n 8.15 MHz, zeta 0.846) puts the crossover at 4.571 MHz
# (+7.3 %; quarter Miller 8.308 against 8.667, -4.1 %) and the phase margin at 71.66 deg
# (-7.65 deg; quarter Miller 16.48 against 16.32, +0.16). The real loop is not second order:
# its nulling-resistor zero and further poles shape the phase between the crossover and f_n,
# twice the crossover on the healthy amplifier, where the model reads the loop; on the
# quarter-Miller amplifier the two coincide and the model is close. The tolerances hold both
# amplifiers with 5.5 % (-3 dB point), 2.7 % (crossover) and 2.35 deg (phase margin) of
# margin and still fail a factor of 2 in GBW (-50 %, +100 %) and in phase margin (40 or
# 159 deg), and the quarter-Miller phase margin (16 deg) against the healthy model.
F3DB_TOLERANCE = 0.10
MODEL_GBW_TOLERANCE = 0.10
MODEL_PM_TOLERANCE_DEG = 10.0


def ratio_agrees(reported: float, measured: float, tolerance: float) -> bool:
    """measured / reported - 1 within the tolerance: GBW (exact loop and model crossover)."""
    return abs(measured / reported - 1) <= tolerance


def degrees_agree(reported_deg: float, measured_deg: float, tolerance_deg: float) -> bool:
    """A phase margin within the tolerance, in degrees."""
    return abs(measured_deg - reported_deg) <= tolerance_deg


def bandwidth_agrees(reported_gbw_hz: float, reported_pm_deg: float, f3db_hz: float,
                     tolerance: float = F3DB_TOLERANCE) -> bool:
    """The follower's -3 dB point against the reported GBW times the two-pole loop's
    bandwidth-to-crossover ratio at the reported phase margin."""
    model = measure.two_pole_loop(measure.two_pole_zeta(reported_pm_deg))
    return ratio_agrees(reported_gbw_hz * model["bandwidth"] / model["crossover"], f3db_hz, tolerance)


def loop_checks(reported_gbw: float, reported_pm: float, fol: dict) -> dict:
    """Every GBW and phase-margin gate on one phase's follower figures."""
    return {"loop_gbw": ratio_agrees(reported_gbw, fol["loop_gbw_hz"], LOOP_GBW_TOLERANCE),
            "loop_pm": degrees_agree(reported_pm, fol["loop_pm_deg"], LOOP_PM_TOLERANCE_DEG),
            "f3db": bandwidth_agrees(reported_gbw, reported_pm, fol["f3db_hz"]),
            "model_gbw": ratio_agrees(reported_gbw, fol["model_gbw_hz"], MODEL_GBW_TOLERANCE),
            "model_pm": degrees_agree(reported_pm, fol["model_pm_deg"], MODEL_PM_TOLERANCE_DEG)}


def _print_loop(label: str, gbw: float, pm: float, fol: dict):
    model = measure.two_pole_loop(measure.two_pole_zeta(pm))
    print(f"{label}: reported GBW {gbw / 1e6:.4f} MHz PM {pm:.2f} deg | follower T = H/(1-H): "
          f"{fol['loop_gbw_hz'] / 1e6:.4f} MHz ({fol['loop_gbw_hz'] / gbw - 1:+.2%}) {fol['loop_pm_deg']:.2f} deg "
          f"({fol['loop_pm_deg'] - pm:+.2f}) | -3 dB {fol['f3db_hz'] / 1e6:.4f} MHz against "
          f"{gbw * model['bandwidth'] / model['crossover'] / 1e6:.4f} ({fol['f3db_hz'] / (gbw * model['bandwidth'] / model['crossover']) - 1:+.2%}) | "
          f"model f_n {fol['f_n_hz'] / 1e6:.3f} MHz zeta {fol['zeta']:.3f}: {fol['model_gbw_hz'] / 1e6:.4f} MHz "
          f"({fol['model_gbw_hz'] / gbw - 1:+.2%}) {fol['model_pm_deg']:.2f} deg ({fol['model_pm_deg'] - pm:+.2f})")


def test_gbw_and_phase_margin_are_the_followers(flow_record, independent):
    """Per phase: the record's phase value against the follower in the same phase, and the
    reported (worse-phase) value against the worse of the follower's phases."""
    for p in PHASES:
        gbw, pm = flow_record[f"gbw_hz_{p}"], flow_record[f"phase_margin_deg_{p}"]
        _print_loop(f"phase {p}", gbw, pm, independent[p])
        checks = loop_checks(gbw, pm, independent[p])
        assert all(checks.values()), (p, checks)
    worst = {k: benches.worst_phase(name, {p: independent[p][k] for p in PHASES})
             for k, name in (("loop_gbw_hz", "gbw_hz"), ("loop_pm_deg", "phase_margin_deg"))}
    assert ratio_agrees(flow_record["gbw_hz"], worst["loop_gbw_hz"], LOOP_GBW_TOLERANCE)
    assert degrees_agree(flow_record["phase_margin_deg"], worst["loop_pm_deg"], LOOP_PM_TOLERANCE_DEG)


def test_the_loop_gates_have_an_edge_on_each_side(flow_record, independent):
    gbw, pm = flow_record["gbw_hz"], flow_record["phase_margin_deg"]
    for side in (-1, 1):
        for tol in (LOOP_GBW_TOLERANCE, MODEL_GBW_TOLERANCE):
            assert ratio_agrees(gbw, gbw * (1 + side * 0.99 * tol), tol)
            assert not ratio_agrees(gbw, gbw * (1 + side * 1.01 * tol), tol)
        for tol in (LOOP_PM_TOLERANCE_DEG, MODEL_PM_TOLERANCE_DEG):
            assert degrees_agree(pm, pm + side * 0.99 * tol, tol)
            assert not degrees_agree(pm, pm + side * 1.01 * tol, tol)
        model = measure.two_pole_loop(measure.two_pole_zeta(pm))
        f3 = gbw * model["bandwidth"] / model["crossover"]
        assert bandwidth_agrees(gbw, pm, f3 * (1 + side * 0.99 * F3DB_TOLERANCE))
        assert not bandwidth_agrees(gbw, pm, f3 * (1 + side * 1.01 * F3DB_TOLERANCE))
    for p in PHASES:
        fol = independent[p]
        for wrong in (2 * gbw, gbw / 2, fol["f3db_hz"]):          # a factor of 2; the -3 dB point as GBW
            assert not ratio_agrees(wrong, fol["loop_gbw_hz"], LOOP_GBW_TOLERANCE), wrong
        for wrong in (2 * gbw, gbw / 2):
            assert not ratio_agrees(wrong, fol["model_gbw_hz"], MODEL_GBW_TOLERANCE), wrong
            assert not bandwidth_agrees(wrong, pm, fol["f3db_hz"]), wrong
        # a factor of 2, the phase at the crossing for the margin, the model's margin as the loop's
        for wrong in (2 * pm, pm / 2, pm - 180, fol["model_pm_deg"]):
            assert not degrees_agree(wrong, fol["loop_pm_deg"], LOOP_PM_TOLERANCE_DEG), wrong
        for wrong in (2 * pm, pm / 2):
            assert not degrees_agree(wrong, fol["model_pm_deg"], MODEL_PM_TOLERANCE_DEG), wrong


def quarter_miller_netlist(out_dir: Path) -> Path:
    """The planted fault of tests/test_planted_faults.py: Cmiller cut to a quarter (each side
    halved) in a copy of the schematic, netlisted by xschem."""
    from chopflow.signoff import xschem_netlist
    text = (ROOT / "blocks" / "chopper_opamp" / "chopper_opamp.sch").read_text()
    quarter, n = re.subn(r"(name=Cmiller model=cap_mim_m3_1) W=(\S+) L=(\S+)",
                         lambda m: f"{m.group(1)} W={float(m.group(2)) / 2:g} L={float(m.group(3)) / 2:g}", text)
    assert n == 1, "Miller capacitor not found in the schematic"
    out_dir.mkdir(parents=True, exist_ok=True)
    sch = out_dir / "chopper_opamp.sch"
    sch.write_text(quarter)
    net = xschem_netlist.netlist(sch, out_dir / "sim", lvs=False)
    assert "W=25 L=25" in net.read_text()
    return net


def test_the_mapping_follows_the_quarter_miller_phase_margin(flow_record, independent, tmp_path):
    """On the quarter-Miller amplifier the open-loop bench (the flow's own deck) reports a
    much lower phase margin; the follower's readings follow it under the same gates."""
    need_kit("xschem", "ngspice")
    net = quarter_miller_netlist(tmp_path / "quarter")
    jobs = [(benches.open_loop_deck(net, TT, benches.FORMS["short"]), tmp_path / "open_loop", "open_loop")]
    jobs += [(follower_deck(net, p), tmp_path / f"follower_{p}", f"follower_{p}") for p in PHASES]
    runs = {r.name: r for r in ngspice.run_many(jobs)}
    for r in runs.values():
        assert r.returncode == 0 and not r.unparsed, r.log
    fault = {f["name"]: f["value"] for f in benches.open_loop_figures(runs["open_loop"].figures, TT, "schematic")}
    for p in PHASES:
        fol = follower_figures(runs[f"follower_{p}"].run_dir)
        gbw, pm = fault[f"gbw_hz_{p}"], fault[f"phase_margin_deg_{p}"]
        _print_loop(f"quarter Miller {p}", gbw, pm, fol)
        checks = loop_checks(gbw, pm, fol)
        assert all(checks.values()), (p, checks)
        # the readings moved with the fault: the healthy amplifier's fail against it
        healthy = independent[p]
        assert fol["model_pm_deg"] < healthy["model_pm_deg"] - 30, (fol["model_pm_deg"], healthy["model_pm_deg"])
        assert not degrees_agree(pm, healthy["model_pm_deg"], MODEL_PM_TOLERANCE_DEG)
        assert not degrees_agree(pm, healthy["loop_pm_deg"], LOOP_PM_TOLERANCE_DEG)
        assert not degrees_agree(flow_record[f"phase_margin_deg_{p}"], fol["model_pm_deg"], MODEL_PM_TOLERANCE_DEG)


# ---------------------------------------------------------------- 3. DC gain

# The open-loop bench's .ac reading (10 mHz, benches.DC_GAIN_READ_HZ) against the slope of the
# .dc sweep at the balance, in dB. Measured (tt): 122.955 (the record keeps three decimals)
# against 122.9548 / 122.9549 dB in phase 1 / 2. The .dc slope itself moved by 0.008 dB from
# reltol 1e-3 to 1e-6 (analysis_dc_gain.spice), and the gain moves by 0.06 dB per mV of output
# (the slope is taken at out = inn, where the .ac bench's operating point is). 0.02 dB keeps
# that spread twice over; the reading at 1 Hz, 0.39 of the 2.6 Hz pole (-0.61 dB, what the
# bench reported before), a factor of 2 (6 dB) and 10 log for 20 log fail.
DC_GAIN_TOLERANCE_DB = 0.02


def dc_gain_agrees(reported_db: float, slope: float, tolerance_db: float = DC_GAIN_TOLERANCE_DB) -> bool:
    return abs(20 * np.log10(slope) - reported_db) <= tolerance_db


def test_dc_gain_is_the_dc_sweeps_slope(flow_record, independent):
    f, A = independent["open_loop_lf"]
    gain_db = 20 * np.log10(abs(A))
    print("open loop (1 GH / 1 GF, p1): " + ", ".join(
        f"{f[i]:g} Hz {gain_db[i]:.4f} dB" for i in np.searchsorted(f, [1e-3, 1e-2, 1e-1, 1.0], side="left")))
    for p in PHASES:
        ind = independent[p]
        sweep = ind["dc_sweep"]
        reported = flow_record[f"dc_gain_db_{p}"]
        print(f"phase {p}: reported {reported:.4f} dB, .dc slope {ind['dc_slope']:.6e} = "
              f"{20 * np.log10(ind['dc_slope']):.4f} dB (balance at inp - cm = {1e6 * ind['dc_balance_v']:+.4f} uV, "
              f"output {sweep[0, 1]:+.4f} .. {sweep[-1, 1]:+.4f} V about inn, fit rms {1e6 * ind['dc_fit_rms_v']:.2f} uV)")
        # the fine sweep lies on the linear region, rising through the balance, and the cubic
        # describes it to the solver's scatter
        assert np.all(np.diff(sweep[:, 1]) > 0) and sweep[0, 1] < 0 < sweep[-1, 1]
        assert np.ptp(sweep[:, 1]) < 0.1
        assert ind["dc_fit_rms_v"] < 1e-4 * np.ptp(sweep[:, 1])
        assert dc_gain_agrees(reported, ind["dc_slope"]), (p, reported, 20 * np.log10(ind["dc_slope"]))
    worst = benches.worst_phase("dc_gain_db", {p: 20 * np.log10(independent[p]["dc_slope"]) for p in PHASES})
    assert dc_gain_agrees(flow_record["dc_gain_db"], 10 ** (worst / 20))


def test_the_dc_gain_gate_has_an_edge_on_each_side(flow_record, independent):
    r = flow_record["dc_gain_db"]
    for side in (-1, 1):
        assert dc_gain_agrees(r, 10 ** ((r + side * 0.99 * DC_GAIN_TOLERANCE_DB) / 20))
        assert not dc_gain_agrees(r, 10 ** ((r + side * 1.01 * DC_GAIN_TOLERANCE_DB) / 20))
    slope = independent["p1"]["dc_slope"]
    f, A = independent["open_loop_lf"]
    at_1hz = 20 * np.log10(abs(A[np.argmin(abs(f - 1.0))]))
    for wrong in (r + 20 * np.log10(2), r - 20 * np.log10(2),   # a factor of 2
                  r / 2,                                        # 10 log for 20 log
                  at_1hz):                                      # read on the dominant pole's shoulder
        assert not dc_gain_agrees(wrong, slope), wrong


# ---------------------------------------------------------------- 4. closed-loop gain

# The chopped transient's gain (the record: +-10 mV, whole periods) against the .ac closed
# loop at 10 Hz with the switches held, as a ratio. Measured (tt): 10.0000313 (short form;
# 10.0001084 long form) against 9.99985851 in both phases: +1.7e-5 (+2.5e-5). The static loop
# reads 1/(beta A) = 1.4e-5 under 10 (A0 halved by the 100 kOhm feedback network on the
# output); the chopped loop reads above 10 by about as much, within what its integrator moves
# it (3e-5, analysis_gain_ripple.spice). 1e-4 keeps a factor of 4; a factor of 2 and
# R_F / R_G (9) for 1 + R_F / R_G fail.
CL_GAIN_TOLERANCE = 1e-4


def closed_loop_gain_agrees(reported: float, ac_gain: float, tolerance: float = CL_GAIN_TOLERANCE) -> bool:
    return abs(reported / ac_gain - 1) <= tolerance


def test_closed_loop_gain_is_the_static_ac_gain(flow_record, independent):
    reported = flow_record["closed_loop_gain"]
    for p in PHASES:
        g = independent[p]["ac_closed_loop_gain"]
        print(f"phase {p}: chopped {reported:.8f}, .ac at {CL_GAIN_READ_HZ:g} Hz {g:.8f} ({reported / g - 1:+.2e})")
        assert closed_loop_gain_agrees(reported, g), (p, reported, g)


def test_the_closed_loop_gain_gate_has_an_edge_on_each_side(flow_record, independent):
    g = independent["p1"]["ac_closed_loop_gain"]
    for side in (-1, 1):
        assert closed_loop_gain_agrees(g * (1 + side * 0.99 * CL_GAIN_TOLERANCE), g)
        assert not closed_loop_gain_agrees(g * (1 + side * 1.01 * CL_GAIN_TOLERANCE), g)
    r = flow_record["closed_loop_gain"]
    for wrong in (2 * r, r / 2, r - 1):
        assert not closed_loop_gain_agrees(wrong, g), wrong


# ---------------------------------------------------------------- 5. the worse phase

def test_the_reported_value_is_the_worse_phase(flow_record, independent):
    """The record's reported supply is the larger of its two phases, GBW and phase margin the
    smaller; the independent per-phase figures, reduced the same way, agree with them.
    On the schematic the two phases are mirror images of one circuit: the record's phases
    agree to its six digits, the follower's figures to every digit written, the .dc slopes
    within 1.4e-5 (the solver's scatter). Here the other phase cannot be told from the
    reported one; the synthetic test below makes every figure differ between the phases."""
    rec = flow_record
    for name, pick in (("supply_current_ua", max), ("gbw_hz", min), ("phase_margin_deg", min), ("dc_gain_db", min)):
        p1, p2 = rec[f"{name}_p1"], rec[f"{name}_p2"]
        print(f"{name}: p1 {p1:.6g}, p2 {p2:.6g}, reported {rec[name]:.6g} ({pick.__name__})")
        assert rec[name] == pick(p1, p2)
    for p in PHASES:
        ind = independent[p]
        print(f"independent {p}: supply {ind['static_supply_ua']:.4f} uA, loop GBW {ind['loop_gbw_hz']:.6g} Hz, "
              f"PM {ind['loop_pm_deg']:.4f} deg, DC gain {20 * np.log10(ind['dc_slope']):.4f} dB, "
              f"closed loop {ind['ac_closed_loop_gain']:.8f}")
        assert supply_agrees(rec[f"supply_current_ua_{p}"], ind["static_supply_ua"])
    by = {k: {p: independent[p][k] for p in PHASES} for k in ("static_supply_ua", "loop_gbw_hz", "loop_pm_deg")}
    for k, v in by.items():
        print(f"{k}: p2 - p1 = {v['p2'] - v['p1']:+.3e} ({v['p2'] / v['p1'] - 1:+.1e})")
    assert supply_agrees(rec["supply_current_ua"], benches.worst_phase("supply_current_ua", by["static_supply_ua"]))
    assert ratio_agrees(rec["gbw_hz"], benches.worst_phase("gbw_hz", by["loop_gbw_hz"]), LOOP_GBW_TOLERANCE)
    assert degrees_agree(rec["phase_margin_deg"], benches.worst_phase("phase_margin_deg", by["loop_pm_deg"]),
                         LOOP_PM_TOLERANCE_DEG)


def test_on_the_extracted_view_the_worse_phase_is_told_apart():
    """The extracted view is not mirror-symmetric: there the phases differ measurably (tt:
    GBW 4.08803 against 4.08776 MHz, phase margin 80.024 against 80.010 deg), and at every
    corner the flow's reported value is the worse phase's, never the better one's."""
    path = BUILD / "steps" / "sim_extracted.json"
    need_kit()
    assert path.is_file(), f"{path} missing: the flow's sim_extracted step writes it"
    figs = {(f["name"], f["corner"]): f["value"] for f in json.loads(path.read_text())["details"]["figures"]}
    told_apart = set()
    for corner in benches.CORNERS:
        for name in benches.PHASE_FIGURES:
            by_phase = {p: figs[(f"{name}_{p}", corner)] for p in PHASES}
            assert figs[(name, corner)] == benches.worst_phase(name, by_phase), (name, corner, by_phase)
            if by_phase["p1"] != by_phase["p2"]:
                better = (min if benches.worse(name) == "max" else max)(by_phase.values())
                assert figs[(name, corner)] != better, (name, corner)
                told_apart.add(name)
    assert {"gbw_hz", "phase_margin_deg"} <= told_apart, told_apart


# synthetic per-phase deck figures (supply in A): every figure differs between the phases
SYNTHETIC = {"supply_current_a": (180e-6, 190e-6), "gbw_hz": (4.5e6, 4.0e6),
             "phase_margin_deg": (70.0, 80.0), "dc_gain_db": (123.0, 121.0)}


@pytest.mark.parametrize("order", ["p1_first", "p2_first"])
def test_worst_phase_picks_by_the_row_in_either_order(order):
    values = {k: v if order == "p1_first" else v[::-1] for k, v in SYNTHETIC.items()}
    f = {f"{k}_{p}": v[i] for k, v in values.items() for i, p in enumerate(PHASES)}
    figs = {x["name"]: x["value"] for x in benches.open_loop_figures(f, TT, "schematic")}
    want = {"supply_current_ua": 1e6 * max(values["supply_current_a"]), "gbw_hz": min(values["gbw_hz"]),
            "phase_margin_deg": min(values["phase_margin_deg"]), "dc_gain_db": min(values["dc_gain_db"])}
    for name, (key, scale, _unit) in benches.PHASE_FIGURES.items():
        assert figs[name] == pytest.approx(want[name]), name
        # each phase's value stays under its own phase's name
        for i, p in enumerate(PHASES):
            assert figs[f"{name}_{p}"] == pytest.approx(scale * values[key][i]), (name, p)
        by_phase = {p: scale * values[key][i] for i, p in enumerate(PHASES)}
        other = (max if want[name] == min(by_phase.values()) else min)(by_phase.values())
        assert benches.worst_phase(name, by_phase) == pytest.approx(want[name]) != pytest.approx(other)


# ---------------------------------------------------------------- 6. area

# klayout.db's bounding box of the GDS's top cell against signoff.json's area_mm2, in um2:
# the layout step keeps the area rounded to 0.01 um2, so half of that is all that may differ.
# Measured: 210.2 x 101.28 um = 21289.056 um2 against 21289.06 (0.004). One nm more on either
# side is 0.1-0.2 um2.
AREA_ROUNDING_UM2 = 0.005


def area_agrees(reported_mm2: float, width_um: float, height_um: float, tolerance_um2: float = AREA_ROUNDING_UM2) -> bool:
    return abs(1e6 * reported_mm2 - width_um * height_um) <= tolerance_um2


@pytest.fixture(scope="module")
def gds_box():
    need_kit()
    import klayout.db as kdb
    assert GDS.is_file(), f"{GDS} missing: the flow's layout step writes it"
    layout = kdb.Layout()
    layout.read(str(GDS))
    tops = layout.top_cells()
    assert [c.name for c in tops] == [benches.CELL], [c.name for c in tops]
    box = tops[0].dbbox()
    return box.width(), box.height()


def signoff_area_mm2() -> float:
    assert SIGNOFF.is_file(), f"{SIGNOFF} missing: the sign-off writes it"
    figs = [f for f in json.loads(SIGNOFF.read_text())["figures"] if f["name"] == "area_mm2"]
    assert len(figs) == 1, figs
    return figs[0]["value"]


def test_area_is_the_gds_bounding_box(gds_box):
    w, h = gds_box
    reported = signoff_area_mm2()
    print(f"GDS {w:.3f} x {h:.3f} um = {w * h * 1e-6:.8f} mm2, signoff {reported:.8f} mm2")
    assert area_agrees(reported, w, h), (reported, w, h)


def test_the_area_gate_has_an_edge_on_each_side(gds_box):
    w, h = gds_box
    a = w * h * 1e-6
    for side in (-1, 1):
        assert area_agrees(a + side * 0.99e-6 * AREA_ROUNDING_UM2, w, h)
        assert not area_agrees(a + side * 1.01e-6 * AREA_ROUNDING_UM2, w, h)
    for wrong in (2 * a, a / 2, w * w * 1e-6, h * h * 1e-6, w * h, (w + 0.001) * h * 1e-6):
        assert not area_agrees(wrong, w, h), wrong
