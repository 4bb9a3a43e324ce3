"""The residual offset against unequal phases ("Hand analysis of the chopper op-amp",
section 3.5): on copies of the offset bench's deck with phase 1 high 10 ns longer or shorter
than phase 2 (dead times kept equal), seed by seed the chopped residual moves by
V_os dt/T, V_os the demodulated first-stage offset (half the static phases' difference);
at equal phases it no longer tracks V_os. The clock generator's clock_high_time_mismatch_ns
row (1 ns) rests on this slope. Short form, typical corner, schematic, a few fixed seeds."""
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches
from tests import phase_asymmetry as pa
from tests.kit_guard import need_kit

# fixed seeds, one process: five of the nine of the Monte Carlo's 1..30 whose static offsets
# stand farthest from zero (V_os -736, +653, -903, +784, +807 uV, tt schematic), so that the
# slope rests on a large V_os and the seeds' other spread (0.26 uV over 30 seeds) weighs
# little against it. 29-40 s on two cores (the machine shared)
SEEDS = [5, 8, 15, 17, 18]
DIFFS_NS = (-10, 0, 10)
EDGE_MOVES = [("phi1", edge, d) for edge in ("rise", "fall") for d in (-10, 10)]
HAND = pa.hand_slope_uv_per_ns_per_mv()
# the measured slope against the hand's 1/T (0.2 uV per ns per mV). Measured on these seeds
# (short form): +0.15 % for the high-time difference, +0.75 % for phi1's rise (against 2/T),
# +1.07 % for the old pair, and phi1's fall 2.7 % of 1/T (against 0); over seeds 1..30 (long
# form) +0.13 %, seed by seed 0.2002-0.2003 where |V_os| > 500 uV. Five per cent holds the
# largest of these about twice over and fails a factor of 2 or a sign
SLOPE_REL_TOL = 0.05
# at equal phases the residual may track V_os by no more than 2.5 ns of phase difference
# would (2.5 ns / T = 5e-4 uV per uV), a quarter of the old clocks' 10 ns. Measured: -1.6e-4
# on these seeds (r = -0.82), -1.5e-4 over seeds 1..30 (long form, r = -0.28, 1.5 standard
# errors from zero against the seeds' other 0.26 uV): a remainder of about -0.75 ns worth,
# inside the clock row's 1 ns. The deck check holds the bench's phases equal to 0.1 ps;
# this shows the tracking gone, to a quarter of what the old clocks left
TRACKING_MAX = 2.5e-9 / benches.chop_period_s()


def slope_ok(measured: float, hand: float = HAND) -> bool:
    return abs(measured / hand - 1) <= SLOPE_REL_TOL


def tracking_ok(slope: float) -> bool:
    return abs(slope) <= TRACKING_MAX


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    need_kit("ngspice")
    assert pa.NETLIST.is_file(), f"{pa.NETLIST} missing: the flow's netlist step writes it"
    plan = pa.variants(DIFFS_NS, EDGE_MOVES, old=True)
    data = pa.measure(pa.NETLIST, plan, SEEDS, "short", tmp_path_factory.mktemp("phase_asymmetry"))
    return plan, data, pa.summarize(plan, data)


def test_the_residual_moves_by_the_hand_slope(measured):
    """Phase 1 high 10 ns longer, then shorter, than phase 2, the dead times equal."""
    _, _, s = measured
    k = s["slopes_uv_per_ns_per_mv"]["high"]
    assert slope_ok(k), (k, HAND)


def test_the_dead_time_holds_the_phase_before_it(measured):
    """phi1's rise moved counts twice (phase 1 and the dead time before it, which held phase
    2's level, change by as much), its fall not at all (the dead time it takes or gives
    held phase 1's level)."""
    _, _, s = measured
    k = s["slopes_uv_per_ns_per_mv"]
    assert slope_ok(k["phi1_rise"], -2 * HAND), k
    assert abs(k["phi1_fall"]) <= SLOPE_REL_TOL * HAND, k


def test_the_old_clocks_leak_ten_ns_worth(measured):
    """The benches' pair before the phases were made equal (5150a9b): 5 ns of high time and
    5 ns of dead time after phase 1, both on phase 1's side. Seed by seed against the equal
    phases (the seeds' other offsets cancel), per ns of the hand's 10."""
    _, data, _ = measured
    pts = [(x, eff, pa.vos_mv(data[name][x]), data[name][x]["chopped_uv"])
           for name, eff in (("high+0ns", 0.0), ("old", 10.0)) for x in SEEDS]
    assert slope_ok(pa.fit_slope(pts)), pa.fit_slope(pts)


