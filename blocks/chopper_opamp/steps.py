"""The chopper op-amp's own sign-off steps, run after the common ones of chopflow.flow: use
case 1's input current noise predicted from the schematic, use case 2's measured on the
R_S || C_S bench, the chopped noise and the residual offset, on the schematic and the
extracted view. chopflow.flow reads STEPS (name -> f(block, form)) in its order.

The step modules import the bench module (benches.py: the conditions and the decks); the
bench module imports none of them, and nothing imports this module but the flow, which
loads it by name (tests/test_block_imports.py)."""
from __future__ import annotations

from . import current_noise_bench, current_noise_prediction, input_conductance, noise, noise_plot, offset


def _predict_current_noise(block, form):
    return current_noise_prediction.run(block.sim_netlist, block.build, form)


def _noise_step(view):
    return lambda block, form: noise.run(block, view, form, block.judge, noise_plot.plot)


def _offset_step(view):
    return lambda block, form: offset.run(block, view, form, block.judge)


def _input_conductance_step(view):
    return lambda block, form: input_conductance.run(block, view, form, block.judge)


def _current_noise_step(view):
    return lambda block, form: current_noise_bench.run(block, view, form, block.judge)


STEPS = {"predict_current_noise": _predict_current_noise,
         "current_noise_schematic": _current_noise_step("schematic"),
         "current_noise_extracted": _current_noise_step("extracted"),
         "noise_schematic": _noise_step("schematic"), "noise_extracted": _noise_step("extracted"),
         "offset_schematic": _offset_step("schematic"), "offset_extracted": _offset_step("extracted"),
         "input_conductance_schematic": _input_conductance_step("schematic"),
         "input_conductance_extracted": _input_conductance_step("extracted")}
