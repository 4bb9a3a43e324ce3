"""The benches run at the specification's conditions, taken from spec/spec.yaml alone.

- Every deck the flow wrote (build/<block>/runs, every step, corner and view) is read back
  and its supply, load, clock period and levels, corner section and temperature compared
  with the table's conditions (chopflow.deck_check).
- The Monte Carlo decks draw exactly the spec's seeds at every corner.
- The figures each block reports cover exactly the (row, corner, view) cells the table
  names: no more, no fewer.
- No bench file (deck template or bench driver) holds a literal of a condition.
Each check has its planted counterpart: a deck, a figure set or a file off by one
condition must be caught."""
import importlib
import io
import json
import re
import tokenize
from pathlib import Path

import pytest

from chopflow import conditions, deck_check, flow, spec
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
COND = conditions.load()
BLOCKS = sorted(p.name for p in (ROOT / "blocks").iterdir() if (p / "benches.py").is_file())


def block_decks(block: str) -> list:
    need_kit()
    runs = BUILD / block / "runs"
    assert runs.is_dir(), f"{runs} missing: the flow writes it (make test runs the short sign-off first)"
    return deck_check.decks_in(runs)


# ------------------------------------------------------------------ every deck the flow ran

@pytest.mark.parametrize("block", BLOCKS)
def test_every_deck_the_flow_wrote_is_at_the_specs_conditions(block):
    decks = block_decks(block)
    assert decks, f"no deck under build/{block}/runs"
    bad = {str(d.relative_to(BUILD)): p for d in decks if (p := deck_check.problems(d.read_text(), COND))}
    assert not bad, bad
    # every corner and every mismatch section of the table was run, and nothing else
    sections = {s for d in decks for s in deck_check.read(d.read_text()).lib_sections}
    assert sections == set(COND.corners) | set(COND.mismatch_sections()), sections


@pytest.mark.parametrize("block", BLOCKS)
def test_every_step_that_simulates_left_its_decks(block):
    """The deck check covers every simulating step of the flow: each step's run folder
    holds decks at each of the spec's corners."""
    decks = block_decks(block)
    benches = importlib.import_module(f"blocks.{block}.benches")
    steps = benches.STEP_RUN_FOLDERS
    # every step of the block that simulates is named (the layout and sign-off tool steps do not)
    assert set(steps) == set(flow.Block(block).steps) - set(flow.STEPS) | {"sim_schematic", "sim_extracted"}
    rel = [str(d.relative_to(BUILD / block / "runs")) for d in decks]
    for step, prefix in steps.items():
        mine = [r for r in rel if r.startswith(prefix)]
        corners = {c for c in COND.corners for r in mine if re.search(rf"(^|[_/]){c}(_|/)", r)}
        assert corners == set(COND.corners), (step, sorted(mine)[:5], corners)


def seeds_in(text: str) -> list:
    return [int(s) for m in re.finditer(r"^\s*foreach\s+seed\s+(.*)$", text, re.M) for s in m.group(1).split()]


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_the_monte_carlo_draws_exactly_the_specs_seeds(view):
    need_kit()
    record = BUILD / "chopper_opamp" / f"offset_{view}.json"
    assert record.is_file(), f"{record} missing: the flow's offset step writes it"
    form = json.loads(record.read_text())["form"]
    n = COND.monte_carlo_runs if form == "long" else COND.monte_carlo_runs_short
    decks = deck_check.decks_in(BUILD / "chopper_opamp" / "runs" / f"offset_{view}")
    for corner in COND.corners:
        mine = [d.read_text() for d in decks if d.parent.name.startswith(f"{corner}_mm")]
        seeds = sorted(s for text in mine for s in seeds_in(text))
        assert seeds == list(range(1, n + 1)), (corner, seeds)


# ------------------------------------------------------------------ the deck check's own edges

@pytest.fixture(scope="module")
def real_decks():
    """An open-loop deck (static clocks, .alter to phase 2) and a chopped closed-loop deck."""
    from blocks.chopper_opamp import benches, offset
    net = BUILD / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"
    need_kit()
    assert net.is_file(), f"{net} missing: the flow's netlist step writes it"
    return {"open_loop": benches.open_loop_deck(net, COND.typical_corner, benches.FORMS["short"]),
            "offset": offset.deck(net, COND.typical_corner, True, [1], offset.FORMS["short"])}


def _period_line(text: str) -> str:
    return next(l for l in text.splitlines() if l.startswith("Vphi1 ") and "pulse(" in l)


def _scaled_period(text: str, factor: float) -> str:
    line = _period_line(text)
    args = line[line.index("(") + 1:line.index(")")].split()
    args[6] = repr(float(args[6]) * factor)
    return text.replace(line, line[:line.index("(") + 1] + " ".join(args) + ")")


