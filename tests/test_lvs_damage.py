"""LVS alone must fail a copy of each built block damaged two ways (tests/faults/lvs_damage):
one device's W, and one device's L, drawn one grid step past netgen's tolerance on
each side, with the layout still clean in both DRC decks and the report naming the
property alone; and two ports swapped in the `.subckt` line of a copy of the reference,
which netgen's match by name passes and the port-order check fails, naming the pin.
The same device one grid step inside the tolerance passes. A block is in here by being
built: its faults `<block>_lvs_size_past_tolerance` and `<block>_lvs_ports_swapped`
must stand in the spec's planted faults, or recording the verdict fails."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from chopflow import flow, ngspice, unmet
from chopflow.layout import rules as R
from chopflow.signoff import drc_klayout, drc_magic, extract, lvs
from tests.faults import gds, lvs_damage as D
from tests.kit_guard import need_kit
from tests.planted import judge

BLOCKS = sorted(unmet.blocks_built())
# (property, sign of the change)
SIZE_CASES = [("w", +1), ("w", -1), ("l", +1), ("l", -1)]
# the layers each edit may touch (tests/faults/lvs_damage.py), and how far from the gate
EDIT_LAYERS = {("w", +1): {"diff", "poly"}, ("w", -1): {"diff", "licon1"},
               ("l", +1): {"diff", "poly", "licon1", "li1", "mcon", "met1"}, ("l", -1): {"poly"}}
NEAR_NM = 2000


class Damaged:
    """One block's flow outputs and the damaged copies made from them, made once."""

    def __init__(self, name: str, root: Path):
        need_kit("magic", "netgen", "klayout")
        self.block = flow.Block(name)
        self.cell = self.block.cell
        self.root = root
        for p in (self.block.gds, self.block.lvs_ref, self.block.lvs_netlist):
            assert p.is_file(), f"{p} missing: the flow's steps write it (make test runs them first)"
        self.order = extract.reference_ports(self.block.lvs_ref, self.cell)
        self.targets = {p: D.choose(self.block.gds, self.block.lvs_ref, self.cell, p) for p in ("w", "l")}
        self._runs = {}

    def delta(self, prop: str, sign: int, past: bool) -> int:
        t = self.targets[prop]
        return sign * (t.past_nm if past else t.inside_nm)

    def run(self, prop: str, sign: int, past: bool) -> dict:
        """Damaged GDS, its extraction (the schematic's port order) and LVS."""
        key = (prop, sign, past)
        if key not in self._runs:
            tag = f"{prop}{'+' if sign > 0 else '-'}{'past' if past else 'inside'}"
            d = self.root / tag
            gds = D.damage(self.block.gds, d / f"{self.cell}.gds", self.cell, self.targets[prop],
                           self.delta(prop, sign, past))
            ex = extract.run(gds, self.cell, d / "extract", port_order=self.order)
            assert ex.passed, ex.details
            res = lvs.run(ex.details["lvs_netlist"], self.block.lvs_ref, self.cell, d / "lvs")
            self._runs[key] = {"gds": gds, "netlist": Path(ex.details["lvs_netlist"]), "lvs": res, "dir": d}
        return self._runs[key]


@pytest.fixture(scope="module", params=BLOCKS)
def damaged(request, tmp_path_factory):
    return Damaged(request.param, tmp_path_factory.mktemp(f"lvs_damage_{request.param}"))


def _extracted_values(netlist: Path, model: str, prop: str) -> list:
    """Every value of `prop` (um) on the extracted cards of `model`."""
    out = []
    for card in ngspice.cards(netlist.read_text()):
        tok = card.split()
        if tok[0][:1].upper() == "X" and model in tok:
            m = re.search(r"\b%s=([\d.]+)" % prop, card)
            if m:
                out.append(float(m.group(1)))
    return out


