"""The main job's budget as counts: every simulating step's chopping periods per form held to
blocks/chopper_opamp/budget.py's BUDGET_PERIODS (derived in the README's section "The main
job's budget"), so a change that lengthens a record is seen in CI without timing anything."""
from dataclasses import replace

import pytest

from blocks.chopper_opamp import budget, current_noise_bench as cb, noise, offset


@pytest.mark.parametrize("form_name", ["short", "long"])
def test_every_simulating_step_simulates_what_the_budget_says(form_name):
    assert budget.budget_problems(form_name) == []
    assert set(budget.BUDGET_PERIODS[form_name]) == set(budget.SIMULATING_STEPS)


@pytest.mark.parametrize("step, patch", [
    ("noise_extracted", lambda mp: mp.setitem(noise.FORMS, "long", replace(noise.FORMS["long"],
                                                                          chunk_periods=2 * noise.FORMS["long"].chunk_periods))),
    ("noise_schematic", lambda mp: mp.setitem(noise.FORMS, "long", replace(noise.FORMS["long"],
                                                                          plot_chunk_periods=2 * noise.FORMS["long"].plot_chunk_periods))),
    ("current_noise_extracted", lambda mp: mp.setitem(cb.FORMS, "long", replace(cb.FORMS["long"],
                                                                               periods=2 * cb.FORMS["long"].periods))),
    ("current_noise_schematic", lambda mp: mp.setitem(cb.FORMS, "long", replace(cb.FORMS["long"],
                                                                               study_periods=2 * cb.FORMS["long"].study_periods))),
    ("offset_extracted", lambda mp: mp.setitem(offset.FORMS, "long", replace(offset.FORMS["long"],
                                                                            measure_periods=2 * offset.FORMS["long"].measure_periods))),
])
def test_a_record_doubled_in_one_step_alone_is_seen(monkeypatch, step, patch):
    patch(monkeypatch)
    problems = budget.budget_problems("long")
    assert problems and all(p.startswith(step) or p.startswith(step.replace("extracted", "schematic"))
                            or p.startswith(step.replace("schematic", "extracted")) for p in problems), problems
    assert any(p.startswith(step) for p in problems)


def test_a_form_without_a_budget_and_a_step_that_is_none_are_refused():
    assert budget.budget_problems("medium") == ["no budget for the 'medium' form"]
    with pytest.raises(ValueError, match="not one of the simulating steps"):
        budget.simulated_periods("noise_layout", "long")
    with pytest.raises(ValueError, match="not one of the simulating steps"):
        budget.simulated_periods("lvs", "long")
