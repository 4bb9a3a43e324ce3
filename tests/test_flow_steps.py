"""The flow's order of steps: a block's concurrent group runs as one unit, after what it needs."""
import pytest

from chopflow import flow


def test_concurrent_steps_run_as_one_unit_in_the_flows_order():
    """Each of the block's CONCURRENT_STEPS groups stands once, where its first step stood (in
    the group's own order), after every step it needs; every other step stays on its own and
    in order."""
    block = flow.Block("chopper_opamp")
    units = flow.step_units(block)
    flat = [s for u in units for s in u]
    assert sorted(flat) == sorted(block.steps) and len(flat) == len(set(flat))
    alone = [s for s in flat if not any(s in g for g in block.benches.CONCURRENT_STEPS)]
    assert alone == [s for s in block.steps if s in alone]
    # each unit where its first step stood
    firsts = [min(block.steps.index(s) for s in u) for u in units]
    assert firsts == sorted(firsts)
    groups = [u for u in units if len(u) > 1]
    assert [set(g) for g in groups] == [set(g) for g in block.benches.CONCURRENT_STEPS]

    def before(step):
        unit = next(u for u in units if step in u)
        return {s for u in units[:units.index(unit)] for s in u}

    # the layout's checks after the layout; the proof, LVS and the extracted view after the
    # extraction (LVS needs the schematic's netlist too); every bench of the noise group after
    # the extraction and use case 1's prediction
    assert {"layout"} <= before("drc_klayout") and {"netlist", "layout"} <= before("extract")
    assert {"netlist", "extract"} <= before("rc_proof") and {"netlist", "extract"} <= before("lvs")
    assert {"netlist", "extract", "predict_current_noise"} <= before("current_noise_schematic")
    assert {"netlist", "extract"} <= before("sim_extracted")
    # the RC proof gates the sign-off beside the extracted view's benches (they simulate the
    # reduced view whatever it finds)
    assert {"netlist", "extract"} <= before("noise_extracted") and {"netlist", "extract"} <= before("rc_proof")


def test_a_concurrent_group_naming_no_step_is_refused(monkeypatch):
    block = flow.Block("chopper_opamp")
    monkeypatch.setattr(block.benches, "CONCURRENT_STEPS", (("noise_schematic", "no_such_step"),))
    with pytest.raises(SystemExit, match="not steps"):
        flow.step_units(block)
    monkeypatch.setattr(block.benches, "CONCURRENT_STEPS", (("noise_schematic",), ("noise_schematic", "offset_schematic")))
    with pytest.raises(SystemExit, match="two concurrent groups"):
        flow.step_units(block)
