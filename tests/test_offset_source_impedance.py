"""Residual offset with use case 2's source on inp (R_S = 100 kOhm || C_S = 100 pF), for the
healthy op-amp and for the planted fault input_chopper_switch_4x (Mchop_in1, the switch that
carries inp, four times wider). The offset row's bench drives inp from an ideal source, so
the charge the inp-side switches move meets no impedance there and that fault stands in
spec/unmet.yaml's faults_not_caught; this measures what the same Monte Carlo (offset.py's
deck and figures, the short form's seeds, tt, schematic) reads when a source impedance is
there. It judges no spec row and records no planted-fault verdict: the row's bench is not
this one. Figures go to build/chopper_opamp/offset_source_impedance.json.

Measured (ngspice 45, seeds 1-10, inp-referred): healthy mean -30.03, sigma 0.94,
|mean| + 3 sigma 32.85 uV; faulted -3.31, 0.78, 5.64 uV; the fault moves every seed by
+26.2 to +27.2 uV (mean +26.72, sigma 0.31). About 65 CPU s (ngspice, xschem)."""
import json
import math
import resource

import numpy as np
import pytest

from blocks.chopper_opamp import benches, current_noise_bench, offset
from chopflow import flow, spec
from chopflow.measure import mean_over_periods, read_traces
from tests.kit_guard import need_kit

BLOCK = flow.Block("chopper_opamp")
OUT_JSON = BLOCK.path("offset_source_impedance.json")
CORNER = "tt"
FORM = "short"
FAULT = "input_chopper_switch_4x"
ROW = next(r for r in spec.load_rows() if r.name == offset.ROW)
SOURCE_CARDS = current_noise_bench.source_network("rs")
SOURCE_TAU_S = current_noise_bench.RS_OHM * current_noise_bench.CS_F          # 10 us
# The form's two settle periods are for the loop (settled within one); R_S C_S is two chopping
# periods, and inp walks to its offset with that time constant: read after two periods the
# window mean was 2.3 uV short of the settled value (healthy) and 2.1 uV past it (faulted).
# Five time constants leave ~0.04 uV in the window's mean, a twentieth of sigma.
SETTLE_TAUS = 5
SETTLE_PERIODS = math.ceil(SETTLE_TAUS * SOURCE_TAU_S * benches.CHOP_HZ)      # 10
HALF_WINDOW_PERIODS = offset.FORMS[FORM].measure_periods // 2
# what was measured (inp-referred uV); the simulator is deterministic at fixed seeds, so the
# tolerances only leave room for a model or simulator update, not for scatter
HEALTHY_MEAN_UV, FAULT_MEAN_UV = -30.03, -3.31
HEALTHY_RESIDUAL_UV, FAULT_RESIDUAL_UV = 32.85, 5.64
SHIFT_UV = 26.72
# +-1.5 uV on the shift, the means and the |mean| + 3 sigma figures: five times the seeds'
# own spread of the shift (sigma 0.31), under a tenth of what the fault moves; the ideal
# source's shift, +5.5 uV (spec/unmet.yaml), lies far outside, so the source network must
# reach inp; and each figure stays on its side of the row's 20 uV limit
TOL_UV = 1.5
# the last half of the window against the first, per seed: measured 0.055-0.071 uV, the
# R_S C_S exponential's tail (e^-5 of the ~12 uV step); twice that still means settled
SETTLE_DRIFT_MAX_UV = 0.15


def _children_cpu_s() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _window_means(root, seeds, skip_periods: int, periods: int) -> dict:
    """seed -> the chopped mean over `periods` whole periods after `skip_periods`, read from
    the offset bench's own records by its own period mean (uV at the input)."""
    out = {}
    for b in offset.batches([CORNER], seeds, root):
        if not b.mismatch:
            continue
        for s in b.seeds:
            tr = read_traces(b.run_dir / f"seed_{s}.raw", ["v(out)", "v(cm)"])
            v = tr["v(out)"] - tr["v(cm)"]
            out[s] = offset.to_input_uv(mean_over_periods(tr["time"], v, benches.CHOP_HZ, skip_periods, periods))
    return out