def _size_story(dm: Damaged, prop: str, sign: int, past: bool) -> tuple:
    """(failed LVS on that property alone, what was seen)."""
    t = dm.targets[prop]
    r = dm.run(prop, sign, past)
    res = r["lvs"]
    drawn = t.drawn_um(dm.delta(prop, sign, past))
    text = Path(res.report).read_text()
    # netgen names the device of the reference whose property differs, with both values
    named = re.search(r"^\s*%s circuit1: %g\s+circuit2: %g\s" % (prop, drawn, t.size_nm / 1000), text, re.M)
    in_netlist = any(abs(v - drawn) < 1e-6 for v in _extracted_values(r["netlist"], t.device.model, prop))
    alone = (not res.passed and res.details["failed_terms"] == ["property"]
             and "Final result: Circuits match uniquely." in text and bool(named))
    # the copy differs from the healthy GDS only in the edit's layers, and only at that gate
    ch = gds.changes(dm.block.gds, r["gds"], dm.cell)
    near = db.Region(t.gate.box.enlarged(NEAR_NM, NEAR_NM))
    local = set(ch) <= EDIT_LAYERS[(prop, sign)] and all(
        (c.added - near).is_empty() and (c.removed - near).is_empty() and not c.texts_added and not c.texts_removed
        for c in ch.values())
    story = (f"{t.device.name} ({t.device.model}) {prop.upper()} {t.size_nm / 1000:g} um drawn {drawn:g} um "
             f"({100 * abs(drawn * 1000 - t.size_nm) / t.size_nm:.3f} %, tolerance {100 * t.tol:g} %): "
             f"LVS {'pass' if res.passed else 'fail'} {res.details['failed_terms']}, "
             f"in the extracted netlist {in_netlist}")
    story += f", changed only {sorted(ch)} within {NEAR_NM / 1000:g} um of the gate {local}"
    return alone and in_netlist and local, story


def test_tolerance_is_the_kits_and_the_steps_straddle_it(damaged):
    """The steps come from the kit's setup: past lies above W x tol (also against netgen's
    mean of the two values, as it reports 'delta'), inside below it."""
    for prop, t in damaged.targets.items():
        assert t.tol == D.netgen_tolerances()[t.device.model][prop]
        size = t.size_nm
        for sign in (+1, -1):
            past, inside = size + sign * t.past_nm, size + sign * t.inside_nm
            assert abs(past - size) / ((past + size) / 2) > t.tol, (prop, sign, past)
            assert abs(inside - size) / ((inside + size) / 2) < t.tol, (prop, sign, inside)
        limit = size * t.tol
        assert t.inside_nm < limit < t.past_nm and t.past_nm - t.inside_nm <= 2 * R.GRID, \
            "one grid step either side of the limit"


@pytest.mark.planted_fault
def test_size_past_tolerance_fails_lvs_alone(damaged):
    """W and L one grid step past the tolerance, each side: LVS fails on that property of
    that device alone, and both DRC decks stay clean on every damaged copy."""
    stories, caught = [], True
    for prop, sign in SIZE_CASES:
        ok, story = _size_story(damaged, prop, sign, past=True)
        caught &= ok
        stories.append(story)

    def drc(key):
        gds = damaged.run(*key, True)["gds"]
        d = damaged.run(*key, True)["dir"]
        return (drc_klayout.run(gds, damaged.cell, d / "drc_k" / "x.lyrdb"),
                drc_magic.run(gds, damaged.cell, d / "drc_m"))

    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        for key, (k, m) in zip(SIZE_CASES, pool.map(drc, SIZE_CASES)):
            clean = k.passed and k.error_count == 0 and m.passed and m.error_count == 0
            caught &= clean
            stories.append(f"{key}: DRC KLayout {k.error_count}, Magic {m.error_count}")
    judge(f"{damaged.block.name}_lvs_size_past_tolerance", caught, "; ".join(stories))


