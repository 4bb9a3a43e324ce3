"""Residual offset with use case 2's source on inp (R_S = 100 kOhm || C_S = 100 pF) and the
planted fault input_chopper_switch_4x (Mchop_in1, the switch that carries inp, four times
wider). The flow's offset steps measure the healthy op-amp behind that source (the row
residual_offset_uv_rs100k, offset.py's drive RS100K); its figures are read here from
build/chopper_opamp/offset_schematic.json. The fault is run here alone, through the same
drive, deck and counts, at tt on the schematic, with the flow's seeds, and compared seed by
seed (each seed draws the same mismatch in both). It records no planted-fault verdict: the
fault stands in spec/unmet.yaml's faults_not_caught, and test_planted_faults.py holds its
verdict on the offset row. Figures go to build/chopper_opamp/offset_source_impedance.json.

Measured (ngspice 45, the short form's seeds 1-10 and its 12 + 2 periods, inp-referred):
healthy (the flow's) mean -30.03, sigma 0.94, |mean| + 3 sigma 32.85 uV; faulted -3.31,
0.78, 5.64 uV; the fault moves every seed by +26.2 to +27.2 uV (mean +26.72, sigma 0.31).
About 20 CPU s (ngspice, xschem)."""
import json
import resource

import numpy as np
import pytest

from blocks.chopper_opamp import benches, offset
from chopflow import flow, spec
from chopflow.measure import mean_over_periods, read_traces
from tests import block_records
from tests.kit_guard import need_kit

BLOCK = flow.Block("chopper_opamp")
OUT_JSON = BLOCK.path("offset_source_impedance.json")
CORNER = "tt"
VIEW = "schematic"
DRIVE = offset.RS100K
FAULT = "input_chopper_switch_4x"
ROW = next(r for r in spec.load_rows() if r.name == DRIVE.row)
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
# the window's last period against the one before, per seed: the R_S C_S exponential's tail
# (measured 0.015-0.027 uV on the healthy records at 12 settle periods); a tenth of sigma
# still means settled
SETTLE_STEP_MAX_UV = 0.1


def _children_cpu_s() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _last_period_steps(root, seeds, form) -> dict:
    """seed -> the window's last period mean minus the one before (uV at the input), read
    from the fault run's records by the bench's own period mean."""
    out, end = {}, form.settle_periods + form.measure_periods
    for b in offset.batches([CORNER], seeds, root, DRIVE.tag):
        if not b.mismatch:
            continue
        for s in b.seeds:
            tr = read_traces(b.run_dir / f"seed_{s}.raw", ["v(out)", "v(cm)"])
            v = tr["v(out)"] - tr["v(cm)"]
            last, before = (offset.to_input_uv(mean_over_periods(tr["time"], v, benches.CHOP_HZ, k, 1))
                            for k in (end - 1, end - 2))
            out[s] = last - before
    return out


