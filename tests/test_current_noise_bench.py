"""Use case 2's bench (blocks/chopper_opamp/current_noise_bench.py): the engine's clock
states through the edges, the records that nest, the estimator's statistics, the tracking
and rise rows at their edges (min and max in both orders), and the bench's conditions
against the specification."""
import math
from dataclasses import replace

import numpy as np
import pytest
import yaml

from blocks.chopper_opamp import benches, current_noise_bench as cb
from chopflow import ngspice, spec
from chopflow import noise_sources as ns
from tests.kit_guard import need_kit

SPEC = yaml.safe_load((cb.benches.HERE.parent.parent / "spec" / "spec.yaml").read_text())
ROWS = {r["name"]: r for r in SPEC["rows"]}


# ------------------------------------------------------------------ the clock through its edges

STATES = ns.ClockStates(("p1", "p2"), (1.8, 1.5, 1.2, 1.0))


def test_a_sample_takes_the_phase_whose_clock_is_higher_and_interpolates_its_level():
    v1 = np.array([1.8, 1.65, 1.5, 1.3, 1.0, 0.5, 0.0, 0.0])
    v2 = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.35, 1.8])
    a, b, w = STATES.weights([v1, v2])
    names = STATES.names()
    # density of state k: k + 1, so the interpolated density reads the weights back
    dens = np.arange(1, len(names) + 1, dtype=float)
    got = w * dens[a] + (1 - w) * dens[b]
    # p1 1.8 -> 1; halfway 1.8/1.5 -> 1.5; 1.5 -> 2; 1.3: a third of the way 1.2 -> 1.5 -> 3 - 1/3;
    # 1.0 and below: the lowest level (4); phase 2 at 1.35: halfway 1.5/1.2 -> 6.5; 1.8 -> 5
    assert got == pytest.approx([1, 1.5, 2, 3 - 1 / 3, 4, 4, 6.5, 5])


def test_clock_states_refuse_levels_out_of_order():
    with pytest.raises(ns.NoiseSizingError):
        ns.ClockStates(("p1", "p2"), (1.2, 1.5))
    with pytest.raises(ns.NoiseSizingError):
        ns.ClockStates(("p1",), (1.8,))
    with pytest.raises(ns.NoiseSizingError):
        STATES.weights([np.zeros(3), np.zeros(4)])


def test_the_benchs_states_run_from_the_full_clock_to_below_the_switch_threshold():
    lv = cb.CLOCK_STATES.levels_v
    assert lv[0] == benches.VDD_V
    # the input switches' source sits at the common mode; below V_cm + 0.5 V an nfet with a
    # threshold of 0.5 V or more is off: the lowest level must lie there
    assert lv[-1] <= benches.VCM_V + 0.5
    assert set(cb.edge_states()) | set(cb.PHASES) == set(cb.CLOCK_STATES.names())


def _sized(white_by_state: dict) -> ns.SizedDevice:
    d = ns.NoiseDevice("xm", "nfet", "a", "b", "g", "vss", ("xm",))
    return ns.SizedDevice(d, {s: ns.PhaseSize(w, 0.0, 1.0, 0.0, w == 0, 0.0) for s, w in white_by_state.items()}, {})


def test_a_device_record_follows_its_states_density_sample_by_sample():
    names = STATES.names()
    sd = _sized({n: (4.0 if n == "p1" else 0.0) for n in names})
    n, dt = 200_000, 1e-9
    grid = ns.RecordGrid.uniform(n, dt)
    a = np.where(np.arange(n) % 2 == 0, 0, names.index("p2"))
    rec = ns.device_record_grid(sd, a, a, np.ones(n), names, grid, ns.seed_for("t", 1))
    on, off = rec[::2], rec[1::2]
    assert np.all(off == 0)                                      # silent where its state is
    assert np.var(on) == pytest.approx(4.0 * 0.5 / dt, rel=0.02)  # S/(2 dt) where it plays


T = benches.chop_period_s()
WINDOWS = ns.EdgeWindows(T, 1000, ((T / 2 - 30e-9, T / 2 - 25e-9), (T - 30e-9, T - 25e-9)), 20e-9, 3e-9, 0.25e-9)


def _windows(**over):
    return ns.EdgeWindows(**{**WINDOWS.__dict__, **over})


def test_edge_windows_are_fine_inside_and_coarse_outside():
    t, inside = WINDOWS.period_times()
    steps = np.diff(t)
    assert steps.min() == pytest.approx(0.25e-9, rel=1e-6)
    assert steps.max() <= (T / 1000 + 0.125e-9) * (1 + 1e-9)     # the coarse step, half a fine one more at a window
    assert inside.sum() == 2 * 28 * 4                         # 28 ns at 0.25 ns, mid-step
    # no window sample on an edge's corner (the clock's own breakpoints there)
    for a, b in WINDOWS.edges_s:
        assert np.min(np.abs(t[inside][:, None] - np.array([a, b]))) >= 0.125e-9 * (1 - 1e-6)
    w = t[inside]
    eps = 1e-15
    assert np.all(((w >= T / 2 - 50e-9 - eps) & (w <= T / 2 - 22e-9 + eps)) |
                  ((w >= T - 50e-9 - eps) & (w <= T - 22e-9 + eps)))
    with pytest.raises(ns.NoiseSizingError):                  # no whole number of steps
        _windows(fine_s=0.3e-9).window_times()
    with pytest.raises(ns.NoiseSizingError):                  # across the period's end
        _windows(edges_s=((T - 10e-9, T - 5e-9),), post_s=8e-9, fine_s=0.5e-9).window_times()


@pytest.mark.parametrize("nest", [0.0, 0.125e-9])
def test_white_noise_on_a_windowed_grid_has_its_density_whatever_the_spacing(nest):
    g = ns.RecordGrid.windowed(_windows(nest_fine_s=nest), 3000)
    x = g.white(np.random.default_rng(ns.seed_for("grid", nest)))
    # the integral over each period, and each sample: variance S T / 2 and S / (2 hhat), S = 1
    per = np.add.reduceat(x * g.hhat, np.searchsorted(g.times, np.arange(3000) * T))
    assert np.var(per) / (T / 2) == pytest.approx(1.0, rel=0.06)
    assert np.mean(x[g.in_window] ** 2 * 2 * g.hhat[g.in_window]) == pytest.approx(1.0, rel=0.02)


def test_nested_windows_hold_the_same_coarse_noise_and_the_same_draw_averaged():
    fine = ns.RecordGrid.windowed(_windows(fine_s=0.125e-9, nest_fine_s=0.125e-9), 3)
    coarse = ns.RecordGrid.windowed(_windows(fine_s=0.5e-9, nest_fine_s=0.125e-9), 3)
    zf = fine.unit_white(np.random.default_rng(ns.seed_for("n")))
    zc = coarse.unit_white(np.random.default_rng(ns.seed_for("n")))
    assert np.allclose(zf[~fine.in_window], zc[~coarse.in_window])
    # inside a window a coarse sample is the fine draw summed over its step: it correlates
    # 1/2 with each of the four fine samples of its step and not with their neighbours
    many_f = ns.RecordGrid.windowed(_windows(fine_s=0.125e-9, nest_fine_s=0.125e-9), 2000)
    many_c = ns.RecordGrid.windowed(_windows(fine_s=0.5e-9, nest_fine_s=0.125e-9), 2000)
    zf = many_f.unit_white(np.random.default_rng(ns.seed_for("m")))[many_f.in_window].reshape(-1, 224)
    zc = many_c.unit_white(np.random.default_rng(ns.seed_for("m")))[many_c.in_window].reshape(-1, 56)
    assert np.var(zc) == pytest.approx(1.0, rel=0.03)
    r = [np.corrcoef(zc[:, 10], zf[:, i])[0, 1] for i in (39, 40, 43, 44)]
    assert r == pytest.approx([0, 0.5, 0.5, 0], abs=0.06)
    assert np.allclose(zc[:, 10], zf[:, 40:44].sum(axis=1) / 2)
    with pytest.raises(ns.NoiseSizingError):
        ns.RecordGrid.windowed(_windows(nest_fine_s=0.1e-9), 2)


def test_the_breakpoint_card_repeats_one_periods_window_samples():
    card = ns.breakpoint_card("Vbreak_windows", WINDOWS)
    t = WINDOWS.window_times()
    assert card.startswith(f"Vbreak_windows vbreak_windows_node 0 pwl({t[0]:.6e} 0 ") and \
        card.endswith(f" {t[0] + T:.9e} 0) r={t[0]:.6e}")
    corners = [float(x) for x in card[card.index("pwl(") + 4:card.index(")")].split()[::2]]
    assert np.allclose(corners[:-1], t, rtol=0, atol=1e-15) and corners == sorted(corners)
    # no corner on a period's boundary, where phase 1's clock rises
    assert min(min(c % T, T - c % T) for c in corners) > 1e-9


