"""docs/device_table.md against its generator: the whole page regenerated into build/ (the
command of `make device-table`, about 30 CPU s) must equal the committed page line for line,
and a few entries are re-measured on their own (one small ngspice run, about a second). A
stale, hand-edited or missing page fails. Sanity ranges that a factor-2 slip in the
arithmetic (4kT vs 2kT, a density not squared, a wrong area) would leave. The page parser,
the noise fit and the line-by-line comparison are checked without the kit."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chopflow import device_table as dt
from chopflow import kit, ngspice
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "docs" / "device_table.md"
# the regeneration's own folder (page and run folders), apart from make device-table's build/device_table
CHECK_BUILD = ROOT / "build" / "device_table_check"
L_UM, J_UA, VS_V = 1.0, 1.0, 0.5


def _doc_tables() -> dict:
    if not DOC.is_file():
        pytest.fail(f"{DOC} missing: run python -m chopflow.device_table")
    return dt.read_tables(DOC.read_text())


def _row(table: list, **match) -> dict:
    rows = [r for r in table if all(float(r[k]) == v for k, v in match.items())]
    assert len(rows) == 1, f"no single row {match} in the table"
    return rows[0]


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """nfet and pfet at L = 1 um, 1 uA/sq, body at source, with noise; the switch at
    Vs = 0.5 V; the passives without noise. tt."""
    need_kit("ngspice")
    parts = [dt.fet_part(k, lengths=(L_UM,), densities=(J_UA,), bodies=("s",)) for k in dt.KINDS]
    parts += [dt.switch_part(vs_list=(VS_V,), widths=(dt.SWITCH_W_UM,)), dt.passive_part(noise=False)]
    run_dir = tmp_path_factory.mktemp("device_table")
    r = ngspice.run_deck(dt.deck(kit.ngspice_lib(), "tt", parts, "test"), run_dir, "test")
    figs = dt.check(r)
    return dict(fet={row["kind"]: row for row in dt.fet_results(figs, run_dir, "tt", lengths=(L_UM,),
                                                                 densities=(J_UA,), bodies=("s",))},
                switch=dt.switch_results(figs, "tt", vs_list=(VS_V,), widths=(dt.SWITCH_W_UM,))[0],
                passive=dt.passive_results(figs, "tt", noise=False))


def test_fet_entries_match_the_page(fresh):
    tables = _doc_tables()
    for kind in dt.KINDS:
        row = _row(tables[f"{kind}_01v8 tt"], **{"L um": L_UM, "I_D/(W/L) uA": J_UA})
        got = fresh["fet"][kind]
        assert float(row["gm/Id 1/V"]) == pytest.approx(got["gm_id"], rel=2e-3), kind
        assert float(row["Vgs V"]) == pytest.approx(got["vgs"], abs=2e-4), kind
        assert float(row["gamma"]) == pytest.approx(got["gamma"], abs=3e-3), kind
        assert float(row["1/f@1k nV um/rtHz"]) == pytest.approx(got["flicker_nv_um"], rel=1e-2), kind


def test_switch_and_mim_match_the_page(fresh):
    tables = _doc_tables()
    row = _row(tables["switch"], **{"Vs V": VS_V})
    assert float(row["Ron tt kOhm"]) * 1e3 == pytest.approx(fresh["switch"]["ron"], rel=2e-3)
    assert float(row["Vov tt mV"]) * 1e-3 == pytest.approx(fresh["switch"]["vov"], abs=2e-4)
    mim = [r for r in tables["mim"] if r["section"] == "tt"][0]
    assert float(mim["Ca fF/um2"]) == pytest.approx(fresh["passive"]["ca_ff_um2"], rel=1e-3)
    xh = [r for r in tables["xhigh_po"] if r["section"] == "tt"][0]
    assert float(xh["Rs w 0.35 Ohm/sq"]) == pytest.approx(fresh["passive"]["rs_0p35"], rel=1e-3)


def test_sane_ranges(fresh):
    """Ranges a factor-2 error would leave: each measured value is more than a factor 2
    inside both bounds' reach (value/2 and 2*value fall outside)."""
    n, p = fresh["fet"]["nfet"], fresh["fet"]["pfet"]
    assert 1.2 < n["gamma"] < 3.0          # the nfet model's channel noise: about 2 here
    assert 0.5 < p["gamma"] < 1.5          # the pfet's: about 0.95
    assert 12 < n["gm_id"] < 25 and 7 < p["gm_id"] < 18    # moderate inversion, below 1/(n Ut)
    assert 500 < n["flicker_nv_um"] < 1500 and 200 < p["flicker_nv_um"] < 700
    assert 0.7 < n["alpha"] < 1.1 and 0.7 < p["alpha"] < 1.3
    assert 1.5 < fresh["passive"]["ca_ff_um2"] < 2.5
    assert 1.5e3 < fresh["passive"]["rs_0p35"] < 4e3       # xhigh_po: 2 kOhm/sq nominal
    assert 0.9e3 < fresh["switch"]["ron"] < 3.0e3          # 1/0.15 switch at 0.5 V, tt
    # Ron Q = L^2/mu: with Leff 0.126 um, mu between 120 and 400 cm^2/Vs (about 210 here)
    assert 120 < fresh["switch"]["mu_cm2"] < 400