def _summary(data: dict, root) -> dict:
    c = data["corners"][CORNER]
    seeds = data["seeds"]
    first = _window_means(root, seeds, SETTLE_PERIODS, HALF_WINDOW_PERIODS)
    last = _window_means(root, seeds, SETTLE_PERIODS + HALF_WINDOW_PERIODS, HALF_WINDOW_PERIODS)
    # what the short form's own two settle periods would have read, from the same records
    form_settle = offset.FORMS[FORM].settle_periods
    unsettled = _window_means(root, seeds, form_settle, offset.FORMS[FORM].measure_periods)
    return dict(
        mean_uv=c["chopped"]["mean"], sigma_uv=c["chopped"]["sigma"], residual_uv=c["chopped"]["value"],
        runs=c["chopped"]["runs"], systematic_uv=c["systematic"]["chopped_uv"],
        static_phase_mean_uv=c["static_phase_mean"]["mean"], passes_row=ROW.passes(c["chopped"]["value"]),
        per_seed_chopped_uv=c["per_seed"]["chopped_uv"],
        settle_drift_uv=[last[s] - first[s] for s in seeds],
        with_form_settle=dict(settle_periods=form_settle, **offset.statistics([unsettled[s] for s in seeds])),
        ngspice_cpu_s=c["cpu_s"])


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Both amplifiers through the offset bench with R_S || C_S on inp, same seeds; the JSON
    is written before anything is judged, so the numbers stand even when a check fails."""
    need_kit("ngspice", "xschem")
    # the planted-fault test's own copy: the same diff, the same check that it changed
    # Mchop_in1's card and nothing else
    from tests.test_planted_faults import WIDE_SWITCH_FAULTS, _patched_netlist
    healthy_net = BLOCK.sim_netlist
    assert healthy_net.is_file(), f"{healthy_net} missing: the flow's netlist step writes it (make -C blocks/chopper_opamp netlist)"
    cpu0 = _children_cpu_s()
    fault_net, card = _patched_netlist(BLOCK, tmp_path_factory.mktemp("fault_netlist"), FAULT, WIDE_SWITCH_FAULTS[FAULT])
    assert " W=4 " in card, card
    runs, problems = {}, {}
    for name, net in (("healthy", healthy_net), ("faulted", fault_net)):
        root = tmp_path_factory.mktemp(f"offset_rs_{name}")
        data, problems[name] = offset.measure(net, "schematic", FORM, root, corners=[CORNER],
                                              input_cards=SOURCE_CARDS, settle_periods=SETTLE_PERIODS)
        runs[name] = (data, root)
    out = dict(corner=CORNER, view="schematic", form=FORM, source_cards=SOURCE_CARDS, source_tau_s=SOURCE_TAU_S,
               problems=problems, row=dict(name=ROW.name, limit_uv=ROW.limit))
    for name, (data, root) in runs.items():
        out["seeds"], out["form_counts"] = data["seeds"], data["form_counts"]
        if CORNER in data["corners"]:
            out[name] = dict(netlist=data["netlist"], **_summary(data, root))
    if "healthy" in out and "faulted" in out:
        shift = np.subtract(out["faulted"]["per_seed_chopped_uv"], out["healthy"]["per_seed_chopped_uv"])
        out["shift_uv"] = dict(per_seed=shift.tolist(), mean=float(shift.mean()), sigma=float(shift.std(ddof=1)))
    # every child: both netlists' xschem, patch, and all the ngspice runs
    out["cpu_s"] = _children_cpu_s() - cpu0
    OUT_JSON.parent.mkdir(parents=True, exist_ok=True)
    OUT_JSON.write_text(json.dumps(out, indent=1))
    print(f"\noffset with R_S || C_S on inp ({CORNER}, {len(out['seeds'])} seeds): " + "; ".join(
        f"{n} mean {out[n]['mean_uv']:+.2f} sigma {out[n]['sigma_uv']:.2f} |mean|+3sigma {out[n]['residual_uv']:.2f} uV"
        for n in ("healthy", "faulted") if n in out) + f"; {out['cpu_s']:.1f} CPU s -> {OUT_JSON}")
    return out


def test_both_ran_every_seed_settled(measured):
    assert measured["problems"] == {"healthy": [], "faulted": []}, measured["problems"]
    assert measured["seeds"] == offset.seeds_of(offset.FORMS[FORM])
    assert measured["form_counts"]["settle_periods"] == SETTLE_PERIODS
    for name in ("healthy", "faulted"):
        m = measured[name]
        assert m["runs"] == len(measured["seeds"]), name
        assert max(abs(d) for d in m["settle_drift_uv"]) < SETTLE_DRIFT_MAX_UV, (name, m["settle_drift_uv"])


def test_the_fault_moves_every_seed_toward_zero(measured):
    """With R_S on inp the healthy amplifier's residual is ~-30 uV and the wide inp switch
    takes ~27 uV of it away: every seed moves the same way, five times the ideal source's shift."""
    shift = measured["shift_uv"]
    assert all(s > 0 for s in shift["per_seed"]), shift["per_seed"]
    assert shift["mean"] == pytest.approx(SHIFT_UV, abs=TOL_UV), shift


def test_the_figures_are_those_measured(measured):
    """With a 100 kOhm source the healthy amplifier misses the row's limit and the faulted
    one meets it: the fault is still not caught in the row's sense (healthy passes, faulted
    misses), now the other way round."""
    h, f = measured["healthy"], measured["faulted"]
    assert h["mean_uv"] == pytest.approx(HEALTHY_MEAN_UV, abs=TOL_UV)
    assert f["mean_uv"] == pytest.approx(FAULT_MEAN_UV, abs=TOL_UV)
    assert h["residual_uv"] == pytest.approx(HEALTHY_RESIDUAL_UV, abs=TOL_UV)
    assert f["residual_uv"] == pytest.approx(FAULT_RESIDUAL_UV, abs=TOL_UV)
    assert (h["passes_row"], f["passes_row"]) == (False, True)


def test_the_fault_does_not_move_the_static_offsets(measured):
    """The fault acts through the switching edges alone: held in either phase, the wider
    switch is a closed switch like the healthy one (measured difference 1e-4 uV)."""
    h, f = measured["healthy"], measured["faulted"]
    assert abs(f["static_phase_mean_uv"] - h["static_phase_mean_uv"]) < 0.01 * measured["shift_uv"]["mean"]