PLANTS = {
    # name: (deck, text -> planted text); each off by as little as a bench could be
    "supply 1e-6 high": ("open_loop", lambda t: re.sub(r"^(Vdd vdd 0 )(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) * (1 + 1e-6)!r}", t, flags=re.M)),
    "supply 1e-6 low": ("open_loop", lambda t: re.sub(r"^(Vdd vdd 0 )(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) * (1 - 1e-6)!r}", t, flags=re.M)),
    "load 1e-6 high": ("offset", lambda t: re.sub(r"^(Cload out 0 )(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) * (1 + 1e-6)!r}", t, flags=re.M)),
    "load in SPICE units, half": ("offset", lambda t: re.sub(r"^(Cload out 0 )(\S+)", r"\g<1>5p", t, flags=re.M)),
    "clock period 1e-6 long": ("offset", lambda t: _scaled_period(t, 1 + 1e-6)),
    "clock period 1e-6 short": ("offset", lambda t: _scaled_period(t, 1 - 1e-6)),
    "clock level below the supply": ("offset", lambda t: t.replace(_period_line(t), _period_line(t).replace(
        f"pulse({COND.vdd_v!r}", f"pulse({COND.vdd_v - 0.1!r}"))),
    "static phase 2 level off": ("open_loop", lambda t: t.replace(f"alter Vphi2 dc = {COND.vdd_v}", "alter Vphi2 dc = 1.7")),
    "corner not in the spec": ("open_loop", lambda t: re.sub(r"^(\.lib \S+ )\S+$", r"\1sf", t, flags=re.M)),
    "mismatch section of another corner": ("offset", lambda t: re.sub(r"^(\.lib \S+ )\S+$", r"\1fs_mm", t, flags=re.M)),
    "temperature 0.1 C high": ("open_loop", lambda t: re.sub(r"^\.temp .*$", f".temp {COND.temperature_c + 0.1:g}", t, flags=re.M)),
    "temperature missing": ("open_loop", lambda t: re.sub(r"^\.temp .*$", "* no temperature", t, flags=re.M)),
    "temperature twice": ("offset", lambda t: t.replace(".control", f".options temp={COND.temperature_c:g}\n.control", 1)),
    "no load": ("offset", lambda t: re.sub(r"^Cload .*$", "", t, flags=re.M)),
}


def test_the_real_decks_pass_the_check(real_decks):
    for name, text in real_decks.items():
        assert deck_check.problems(text, COND) == [], name


@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_a_deck_off_by_one_condition_is_caught(real_decks, plant):
    which, change = PLANTS[plant]
    text = change(real_decks[which])
    assert text != real_decks[which], f"plant {plant} changed nothing"
    assert deck_check.problems(text, COND), plant


def test_spice_numbers():
    assert deck_check.spice_number("10p") == pytest.approx(1e-11)
    assert deck_check.spice_number("200k") == pytest.approx(2e5)
    assert deck_check.spice_number("1Meg") == pytest.approx(1e6)
    assert deck_check.spice_number("1.8") == 1.8
    assert deck_check.spice_number("2.5e-06") == 2.5e-6
    with pytest.raises(deck_check.DeckParseError):
        deck_check.spice_number("{{VDD_V}}")


# ------------------------------------------------------------------ figures against the table's cells

def coverage_problems(block: str, figures: list) -> list:
    """Rows of `block` whose figures do not cover exactly the table's cells; a row whose
    bench is not built yet ('none yet') must report none."""
    out = []
    for row in (r for r in spec.load_rows() if r.block == block):
        got = {(f["corner"], f["view"]) for f in figures if f["name"] == row.name}
        want = set() if not row.bench_built else \
            {(c, v) for c in row.corners for v in row.views}
        if got != want:
            out.append(f"{row.name}: extra {sorted(got - want)}, missing {sorted(want - got)}")
    figs = [dict(f, block=block) for f in figures]
    return out + spec.stray_figures(spec.load_rows(), figs)


@pytest.mark.parametrize("block", BLOCKS)
def test_the_figures_cover_exactly_the_specs_cells(block):
    need_kit()
    summary = BUILD / block / "signoff.json"
    assert summary.is_file(), f"{summary} missing: the flow writes it (make test runs the short sign-off)"
    figures = json.loads(summary.read_text())["figures"]
    assert coverage_problems(block, figures) == []


