"""Read what the main job wrote: build/chopper_opamp/signoff.json."""
import json
from pathlib import Path

import pytest

from chopflow import spec
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "chopper_opamp" / "signoff.json"


@pytest.fixture(scope="module")
def signoff():
    need_kit()
    assert SIGNOFF.is_file(), f"{SIGNOFF} missing: run the main job (make signoff) first"
    return json.loads(SIGNOFF.read_text())


def test_every_step_passed(signoff):
    steps = signoff["steps"]
    for name in ("drc_klayout", "drc_magic", "lvs", "extraction"):
        assert steps[name]["pass"] is True, (name, steps[name])
        assert steps[name]["errors"] == 0, (name, steps[name])
    failed = {k: v for k, v in steps.items() if not v["pass"]}
    assert not failed


@pytest.mark.parametrize("row", ["supply_current_ua", "gbw_hz", "phase_margin_deg", "closed_loop_gain_error_pct"])
def test_row_met_at_every_corner_and_view(signoff, row):
    limits = {r.name: r for r in spec.load_rows()}
    got = {(f["corner"], f["view"]): f for f in signoff["figures"] if f["name"] == row}
    # the table's cells: its corners and views (tests/test_bench_conditions.py checks every row)
    assert set(got) == {(c, v) for c in limits[row].corners for v in limits[row].views}, sorted(got)
    for key, f in got.items():
        assert f["pass"] is True, (key, f)
        assert limits[row].passes(f["value"]), (key, f)   # judged again here, from the table
        assert set(f) >= {"name", "corner", "view", "value", "unit", "limit", "pass"}


def test_extraction_changed_the_figures(signoff):
    """The extracted view must be a different netlist, not the schematic twice."""
    gbw = {f["view"]: f["value"] for f in signoff["figures"] if f["name"] == "gbw_hz" and f["corner"] == "tt"}
    assert gbw["schematic"] != gbw["extracted"]


def test_every_bench_runs_at_the_specs_input_common_mode():
    """The redesign's pfet pair works over the spec's input_common_mode_v; every bench deck
    holds its inputs at the nominal value (0.5 V), and a deck at another one is told apart."""
    import re
    import yaml
    from blocks.chopper_opamp import benches, current_noise_prediction, input_charge, noise, offset
    need_kit()
    cm = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())["conditions"]["input_common_mode_v"]
    assert cm["min"] <= cm["nominal"] <= cm["max"]
    net = ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"
    assert net.is_file(), f"{net} missing: the flow's netlist step writes it"
    decks = {
        "open loop": benches.open_loop_deck(net, "tt", benches.FORMS["short"]),
        "gain and ripple": benches.gain_ripple_deck(net, "tt", benches.FORMS["short"]),
        "offset": offset.deck(net, "tt", True, [1], offset.FORMS["short"]),
        "noise": noise.transient_deck(net, "tt", benches.static_clocks("p1"), 2e-7, 1e-5),
        "input capacitance": current_noise_prediction.capacitance_deck(net, "tt", current_noise_prediction.FORMS["short"]),
        "input charge": input_charge.deck(net, "tt", 0.0),
        "input bias": input_charge.bias_deck(net, "tt"),
    }

    def vcm(text):
        return float(re.search(r"^Vcm cm 0 (\S+)$", text, re.M).group(1))
    for name, text in decks.items():
        assert vcm(text) == pytest.approx(cm["nominal"]), name
    assert vcm(decks["offset"].replace(f"Vcm cm 0 {benches.VCM_V}", "Vcm cm 0 0.9")) != pytest.approx(cm["nominal"])



def test_extracted_figures_come_from_the_rc_view(signoff):
    """signoff.json says what the extracted cells were simulated on: the reduced RC view,
    proven against the full one by the rc_proof step; the benches' decks and records name it."""
    ev = signoff["extracted_view"]
    assert ev["view"] == "rc_reduced" and ev["netlist"].endswith("chopper_opamp.rc_reduced.spice"), ev
    assert ev["proven_against"].endswith("chopper_opamp.rc.spice") and ev["proof_step"] == "rc_proof"
    assert signoff["steps"]["rc_proof"]["pass"] is True
    build = ROOT / "build" / "chopper_opamp"
    decks = sorted((build / "runs").glob("extracted_*/*.spice"))
    assert decks, "no extracted deck of sim_extracted"
    for d in decks:
        assert ev["netlist"] in d.read_text(), d
    off = json.loads((build / "offset_extracted.json").read_text())
    assert off["netlist"] == ev["netlist"]
    noise_rec = json.loads((build / "noise_extracted.json").read_text())
    assert noise_rec["quiet_wires"] > 1000          # the RC view's wires, quieted and measured