@pytest.mark.parametrize("prop,sign", SIZE_CASES)
def test_size_inside_tolerance_passes_lvs(damaged, prop, sign):
    """The control: one grid step inside the tolerance, the changed value really in the
    extracted netlist, and LVS passes."""
    t = damaged.targets[prop]
    r = damaged.run(prop, sign, past=False)
    drawn = t.drawn_um(damaged.delta(prop, sign, False))
    assert any(abs(v - drawn) < 1e-6 for v in _extracted_values(r["netlist"], t.device.model, prop)), drawn
    assert r["lvs"].passed and r["lvs"].error_count == 0, r["lvs"].details


def test_extracted_ports_in_schematic_order(damaged):
    """Every extracted netlist (LVS, C-only, RC, reduced RC) lists the ports as the
    schematic does."""
    b = damaged.block
    for net in (b.lvs_netlist, b.pex_netlist, b.rc_netlist, b.rc_reduced_netlist):
        assert ngspice.subckt_ports(net, b.cell) == damaged.order, net
        assert extract.port_problems(net, b.cell, damaged.order) == []


@pytest.mark.parametrize("view", ["rc", "rc_reduced"])
def test_rc_view_in_another_port_order_fails(damaged, tmp_path, view):
    """A copy of an RC view whose `.subckt` line lists two adjacent ports the other way
    round fails the port gate; every adjacent pair, one at a time."""
    b = damaged.block
    src = b.rc_netlist if view == "rc" else b.rc_reduced_netlist
    text = src.read_text()
    line = next(l for l in text.splitlines() if l.lower().startswith(f".subckt {b.cell.lower()} "))
    for k in range(len(damaged.order) - 1):
        ports = list(damaged.order)
        ports[k], ports[k + 1] = ports[k + 1], ports[k]
        copy = tmp_path / f"{view}_{k}.spice"
        copy.write_text(text.replace(line, f".subckt {b.cell} {' '.join(ports)}", 1))
        probs = extract.port_problems(copy, b.cell, damaged.order)
        assert len(probs) == 1 and "not the schematic's" in probs[0], (k, probs)


def test_extraction_follows_any_port_order(damaged, tmp_path):
    """The order is Magic's port indices set from the list, not a coincidence: the
    reverse order comes out reversed; a name that is no port stops the extraction."""
    b = damaged.block
    rev = list(reversed(damaged.order))
    ex = extract.run(b.gds, b.cell, tmp_path / "rev", port_order=rev)
    assert ex.passed, ex.details
    assert ngspice.subckt_ports(Path(ex.details["lvs_netlist"]), b.cell) == rev
    bad = extract.run(b.gds, b.cell, tmp_path / "bad", port_order=damaged.order + ["nokit_port"])
    assert not bad.passed and any("NOPORT nokit_port" in p for p in bad.details["problems"]), bad.details


@pytest.mark.planted_fault
def test_ports_swapped_fail_lvs_alone(damaged):
    """Each pair of neighbouring ports swapped in a copy of the reference's `.subckt`
    line: netgen's own report still passes (it matches pins by name), and the LVS step
    fails on the pin order alone, naming both ports. The unswapped reference passes."""
    b = damaged.block
    healthy = lvs.run(b.lvs_netlist, b.lvs_ref, b.cell, damaged.root / "swap_none")
    assert healthy.passed, healthy.details
    stories, caught = [], True
    for a, c in D.adjacent_port_pairs(b.lvs_ref, b.cell):
        ref = D.swapped_reference(b.lvs_ref, damaged.root / f"swap_{a}_{c}" / f"{b.cell}.spice", b.cell, a, c)
        res = lvs.run(b.lvs_netlist, ref, b.cell, damaged.root / f"swap_{a}_{c}")
        netgen_alone = lvs.judge(res.report)
        names = all(re.search(rf"\b{p}\b", " ".join(res.details["problems"])) for p in (a, c))
        ok = not res.passed and res.details["failed_terms"] == ["pin"] and names
        caught &= ok
        stories.append(f"{a}<->{c}: LVS {'pass' if res.passed else 'fail'} {res.details['failed_terms']}, "
                       f"netgen's own verdict {'pass' if not netgen_alone else netgen_alone}")
    judge(f"{b.name}_lvs_ports_swapped", caught, "; ".join(stories))