def test_the_windows_sit_on_the_clocks_falling_edges():
    (a1, b1), (a2, b2) = cb.falling_edges()
    p = benches.clock_pulses(T)
    t = np.array([a1 - 1e-12, b1 + 1e-12, a2 - 1e-12, b2 + 1e-12])
    v1, v2 = ns.spice_pulse(t, *p["phi1"]), ns.spice_pulse(t, *p["phi2"])
    assert v1[0] == pytest.approx(benches.VDD_V) and v1[1] == pytest.approx(0, abs=1e-3)
    assert v2[2] == pytest.approx(benches.VDD_V) and v2[3] == pytest.approx(0, abs=1e-3)


# ------------------------------------------------------------------ the estimator

def test_the_ci_forms_interval_is_narrower_than_1p5_db_and_the_long_forms_inside_what_the_rows_need():
    short = cb.estimator_interval_db(cb.FORMS["short"], trials=600)
    long = cb.estimator_interval_db(cb.FORMS["long"], trials=600)
    assert -1.5 < short[0] < 0 < short[1] < 1.5
    assert -cb.ROW_INTERVAL_DB <= long[0] < 0 < long[1] <= cb.ROW_INTERVAL_DB
    # and no longer than that needs: twenty periods fewer miss it
    shorter = cb.estimator_interval_db(cb.FORMS["long"], trials=600, periods=cb.FORMS["long"].periods - 20)
    assert max(-shorter[0], shorter[1]) > cb.ROW_INTERVAL_DB, shorter[:2]
    # unbiased to within the log's own skew: the median sits within 0.2 dB of the density
    assert abs(np.median(short[2])) < 0.2


# what stands here fails since the long form's records were cut to what the rows need (a listed
# miss, kept as it was asked)
FORM_MISSES = {
    "long_narrower": "the long form's row records were 400 periods (-0.75/+0.62 dB), 30 % narrower than CI's 130; "
                     "since 85c4689 they are 160 (-0.89/+0.96 dB), what the tracking row's 2 dB margin needs "
                     "(ROW_INTERVAL_DB), about 13 % narrower than CI's",
}


@pytest.mark.xfail(strict=True, reason=FORM_MISSES["long_narrower"])
def test_the_long_forms_interval_is_30_percent_narrower_than_the_ci_forms():
    short = cb.estimator_interval_db(cb.FORMS["short"], trials=600)
    long = cb.estimator_interval_db(cb.FORMS["long"], trials=600)
    assert long[1] - long[0] < 0.7 * (short[1] - short[0])


