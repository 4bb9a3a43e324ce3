"""What each simulating step of the op-amp simulates, as counts of chopping periods (settling
included), per form: the main job's cost held in CI without timing anything. A change that
doubles a record doubles its count here, and tests/test_budget.py fails until BUDGET_PERIODS
says so (and the README's budget section says why).

The counts come from the steps' own record planning (noise.records,
current_noise_bench.planned_records, the offset's seeds and drives, the input conductance's
phases), at the corners each form runs (benches.step_corners). A period of one kind costs
what its bench costs: the CPU seconds per period measured on each view are in the README's
section "The main job's budget"; the counts are what is held."""
from __future__ import annotations

from . import benches, current_noise_bench, input_conductance, noise, offset

SIMULATING_STEPS = tuple(f"{s}_{v}" for s in ("noise", "current_noise", "offset", "input_conductance")
                         for v in ("schematic", "extracted"))


def _noise(view: str, form_name: str) -> dict:
    form = noise.FORMS[form_name]
    out = {"chopped": 0, "static_proof": 0}
    for r in noise.records(view, benches.step_corners(f"noise_{view}", form_name), form):
        out["chopped" if r.kind == "chopped" else "static_proof"] += r.settle_periods + r.periods
    return out


def _current_noise(view: str, form_name: str) -> dict:
    form = current_noise_bench.FORMS[form_name]
    sized = {c for c, _ in current_noise_bench.cases(view, form_name)}
    recs, twins, alone, study, users, pair = current_noise_bench.planned_records(form, form_name, view, sized)
    count = lambda rs: sum(r.settle_periods + r.periods for r in rs)  # noqa: E731
    return {"rows": count(recs), "eq13_twins": count(twins),
            "switches": count(r for r in alone if r.played == "switches"),
            "switches_network": count(r for r in alone if r.played == "switches_network"),
            "time_step_study": count(study), "user_networks": count(users),
            # a pair record that is also a user network's runs once (current_noise_bench.measure)
            "noise_figure": count(r for r in pair if r not in users)}


def _offset(view: str, form_name: str) -> dict:
    out = {}
    for d in offset.DRIVES:
        name = f"offset_{view}" if d is offset.IDEAL else f"offset_{view}_{d.name}"
        form = d.forms[form_name]
        corners = benches.step_corners(name, form_name)
        out[d.name] = len(corners) * len(offset.seeds_of(form)) * (form.settle_periods + form.measure_periods)
    return out


def _input_conductance(view: str, form_name: str) -> dict:
    form = input_conductance.FORMS[form_name]
    corners = benches.step_corners(f"input_conductance_{view}", form_name)
    return {"phases": len(corners) * len(input_conductance.PHASES_DEG) * (form.settle_periods + form.measure_periods)}


def simulated_periods(step: str, form_name: str) -> dict:
    """kind -> chopping periods the step simulates in the form (settling included)."""
    for prefix, count in (("current_noise_", _current_noise), ("noise_", _noise), ("offset_", _offset),
                          ("input_conductance_", _input_conductance)):
        if step.startswith(prefix):
            view = step[len(prefix):]
            if view not in ("schematic", "extracted"):
                break
            return count(view, form_name)
    raise ValueError(f"{step!r} is not one of the simulating steps {SIMULATING_STEPS}")


# The budget: every simulating step's counts per form, derived in the README's section "The
# main job's budget" (each kind's length from the interval its rows or checks need).
BUDGET_PERIODS = {
    "short": {
        "noise_schematic": {"chopped": 4860, "static_proof": 60020},
        "noise_extracted": {"chopped": 1620, "static_proof": 0},
        "current_noise_schematic": {"rows": 840, "eq13_twins": 0, "switches": 290, "switches_network": 410,
                                    "time_step_study": 0, "user_networks": 280, "noise_figure": 0},
        "current_noise_extracted": {"rows": 0, "eq13_twins": 0, "switches": 0, "switches_network": 0,
                                    "time_step_study": 0, "user_networks": 0, "noise_figure": 0},
        "offset_schematic": {"ideal": 300, "rs100k": 420},
        "offset_extracted": {"ideal": 300, "rs100k": 0},
        "input_conductance_schematic": {"phases": 240},
        "input_conductance_extracted": {"phases": 0},
    },
    "long": {
        "noise_schematic": {"chopped": 24860, "static_proof": 120040},
        "noise_extracted": {"chopped": 7260, "static_proof": 0},
        "current_noise_schematic": {"rows": 6060, "eq13_twins": 6060, "switches": 870, "switches_network": 1230,
                                    "time_step_study": 550, "user_networks": 1020, "noise_figure": 2020},
        "current_noise_extracted": {"rows": 1020, "eq13_twins": 0, "switches": 870, "switches_network": 1230,
                                    "time_step_study": 0, "user_networks": 1020, "noise_figure": 0},
        "offset_schematic": {"ideal": 900, "rs100k": 1260},
        "offset_extracted": {"ideal": 900, "rs100k": 1260},
        "input_conductance_schematic": {"phases": 288},
        "input_conductance_extracted": {"phases": 288},
    },
}


def budget_problems(form_name: str) -> list:
    """Each step whose counts differ from the budget, with both."""
    want = BUDGET_PERIODS.get(form_name)
    if want is None:
        return [f"no budget for the {form_name!r} form"]
    out = []
    for step in SIMULATING_STEPS:
        got = simulated_periods(step, form_name)
        if got != want.get(step):
            out.append(f"{step} ({form_name}): simulates {got}, the budget says {want.get(step)}")
    return out