# ------------------------------------------------------------------ no kit needed

SETUP = """
set devices {}
lappend devices model_a
lappend devices model_b
foreach dev $devices {
    # a comment that says tolerance without braces
    property "-circuit1 $dev" tolerance {w 0.01} {l 0.02}
    property "-circuit2 $dev" tolerance {w 0.01} {l 0.02}
}
set devices {}
lappend devices model_c
foreach dev $devices {
    property "-circuit1 $dev" tolerance {area 0.03}
    property "-circuit2 $dev" tolerance {area 0.03}
}
"""


def test_netgen_tolerances_read_per_device_block(tmp_path):
    f = tmp_path / "setup.tcl"
    f.write_text(SETUP)
    tol = D.netgen_tolerances(f)
    assert tol == {"model_a": {"w": 0.01, "l": 0.02}, "model_b": {"w": 0.01, "l": 0.02}, "model_c": {"area": 0.03}}
    f.write_text(SETUP.replace('"-circuit2 $dev" tolerance {w 0.01}', '"-circuit2 $dev" tolerance {w 0.02}'))
    with pytest.raises(D.DamageError, match="differ"):
        D.netgen_tolerances(f)


@pytest.mark.parametrize("size,tol,past,inside", [
    (4000, 0.01, 45, 35),      # the limit (40 nm) on the grid: neither side takes it
    (10000, 0.01, 105, 95),
    (4200, 0.01, 45, 40),      # 42 nm: the steps either side of it
    (16000, 0.005, 85, 75),
])
def test_steps_straddle_the_tolerance(size, tol, past, inside):
    assert D.steps_nm(size, tol) == (past, inside)
    assert inside < size * tol < past


def test_steps_refuse_a_size_with_no_step_inside():
    with pytest.raises(D.DamageError, match="no grid step"):
        D.steps_nm(150, 0.01)


def _two_fets(tmp_path, order):
    """A GDS with two single-finger nfets (4/4 and 10/10 um) and a netlist naming them
    in `order`."""
    import klayout.db as db
    from chopflow.layout.primitives import mos
    ly = db.Layout()
    ly.dbu = R.DBU_UM
    top = ly.create_cell("two")
    sizes = {"Ma": (4, 4), "Mb": (10, 10)}
    for i, (name, (w, l)) in enumerate(sorted(sizes.items())):
        m = mos(ly, f"f_{name}", "nfet_01v8", w, l, 1)
        top.insert(db.CellInstArray(m.cell.cell_index(), db.Trans(i * 30000, 0)))
    top.flatten(-1, True)
    gds = tmp_path / "two.gds"
    ly.write(str(gds))
    cards = {n: f"X{n} d{n} g{n} vss vss sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 m=1" for n, (w, l) in sizes.items()}
    net = tmp_path / "two.spice"
    net.write_text(".subckt two " + " ".join(f"d{n} g{n}" for n in order) + " vss\n"
                   + "\n".join(cards[n] for n in order) + "\n.ends\n")
    return gds, net


@pytest.mark.parametrize("order", [("Ma", "Mb"), ("Mb", "Ma")])
def test_choice_takes_the_step_closest_past_in_either_order(tmp_path, order, monkeypatch):
    """W: 4 um gives 45 nm (1.125 x the tolerance), 10 um 105 nm (1.05 x): the 10 um
    device, whichever the netlist names first; the same for L."""
    monkeypatch.setattr(D, "netgen_tolerances", lambda: {"sky130_fd_pr__nfet_01v8": {"w": 0.01, "l": 0.01}})
    gds, net = _two_fets(tmp_path, order)
    for prop in ("w", "l"):
        t = D.choose(gds, net, "two", prop)
        assert (t.device.name, t.past_nm, t.inside_nm) == ("Mb", 105, 95), (prop, t)