def test_the_estimator_reads_a_known_edge_charge_train_back():
    """The density scale against a known answer: a synthetic charge train of known variance
    per edge, 2 edges a period, has the one-sided density 2 r var(q), and the flow's own
    estimator must read it. Not an independent reading: it runs the product's ns.welch and
    ns.band_average and takes its grid (GRID_PER_PERIOD), segment length and band from the
    product's form; only the expected density, 2 r var(q), is worked here. It catches a scale
    in that code off by more than the 15 % allowed, not a fault in the constants it shares."""
    form = cb.FORMS["short"]
    period = benches.chop_period_s()
    grid = period / cb.GRID_PER_PERIOD
    rng = np.random.default_rng(5)
    var_q = (1e-16) ** 2
    recs = []
    for _ in range(8):
        i = np.zeros(form.periods * cb.GRID_PER_PERIOD)
        i[::cb.GRID_PER_PERIOD // 2] = rng.standard_normal(2 * form.periods) * math.sqrt(var_q) / grid
        recs.append(i)
    psd = ns.welch(recs, grid, form.segment_periods * period)
    got, _ = ns.band_average(psd.freq_hz, psd.density, *form.band_hz)
    assert got == pytest.approx(2 * (2 / period) * var_q, rel=0.15)


# ------------------------------------------------------------------ the rows at their edges

PRED = {1: 0.16, 2: 0.11, 5: 0.11, 10: 0.11}


@pytest.mark.parametrize("order", [(1, 10), (10, 1)])
def test_tracking_is_the_largest_error_whatever_the_order(order):
    # gain 1 reads 2.5 dB high, gain 10 1 dB low: the row is 2.5, not 1 and not their mean
    meas = {1: PRED[1] * 10 ** (2.5 / 20), 10: PRED[10] * 10 ** (-1.0 / 20)}
    worst, err = cb.tracking_db({g: meas[g] for g in order}, PRED)
    assert worst == pytest.approx(2.5)
    assert err[10] == pytest.approx(-1.0) and err[1] == pytest.approx(2.5)
    # the same with the larger error low: |.| catches a measurement under its prediction
    meas = {1: PRED[1] * 10 ** (0.5 / 20), 10: PRED[10] * 10 ** (-3.2 / 20)}
    worst, _ = cb.tracking_db({g: meas[g] for g in order}, PRED)
    assert worst == pytest.approx(3.2)


@pytest.mark.parametrize("db, passes", [(2.99, True), (3.01, False)])
def test_tracking_row_just_inside_and_just_past_3_db(db, passes):
    row = ROWS[cb.TRACKING]
    worst, _ = cb.tracking_db({10: PRED[10] * 10 ** (db / 20), 1: PRED[1]}, PRED)
    assert (worst <= row["limit"]) is passes


def test_tracking_refuses_a_gain_without_its_prediction():
    with pytest.raises(ValueError):
        cb.tracking_db({2: 0.1}, {1: 0.1, 10: 0.1})
    with pytest.raises(ValueError):
        cb.tracking_db({}, PRED)


# the gains in either order: Python's max drops a NaN unless it comes first, so each place
# in the dict's order is tried
GAIN_ORDERS = {"rising": (1, 2, 5, 10), "falling": (10, 5, 2, 1)}
PLACES = {"first": 0, "middle": 2, "last": 3}


@pytest.mark.parametrize("side", ["measured", "prediction"])
@pytest.mark.parametrize("order", sorted(GAIN_ORDERS))
@pytest.mark.parametrize("place", sorted(PLACES))
def test_tracking_refuses_a_nan_at_any_gain_in_either_order_and_names_it(side, order, place):
    gains = GAIN_ORDERS[order]
    bad = gains[PLACES[place]]
    meas = {g: PRED[g] for g in gains}
    pred = {g: PRED[g] for g in reversed(gains)}
    (meas if side == "measured" else pred)[bad] = math.nan
    want = f"gain {bad}: measured nan" if side == "measured" else f"gain {bad}: measured .*prediction nan"
    with pytest.raises(ValueError, match=want):
        cb.tracking_db(meas, pred)


@pytest.mark.parametrize("value", [math.inf, -math.inf, 0.0, -0.11])
@pytest.mark.parametrize("side", ["measured", "prediction"])
def test_tracking_refuses_an_infinite_zero_or_negative_figure_and_names_its_gain(side, value):
    meas, pred = dict(PRED), dict(PRED)
    (meas if side == "measured" else pred)[5] = value
    with pytest.raises(ValueError, match=f"gain 5: .*{value!r}") as e:
        cb.tracking_db(meas, pred)
    assert "gain 1:" not in str(e.value) and "gain 10:" not in str(e.value)


def test_tracking_names_every_gain_that_is_no_figure():
    with pytest.raises(ValueError, match=r"gain 2: measured nan .*; gain 10: measured 0\.0"):
        cb.tracking_db({1: PRED[1], 2: math.nan, 5: PRED[5], 10: 0.0}, PRED)


def _played_current(current_a: np.ndarray) -> "cb.Played":
    form = cb.FORMS["short"]
    rec = cb.Record("tt", 10, 0, form.steps_per_period, form.periods, form.settle_periods, form.window_fine_s)
    return cb.Played(rec, current_a, benches.chop_period_s() / cb.GRID_PER_PERIOD, 0.0)


# a record holding inf: scipy's Welch warns on the way to its NaN, which is what is tested
@pytest.mark.filterwarnings("ignore:invalid value encountered:RuntimeWarning")
@pytest.mark.parametrize("bad", [math.nan, math.inf])
@pytest.mark.parametrize("place", sorted(PLACES))
def test_the_density_refuses_a_record_whose_band_mean_is_no_number(bad, place):
    form = cb.FORMS["short"]
    n = form.periods * cb.GRID_PER_PERIOD
    i = 1e-13 * np.random.default_rng(3).standard_normal(n)
    healthy = cb.density([_played_current(i)], form)["value_pa"]
    assert math.isfinite(healthy) and healthy > 0
    i[{"first": 0, "middle": n // 2, "last": n - 1}[place]] = bad
    with pytest.raises(ValueError, match="band mean density"):
        cb.density([_played_current(i)], form)


def test_the_rise_row_subtracts_the_intervals_upper_end_and_misses_when_gain_1_is_below():
    interval = (-1.4, 1.2)
    assert cb.gain_rise_db(0.2, 0.1, interval) == pytest.approx(20 * math.log10(2) - 1.2)
    # gain 1 below gain 10: the sign is kept and the row misses (limit 0, compare min)
    row = ROWS[cb.RISE]
    assert row["compare"] == "min"
    low = cb.gain_rise_db(0.1, 0.2, interval)
    assert low < row["limit"]
    # just past and just inside the limit: the rise equal to the interval's top +- 0.01 dB
    for d, passes in ((0.01, True), (-0.01, False)):
        g1 = 0.1 * 10 ** ((interval[1] + d) / 20)
        assert (cb.gain_rise_db(g1, 0.1, interval) >= row["limit"]) is passes


# ------------------------------------------------------------------ conditions

def test_the_bench_takes_its_source_and_gains_from_the_specification():
    src = SPEC["conditions"]["current_noise_source"]
    assert cb.RS_OHM == src["rs_ohm"] == 100e3 and cb.CS_F == src["cs_f"] == 100e-12
    assert tuple(sorted(src["gains"])) == cb.GAINS == (1, 2, 5, 10)
    cards = cb.source_network("rs")
    assert f"Rs sn inp {src['rs_ohm']:g}" in cards and f"Cs sn inp {src['cs_f']:g}" in cards
    # the network between the common mode (through Vin, the analyses' source) and inp
    assert "Vin sn cm dc 0 ac 1" in cards
    assert cb.feedback_cards(1) == "Vshort_rf out inn 0"
    assert f"Rf out inn {9 * cb.RG_OHM:g}" in cb.feedback_cards(10)
    # the rows' cells and the bench's: gain 10 at every corner of the table
    assert set(ROWS["input_current_noise_pa_rthz_g10"]["corners"]) == set(SPEC["conditions"]["corners"])
    assert {c for c, g in cb.cases("schematic", "short") if g == 10} == set(SPEC["conditions"]["corners"])
    # every gain at the typical corner in both forms: the tracking row is judged over all four
    for form in ("short", "long"):
        assert {g for c, g in cb.cases("schematic", form) if c == SPEC["conditions"]["typical_corner"]} \
            == set(src["gains"])


def test_the_network_is_the_closed_loop_benches_own_noiseless_and_loads_the_output_as_a_users_would():
    assert cb.RG_OHM == benches.RG_OHM == 10e3
    for g in (2, 5, 10):
        cards = dict(line.split(" ", 1) for line in cb.feedback_cards(g).splitlines())
        assert cards == {"Rf": f"out inn {(g - 1) * cb.RG_OHM:g} noisy=0", "Rg": f"inn cm {cb.RG_OHM:g} noisy=0"}
        assert cb.network_load_ohm(g) == g * cb.RG_OHM
    assert cb.network_load_ohm(1) == math.inf
    with pytest.raises(ValueError):
        cb.feedback_cards(3)
    # only the switches-with-the-network records play the network's noise (its 4kT/R)
    rec = cb.Record("tt", 10, 0, 1000, 10, 1, 0.25e-9)
    assert cb.network_resistors(rec) == []
    assert cb.network_resistors(replace(rec, played="switches")) == []
    assert cb.network_resistors(replace(rec, played="switches_network")) == [
        ("rf", "out", "inn", 9 * cb.RG_OHM), ("rg", "inn", "cm", cb.RG_OHM)]
    assert cb.network_resistors(replace(rec, played="switches_network", gain=1)) == []
    t = SPEC["conditions"]["temperature_c"] + 273.15
    assert cb.thermal_a2_hz(1e4) == pytest.approx(4 * 1.380649e-23 * t / 1e4, rel=1e-12)


# ------------------------------------------------------------------ the source's method, by its statistics

def test_eq13_with_r_s_noise_needs_seconds_of_record_at_gain_10_and_far_less_without_it():
    """Why the bench does not read the current noise by Kusuda, "Analysis of input current
    noise and even-order harmonic folding in chopper op-amps", section V, eq. 13: R_S's own
    noise, twenty times the current noise's at gain 10, leaves the subtraction without an
    answer in many short records; with R_S noiseless the same records read it within a couple of dB."""
    lo, hi, failed = cb.paper_method_interval_db(0.088, 11.2, 0.025, rs_noise=True, trials=60)
    assert failed > 0.1 and (lo == -math.inf or hi - lo > 6)
    lo1, hi1, _ = cb.paper_method_interval_db(0.088, 11.2, 1.0, rs_noise=True, trials=40)
    assert hi1 - lo1 > 3.0                             # still wider than +-1.5 dB after 1 s
    lo0, hi0, failed0 = cb.paper_method_interval_db(0.088, 11.2, 0.025, rs_noise=False, trials=60)
    assert failed0 == 0 and -3 < lo0 < 0 < hi0 < 3


# ------------------------------------------------------------------ the source's method on the bench's records

def _pair(periods: int, current_pa: float, amp_nv: float, gain: int = 10, g_s: float = 0.0, seed: int = 3):
    """A synthetic record and its twin on the bench's grid: the op-amp's voltage noise
    (amp_nv, input-referred, the same draw in both), a current through R_S || C_S
    (current_pa, plus g_s times the voltage noise: a current correlated with it), the
    output G (v_n + v_inp) with R_S in and G v_n shorted. v_inp - v_cm = -Z_S i, the sign
    input_current reads."""
    rng = np.random.default_rng(seed)
    dt = benches.chop_period_s() / cb.GRID_PER_PERIOD
    n = periods * cb.GRID_PER_PERIOD
    amp = ns.white_record(n, dt, rng) * amp_nv * 1e-9
    i = ns.white_record(n, dt, rng) * current_pa * 1e-12 + g_s * amp
    v_inp = -cb.through_source(i * cb.RS_OHM, dt)
    rec = cb.Record(benches.TYPICAL_CORNER, gain, 0, 1000, periods, 10, 0.25e-9)
    rs = cb.Played(rec, i, dt, 1.0, out_v=gain * (amp + v_inp))
    return rs, cb.Played(replace(rec, source="shorted"), None, dt, 1.0, out_v=gain * amp)


LONG = cb.FORMS["long"]


def test_eq13_on_a_twin_pair_reads_the_current_and_splits_exactly():
    """Uncorrelated: eq. 13 reads the current within its interval; the same-seed difference
    is the current through Z_S, read back on the same bins as the input's own reading."""
    rs, sh = _pair(2000, 0.1, 11.5)
    p = cb.paper_reading(rs, sh, LONG)
    lo, hi = cb.paper_interval_db(LONG, 2000, 0.1, 11.5)
    assert lo < 20 * math.log10(p["eq13_pa"] / 0.1) < hi
    assert 20 * math.log10(p["difference_pa"] / p["direct_in_band_pa"]) == pytest.approx(0, abs=0.05)
    assert p["direct_in_band_pa"] == pytest.approx(0.1, rel=0.1)
    assert p["output_shorted_nv_rthz"] == pytest.approx(11.5, rel=0.05)
    assert p["eq13_pa"] ** 2 == pytest.approx(p["difference_pa"] ** 2 + p["correlated_pa2"], rel=1e-9)
    assert cb.split_problems(p) == []


@pytest.mark.parametrize("g_s", [-4e-6, 4e-6])
def test_eq13_counts_a_current_correlated_with_the_voltage_noise_and_the_split_finds_it(g_s):
    """A current g_s v_n through Z_S, seen with v_n at the output: eq. 13's difference of
    densities holds 2 Re(Z_S conj(-g_s) S_v) / |Z_S|^2 = -2 g_s S_v / R_S beside the current's
    own density, of either sign; the records' difference does not."""
    rs, sh = _pair(2000, 0.1, 11.5, g_s=g_s)
    p = cb.paper_reading(rs, sh, LONG)
    expected = -2 * g_s * (11.5e-9) ** 2 / cb.RS_OHM * 1e24
    assert p["correlated_pa2"] == pytest.approx(expected, rel=0.15)
    assert 20 * math.log10(p["difference_pa"] / p["direct_in_band_pa"]) == pytest.approx(0, abs=0.05)
    # the current's own density: 0.1 pA and g_s 11.5 nV (0.046 pA) in power
    assert p["direct_in_band_pa"] == pytest.approx(math.hypot(0.1, abs(g_s) * 11.5e-9 * 1e12), rel=0.1)


def test_eq13_refuses_a_pair_that_is_not_a_twin_and_a_difference_with_no_answer():
    rs, sh = _pair(300, 0.1, 11.5)
    for other in (replace(sh.rec, gain=1), replace(sh.rec, chunk=1), replace(sh.rec, periods=299), rs.rec):
        with pytest.raises(ValueError, match="twin"):
            cb.paper_reading(rs, cb.Played(other, None, sh.grid_dt_s, 1.0, out_v=sh.out_v), LONG)
    with pytest.raises(ValueError, match="no answer"):
        cb.paper_reading(cb.Played(rs.rec, rs.current_a, rs.grid_dt_s, 1.0, out_v=sh.out_v), sh, LONG)


@pytest.mark.parametrize("db, ok", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_the_same_seed_split_just_inside_and_just_past_its_tolerance(db, ok):
    assert cb.SPLIT_TOLERANCE_DB == 0.5
    p = dict(difference_pa=0.1 * 10 ** (db / 20), direct_in_band_pa=0.1)
    assert (cb.split_problems(p) == []) is ok


def _case(corner, gain, direct, eq13=None):
    c = dict(corner=corner, gain=gain, value_pa=direct)
    if eq13 is not None:
        c["paper"] = dict(eq13_pa=eq13)
    return c


@pytest.mark.parametrize("order", [(1, 10), (10, 1)])
def test_the_methods_row_is_the_largest_difference_at_each_corner_whatever_the_order(order):
    """Gain 1's eq. 13 2.5 dB over its direct reading, gain 10's 1 dB under: the row at tt is
    2.5, not 1 and not their mean; ss has its own; a corner without eq. 13 has no figure."""
    tt_cases = {1: _case("tt", 1, 0.15, 0.15 * 10 ** (2.5 / 20)), 10: _case("tt", 10, 0.1, 0.1 * 10 ** (-1 / 20))}
    cases = {f"tt_g{g}": tt_cases[g] for g in order}
    cases["ss_g10"] = _case("ss", 10, 0.1, 0.1 * 10 ** (1.6 / 20))
    cases["ff_g10"] = _case("ff", 10, 0.1)
    data = dict(view="schematic", cases=cases)
    figs, problems = cb.figures(data, {"tt": {1: 0.15, 10: 0.1}}, LONG)
    assert not problems
    methods = {f["corner"]: f for f in figs if f["name"] == cb.METHODS}
    assert set(methods) == {"tt", "ss"}
    assert methods["tt"]["value"] == pytest.approx(2.5) and methods["ss"]["value"] == pytest.approx(1.6)
    assert methods["tt"]["per_gain_db"] == pytest.approx({"1": 2.5, "10": -1.0})
    row = ROWS[cb.METHODS]
    for db, passes in ((1.49, True), (1.51, False)):
        data["cases"]["ss_g10"] = _case("ss", 10, 0.1, 0.1 * 10 ** (-db / 20))
        f = next(f for f in cb.figures(data, {"tt": {1: 0.15, 10: 0.1}}, LONG)[0]
                 if f["name"] == cb.METHODS and f["corner"] == "ss")
        assert (f["value"] <= row["limit"]) is passes


def test_eq13_runs_where_the_table_and_the_forms_say():
    row = ROWS[cb.METHODS]
    assert row["kind"] == "binding" and row["compare"] == "max" and row["limit"] == 1.5
    assert row["views"] == list(cb.PAPER_VIEWS) and set(row["corners"]) == set(SPEC["conditions"]["corners"])
    # the main job runs a twin for every schematic case; CI none (the row's cells skipped there)
    assert cb.paper_runs(LONG, "schematic") and not cb.paper_runs(LONG, "extracted")
    assert not cb.paper_runs(cb.FORMS["short"], "schematic")
    skipped = {(c, v) for e in SPEC["short_form_skips"] if cb.METHODS in e.get("rows", [])
               for c in e["corners"] for v in e["views"]}
    assert skipped == {(c, v) for c in row["corners"] for v in row["views"]}
    # one record serves both methods: the schematic's records are the pair's length
    assert cb.record_periods(LONG, "schematic") == LONG.paper_periods == 1000
    assert cb.record_periods(LONG, "extracted") == LONG.periods
    assert cb.record_periods(cb.FORMS["short"], "schematic") == cb.FORMS["short"].periods


def test_the_shorted_source_ties_inp_to_the_common_mode_through_vin():
    cards = cb.source_network("shorted")
    assert "Vin sn cm dc 0 ac 1" in cards and "Vshort_rs sn inp 0" in cards
    assert "Rs " not in cards and "Cs " not in cards
    with pytest.raises(ValueError):
        cb.source_network("open")
    with pytest.raises(ValueError):
        cb.Record("tt", 10, 0, 1000, 10, 1, 0.25e-9, source="open")
    rec = cb.Record("tt", 10, 0, 1000, 10, 1, 0.25e-9)
    assert rec.name != replace(rec, source="shorted").name


def test_the_twin_deck_differs_from_its_record_s_deck_in_the_source_network_alone(tmp_path):
    """eq. 13's pair: the twin's deck is the R_S-in deck with R_S || C_S replaced by a short
    (the same netlist copy, so the same record files and seeds, and the same bench cards)."""
    need_kit()
    copy = tmp_path / "copy.spice"
    copy.write_text(f".subckt {cb.CELL} inp inn ibias phi1 phi2 out vdd vss\n.ends\n")
    rec = cb.Record(benches.TYPICAL_CORNER, 10, 0, 1000, 10, 2, 0.25e-9)
    a, b = (set(cb.transient_deck(copy, r, "Vbench x 0 0").splitlines())
            for r in (rec, replace(rec, source="shorted")))
    rs, sh = (set(cb.source_network(k).splitlines()) for k in ("rs", "shorted"))
    assert a - b == rs - sh and b - a == sh - rs


def test_the_played_parts_are_all_the_switches_alone_or_all_but_them():
    dev = [ns.NoiseDevice(n, "nfet", n + "d", n + "s", "g", "vss", (n,)) for n in ("sw1", "sw2", "pair", "load")]
    keys = {d.net_key for d in dev[:2]}
    assert cb.played_devices(dev, "all", keys) == dev
    assert cb.played_devices(dev, "switches", keys) == dev[:2]
    assert cb.played_devices(dev, "others", keys) == dev[2:]
    with pytest.raises(ValueError):
        cb.played_devices(dev, "pair", keys)
    with pytest.raises(ns.NoiseSizingError):             # a switch missing from the devices
        cb.played_devices(dev[1:], "others", keys)


def test_the_coherence_tells_a_correlated_current_from_an_independent_one():
    """Two independent records cohere about 1 / segments; a current g v_n through Z_S
    coheres with the output's voltage noise well above that."""
    rs, sh = _pair(1000, 0.1, 11.5)
    p = cb.paper_reading(rs, sh, LONG)
    assert p["coherence"] < 2.5 / p["segments"]
    rs, sh = _pair(1000, 0.02, 11.5, g_s=-2e-6)      # the sign the op-amp shows: eq. 13 reads high
    assert cb.paper_reading(rs, sh, LONG)["coherence"] > 0.5


def test_the_pairs_study_refuses_a_missing_netlist_and_a_record_shorter_than_a_segment(tmp_path, capsys):
    with pytest.raises(SystemExit) as e:
        cb.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "o"), "--chunks", "1"])
    assert e.value.code == 2 and "missing" in capsys.readouterr().err
    (tmp_path / "n.spice").write_text("* empty\n")
    for bad in (["--periods", "10"], ["--chunks", "-1"]):
        args = ["--netlist", str(tmp_path / "n.spice"), "--out", str(tmp_path / "o"), "--chunks", "1"] + bad
        with pytest.raises(SystemExit) as e:
            cb.main(args)
        assert e.value.code == 2


# ------------------------------------------------------------------ the input current from a known charge

import json  # noqa: E402
from pathlib import Path  # noqa: E402

from chopflow import flow  # noqa: E402


def _charge_train(settle: int, periods: int, charges: list) -> tuple[dict, np.ndarray]:
    """A record as the simulator would give it: v(inp) of R_S || C_S (far end at the common
    mode) when the input draws the charges q_k at the instants t_k. Between charges the node
    relaxes, u = v_cm - v_inp = sum q_k / C_S exp(-(t - t_k) / (R_S C_S)), and the network's
    current u / R_S + C_S du/dt is zero: the current the input draws is the charges alone.
    Points every 1 ns, on the grid, and either side of each charge (1e-15 s apart). Returns
    the traces and the known current's mean over each grid interval."""
    tau = cb.RS_OHM * cb.CS_F
    tg = cb.grid_times(settle, periods)
    tk = np.array([t for t, _ in charges])
    q = np.array([c for _, c in charges])
    t = np.union1d(np.union1d(np.arange(0.0, tg[-1] + 1e-9, 1e-9), tg), np.concatenate([tk - 1e-15, tk]))
    after = t[:, None] >= tk[None, :]
    u = np.sum(np.where(after, q / cb.CS_F * np.exp(-np.where(after, t[:, None] - tk, 0.0) / tau), 0.0), axis=1)
    known = np.array([q[(tk >= a) & (tk < b)].sum() / (b - a) for a, b in zip(tg[:-1], tg[1:])])
    return {"time": t, "v(inp)": benches.VCM_V - u}, known


def _charges(settle: int, periods: int) -> list:
    """Two charges a period (as the chopper's edges), mid-interval, of unequal known sizes and
    either sign, some of them in the settling time (their tails carry no current), and one
    interval with two."""
    rng = np.random.default_rng(21)
    tg = cb.grid_times(0, settle + periods)
    dt = np.diff(tg)[0]
    out = []
    for k in range(2 * (settle + periods)):
        j = k * (cb.GRID_PER_PERIOD // 2) + 3
        out.append((tg[j] + 0.37 * dt, float(rng.choice([-1, 1]) * rng.uniform(0.5, 2.0) * 1e-16)))
    j = (settle + 1) * cb.GRID_PER_PERIOD + 11
    out += [(tg[j] + 0.2 * dt, 3e-16), (tg[j] + 0.8 * dt, -1e-16)]
    return out


def test_the_input_current_reads_a_known_charge_train_exactly_and_would_show_a_wrong_source():
    settle, periods = 2, 6
    tr, known = _charge_train(settle, periods, _charges(settle, periods))
    got = cb.input_current(tr, settle, periods)
    scale = np.max(np.abs(known))
    assert got.shape == known.shape and np.count_nonzero(known) == 2 * periods + 1
    # the charge through C_S and the trapezoid of u / R_S on 1 ns points: rounding and the
    # trapezoid's (1 ns / R_S C_S)^2 / 12 ~ 1e-9 of the bleed, nothing more (9e-11 of the
    # largest interval's mean measured)
    assert np.max(np.abs(got - known)) <= 1e-8 * scale, np.max(np.abs(got - known)) / scale
    for name, factor in (("CS_F", 2.0), ("CS_F", 0.5), ("RS_OHM", 2.0), ("RS_OHM", 0.5)):
        saved = getattr(cb, name)
        try:
            setattr(cb, name, saved * factor)
            wrong = cb.input_current(tr, settle, periods)
        finally:
            setattr(cb, name, saved)
        # C_S wrong: each charge read wrong by its share through C_S (all of it, at a 100 ns grid
        # against R_S C_S = 10 us); R_S wrong: the node's bleed reads as a current between the
        # charges, a hundredth of a charge's interval mean
        assert np.max(np.abs(wrong - known)) > 1e-3 * scale, (name, factor, np.max(np.abs(wrong - known)) / scale)
        assert np.max(np.abs(wrong[known == 0])) > 1e-3 * scale, (name, factor)


def test_the_input_current_refuses_a_record_that_ends_before_its_grid():
    tr, _ = _charge_train(1, 2, [(1e-6, 1e-16)])
    with pytest.raises(ValueError, match="record ends"):
        cb.input_current(tr, 1, 3)


# ------------------------------------------------------------------ the rows from the cases

BLOCK = flow.Block("chopper_opamp")
LONG_FORM = cb.FORMS["long"]
# unequal everywhere: a figure taken from the wrong case, or a tracking error from the wrong
# corner's prediction, would show
CASE_PA = {("tt", 1): 0.151, ("tt", 2): 0.113, ("tt", 5): 0.107, ("tt", 10): 0.1042, ("ss", 10): 0.2,
           ("ff", 10): 0.051}
PRED_PA = {"tt": {1: 0.160, 2: 0.117, 5: 0.111, 10: 0.108}, "ss": {10: 0.02}, "ff": {10: 0.9}}
EQ13_PA = {("tt", 1): 0.151 * 10 ** (0.4 / 20), ("tt", 10): 0.1042 * 10 ** (-0.9 / 20),
           ("ss", 10): 0.2 * 10 ** (1.2 / 20)}


def _data(view: str, case_pa: dict = CASE_PA) -> dict:
    cases = {}
    for (c, g), v in case_pa.items():
        cases[f"{c}_g{g}"] = dict(corner=c, gain=g, value_pa=v)
        if (c, g) in EQ13_PA:
            cases[f"{c}_g{g}"]["paper"] = dict(eq13_pa=EQ13_PA[c, g])
    return dict(view=view, cases=cases)


def _by(figs: list) -> dict:
    out = {}
    for f in figs:
        assert (f["name"], f["corner"]) not in out, f
        out[f["name"], f["corner"]] = f
    return out


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_figures_take_each_row_from_its_own_case_and_the_tracking_and_rise_from_the_typical_corner(view):
    figs, problems = cb.figures(_data(view), PRED_PA, LONG_FORM)
    assert not problems
    by = _by(figs)
    for (c, g), v in CASE_PA.items():
        f = by[cb.ROW.format(gain=g), c]
        assert (f["value"], f["unit"], f["view"]) == (v, "pA/rtHz", view)
    track = by[cb.TRACKING, "tt"]
    err = {g: 20 * math.log10(CASE_PA["tt", g] / PRED_PA["tt"][g]) for g in cb.GAINS}
    assert track["gains"] == [1, 2, 5, 10] and track["value"] == pytest.approx(max(abs(e) for e in err.values()))
    assert track["per_gain_db"] == pytest.approx({str(g): e for g, e in err.items()})
    assert (cb.TRACKING, "ss") not in by and (cb.TRACKING, "ff") not in by
    # the rise's interval is the one of the view's records (1000 periods where eq. 13 runs, 400 elsewhere)
    interval = cb.rise_interval_db(LONG_FORM, periods=cb.record_periods(LONG_FORM, view))
    other = cb.rise_interval_db(LONG_FORM, periods=cb.record_periods(LONG_FORM, "extracted" if view == "schematic"
                                                                     else "schematic"))
    assert interval[1] != pytest.approx(other[1], abs=0.05)
    rise = by[cb.RISE, "tt"]
    assert rise["interval_db"] == list(interval)
    assert rise["rise_db"] == pytest.approx(20 * math.log10(CASE_PA["tt", 1] / CASE_PA["tt", 10]))
    assert rise["value"] == pytest.approx(rise["rise_db"] - interval[1])
    # the methods row at each corner that has eq. 13, from that corner's cases alone
    methods = {c: f for (n, c), f in by.items() if n == cb.METHODS}
    assert set(methods) == {"tt", "ss"}
    assert methods["tt"]["value"] == pytest.approx(0.9) and methods["ss"]["value"] == pytest.approx(1.2)
    assert len(figs) == len(CASE_PA) + 2 + 2


def test_the_tracking_row_only_lists_the_gains_it_measured_and_needs_their_predictions():
    part = {k: v for k, v in CASE_PA.items() if k[1] in (1, 10)}
    figs, problems = cb.figures(_data("schematic", part), PRED_PA, LONG_FORM)
    assert not problems and _by(figs)[cb.TRACKING, "tt"]["gains"] == [1, 10]
    figs, problems = cb.figures(_data("schematic"), {"tt": {1: 0.16, 10: 0.108}}, LONG_FORM)
    assert (cb.TRACKING, "tt") not in _by(figs) and any("no prediction at gains [2, 5]" in p for p in problems)


def _judged(figs: list, view: str = "schematic") -> dict:
    judged, _ = BLOCK.judge(figs, view)
    return {(f["name"], f["corner"]): f for f in judged}


@pytest.mark.parametrize("db, passes", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_the_tracking_figure_through_the_flows_judge_just_inside_and_just_past_3_db(db, passes):
    """One gain alone off its prediction by db, the others on theirs: the flow's own judge
    (the table's limit and compare) passes the one and misses the other."""
    pa = dict(CASE_PA)
    for g in cb.GAINS:
        pa["tt", g] = PRED_PA["tt"][g] * (10 ** (db / 20) if g == 5 else 1.0)
    figs, _ = cb.figures(_data("schematic", pa), PRED_PA, LONG_FORM)
    f = _judged(figs)[cb.TRACKING, "tt"]
    assert f["value"] == pytest.approx(abs(db)) and f["pass"] is passes and f["limit"] == ROWS[cb.TRACKING]["limit"]


@pytest.mark.parametrize("past_db, passes", [(0.01, True), (-0.01, False)])
def test_the_rise_figure_through_the_flows_judge_just_inside_and_just_past_0_db(past_db, passes):
    interval = cb.rise_interval_db(LONG_FORM, periods=cb.record_periods(LONG_FORM, "schematic"))
    pa = dict(CASE_PA)
    pa["tt", 1] = pa["tt", 10] * 10 ** ((interval[1] + past_db) / 20)
    figs, _ = cb.figures(_data("schematic", pa), PRED_PA, LONG_FORM)
    f = _judged(figs)[cb.RISE, "tt"]
    assert f["value"] == pytest.approx(past_db) and f["pass"] is passes
    assert ROWS[cb.RISE]["compare"] == "min" and f["limit"] == ROWS[cb.RISE]["limit"] == 0


@pytest.mark.parametrize("gain", cb.GAINS)
@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0])
def test_a_gain_that_is_no_figure_leaves_no_tracking_row_and_is_a_step_problem(gain, bad):
    pa = dict(CASE_PA)
    pa["tt", gain] = bad
    figs, problems = cb.figures(_data("schematic", pa), PRED_PA, LONG_FORM)
    assert (cb.TRACKING, "tt") not in _by(figs)
    assert any(p.startswith(f"{cb.TRACKING}:") and f"gain {gain}: measured {bad!r}" in p for p in problems), problems
    if gain in (1, 10):
        assert (cb.RISE, "tt") not in _by(figs) and any(p.startswith(f"{cb.RISE}:") for p in problems), problems


@pytest.mark.parametrize("corner, gain", sorted(EQ13_PA))
@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0])
def test_an_eq13_reading_that_is_no_figure_leaves_no_methods_row_at_its_corner_and_is_a_step_problem(
        corner, gain, bad):
    data = _data("schematic")
    data["cases"][f"{corner}_g{gain}"]["paper"]["eq13_pa"] = bad
    figs, problems = cb.figures(data, PRED_PA, LONG_FORM)
    by = _by(figs)
    assert (cb.METHODS, corner) not in by
    other = "ss" if corner == "tt" else "tt"
    assert (cb.METHODS, other) in by
    assert [p for p in problems if p.startswith(cb.METHODS)] == [p for p in problems
                                                                if p.startswith(f"{cb.METHODS} {corner}: ")]
    assert any(f"gain {gain}: measured {bad!r}" in p for p in problems), problems


