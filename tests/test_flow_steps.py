"""The flow's order of steps: a block's concurrent group runs as one unit, after what it needs."""
import pytest

from chopflow import flow


def test_concurrent_steps_run_as_one_unit_in_the_flows_order():
    """The block's CONCURRENT_STEPS group stands once, where its first step stood, after every
    step it needs; every other step stays on its own and in order."""
    block = flow.Block("chopper_opamp")
    units = flow.step_units(block)
    assert [s for u in units for s in u] == list(block.steps)
    group = next(u for u in units if len(u) > 1)
    assert set(group) == set(block.benches.CONCURRENT_STEPS[0])
    before = [s for u in units[:units.index(group)] for s in u]
    assert {"netlist", "extract", "sim_extracted"} <= set(before)


def test_a_concurrent_group_naming_no_step_is_refused(monkeypatch):
    block = flow.Block("chopper_opamp")
    monkeypatch.setattr(block.benches, "CONCURRENT_STEPS", (("noise_schematic", "no_such_step"),))
    with pytest.raises(SystemExit, match="not steps"):
        flow.step_units(block)
    monkeypatch.setattr(block.benches, "CONCURRENT_STEPS", (("noise_schematic",), ("noise_schematic", "offset_schematic")))
    with pytest.raises(SystemExit, match="two concurrent groups"):
        flow.step_units(block)