def _summary(c: dict) -> dict:
    return dict(mean_uv=c["chopped"]["mean"], sigma_uv=c["chopped"]["sigma"], residual_uv=c["chopped"]["value"],
                runs=c["chopped"]["runs"], systematic_uv=c["systematic"]["chopped_uv"],
                static_phase_mean_uv=c["static_phase_mean"]["mean"], passes_row=ROW.passes(c["chopped"]["value"]),
                per_seed_chopped_uv=c["per_seed"]["chopped_uv"])


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The healthy figures the flow's step wrote, and the fault run through the same drive in
    the same form; the JSON is written before anything is judged, so the numbers stand even
    when a check fails."""
    need_kit("ngspice", "xschem")
    flow_record = block_records.load("chopper_opamp", f"offset_{VIEW}")
    assert DRIVE.name in flow_record, f"offset_{VIEW}.json has no {DRIVE.name} record: the flow's step writes it"
    healthy = flow_record[DRIVE.name]
    assert CORNER in healthy["corners"], f"the flow measured {DRIVE.name} at {sorted(healthy['corners'])}"
    form_name = flow_record["form"]
    # the planted-fault test's own copy: the same diff, the same check that it changed
    # Mchop_in1's card and nothing else
    from tests.test_planted_faults import WIDE_SWITCH_FAULTS, _patched_netlist
    cpu0 = _children_cpu_s()
    fault_net, card = _patched_netlist(BLOCK, tmp_path_factory.mktemp("fault_netlist"), FAULT, WIDE_SWITCH_FAULTS[FAULT])
    assert " W=4 " in card, card
    root = tmp_path_factory.mktemp("offset_rs_faulted")
    data, problems = offset.measure(fault_net, VIEW, form_name, root, corners=[CORNER], drive=DRIVE)
    out = dict(corner=CORNER, view=VIEW, form=form_name, drive=DRIVE.name, input_cards=DRIVE.input_cards,
               problems=problems, row=dict(name=ROW.name, limit_uv=ROW.limit), seeds=data["seeds"],
               form_counts=data["form_counts"], flow_seeds=healthy["seeds"], flow_form_counts=healthy["form_counts"],
               healthy=dict(source=f"build/chopper_opamp/offset_{VIEW}.json", **_summary(healthy["corners"][CORNER])))
    if CORNER in data["corners"]:
        out["faulted"] = dict(netlist=data["netlist"], **_summary(data["corners"][CORNER]),
                              settle_step_uv=list(_last_period_steps(root, data["seeds"],
                                                                     DRIVE.forms[form_name]).values()),
                              ngspice_cpu_s=data["corners"][CORNER]["cpu_s"])
        shift = np.subtract(out["faulted"]["per_seed_chopped_uv"], out["healthy"]["per_seed_chopped_uv"])
        out["shift_uv"] = dict(per_seed=shift.tolist(), mean=float(shift.mean()), sigma=float(shift.std(ddof=1)))
    # every child: the fault's xschem and patch, and its ngspice runs
    out["cpu_s"] = _children_cpu_s() - cpu0
    OUT_JSON.parent.mkdir(parents=True, exist_ok=True)
    OUT_JSON.write_text(json.dumps(out, indent=1))
    print(f"\noffset with R_S || C_S on inp ({CORNER}, {len(out['seeds'])} seeds): " + "; ".join(
        f"{n} mean {out[n]['mean_uv']:+.2f} sigma {out[n]['sigma_uv']:.2f} |mean|+3sigma {out[n]['residual_uv']:.2f} uV"
        for n in ("healthy", "faulted") if n in out) + f"; {out['cpu_s']:.1f} CPU s -> {OUT_JSON}")
    return out


def test_the_fault_ran_every_seed_settled_as_the_flow(measured):
    assert measured["problems"] == [], measured["problems"]
    assert measured["seeds"] == measured["flow_seeds"] == offset.seeds_of(DRIVE.forms[measured["form"]])
    assert measured["form_counts"] == measured["flow_form_counts"]
    f = measured["faulted"]
    assert f["runs"] == len(measured["seeds"])
    assert max(abs(d) for d in f["settle_step_uv"]) < SETTLE_STEP_MAX_UV, f["settle_step_uv"]


def test_the_fault_moves_every_seed_toward_zero(measured):
    """With R_S on inp the healthy amplifier's residual is ~-30 uV and the wide inp switch
    takes ~27 uV of it away: every seed moves the same way, five times the ideal source's shift."""
    shift = measured["shift_uv"]
    assert all(s > 0 for s in shift["per_seed"]), shift["per_seed"]
    assert shift["mean"] == pytest.approx(SHIFT_UV, abs=TOL_UV), shift


def test_the_figures_are_those_measured(measured):
    """With a 100 kOhm source the healthy amplifier misses the row's limit and the faulted
    one meets it: the row does not catch the fault (healthy passes, faulted misses), it
    reads the other way round."""
    h, f = measured["healthy"], measured["faulted"]
    assert h["mean_uv"] == pytest.approx(HEALTHY_MEAN_UV, abs=TOL_UV)
    assert f["mean_uv"] == pytest.approx(FAULT_MEAN_UV, abs=TOL_UV)
    assert h["residual_uv"] == pytest.approx(HEALTHY_RESIDUAL_UV, abs=TOL_UV)
    assert f["residual_uv"] == pytest.approx(FAULT_RESIDUAL_UV, abs=TOL_UV)
    assert (h["passes_row"], f["passes_row"]) == (False, True)


def test_the_fault_does_not_move_the_static_offsets(measured):
    """The fault acts through the switching edges alone: held in either phase, the wider
    switch is a closed switch like the healthy one."""
    h, f = measured["healthy"], measured["faulted"]
    assert abs(f["static_phase_mean_uv"] - h["static_phase_mean_uv"]) < 0.01 * measured["shift_uv"]["mean"]