# ------------------------------------------------------------------ the loop with the network

LOOP_LIMITS = cb.loop_limits()
LOOP_KEYS = [(c, g) for c in ("tt", "ss", "ff") for g in cb.GAINS]


def test_the_loop_limits_are_the_specifications():
    assert LOOP_LIMITS == {n: (ROWS[n]["compare"], ROWS[n]["limit"]) for n in ("gbw_hz", "phase_margin_deg")}
    assert {c for c, _ in LOOP_LIMITS.values()} == {"min"}


def _loop(**over) -> dict:
    """Every (corner, gain) comfortably inside; over: {"<corner>_g<gain>": {name: value}}."""
    out = {}
    for c, g in LOOP_KEYS:
        key = f"{c}_g{g}"
        out[key] = dict(dict(corner=c, gain=g, dc_gain_db=110.0, gbw_hz=2.5 * LOOP_LIMITS["gbw_hz"][1],
                             phase_margin_deg=LOOP_LIMITS["phase_margin_deg"][1] + 15.0), **over.get(key, {}))
    return out


@pytest.mark.parametrize("corner, gain", LOOP_KEYS)
@pytest.mark.parametrize("name", ["gbw_hz", "phase_margin_deg"])
def test_one_loop_alone_just_past_a_limit_fails_and_is_named_just_inside_passes(corner, gain, name):
    limit = LOOP_LIMITS[name][1]
    key = f"{corner}_g{gain}"
    hair = 1e-6 * limit
    past = cb.loop_problems(_loop(**{key: {name: limit - hair}}), LOOP_LIMITS)
    assert len(past) == 1 and past[0].startswith(f"{key}:") and name in past[0], past
    assert cb.loop_problems(_loop(**{key: {name: limit + hair}}), LOOP_LIMITS) == []
    assert cb.loop_problems(_loop(**{key: {name: limit}}), LOOP_LIMITS) == []      # the limit meets a min row
    nan = cb.loop_problems(_loop(**{key: {name: math.nan}}), LOOP_LIMITS)
    assert len(nan) == 1 and nan[0].startswith(f"{key}:"), nan


