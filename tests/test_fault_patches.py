"""The fault helpers (tests/faults) on small cases of our own: each refuses a patch that
did not apply as written and sees every change it makes, so that a planted-fault test
built on them cannot judge a healthy copy as the faulted one. No kit needed."""
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from chopflow import noise_sources as ns
from chopflow.layout import rules as R
from tests.faults import gds, netlist, noise_record, patch

CELL = "c"


def _diff(tmp_path, name, old, new):
    (tmp_path / f"{name}.patch").write_text(
        f"--- a/x.txt\n+++ b/x.txt\n@@ -1,3 +1,3 @@\n one\n-{old}\n+{new}\n three\n")


def test_patch_applies_to_a_copy_and_refuses_a_stale_diff(tmp_path):
    src = tmp_path / "x.txt"
    src.write_text("one\ntwo\nthree\n")
    _diff(tmp_path, "f", "two", "TWO")
    copy = patch.apply("f", src, tmp_path / "a", cases=tmp_path)
    assert copy.read_text() == "one\nTWO\nthree\n" and src.read_text() == "one\ntwo\nthree\n"
    with pytest.raises(patch.PatchError, match="does not apply"):
        patch.apply("f", copy, tmp_path / "b", cases=tmp_path)            # already applied
    _diff(tmp_path, "g", "deux", "TWO")
    with pytest.raises(patch.PatchError, match="does not apply"):
        patch.apply("g", src, tmp_path / "c", cases=tmp_path)             # its context is gone


def _gds(tmp_path):
    """met1 bar with a via and a met2 bar over it; two met3 tracks labelled a and b,
    0.4 um apart, with a pin shape at the left end of each."""
    ly = db.Layout()
    ly.dbu = R.DBU_UM
    top = ly.create_cell(CELL)

    def put(name, box):
        top.shapes(ly.layer(*R.LAYERS[name])).insert(box)

    put("met1", db.Box(0, 0, 2000, 400))
    put("via", db.Box(925, 125, 1075, 275))
    put("met2", db.Box(800, 0, 1200, 3000))
    for text, y in (("a", 10000), ("b", 10800)):
        put("met3", db.Box(0, y, 8000, y + 400))
        put("met3.pin", db.Box(0, y, 600, y + 400))
        top.shapes(ly.layer(*R.LAYERS["met3.label"])).insert(db.Text(text, db.Trans(300, y + 200)))
    path = tmp_path / "h.gds"
    ly.write(str(path))
    return path


def _edited(tmp_path, name, edit):
    healthy = _gds(tmp_path)
    copy = gds.Copy(healthy, CELL)
    what = edit(copy)
    out = copy.write(tmp_path / f"{name}.gds")
    return gds.changes(healthy, out, CELL), what


def test_an_untouched_copy_has_no_changes(tmp_path):
    changed, _ = _edited(tmp_path, "same", lambda c: None)
    assert changed == {}


def test_a_deleted_cut_is_the_only_change(tmp_path):
    changed, cuts = _edited(tmp_path, "open", lambda c: gds.delete_cuts(c, "via", db.Box(0, 0, 2000, 400)))
    assert cuts == [db.Box(925, 125, 1075, 275)] and set(changed) == {"via"}
    assert gds.same_area(changed["via"].removed, cuts) and changed["via"].added.is_empty()


def test_a_spacing_cut_adds_one_square_at_the_gap(tmp_path):
    changed, sq = _edited(tmp_path, "space", lambda c: gds.cut_spacing(c, "met2", 100, 400, 1000))
    assert sq.right == 800 - 100 and sq.width() == sq.height() == 400
    assert set(changed) == {"met2"} and gds.same_area(changed["met2"].added, [sq])


def test_a_bridge_joins_the_labelled_tracks_clear_of_their_pins(tmp_path):
    changed, strip = _edited(tmp_path, "short", lambda c: gds.bridge(c, "met3", "a", "b", 400))
    assert strip.left >= 600 and set(changed) == {"met3"}
    assert gds.same_area(changed["met3"].added, [db.Box(strip.left, 10400, strip.right, 10800)])


