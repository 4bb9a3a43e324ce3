"""The static offset of the RC view, through one via ("Hand analysis of the chopper op-amp",
section 13). On Magic's RC netlist the per-phase static offset (+24.8 / -26.4 uV at tt, since
the bottom row's vss became a star, section 13.6; -0.68 uV on the C-only view) is wire
resistance: the tail track's feed to the pair's two sides. Here the via stack that feeds the
pair's side-1 source strap from the met3 tail track is made 100 times its resistance in a copy
of the netlist (a patch written to tmp: the product has no such option), and each phase's
static offset must move as the hand analysis predicts, sign and size, and the two phases
oppositely: chopping cancels what it adds. Both netlists reduced (chopflow.signoff.rc_reduce),
tt, closed loop at gain 10, input at the common mode, switches held in one phase; about 7 s
on one core."""
from __future__ import annotations

from pathlib import Path

import pytest

from blocks.chopper_opamp import benches, offset
from chopflow import ngspice
from chopflow.signoff import rc_check, rc_reduce
from tests.faults import netlist as netlist_changes
from tests.kit_guard import need_kit

# The RC view of the op-amp, as the flow's extract step writes it: the one path. Magic's
# .res.ext (every node's position) is read from beside it.
RC_NETLIST = Path(__file__).resolve().parent.parent / "build" / "chopper_opamp" / "extract" / "rc" / "chopper_opamp.rc.spice"
CELL = "chopper_opamp"
RES_EXT = RC_NETLIST.with_name(f"{CELL}.res.ext")

# The card, found by where its two nodes sit, not by its name: Magic numbers R cards and nodes
# anew on each extraction (two extractions of the same GDS gave 262 cards other node names; an
# earlier one numbered 992 cards otherwise), while the node positions agree on all but a
# handful of cards. On net tail, at x = 28.205 um: from the met3 tail track (y = 56.565 um) down
# to the met1 source strap of the pair's side 1 (y = 55.24 um), the first of the track's four
# drops from the tail device. The .res.ext's unit is 0.005 um (its rnode lines; the same as
# rc_check's calibration on the pins).
VIA_NET = "tail"
VIA_ENDS_UM = ((28.205, 56.565), (28.205, 55.24))
RES_EXT_UNIT_UM = 0.005
POSITION_SLACK_UM = 0.01
# via2 (3.41 Ohm a cut) + the 1.7 um met2 stub + via (4.5 Ohm a cut), one card: Magic writes
# 8.428 Ohm. A card far from it is not this stack.
VIA_OHM = 8.43
VIA_OHM_REL = 0.10
FACTOR = 100.0


# Hand prediction (section 13.5). The stack carries 20.5 uA of side 1's feed (173 uV over
# 8.43 Ohm); its first-order share of the offset is -24.1 uV (its drop times the pair's
# sensitivity carried through it). At x100 (+834 Ohm) the rest of the tail net between its two
# ends (7.98 Ohm) takes almost all its current: the share grows by
# 0.99 (R + R_rest)/(R + 0.01 R_rest) = 1.91 to -46.0 uV. Equivalently side 1's sources fall by
# 143.6 uV, side 2's by 99.9 (bodies 140.4 and 104.1): (-43.7 uV) x 1.270 - (-36.3 uV) x 0.267.
# Phase 1: side 1 feeds the diode side, so less current on it lowers the output: negative;
# phase 2 the opposite. Measured (reduced): -45.76 / +45.76 uV; full network -45.78 / +45.78.
PREDICTED_SHIFT_UV = {"p1": -46.0, "p2": +46.0}
# 10 %: the measurement sits 0.5 % from the hand figure; a wrong sign or a factor of 2 fails,
# a re-extraction's slightly different tiles do not
SHIFT_REL_TOL = 0.10
# the phases' mean (what chopping leaves) may move by no more than this: measured 0.004 uV
MEAN_SHIFT_MAX_UV = 0.2


def via_card(text: str, res_ext_text: str) -> tuple:
    """(name, node_a, node_b, ohm) of the one R card of VIA_NET whose two nodes sit at
    VIA_ENDS_UM; raises AssertionError unless there is exactly one."""
    pos = rc_check.res_ext_nodes(res_ext_text)

    def at(node, xy):
        if node not in pos:
            return False
        x, y = (c * RES_EXT_UNIT_UM for c in pos[node])
        return abs(x - xy[0]) <= POSITION_SLACK_UM and abs(y - xy[1]) <= POSITION_SLACK_UM

    (p, q) = VIA_ENDS_UM
    hits = [c for c in rc_check.resistor_cards(text)
            if rc_check.net_of(c[1]) == VIA_NET and rc_check.net_of(c[2]) == VIA_NET
            and ((at(c[1], p) and at(c[2], q)) or (at(c[1], q) and at(c[2], p)))]
    assert len(hits) == 1, f"R cards of {VIA_NET} between {p} and {q} um: {hits} (want exactly one)"
    return hits[0]