def test_the_healthy_loop_passes_and_every_failing_one_is_named():
    assert cb.loop_problems(_loop(), LOOP_LIMITS) == []
    bad = {"ss_g10": {"gbw_hz": 1.0}, "tt_g1": {"phase_margin_deg": 10.0, "gbw_hz": 1.0}}
    got = cb.loop_problems(_loop(**bad), LOOP_LIMITS)
    assert sorted(p.split(":")[0] for p in got) == ["ss_g10", "tt_g1", "tt_g1"], got


# a made-up limit of each sense: the table's two rows are both min, and loop_problems must
# judge a max row the other way
SENSE_LIMITS = {"min": 50.0, "max": 50.0}


@pytest.mark.parametrize("corner, gain", [("tt", 1), ("ss", 10), ("ff", 5)])
@pytest.mark.parametrize("name", ["gbw_hz", "phase_margin_deg"])
@pytest.mark.parametrize("sense", sorted(SENSE_LIMITS))
def test_loop_problems_just_inside_and_just_past_a_limit_of_either_sense(corner, gain, name, sense):
    limit = SENSE_LIMITS[sense]
    limits = dict(LOOP_LIMITS, **{name: (sense, limit)})
    key = f"{corner}_g{gain}"
    hair = 1e-6 * limit
    worse, better = (limit - hair, limit + hair) if sense == "min" else (limit + hair, limit - hair)
    # every other loop sits comfortably inside a max row too
    loops = _loop()
    if sense == "max":
        for v in loops.values():
            v[name] = limit / 2
    past = cb.loop_problems(_loop_with(loops, key, name, worse), limits)
    assert len(past) == 1 and past[0].startswith(f"{key}:") and f"{name} " in past[0] and sense in past[0], past
    assert cb.loop_problems(_loop_with(loops, key, name, better), limits) == []
    assert cb.loop_problems(_loop_with(loops, key, name, limit), limits) == []