def test_the_coverage_check_catches_a_cell_more_or_less():
    rows = [r for r in spec.load_rows() if r.block == "chopper_opamp" and
            r.bench_built]
    exact = [dict(name=r.name, corner=c, view=v, value=1.0, unit=r.unit) for r in rows for c in r.corners for v in r.views]
    assert coverage_problems("chopper_opamp", exact) == []
    assert coverage_problems("chopper_opamp", exact[1:])                                   # one fewer
    assert coverage_problems("chopper_opamp", exact + [dict(exact[0], corner="sf")])       # another corner
    assert coverage_problems("chopper_opamp", exact + [dict(exact[0], view="layout")])     # another view
    unbuilt = next(r for r in spec.load_rows() if not r.bench_built
                   and r.block == "chopper_opamp")
    assert coverage_problems("chopper_opamp", exact + [dict(name=unbuilt.name, corner=unbuilt.corners[0],
                                                            view=unbuilt.views[0], value=1.0, unit=unbuilt.unit)])


# ------------------------------------------------------------------ no condition literal in a bench file

def condition_literals() -> dict:
    """value -> what it is: the numbers and corner names a bench could copy from the table."""
    nums = {COND.vdd_v: "supply", COND.chop_hz: "chopping frequency", COND.chop_period_s: "chopping period",
            COND.load_f: "load", COND.temperature_c: "temperature (C)", COND.temperature_k: "temperature (K)"}
    names = {c: "corner" for c in COND.corners} | {s: "mismatch section" for s in COND.mismatch_sections()}
    return {"numbers": nums, "names": names}


def _number_hits(token: str, nums: dict) -> list:
    try:
        v = deck_check.spice_number(token)
    except deck_check.DeckParseError:
        return []
    return [what for n, what in nums.items() if n != 0 and abs(v / n - 1) < 1e-9]


def spice_literals(text: str) -> list:
    """Condition literals in a deck template's cards (comments skipped)."""
    lit, hits = condition_literals(), []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        for tok in re.split(r"[\s=(),{}]+", s):
            hits += [f"{what} {tok!r} in: {s}" for what in _number_hits(tok, lit["numbers"])]
            if tok in lit["names"] and not s.lower().startswith(("echo", "write", "wrdata")):
                hits.append(f"{lit['names'][tok]} {tok!r} in: {s}")
    return hits


def python_literals(text: str) -> list:
    """Condition literals among a Python file's number and string tokens (comments and
    docstrings are prose, not settings: a whole string equal to a corner name is a setting)."""
    lit, hits = condition_literals(), []
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        if tok.type == tokenize.NUMBER:
            hits += [f"{what} {tok.string} at line {tok.start[0]}" for what in _number_hits(tok.string.replace("_", ""), lit["numbers"])]
        elif tok.type == tokenize.STRING:
            body = tok.string.strip("rbuRBU").strip("'\"")
            if body in lit["names"]:
                hits.append(f"{lit['names'][body]} {tok.string} at line {tok.start[0]}")
    return hits


def bench_files() -> list:
    """Every block's deck templates and bench drivers (the layout script is no bench), and
    the shared modules that write decks."""
    files = []
    for block in BLOCKS:
        d = ROOT / "blocks" / block
        files += sorted(d.glob("*.spice")) + sorted(p for p in d.glob("*.py") if p.name != "layout.py")
    return files + [ROOT / "chopflow" / n for n in ("noise_sources.py", "operating_point.py", "device_table.py", "ngspice.py")]


def test_no_bench_file_holds_a_condition_literal():
    hits = {}
    for f in bench_files():
        text = f.read_text()
        found = spice_literals(text) if f.suffix == ".spice" else python_literals(text)
        if found:
            hits[str(f.relative_to(ROOT))] = found
    assert not hits, hits


@pytest.mark.parametrize("text, python", [
    ("Vdd vdd 0 1.8\n", False), ("Cload out 0 10p\n", False), (".lib {{LIB}} tt\n", False), (".temp 27\n", False),
    ("Vphi1 phi1 0 pulse(0 {{VDD_V}} 0 5n 5n 2.5u 5u)\n", False),
    ("VDD_V = 1.8\n", True), ("CHOP_HZ = 200e3\n", True), ("CLOAD_F = 10e-12\n", True),
    ("CORNERS = ('tt', 'ss', 'ff')\n", True), ("TEMP_K = 300.15\n", True), ("SECTION = 'ss_mm'\n", True),
])
def test_the_literal_scan_catches_a_copied_condition(text, python):
    assert (python_literals if python else spice_literals)(text), text


def test_the_literal_scan_passes_placeholders_and_prose():
    assert spice_literals("* 1.8 V supply, 200 kHz, tt\nVdd vdd 0 {{VDD_V}}\n.temp {{TEMP_C}}\n") == []
    assert python_literals('"""the 1.8 V supply at tt"""\n# 200e3 Hz\nVDD_V = COND.vdd_v\n') == []
