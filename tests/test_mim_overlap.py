"""Magic's second count of the MIMs (chopflow.signoff.mim_overlap): the coefficients read from
the tech file (the kit's, and a small one of our own, tests/cases/mim_overlap/mini.tech, for
the variants and the refusals); the check at its edge, a parasitic 0.1 % past one MIM's
fringe estimate failing and 0.1 % inside passing, in the C-only form and in the RC form
(subnodes); two MIM net pairs, either one bad; the removal's number, and a second removal
refused; and Magic's own netlists of the op-amp, as the flow's extract step recorded them:
raw they fail the check, fixed they pass with 5-80 fF left between out and miller_mid."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from chopflow.signoff import mim_overlap as M
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mim_overlap"
# the extract step's record: Magic's netlists as written (extract.run's pex_netlist, rc_netlist)
EXTRACT_RECORD = ROOT / "build" / "chopper_opamp" / "steps" / "extract.json"
CELL = "amp"
EDGE = 1e-3            # just past / just inside the fringe estimate, relative
REL = 1e-6             # the removal's number against w l times the area coefficient
# RC form: the share of the value under test on each of the cards C1, C2, C3, C9
RC_SHARES = (0.5, 0.3, 0.1999, 0.0001)
# the op-amp: what is left between out and miller_mid must be the plates' edges, which a
# second 2.5-D extractor (its run not recorded) puts at 23.8 fF: 5-80 fF. Magic's netlists of the op-amp (both
# forms, one card each) give 862.68 - 840.30 = 22.38 fF, against a fringe estimate of 90.53 fF
LEFT_MIN_F, LEFT_MAX_F = 5e-15, 80e-15


def approx(expected: float, rel: float):
    """pytest.approx with no absolute tolerance: its default 1e-12 would pass any two
    capacitances in farads."""
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def kit_coeffs():
    need_kit()
    return M.tech_coefficients()


def _c_form(value_f: float) -> str:
    return (CASES / "one_mim_c.spice").read_text().replace("@AB@", M._format_f(value_f))


def _rc_form(value_f: float) -> str:
    text = (CASES / "one_mim_rc.spice").read_text()
    for k, share in enumerate(RC_SHARES, 1):
        text = text.replace(f"@AB{k}@", M._format_f(value_f * share))
    return text


FORMS = {"c": _c_form, "rc": _rc_form}


def _two_pairs(p1_f: float, p2_f: float) -> str:
    return (CASES / "two_pairs_c.spice").read_text() \
        .replace("@P1@", M._format_f(p1_f)).replace("@P2@", M._format_f(p2_f))


def _pair_f(text: str, a: str, b: str, cell: str = CELL) -> float:
    """Sum of the C cards between nodes of nets a and b (read here, not by the module)."""
    total, inside = 0.0, False
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = w[1] == cell
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "cC" and \
                {w[1].split(".")[0], w[2].split(".")[0]} == {a, b}:
            total += M.spice_value(w[3])
    return total


# ---------------------------------------------------------------- the tech file
def test_kit_coefficients_are_the_default_variants(kit_coeffs):
    # the kit's ngspice style, variant (): not (hrhc)/(lrhc)'s 191.0 or (hrlc)/(lrlc)'s 57.6
    assert kit_coeffs.plate_area_f_per_um2 == approx(84.03e-18, rel=1e-12)
    assert kit_coeffs.edge_m4_over_m3_f_per_um == approx(70.52e-18, rel=1e-12)
    assert kit_coeffs.edge_m3_under_m4_f_per_um == approx(42.64e-18, rel=1e-12)
    assert "ngspice()" in kit_coeffs.source


def test_mini_tech_variants_and_styles():
    c = M.tech_coefficients(CASES / "mini.tech")
    assert (c.plate_area_f_per_um2, c.edge_m4_over_m3_f_per_um, c.edge_m3_under_m4_f_per_um) == \
        approx((80e-18, 60e-18, 40e-18), rel=1e-12)
    assert c.edge_f_per_um == approx(100e-18, rel=1e-12)
    hi = M.tech_coefficients(CASES / "mini.tech", variant="hi")
    assert hi.plate_area_f_per_um2 == approx(190e-18, rel=1e-12)
    other = M.tech_coefficients(CASES / "mini.tech", style="other")
    assert other.edge_f_per_um == approx(5e-18, rel=1e-12)


@pytest.mark.parametrize("drop, says", [
    ("defaultoverlap     allm4 metal4 allm3 metal3 80.0", "no line 'defaultoverlap allm4 metal4 allm3 metal3"),
    ("defaultsideoverlap allm3 metal3 allm4 metal4 40.0", "no line 'defaultsideoverlap allm3 metal3 allm4 metal4"),
    ("units\tmicrons", "no line 'units"),
    ("cscale 1\n variants (),(lo),(hi)", "no line 'cscale"),
])
def test_mini_tech_line_missing_fails_naming_it(tmp_path, drop, says):
    text = (CASES / "mini.tech").read_text()
    assert text.count(drop) == 1
    bad = tmp_path / "bad.tech"
    bad.write_text(text.replace(drop, " variants (),(lo),(hi)" if drop.startswith("cscale") else ""))
    with pytest.raises(M.MimOverlapError, match=re.escape(says)):
        M.tech_coefficients(bad)


@pytest.mark.parametrize("old, new, says", [
    ("defaultoverlap     allm4 metal4 allm3 metal3 80.0",
     "defaultoverlap     allm4 metal4 allm3 metal3 80.0\n defaultoverlap allm4 metal4 allm3 metal3 81.0",
     "expected once"),
    ("units\tmicrons", "units lambda", "not microns"),
    ("cscale 1\n variants", "cscale 1000\n variants", "not 1"),
    ("\nextract\n", "\nextraction\n", "no extract section"),
])
def test_mini_tech_refusals(tmp_path, old, new, says):
    text = (CASES / "mini.tech").read_text()
    assert text.count(old) == 1
    bad = tmp_path / "bad.tech"
    bad.write_text(text.replace(old, new))
    with pytest.raises(M.MimOverlapError, match=says):
        M.tech_coefficients(bad)
    with pytest.raises(M.MimOverlapError, match="no variant"):
        M.tech_coefficients(CASES / "mini.tech", variant="si")
    with pytest.raises(M.MimOverlapError, match="no extract style"):
        M.tech_coefficients(CASES / "mini.tech", style="ngspice_x")


@pytest.mark.parametrize("token, value", [
    ("0.12747f", 0.12747e-15), ("0.86268p", 0.86268e-12), ("0", 0.0), ("1e-15", 1e-15),
    ("2pF", 2e-12), ("1.5fF", 1.5e-15), ("3F", 3e-15), ("7a", 7e-18), ("1meg", 1e6), ("2m", 2e-3),
    (".5n", 0.5e-9), ("4u", 4e-6)])
def test_spice_value(token, value):
    assert M.spice_value(token) == approx(value, rel=1e-15)


@pytest.mark.parametrize("token", ["abc", "1x", "1pp", "{c}", "1e", "p1"])
def test_spice_value_refuses(token):
    with pytest.raises(M.MimOverlapError, match="not a SPICE value"):
        M.spice_value(token)


# ---------------------------------------------------------------- the check at its edge
@pytest.mark.parametrize("form", sorted(FORMS))
@pytest.mark.parametrize("side", ["past", "inside"])
def test_check_edge_one_mim(kit_coeffs, form, side):
    estimate = M.fringe_estimate_f(10, 10, kit_coeffs)
    assert estimate == approx(40 * (70.52 + 42.64) * 1e-18, rel=1e-12)
    value = estimate * (1 + EDGE if side == "past" else 1 - EDGE)
    text = FORMS[form](value)
    assert _pair_f(text, "out", "mid") == approx(value, rel=1e-8)
    problems = M.check(text, CELL, kit_coeffs)
    if side == "past":
        assert len(problems) == 1, problems
        assert problems[0].startswith("out-mid:") and "X1" in problems[0]
        assert f"{value * 1e15:.4g} fF" in problems[0] and f"{estimate * 1e15:.4g} fF" in problems[0]
    else:
        assert problems == []


@pytest.mark.parametrize("bad", ["p1", "p2"])
def test_check_two_pairs_either_bad(kit_coeffs, bad):
    f1 = M.fringe_estimate_f(10, 10, kit_coeffs) + M.fringe_estimate_f(20, 5, kit_coeffs)
    f2 = M.fringe_estimate_f(10, 10, kit_coeffs)
    p1 = f1 * (1 + EDGE if bad == "p1" else 1 - EDGE)
    p2 = f2 * (1 + EDGE if bad == "p2" else 1 - EDGE)
    problems = M.check(_two_pairs(p1, p2), "two", kit_coeffs)
    assert len(problems) == 1, problems
    if bad == "p1":
        assert problems[0].startswith("p1-n1:") and "X1, X2" in problems[0] and "X3" not in problems[0]
    else:
        assert problems[0].startswith("p2-n2:") and "X3" in problems[0] and "X1" not in problems[0]


# ---------------------------------------------------------------- the removal
@pytest.mark.parametrize("form", sorted(FORMS))
def test_removal_number_and_other_lines_kept(kit_coeffs, form):
    overlap = M.overlap_f(10, 10, kit_coeffs)
    edges = 0.6 * M.fringe_estimate_f(10, 10, kit_coeffs)
    raw = FORMS[form](overlap + edges)
    assert M.check(raw, CELL, kit_coeffs), "Magic's total must fail before the removal"
    fixed, report = M.remove_double_count(raw, CELL, kit_coeffs)
    (r,) = report
    assert r["nets"] == ["out", "mid"] and [d["name"] for d in r["devices"]] == ["X1"]
    assert r["magic_total_f"] == approx(overlap + edges, rel=1e-8)
    assert r["removed_f"] == approx(10 * 10 * kit_coeffs.plate_area_f_per_um2, rel=1e-12)
    assert r["left_f"] == approx(edges, rel=1e-8)
    # read back from the text: the sum left between the plates' nets
    assert _pair_f(fixed, "out", "mid") == approx(r["magic_total_f"] - r["removed_f"], rel=REL)
    assert M.check(fixed, CELL, kit_coeffs) == []
    # every other line byte for byte: only the cards between out and mid changed, one mark added
    scaled = {"c": {"C1"}, "rc": {"C1", "C2", "C3", "C9"}}[form]
    assert set(r["cards"]) == scaled
    old, new = raw.splitlines(keepends=True), fixed.splitlines(keepends=True)
    marks = [l for l in new if l.startswith(M.MARK)]
    assert len(marks) == 1 and new.index(marks[0]) == len(new) - 2 and new[-1] == ".ends\n"
    new.remove(marks[0])
    assert len(old) == len(new)
    changed = {o.split()[0] for o, n in zip(old, new) if o != n}
    assert changed == scaled
    for o, n in zip(old, new):
        if o != n:
            assert o.split()[:3] == n.split()[:3]


def test_removal_two_pairs(kit_coeffs):
    o1 = M.overlap_f(10, 10, kit_coeffs) + M.overlap_f(20, 5, kit_coeffs)
    o2 = M.overlap_f(10, 10, kit_coeffs)
    raw = _two_pairs(o1 + 3e-15, o2 + 1e-15)
    fixed, report = M.remove_double_count(raw, "two", kit_coeffs)
    assert [r["nets"] for r in report] == [["p1", "n1"], ["p2", "n2"]]
    assert _pair_f(fixed, "p1", "n1", "two") == approx(3e-15, rel=REL)
    assert _pair_f(fixed, "p2", "n2", "two") == approx(1e-15, rel=REL)
    assert M.check(fixed, "two", kit_coeffs) == []


@pytest.mark.parametrize("form", sorted(FORMS))
def test_removing_twice_raises(kit_coeffs, form):
    overlap = M.overlap_f(10, 10, kit_coeffs)
    fixed, _ = M.remove_double_count(FORMS[form](overlap + 2e-15), CELL, kit_coeffs)
    with pytest.raises(M.MimOverlapError, match="removed already"):
        M.remove_double_count(fixed, CELL, kit_coeffs)
    # without the mark, the total (2 fF) under the plate area (8.4 fF) refuses it
    unmarked = "".join(l for l in fixed.splitlines(keepends=True) if not l.startswith(M.MARK))
    with pytest.raises(M.MimOverlapError, match="under the plate overlap to remove"):
        M.remove_double_count(unmarked, CELL, kit_coeffs)


def test_magic_did_not_count_it_raises(kit_coeffs):
    overlap = M.overlap_f(10, 10, kit_coeffs)
    with pytest.raises(M.MimOverlapError, match="Magic did not count it"):
        M.remove_double_count(_c_form(overlap * (1 - EDGE)), CELL, kit_coeffs)
    with pytest.raises(M.MimOverlapError, match="under the plate overlap"):
        M.remove_double_count(_c_form(0.0), CELL, kit_coeffs)
    # exactly the plate area: nothing left, not negative
    fixed, (r,) = M.remove_double_count(_c_form(overlap), CELL, kit_coeffs)
    assert abs(r["left_f"]) < 1e-27 and _pair_f(fixed, "out", "mid") >= 0


def test_removal_counts_a_multiplier(kit_coeffs):
    # m=2: two devices in one card, twice the plate area and twice the edges
    overlap = 2 * M.overlap_f(10, 10, kit_coeffs)
    raw = _c_form(overlap + 3e-15).replace("l=10 w=10", "l=10 w=10 m=2")
    fixed, (r,) = M.remove_double_count(raw, CELL, kit_coeffs)
    assert r["removed_f"] == approx(overlap, rel=1e-12)
    assert r["fringe_estimate_f"] == approx(2 * M.fringe_estimate_f(10, 10, kit_coeffs), rel=1e-12)
    assert _pair_f(fixed, "out", "mid") == approx(3e-15, rel=REL)


def test_refusals(kit_coeffs):
    text = _c_form(10e-15)
    with pytest.raises(M.MimOverlapError, match="no .subckt nothere"):
        M.check(text, "nothere", kit_coeffs)
    with pytest.raises(M.MimOverlapError, match="only sky130_fd_pr__cap_mim_m3_1"):
        M.check(text.replace("X2 mid in vss sky130_fd_pr__res_xhigh_po w=2 l=3.5",
                             "X2 mid vss sky130_fd_pr__cap_mim_m3_2 w=10 l=10"), CELL, kit_coeffs)
    with pytest.raises(M.MimOverlapError, match="without w="):
        M.check(text.replace("l=10 w=10", "l=10"), CELL, kit_coeffs)
    with pytest.raises(M.MimOverlapError, match="not a SPICE value"):
        M.remove_double_count(text.replace("C1 out mid 10f", "C1 out mid {cpar}"), CELL, kit_coeffs)
    # a cell without MIMs: nothing to remove or check
    plain = text.replace("X1 out mid sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", "")
    assert M.remove_double_count(plain, CELL, kit_coeffs) == (plain, [])
    assert M.check(plain, CELL, kit_coeffs) == []


def test_command_line(tmp_path, kit_coeffs, capsys):
    raw = tmp_path / "amp.spice"
    raw.write_text(_c_form(M.overlap_f(10, 10, kit_coeffs) + 1e-15))
    assert M.main([str(raw), "--cell", CELL]) == 1
    assert capsys.readouterr().out.startswith("out-mid:")
    out = tmp_path / "amp.fixed.spice"
    assert M.main([str(raw), "--cell", CELL, "--out", str(out)]) == 0
    report = json.loads(capsys.readouterr().out)
    assert report["pairs"][0]["left_f"] == approx(1e-15, rel=REL)
    assert M.main([str(out), "--cell", CELL, "--out", str(tmp_path / "again.spice")]) == 2
    assert M.main([str(raw), "--cell", "nothere"]) == 2
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 2 and "removed already" in err[0] and "no .subckt nothere" in err[1]


# ---------------------------------------------------------------- the op-amp
def _magic_netlists() -> dict:
    assert EXTRACT_RECORD.is_file(), f"{EXTRACT_RECORD} missing: the flow's extract step writes it"
    details = json.loads(EXTRACT_RECORD.read_text())["details"]
    out = {}
    for key in ("pex_netlist", "rc_netlist"):
        assert key in details, f"{EXTRACT_RECORD}: no {key} (the extract step's Magic netlists)"
        p = Path(details[key])
        assert p.name.endswith(".magic.spice"), f"{p}: not Magic's netlist as written"
        assert p.is_file(), f"{p} missing: the flow's extract step writes it"
        out[key] = p
    return out


@pytest.mark.parametrize("key", ["pex_netlist", "rc_netlist"])
def test_chopper_opamp_magic_netlists(kit_coeffs, key):
    raw = _magic_netlists()[key].read_text()
    cell = "chopper_opamp"
    problems = M.check(raw, cell, kit_coeffs)
    assert len(problems) == 1 and problems[0].startswith("out-miller_mid:"), problems
    fixed, report = M.remove_double_count(raw, cell, kit_coeffs)
    (r,) = report
    print(f"\n{key}: Magic {r['magic_total_f'] * 1e15:.2f} fF, removed {r['removed_f'] * 1e15:.2f} fF, "
          f"left {r['left_f'] * 1e15:.2f} fF, fringe estimate {r['fringe_estimate_f'] * 1e15:.2f} fF, "
          f"{len(r['devices'])} MIMs, cards {r['cards']}")
    assert sorted(r["nets"]) == ["miller_mid", "out"] and len(r["devices"]) == 4
    assert LEFT_MIN_F < r["left_f"] < LEFT_MAX_F, r
    assert _pair_f(fixed, "out", "miller_mid", cell) == approx(r["left_f"], rel=REL)
    assert M.check(fixed, cell, kit_coeffs) == []
    with pytest.raises(M.MimOverlapError):
        M.remove_double_count(fixed, cell, kit_coeffs)