def _loop_with(loops: dict, key: str, name: str, value: float) -> dict:
    return {k: dict(v, **({name: value} if k == key else {})) for k, v in loops.items()}


# ------------------------------------------------------------------ the loop check's runs

LOOP_CORNERS = ["tt", "ss", "ff"]
LOOP_NEED = [f"{k}_{p}" for k in ("dc_gain_db", "gbw_hz", "phase_margin_deg") for p in benches.STATIC_PHASES]
_LOOP_DECKS = {}
_SPEC_ROWS = {}
_load_rows = spec.load_rows


def _spec_rows_once(path=spec.SPEC) -> list:
    if path not in _SPEC_ROWS:
        _SPEC_ROWS[path] = _load_rows(path)
    return _SPEC_ROWS[path]


def _loop_run_figures(**over) -> dict:
    """A healthy .ac run's figures, phase 2 the worse of the two; over: figure -> value."""
    gbw, pm = LOOP_LIMITS["gbw_hz"][1], LOOP_LIMITS["phase_margin_deg"][1]
    f = dict(dc_gain_db_p1=112.0, dc_gain_db_p2=110.0, gbw_hz_p1=2.6 * gbw, gbw_hz_p2=2.5 * gbw,
             phase_margin_deg_p1=pm + 16.0, phase_margin_deg_p2=pm + 15.0)
    return dict(f, **over)


def _loop_checked(tmp_path, monkeypatch, runs: dict | None = None) -> tuple[dict, list]:
    """loop_check over every corner and gain with ngspice.run_many replaced: each job gets a
    real RunResult, healthy unless runs names its (corner, gain): (exit, figures, unparsed).
    The decks are the real ones, built once."""
    runs = runs or {}
    net = tmp_path / "dut.spice"
    net.write_text(".subckt chopper_opamp inp inn ibias phi1 phi2 out vdd vss\n.ends\n")
    real_deck = cb.loop_deck

    def deck(netlist, corner, gain, form_name):
        if (corner, gain, form_name) not in _LOOP_DECKS:
            _LOOP_DECKS[corner, gain, form_name] = real_deck(netlist, corner, gain, form_name)
        return _LOOP_DECKS[corner, gain, form_name]

    def run_many(jobs):
        out = []
        for text, run_dir, name in jobs:
            corner, gain = Path(run_dir).name.removeprefix("loop_").split("_g")
            load = cb.network_load_ohm(int(gain))
            assert (f"Rnetwork_load out cm {load:g}" in text) is not math.isinf(load), (run_dir, load)
            code, figs, unparsed = runs.get((corner, int(gain)), (0, _loop_run_figures(), []))
            out.append(ngspice.RunResult(name, Path(run_dir), code, figs, unparsed))
        return out

    monkeypatch.setattr(cb, "loop_deck", deck)
    monkeypatch.setattr(ngspice, "run_many", run_many)
    # the table read once: the worse phase reads it for every figure of every run
    monkeypatch.setattr(spec, "load_rows", _spec_rows_once)
    return cb.loop_check(net, LOOP_CORNERS, "short", tmp_path / "loop")


def test_the_loop_check_passes_healthy_runs_and_keeps_each_figures_worse_phase(tmp_path, monkeypatch):
    out, problems = _loop_checked(tmp_path, monkeypatch)
    assert problems == []
    assert sorted(out) == sorted(f"{c}_g{g}" for c, g in LOOP_KEYS)
    healthy = _loop_run_figures()
    for c, g in LOOP_KEYS:
        got = out[f"{c}_g{g}"]
        assert (got["corner"], got["gain"]) == (c, g)
        assert got["gbw_hz"] == healthy["gbw_hz_p2"] and got["phase_margin_deg"] == healthy["phase_margin_deg_p2"]
        assert got["load_ohm"] == cb.json_load(cb.network_load_ohm(g))