def test_choice_skips_a_device_with_a_parallel_partner(tmp_path, monkeypatch):
    """Mb beside a twin on the same nets: netgen adds their widths, so a step on one is
    half as large against the sum; Ma is taken."""
    monkeypatch.setattr(D, "netgen_tolerances", lambda: {"sky130_fd_pr__nfet_01v8": {"w": 0.01, "l": 0.01}})
    gds, net = _two_fets(tmp_path, ("Ma", "Mb"))
    import klayout.db as db
    from chopflow.layout.primitives import mos
    ly = db.Layout()
    ly.read(str(gds))
    m = mos(ly, "f_twin", "nfet_01v8", 10, 10, 1)
    ly.cell("two").insert(db.CellInstArray(m.cell.cell_index(), db.Trans(60000, 0)))
    ly.cell("two").flatten(-1, True)
    ly.write(str(gds))
    text = net.read_text().replace(".ends", "XMtwin dMb gMb vss vss sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 m=1\n.ends")
    net.write_text(text)
    assert D.choose(gds, net, "two", "w").device.name == "Ma"


def test_port_swap_copy_and_pairs(tmp_path):
    ref = tmp_path / "r.spice"
    ref.write_text("* x\n.subckt amp inp inn\n+ out vdd vss\nM1 a b c d n\n.ends\n")
    assert D.adjacent_port_pairs(ref, "amp") == [("inp", "inn"), ("inn", "out"), ("out", "vdd"), ("vdd", "vss")]
    out = D.swapped_reference(ref, tmp_path / "s.spice", "amp", "inp", "vss")
    assert ngspice.subckt_ports(out, "amp") == ["vss", "inn", "out", "vdd", "inp"]
    assert "M1 a b c d n" in out.read_text()
    with pytest.raises(D.DamageError):
        D.swapped_reference(ref, tmp_path / "t.spice", "amp", "inp", "nokit_port")


def test_port_order_check_at_its_edge(tmp_path):
    """The same order passes (names case-blind, as netgen's); one swap fails naming both
    ports; a port more or less fails."""
    def net(name, ports):
        f = tmp_path / name
        f.write_text(f".subckt amp {' '.join(ports)}\n.ends\n")
        return f
    ref = net("ref.spice", ["inp", "inn", "out", "vdd", "vss"])
    assert lvs.port_order_problems(net("a.spice", ["inp", "inn", "out", "vdd", "vss"]), ref, "amp") == []
    assert lvs.port_order_problems(net("b.spice", ["INP", "inn", "out", "VDD", "vss"]), ref, "amp") == []
    bad = lvs.port_order_problems(net("c.spice", ["inn", "inp", "out", "vdd", "vss"]), ref, "amp")
    assert len(bad) == 1 and "1: inn / inp" in bad[0] and "2: inp / inn" in bad[0]
    assert lvs.port_order_problems(net("d.spice", ["inp", "inn", "out", "vdd"]), ref, "amp")
    assert lvs.port_order_problems(net("e.spice", ["inp", "inn", "out", "vdd", "vss", "sub"]), ref, "amp")
    assert lvs.port_order_problems(tmp_path / "missing.spice", ref, "amp")[0].startswith("pin order unreadable")


def test_failed_terms_name_what_failed():
    assert lvs.failed_terms([]) == []
    assert lvs.failed_terms(["text: property errors", "json c: properties not empty"]) == ["property"]
    assert lvs.failed_terms(["pin order differs (...)"]) == ["pin"]
    assert lvs.failed_terms(["text: failed pin matching", "json c: unmatched pin [] vs []"]) == ["pin"]
    assert lvs.failed_terms(["text: netlists do not match", "json c: net counts differ [23, 24]"]) == ["topology"]
    assert lvs.failed_terms(["report x missing (top cell not found?)"]) == ["result"]
    assert lvs.failed_terms(["text: property errors", "text: port errors"]) == ["pin", "property"]