def scaled_copy(text: str, card: str, factor: float) -> str:
    """The netlist with the R card `card` at `factor` times its value, every other line as it was."""
    out, done = [], 0
    for line in text.splitlines(keepends=True):
        f = line.split()
        if f and f[0] == card:
            line = " ".join([f[0], f[1], f[2], repr(rc_reduce.spice_value(f[3]) * factor)] + f[4:]) + "\n"
            done += 1
        out.append(line)
    assert done == 1, f"{card}: {done} cards of that name"
    return "".join(out)


def static_offset_uv(net: Path, phase: str, run_dir: Path) -> float:
    """Input-referred static offset (uV) of the netlist held in `phase`: the offset bench's
    static solver options, source stepping; a pseudo-transient fallback is refused."""
    control = "\n".join([".options gminsteps=0", ".control", f"option {offset.STATIC_OPTIONS}", "op",
                         "let out_cm_v = v(out) - v(cm)", 'echo "FIGURE out_cm_v $&out_cm_v"', ".endc"])
    r = ngspice.run_deck(benches.operating_point_deck(net, "tt", phase, control), run_dir, "bench")
    log = r.log.read_text()
    assert r.returncode == 0 and "out_cm_v" in r.figures, f"{run_dir}: ngspice failed ({r.returncode})"
    assert offset.PSEUDO_TRANSIENT_OP not in log, f"{run_dir}: the op fell back to a pseudo-transient"
    return offset.to_input_uv(r.figures["out_cm_v"])


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    need_kit("ngspice")
    for p in (RC_NETLIST, RES_EXT):
        assert p.is_file(), f"{p} missing: Magic's RC extraction of {CELL} (the flow's extract step)"
    tmp = tmp_path_factory.mktemp("rc_offset_path")
    text = RC_NETLIST.read_text()
    card = via_card(text, RES_EXT.read_text())
    healthy, patched = tmp / "healthy" / RC_NETLIST.name, tmp / "via_x100" / RC_NETLIST.name
    for path, t in ((healthy, text), (patched, scaled_copy(text, card[0], FACTOR))):
        path.parent.mkdir(parents=True)
        path.write_text(t)
    offsets = {}
    for name, path in (("healthy", healthy), ("via_x100", patched)):
        reduced = path.parent / f"{CELL}.reduced.spice"
        rc_reduce.reduce_file(path, reduced, CELL, rc_reduce.res_ext_positions(RES_EXT.read_text(), RES_EXT_UNIT_UM))
        offsets[name] = {ph: static_offset_uv(reduced, ph, path.parent / ph) for ph in benches.STATIC_PHASES}
    shift = {ph: offsets["via_x100"][ph] - offsets["healthy"][ph] for ph in benches.STATIC_PHASES}
    return dict(card=card, healthy=healthy, patched=patched, offsets=offsets, shift=shift)


def test_the_card_is_the_via_stack(case):
    """One card, of about via2 + via, at the stack's two ends."""
    name, a, b, ohm = case["card"]
    assert abs(ohm / VIA_OHM - 1) <= VIA_OHM_REL, (name, a, b, ohm)


def test_the_copy_differs_in_that_card_only(case):
    """The patched copy against the flow's netlist, card by card: the via stack's card and
    nothing else, at FACTOR times its value."""
    gone, added = netlist_changes.card_changes(case["healthy"], case["patched"])
    name, a, b, ohm = case["card"]
    assert len(gone) == 1 and len(added) == 1, (gone, added)
    old, new = gone[0].split(), added[0].split()
    assert old[:3] == new[:3] == [name, a, b], (old, new)
    assert rc_reduce.spice_value(new[3]) / rc_reduce.spice_value(old[3]) == pytest.approx(FACTOR, rel=1e-9)


@pytest.mark.parametrize("phase", sorted(PREDICTED_SHIFT_UV))
def test_each_phase_moves_as_predicted(case, phase):
    got, want = case["shift"][phase], PREDICTED_SHIFT_UV[phase]
    assert abs(got - want) <= SHIFT_REL_TOL * abs(want), (phase, got, want, case["offsets"])


def test_chopping_cancels_the_shift(case):
    """The two phases move oppositely: their mean, what the chopped residual keeps, stays."""
    s = case["shift"]
    assert abs(s["p1"] + s["p2"]) / 2 <= MEAN_SHIFT_MAX_UV, s