def _one_failed(out: dict, problems: list, corner: str, gain: int, what: str) -> None:
    assert len(problems) == 1, problems
    assert problems[0].startswith(f"{corner} gain {gain}: loop check run failed") and what in problems[0], problems
    assert f"loop_{corner}_g{gain}" in problems[0], "the problem names the run's log"
    assert sorted(out) == sorted(f"{c}_g{g}" for c, g in LOOP_KEYS if (c, g) != (corner, gain))


@pytest.mark.parametrize("corner, gain", LOOP_KEYS)
def test_a_loop_run_that_exits_non_zero_is_a_problem_naming_its_corner_and_gain(tmp_path, monkeypatch, corner, gain):
    # its figures all printed: the exit alone must fail it
    out, problems = _loop_checked(tmp_path, monkeypatch, {(corner, gain): (1, _loop_run_figures(), [])})
    _one_failed(out, problems, corner, gain, "exit 1")


@pytest.mark.parametrize("corner, gain", LOOP_KEYS)
@pytest.mark.parametrize("figure", LOOP_NEED)
def test_a_loop_run_missing_one_figure_is_a_problem_naming_its_corner_and_gain(tmp_path, monkeypatch, corner,
                                                                               gain, figure):
    figs = {k: v for k, v in _loop_run_figures().items() if k != figure}
    out, problems = _loop_checked(tmp_path, monkeypatch, {(corner, gain): (0, figs, [])})
    _one_failed(out, problems, corner, gain, "exit 0")


def _loop_stdout(failed: str) -> str:
    """The analysis fragment's FIGURE lines of a healthy run, one of them as ngspice echoes a
    .meas that found no crossing (the variable left unexpanded)."""
    figs = dict(_loop_run_figures(), supply_current_a_p1=1.1e-4, supply_current_a_p2=1.1e-4)
    return "".join(f"FIGURE {k} " + ("$&" + k.rsplit("_p", 1)[0] if k == failed else f"{v:g}") + "\n"
                   for k, v in figs.items())


@pytest.mark.parametrize("corner, gain", LOOP_KEYS)
@pytest.mark.parametrize("failed", LOOP_NEED + ["supply_current_a_p2"])
def test_a_loop_run_with_an_unparsed_line_is_a_problem_naming_its_corner_and_gain(tmp_path, monkeypatch,
                                                                                  corner, gain, failed):
    """The run's stdout read by the real parser: a needed figure unparsed, or a line the
    loop check does not read (the supply) unparsed with every needed figure in, fails alike."""
    figs, unparsed = ngspice.parse_figures(_loop_stdout(failed))
    assert unparsed == [failed] and failed not in figs
    out, problems = _loop_checked(tmp_path, monkeypatch, {(corner, gain): (0, figs, unparsed)})
    _one_failed(out, problems, corner, gain, f"unparsed [{failed!r}]")


@pytest.mark.parametrize("corner, gain", LOOP_KEYS)
@pytest.mark.parametrize("name", ["gbw_hz", "phase_margin_deg"])
@pytest.mark.parametrize("phase", sorted(benches.STATIC_PHASES))
def test_one_loop_run_just_past_a_limit_in_one_phase_is_a_problem_naming_its_corner_and_gain(
        tmp_path, monkeypatch, corner, gain, name, phase):
    compare, limit = LOOP_LIMITS[name]
    assert compare == "min"
    hair = 1e-6 * limit
    past = _loop_run_figures(**{f"{name}_{phase}": limit - hair})
    out, problems = _loop_checked(tmp_path, monkeypatch, {(corner, gain): (0, past, [])})
    assert len(problems) == 1 and problems[0].startswith(f"{corner}_g{gain}:") and f"{name} " in problems[0], problems
    assert out[f"{corner}_g{gain}"][name] == limit - hair
    inside = _loop_run_figures(**{f"{name}_{phase}": limit + hair})
    out, problems = _loop_checked(tmp_path, monkeypatch, {(corner, gain): (0, inside, [])})
    assert problems == [] and out[f"{corner}_g{gain}"][name] == limit + hair


# ------------------------------------------------------------------ the switches alone

PRED_SWITCHES = {"tt": 0.0545, "ss": 0.0575, "ff": 0.0516}


def _alone(**db):
    return {c: dict(value_pa=PRED_SWITCHES[c] * 10 ** (db.get(c, 0.0) / 20), gain=10, periods=300)
            for c in PRED_SWITCHES}


def _refused(alone: dict, pred: dict) -> bool:
    """A problem line, or a crash (never a pass)."""
    try:
        return bool(cb.switches_alone_problems(alone, pred))
    except (ArithmeticError, ValueError):
        return True


@pytest.mark.parametrize("corner", sorted(PRED_SWITCHES))
@pytest.mark.parametrize("db, ok", [(1.49, True), (-1.49, True), (1.51, False), (-1.51, False)])
def test_the_switches_alone_at_the_tolerances_edges_one_corner_alone(corner, db, ok):
    assert cb.SWITCHES_TOLERANCE_DB == 1.5
    problems = cb.switches_alone_problems(_alone(**{corner: db}), PRED_SWITCHES)
    assert (problems == []) is ok
    assert all(p.startswith(f"switches alone {corner}:") for p in problems), problems


@pytest.mark.parametrize("value", [0.0, -0.05, math.nan, math.inf])
def test_a_switches_alone_figure_that_is_no_figure_fails(value):
    alone = _alone()
    alone["ss"]["value_pa"] = value
    problems = cb.switches_alone_problems(alone, PRED_SWITCHES)
    assert len(problems) == 1 and problems[0].startswith("switches alone ss:"), problems


def test_a_switches_alone_corner_without_its_prediction_fails():
    pred = {c: v for c, v in PRED_SWITCHES.items() if c != "ff"}
    assert cb.switches_alone_problems(_alone(), pred) == ["switches alone ff: no prediction of the switches' term"]
    assert _refused(_alone(), dict(PRED_SWITCHES, tt=math.nan))
    assert _refused(_alone(), dict(PRED_SWITCHES, tt=0.0))


@pytest.mark.parametrize("record, limit", [("switches_periods", 0.6), ("switches_network_periods", 0.5)])
@pytest.mark.parametrize("lo, hi, ok", [(-0.999, 0.999, True), (-1.001, 0.5, False), (-0.5, 1.001, False),
                                        (-1.0, 1.0, True)])
def test_the_switches_records_interval_at_its_edges_one_record_alone(monkeypatch, record, limit, lo, hi, ok):
    """Each record's interval against its own limit (lo and hi in units of it), the other
    record's well inside its own."""
    assert (cb.SWITCHES_INTERVAL_DB, cb.SWITCHES_NETWORK_INTERVAL_DB) == (0.6, 0.5)
    form = cb.FORMS["short"]
    mine = getattr(form, record)
    assert form.switches_periods != form.switches_network_periods

    def interval(f, periods=None, **kw):
        return (lo * limit, hi * limit, None) if periods == mine else (-0.1, 0.1, None)
    monkeypatch.setattr(cb, "estimator_interval_db", interval)
    problems = cb.switches_interval_problems(form)
    assert (problems == []) is ok, problems
    assert all(f"{mine} periods" in p for p in problems)


def test_the_forms_switches_records_are_long_enough_and_a_shorter_one_is_not():
    for name in ("short", "long"):
        assert cb.switches_interval_problems(cb.FORMS[name]) == [], name
    short = replace(cb.FORMS["short"], switches_periods=60)
    problems = cb.switches_interval_problems(short)
    assert len(problems) == 1 and "60 periods" in problems[0], problems


# ------------------------------------------------------------------ the band, held to the long records

# The long records' densities at tt (tests/cases/current_noise/README.md says what made them):
# per gain, 10 kHz bins of one 1000-period record each.
LONG_DENSITIES = json.loads((Path(__file__).parent / "cases" / "current_noise" / "long_densities_tt_1000p.json")
                            .read_text())
# The band's edges may move a figure by at most this fraction of the long form's 95 % interval
# width: the width is 2 x 1.96 standard deviations of the estimator, so a quarter of it is one
# standard deviation. An edge bin that moved the figure by more would shift the row by more
# than a record's own scatter does; one that moves it by less is lost in that scatter.
BAND_SHIFT_FRACTION = 0.25
# what stands here fails on the fixture (a listed miss, kept as it was asked)
BAND_MISSES = {
    "widened": "on the fixture, widening the band one bin moves gain 1's figure by -0.11 dB (10-100 kHz) and "
               "+0.15 dB (20-110 kHz), under a quarter of the long form's 95 % width (0.19 dB): one bin in ten "
               "dilutes the 10 kHz bin's -1.3 dB and the 110 kHz bin's +1.3 dB; inside, the edge bins move it "
               "by at most 0.11 dB. A single bin beyond the band does not show why it stops there at this "
               "fraction",
}