def test_page_tables_are_complete():
    tables = _doc_tables()
    for kind in dt.KINDS:
        for c in dt.CORNERS:
            assert len(tables[f"{kind}_01v8 {c}"]) == len(dt.LENGTHS_UM) * len(dt.DENSITIES_UA)
    assert len(tables["mismatch"]) == len(dt.KINDS) * len(dt.MM_SIZES) * len(dt.MM_DENSITIES_UA)
    assert len(tables["switch"]) == len(dt.SWITCH_VS_V)
    assert [r["section"] for r in tables["mim"]] == list(dt.CORNERS + dt.RC_CORNERS)
    assert dt.COMMAND in DOC.read_text()


def test_noise_fit_recovers_a_known_spectrum():
    f = np.logspace(0, 9, 91)
    s = 3e-22 * f ** -0.84 + 2e-25 + 1e-44 * f ** 2
    r = dt.fit_noise(f, s)
    assert r["alpha"] == pytest.approx(0.84, rel=1e-4)
    assert r["white"] == pytest.approx(2e-25, rel=1e-4)
    assert r["corner_hz"] == pytest.approx((3e-22 / 2e-25) ** (1 / 0.84), rel=1e-3)
    assert r["max_resid"] < 1e-6


def test_read_tables():
    text = "# x\n\n### a b\n\n| h1 | h2 |\n|---|---|\n| 1 | 2 |\n| 3 | 4 |\n\ntext\n\n### c\n\n| k |\n|---|\n| v |\n"
    assert dt.read_tables(text) == {"a b": [{"h1": "1", "h2": "2"}, {"h1": "3", "h2": "4"}], "c": [{"k": "v"}]}


# ---------------------------------------------------------------- the page against its generator

def page_difference(committed: Path, generated: str) -> str | None:
    """None when the committed page is the generated text exactly; else what differs first,
    naming the line (1-based) and both versions of it."""
    if not committed.is_file():
        return f"{committed} missing: run make device-table"
    text = committed.read_text(errors="replace")
    if text == generated:
        return None
    old, new = text.splitlines(), generated.splitlines()
    for n, (a, b) in enumerate(zip(old, new), 1):
        if a != b:
            return f"{committed.name} line {n} differs from a fresh run:\n  committed: {a}\n  generated: {b}"
    n = min(len(old), len(new)) + 1
    if len(old) != len(new):
        longer, which = (old, "committed") if len(old) > len(new) else (new, "generated")
        return f"{committed.name} line {n} stands only in the {which} page: {longer[n - 1]}"
    return f"{committed.name} differs from a fresh run after its last line (line endings)"


@pytest.fixture(scope="module")
def regenerated() -> str:
    """The page as `make device-table` writes it, written into build/device_table_check."""
    need_kit("ngspice")
    shutil.rmtree(CHECK_BUILD, ignore_errors=True)
    out = CHECK_BUILD / "device_table.md"
    run = subprocess.run([sys.executable, "-m", "chopflow.device_table", "--out", str(out),
                          "--build", str(CHECK_BUILD / "runs"), "--jobs", "2"],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, f"{dt.COMMAND} failed ({run.returncode}): {run.stderr[-2000:]}"
    assert out.is_file(), f"{dt.COMMAND} wrote no {out}"
    return out.read_text()


def test_committed_page_is_what_the_generator_writes(regenerated):
    diff = page_difference(DOC, regenerated)
    assert diff is None, diff + "\n(make device-table regenerates docs/device_table.md)"


def test_page_difference_passes_the_same_text(tmp_path):
    page = tmp_path / "device_table.md"
    page.write_text(DOC.read_text())
    assert page_difference(page, DOC.read_text()) is None


def test_page_difference_names_a_garbled_line(tmp_path):
    """One value of the committed page changed by a digit: the comparison fails on that line."""
    lines = DOC.read_text().splitlines(keepends=True)
    n = next(i for i, ln in enumerate(lines) if ln.startswith("| ") and any(c.isdigit() for c in ln)
             and not set(ln.strip()) <= set("|-: "))
    j = next(k for k, c in enumerate(lines[n]) if c.isdigit())
    garbled = lines[:n] + [lines[n][:j] + str((int(lines[n][j]) + 1) % 10) + lines[n][j + 1:]] + lines[n + 1:]
    page = tmp_path / "device_table.md"
    page.write_text("".join(garbled))
    diff = page_difference(page, DOC.read_text())
    assert diff is not None and f"line {n + 1} differs" in diff, diff
    assert lines[n].rstrip("\n") in diff and garbled[n].rstrip("\n") in diff


def test_page_difference_fails_a_missing_page(tmp_path):
    diff = page_difference(tmp_path / "device_table.md", DOC.read_text())
    assert diff is not None and "missing" in diff


def test_page_difference_fails_a_short_or_long_page(tmp_path):
    text = DOC.read_text()
    lines = text.splitlines(keepends=True)
    page = tmp_path / "device_table.md"
    page.write_text("".join(lines[:-3]))
    diff = page_difference(page, text)
    assert diff is not None and f"line {len(lines) - 2} stands only in the generated page" in diff, diff
    page.write_text(text + "| extra |\n")
    diff = page_difference(page, text)
    assert diff is not None and f"line {len(lines) + 1} stands only in the committed page" in diff, diff
    page.write_text(text.rstrip("\n"))
    diff = page_difference(page, text)
    assert diff is not None and "line endings" in diff, diff


def test_page_difference_fails_an_unreadable_page(tmp_path):
    page = tmp_path / "device_table.md"
    page.write_bytes(b"\xff\xfe\x00garbage")
    diff = page_difference(page, DOC.read_text())
    assert diff is not None and "line 1 differs" in diff, diff