def test_an_edit_with_no_place_is_refused(tmp_path):
    copy = gds.Copy(_gds(tmp_path), CELL)
    # a second met2 bar 0.4 um left of the first: neither has 1 um free on its left
    copy.shapes("met2").insert(db.Box(200, 0, 400, 3000))
    with pytest.raises(ValueError, match="free on its left"):
        gds.cut_spacing(copy, "met2", 100, 400, 1000)
    with pytest.raises(ValueError, match="labels 'c'"):
        gds.bridge(copy, "met3", "a", "c", 400)


def test_card_changes_name_what_moved(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(".subckt x p q\nX1 p q m1 L=1\n+ W=2\nX2 q p m1 L=1 W=2\n.ends\n")
    b.write_text(".subckt x p q\nX1 p q m1 L=1 W=8\nX2 q p m1 L=1 W=2\n.ends\n")
    assert netlist.card_changes(a, b) == (["X1 p q m1 L=1 W=2"], ["X1 p q m1 L=1 W=8"])
    assert netlist.card_changes(a, a) == ([], []) and netlist.nets(a) == {"p", "q"}


def test_a_scaled_record_copy_plays_the_factor(tmp_path):
    dev = ns.NoiseDevice("xr1", "r", "a", "b", "", "", ("xr1",))
    rng = np.random.default_rng(1)
    cols = rng.standard_normal((50, 2)) * [1e-12, 3e-12]
    scale = ns.write_record(tmp_path / "rec.txt", 1e-6, cols)
    net = tmp_path / "n.spice"
    net.write_text("R1 a b 1k\n" + "\n".join(ns.filesource_cards([dev, dev], tmp_path / "rec.txt", scale)) + "\n")
    for factor in (2.0, 0.0):
        copy = noise_record.scaled_copy(net, tmp_path / f"x{factor:g}", factor)
        assert noise_record.record_of(copy) == (tmp_path / f"x{factor:g}" / "rec.txt").resolve()
        played = noise_record.read(noise_record.record_of(copy))[:, 1:] * scale
        assert np.allclose(played, factor * cols, rtol=0, atol=1e-4 * max(scale))
    net.write_text("R1 a b 1k\n")
    with pytest.raises(ValueError, match="0 noise filesources"):
        noise_record.scaled_copy(net, tmp_path / "none", 2.0)


# ------------------------------------------------------------------ every fault file says what it is

TESTS = Path(__file__).resolve().parent
FAULT_FILES = sorted(p for folder in (TESTS / "faults", TESTS / "cases" / "faults") for p in folder.iterdir()
                     if p.is_file() and p.suffix in (".py", ".patch"))


def test_there_are_fault_files_to_read():
    assert {p.parent.name for p in FAULT_FILES} == {"faults"} and len(FAULT_FILES) >= 10, FAULT_FILES
    assert {p.suffix for p in FAULT_FILES} == {".py", ".patch"}


@pytest.mark.parametrize("path", FAULT_FILES, ids=lambda p: f"{p.parent.parent.name}/{p.parent.name}/{p.name}")
def test_every_fault_file_opens_saying_it_is_a_deliberate_test_bug_on_a_copy(path):
    """The rule of the field: a planted fault opens with a line saying it is a deliberate test
    bug, applied to a copy; its first line, not somewhere below."""
    first = path.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in first and "copy" in first, first


def test_every_patch_is_a_diff_below_its_opening_line():
    """patch(1) reads the opening line as leading text: the diff itself begins on the next."""
    patches = [p for p in FAULT_FILES if p.suffix == ".patch"]
    assert patches
    for p in patches:
        lines = p.read_text().splitlines()
        assert f"({p.stem})" in lines[0] and lines[1].startswith("--- a/") and lines[2].startswith("+++ b/"), p