def _band_db(gain: str, lo_hz: float, hi_hz: float) -> float:
    d = LONG_DENSITIES[gain]
    mean, bins = ns.band_average(np.array(d["freq_hz"]), np.array(d["density"]), lo_hz, hi_hz)
    assert bins > 0
    return 10 * math.log10(mean)


def _long_width_db() -> float:
    lo, hi, _ = cb.estimator_interval_db(LONG_FORM, periods=cb.record_periods(LONG_FORM, "schematic"))
    return hi - lo


BIN_HZ = benches.CHOP_HZ / LONG_FORM.segment_periods


def test_the_fixture_is_the_bench_s_bins_at_every_gain():
    assert sorted(int(g) for g in LONG_DENSITIES) == list(cb.GAINS)
    for d in LONG_DENSITIES.values():
        f = np.array(d["freq_hz"])
        assert np.allclose(np.diff(f), BIN_HZ) and f[0] == 0 and f[-1] >= cb.BAND_HZ[1] + BIN_HZ
        assert all(x > 0 for x in d["density"][1:])
    assert cb.FORMS["short"].band_hz == LONG_FORM.band_hz == cb.BAND_HZ


@pytest.mark.parametrize("gain", sorted(LONG_DENSITIES, key=int))
def test_the_band_is_flat_inside_on_the_long_records(gain):
    """Less its top bin or less its bottom bin, the band reads the figure within a quarter of
    the long form's 95 % width."""
    lo, hi = cb.BAND_HZ
    base, limit = _band_db(gain, lo, hi), BAND_SHIFT_FRACTION * _long_width_db()
    for a, b in ((lo + BIN_HZ, hi), (lo, hi - BIN_HZ)):
        moved = _band_db(gain, a, b) - base
        assert abs(moved) <= limit, (gain, a, b, moved, limit)


@pytest.mark.xfail(strict=True, reason=BAND_MISSES["widened"])
def test_widening_the_band_one_bin_moves_gain_1s_figure_by_more_than_that():
    lo, hi = cb.BAND_HZ
    base, limit = _band_db("1", lo, hi), BAND_SHIFT_FRACTION * _long_width_db()
    for a, b in ((lo - BIN_HZ, hi), (lo, hi + BIN_HZ)):
        moved = _band_db("1", a, b) - base
        assert abs(moved) > limit, (a, b, moved, limit)



def test_the_networks_played_noise_reads_back_4kt_over_r(tmp_path):
    """A switches-with-the-network record plays R_F's and R_G's thermal noise: the columns of
    the record file ngspice plays (read back from it, times the scale its cards give) have the
    one-sided density 4kT/R of each resistor over the grid's white band, within half a dB (a
    factor of 2 is 3 dB); and the file holds the draw network_columns makes."""
    import re
    from tests.faults import noise_record
    rec = cb.Record("tt", 10, 0, 1000, 40, 2, 0.25e-9, "switches_network")
    grid = rec.grid()
    cards = cb.network_cards(rec, grid, tmp_path)
    assert cards, "a switches_network record plays the network"
    data = noise_record.read(tmp_path / "network_record.txt")
    scales = [float(x) for x in re.findall(r"amplscale\s*=\s*\[([^\]]*)\]", " ".join(cards), re.I)[0].split()]
    played = data[:, 1:] * np.asarray(scales)
    cols = cb.network_columns(rec, grid)
    assert played.shape == cols.shape
    for k in range(cols.shape[1]):
        assert np.corrcoef(played[:, k], cols[:, k])[0, 1] > 0.9999
    uniform = np.arange(grid.times[0], grid.times[-1], rec.dt_s)
    for k, (name, _, _, r_ohm) in enumerate(cb.network_resistors(rec)):
        x = np.interp(uniform, data[:, 0], played[:, k])
        psd = ns.welch([x], rec.dt_s, 20 * benches.chop_period_s())
        got, _ = ns.band_average(psd.freq_hz, psd.density, 20e3, 20e6)
        want = cb.thermal_a2_hz(r_ohm)
        assert abs(10 * math.log10(got / want)) < 0.5, (name, got, want)
    # gain 1 and every other kind of record play none
    assert cb.network_cards(replace(rec, played="all"), grid, tmp_path) == []


def test_the_loop_decks_carry_each_gains_network_as_the_load_and_refuse_a_deck_without_its_control(
        tmp_path, monkeypatch):
    net = tmp_path / "dut.spice"
    net.write_text(".subckt chopper_opamp inp inn ibias phi1 phi2 out vdd vss\n.ends\n")
    for g in (2, 5, 10):
        deck = cb.loop_deck(net, "tt", g, "short")
        assert f"\nRnetwork_load out cm {g * cb.RG_OHM:g}\n" in deck
        assert deck.index("Rnetwork_load") < deck.index(".control")
    assert "Rnetwork_load" not in cb.loop_deck(net, "tt", 1, "short")
    assert cb.loop_limits() == {"gbw_hz": ("min", ROWS["gbw_hz"]["limit"]),
                                "phase_margin_deg": ("min", ROWS["phase_margin_deg"]["limit"])}
    monkeypatch.setattr(cb.benches, "open_loop_deck", lambda *a, **k: "* a deck with no control block\n.end\n")
    with pytest.raises(ValueError, match="control"):
        cb.loop_deck(net, "tt", 10, "short")


# ------------------------------------------------------------------ the switches' band

SWITCH_DENSITIES = json.loads((Path(__file__).parent / "cases" / "current_noise" / "switches_densities_tt_600p.json")
                              .read_text())


@pytest.mark.parametrize("played", ["switches", "switches_network"])
def test_the_switches_records_are_flat_over_their_wider_band(played):
    """On 600-period records the switches' band (SWITCHES_BAND_HZ) reads their density within a
    quarter of the record's own 95 % width of what the rows' band reads (the same fraction the
    rows' band is held to)."""
    d = SWITCH_DENSITIES[played]
    f, p = np.array(d["freq_hz"]), np.array(d["density"])
    narrow, _ = ns.band_average(f, p, *cb.BAND_HZ)
    wide, bins = ns.band_average(f, p, *cb.SWITCHES_BAND_HZ)
    assert bins == 16
    lo, hi, _ = cb.estimator_interval_db(LONG_FORM, periods=600)
    moved = 10 * math.log10(wide / narrow)
    assert abs(moved) <= BAND_SHIFT_FRACTION * (hi - lo), (moved, hi - lo)


def test_with_all_the_noise_the_wider_band_is_not_the_rows():
    """The rows keep their band: on the same tt record with all the noise played the wider
    band reads 0.2 dB more (and gain 1 rises 0.7 dB above 100 kHz on the long records)."""
    d = SWITCH_DENSITIES["all"]
    f, p = np.array(d["freq_hz"]), np.array(d["density"])
    moved = 10 * math.log10(ns.band_average(f, p, *cb.SWITCHES_BAND_HZ)[0] / ns.band_average(f, p, *cb.BAND_HZ)[0])
    assert moved > 0.15 and cb.FORMS["long"].band_hz == cb.FORMS["short"].band_hz == cb.BAND_HZ


@pytest.mark.parametrize("form_name", ["short", "long"])
@pytest.mark.parametrize("field, fewer", [("switches_periods", 20), ("switches_network_periods", 60)])
def test_the_switches_records_hold_their_interval_and_a_few_periods_fewer_would_not(form_name, field, fewer):
    """Each of the switches' two records holds its interval, and the other's shortened alone
    leaves this one's verdict alone."""
    form = cb.FORMS[form_name]
    assert cb.switches_interval_problems(form) == []
    shorter = replace(form, **{field: getattr(form, field) - fewer})
    problems = cb.switches_interval_problems(shorter)
    assert len(problems) == 1 and f"{getattr(shorter, field)} periods" in problems[0], problems


# ------------------------------------------------------------------ the coarse step

COARSE_PAIRS = json.loads((Path(__file__).parent / "cases" / "current_noise" / "coarse_step_tt_1500p.json").read_text())


@pytest.mark.parametrize("gain", [10, 1])
def test_the_coarse_step_reads_what_a_step_four_times_finer_reads(gain):
    """The forms' coarse step against 5 ns on 1500-period records at tt (the windows' draw the
    same in both): the row's band reads within a quarter of those records' 95 % width."""
    pair = {e["steps"]: e for e in COARSE_PAIRS if e["gain"] == gain}
    assert set(pair) == {1000, cb.COARSE_STEPS_PER_PERIOD}
    assert all(f.steps_per_period == cb.COARSE_STEPS_PER_PERIOD for f in cb.FORMS.values())
    band = {s: ns.band_average(np.array(e["freq_hz"]), np.array(e["density"]), *cb.BAND_HZ)[0] for s, e in pair.items()}
    moved = 10 * math.log10(band[cb.COARSE_STEPS_PER_PERIOD] / band[1000])
    lo, hi, _ = cb.estimator_interval_db(LONG_FORM, periods=1500)
    assert abs(moved) <= BAND_SHIFT_FRACTION * (hi - lo), (moved, hi - lo)
