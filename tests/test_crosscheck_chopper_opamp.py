"""Independent cross-checks of the chopper op-amp's figures (tt, schematic).

Residual offset: the offset bench draws each seed's mismatch with `setseed N; mc_source`
inside one .control loop and averages a chopped transient. Here every seed is simulated
again in a process of its own, `.option seed=N`, with the clocks as DC sources (another
deck, another analysis): the static offsets of both phases. They must be the offset
bench's own static values (the same draw), and their mean over the phases, the part no
chopper can reach, must match the chopped residual seed by seed within the dynamic
residual that switching adds (charge injection and clock feedthrough, which .op cannot
see). That catches a factor of 2 or a wrong sign in the referral, a swapped phase and
a seed that draws another sample.
"""
from pathlib import Path

import numpy as np
import pytest

from blocks.chopper_opamp import benches, offset
from chopflow import ngspice
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"
# measured on today's amplifier (tt, schematic, seeds 1-10): chopped minus the phase mean
# at most 5.5 uV; every seed's residual is over 60 uV, so a factor of 2 moves a seed by 30 uV
# or more, and a sign error by 120 uV
DYNAMIC_RESIDUAL_UV = 15.0


def static_deck(seed: int) -> str:
    analysis = "\n".join([f".option seed={seed}", ".control",
                          "op", "let out_v = v(out)", "let cm_v = v(cm)",
                          'echo "FIGURE p1_out_v $&out_v"', 'echo "FIGURE p1_cm_v $&cm_v"',
                          benches.static_phase_alters("p2"),
                          "op", "let out_v = v(out)", 'echo "FIGURE p2_out_v $&out_v"', ".endc"])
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
        cm = r.figures["p1_cm_v"]
        static[s] = {p: 1e6 * (r.figures[f"{p}_out_v"] - cm) / offset.GAIN for p in ("p1", "p2")}
    return data["corners"]["tt"], static


def test_the_static_offsets_are_the_same_draw(runs):
    bench, static = runs
    for k, s in enumerate(bench["per_seed"]["seed"]):
        for p in ("p1", "p2"):
            assert bench["per_seed"][f"static_{p}_uv"][k] == pytest.approx(static[s][p], rel=1e-4, abs=0.05), (s, p)


def test_chopped_residual_is_the_phase_mean_seed_by_seed(runs):
    bench, static = runs
    chopped = np.array(bench["per_seed"]["chopped_uv"])
    phase_mean = np.array([(static[s]["p1"] + static[s]["p2"]) / 2 for s in bench["per_seed"]["seed"]])
    assert np.all(np.abs(phase_mean) > 2 * DYNAMIC_RESIDUAL_UV), "the tolerance no longer catches a factor of 2"
    assert np.max(np.abs(chopped - phase_mean)) < DYNAMIC_RESIDUAL_UV, (chopped, phase_mean)
    # and the statistics follow: the mean within the tolerance, the sigma within a third
    assert abs(chopped.mean() - phase_mean.mean()) < DYNAMIC_RESIDUAL_UV
    assert 0.67 < chopped.std(ddof=1) / phase_mean.std(ddof=1) < 1.5


def test_the_phases_are_not_swapped(runs):
    """Phase 1 of the offset bench is phi1 high, as in the static deck: seed by seed the
    two phases differ by millivolts, so a swap would show at once."""
    bench, static = runs
    seeds = bench["per_seed"]["seed"]
    p1 = np.array([static[s]["p1"] for s in seeds])
    p2 = np.array([static[s]["p2"] for s in seeds])
    assert np.min(np.abs(p1 - p2)) > 10 * 0.05
    assert np.allclose(bench["per_seed"]["static_p1_uv"], p1, rtol=1e-4, atol=0.05)