def test_equal_phases_leave_no_tracking_of_the_static_offset(measured):
    _, _, s = measured
    at_zero, old = s["variants"]["high+0ns"], s["variants"]["old"]
    assert tracking_ok(at_zero["tracking"]), at_zero
    # on the same seeds the old clocks track (2e-3): the verdict sees tracking where it is
    assert not tracking_ok(old["tracking"]) and old["r"] > 0.9, old


def test_the_static_offsets_do_not_move_with_the_clock(measured):
    """Only the chopped residual may move: the static phases are operating points, with the
    clocks' DC values altered, whatever their pulses."""
    plan, data, _ = measured
    for name in plan:
        for x in SEEDS:
            for p in ("static_p1_uv", "static_p2_uv"):
                assert data[name][x][p] == data["high+0ns"][x][p], (name, x, p)


# ------------------------------------------------------------------ the judgement's own edges, synthetic

def synthetic(k: float, seeds=SEEDS, diffs=DIFFS_NS) -> list:
    rng = np.random.default_rng(7)
    vos = rng.normal(0, 0.47, len(seeds))
    base = rng.normal(-7.8, 0.25, len(seeds))
    return [(s, d, v, b + k * d * v) for s, v, b in zip(seeds, vos, base) for d in diffs]


def test_the_fit_gives_back_a_synthetic_slope_whatever_the_seeds_offsets():
    assert pa.fit_slope(synthetic(HAND)) == pytest.approx(HAND, rel=1e-9)
    assert pa.fit_slope(synthetic(-3 * HAND)) == pytest.approx(-3 * HAND, rel=1e-9)


@pytest.mark.parametrize("factor, ok", [(1.0, True), (1 + 0.99 * SLOPE_REL_TOL, True), (1 - 0.99 * SLOPE_REL_TOL, True),
                                        (1 + 1.01 * SLOPE_REL_TOL, False), (1 - 1.01 * SLOPE_REL_TOL, False),
                                        (2.0, False), (0.5, False), (-1.0, False)])
def test_the_slope_verdict_catches_a_factor_of_2_and_a_sign(factor, ok):
    assert slope_ok(pa.fit_slope(synthetic(factor * HAND))) is ok


def test_the_tracking_verdict_catches_the_old_clocks():
    vos = np.array([-0.8, -0.3, 0.1, 0.5, 0.9])              # mV
    for per_uv, ok in ((0.0, True), (0.99 * TRACKING_MAX, True), (-0.99 * TRACKING_MAX, True),
                       (1.01 * TRACKING_MAX, False), (10 * TRACKING_MAX, False), (-10 * TRACKING_MAX, False)):
        slope, r = pa.tracking(-7.8 + per_uv * 1e3 * vos, vos)
        assert slope == pytest.approx(per_uv, abs=1e-12)
        assert tracking_ok(slope) is ok, per_uv


def test_the_hand_slope_is_one_over_the_period():
    # 1 mV for 1 ns of a 5 us period: 0.2 uV
    assert HAND == pytest.approx(1e3 * 1e-9 / benches.chop_period_s())
    assert pa.hand_slope_uv_per_ns_per_mv(5e-6) == pytest.approx(0.2)


def test_the_variants_time_the_phases_as_named():
    from chopflow import deck_check
    from tests import clock_edges
    plan = pa.variants((-10, 0, 10), [("phi1", "rise", -10), ("phi2", "fall", 10)], old=True)
    vdd = benches.VDD_V
    for name, (group, move, eff, pulses) in plan.items():
        clocks = deck_check.read("\n".join(clock_edges.pulse_card(n, p) for n, p in pulses.items())).clocks
        t = deck_check.phase_timing(*clocks, vdd / 2)
        # the effective difference by hand: phase 1's share minus phase 2's, each from its
        # own rise to the other's
        share1 = t.high_s[0] + t.dead_s[0]
        share2 = t.high_s[1] + t.dead_s[1]
        assert (share1 - share2) * 1e9 == pytest.approx(eff, abs=1e-6), name
        if group == "high":
            assert t.dead_s[0] == pytest.approx(t.dead_s[1], abs=1e-15)
            assert (t.high_s[0] - t.high_s[1]) * 1e9 == pytest.approx(move, abs=1e-6)
