"""The benches run at the specification's conditions, taken from spec/spec.yaml alone.

- Every deck the flow wrote (build/<block>/runs, every step, corner and view) is read back
  and its supply, load, clock period and levels, corner section and temperature compared
  with the table's conditions (chopflow.deck_check), and its chopping clocks' dead times,
  high times and edges with each other and with the bench's dead time and edge.
- The Monte Carlo decks draw exactly the spec's seeds at every corner.
- The figures each block reports cover exactly the (row, corner, view) cells the table
  names: no more, no fewer.
- No bench file (deck template or bench driver) holds a literal of a condition.
Each check has its planted counterpart: a deck, a figure set or a file off by one
condition must be caught, and one item alone off among several (one clock's period or level,
one clock source missing or doubled, one deck of one corner among all the flow's decks) must
be caught and named alone, each side of its limit."""
import importlib
import io
import json
import re
import tokenize
from pathlib import Path

import pytest

from chopflow import conditions, deck_check, flow, spec
from tests import clock_edges
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
COND = conditions.load()
BLOCKS = sorted(p.name for p in (ROOT / "blocks").iterdir() if (p / "benches.py").is_file())


def bench_clock(block: str) -> dict:
    """The block's own dead time and edge (its benches module), for the deck check."""
    benches = importlib.import_module(f"blocks.{block}.benches")
    return dict(dead_time_s=benches.DEAD_TIME_S, edge_s=benches.EDGE_S)


def block_decks(block: str) -> list:
    need_kit()
    runs = BUILD / block / "runs"
    assert runs.is_dir(), f"{runs} missing: the flow writes it (make test runs the short sign-off first)"
    return deck_check.decks_in(runs)


# ------------------------------------------------------------------ every deck the flow ran

# run folders whose names carry no corner, and the corner their step runs at: the flow's
# rc_proof step runs its benches at the block's typical corner (chopflow.rc_proof.run)
CORNERLESS_FOLDERS = {"rc_proof/": "TYPICAL_CORNER"}


def deck_options(block: str, rel: str) -> dict:
    """What chopflow.deck_check.problems needs to know of the deck at rel (its path under
    build/<block>/runs): the corner its folder was run for, the bench's own clock, and the
    clock levels of the steps that size through the clock's edges."""
    benches = importlib.import_module(f"blocks.{block}.benches")
    corner = deck_check.corner_in_path(rel, COND.corners)
    if corner is None:
        prefix = next((p for p in CORNERLESS_FOLDERS if rel.startswith(p)), None)
        if prefix is None:
            raise deck_check.DeckParseError(f"{rel}: its path names no corner of {list(COND.corners)}")
        corner = getattr(benches, CORNERLESS_FOLDERS[prefix])
    folders = benches.STEP_RUN_FOLDERS
    # only the steps that size through the clock's edges may hold a clock between the rails
    sized = any(rel.startswith(folders[s]) for s in getattr(benches, "STEPS_SIZED_THROUGH_EDGES", ()))
    return dict(bench_clock(block), corner=corner, **(dict(edge_levels_v=benches.EDGE_LEVELS_V) if sized else {}))


def all_deck_problems(block: str, run_root: Path) -> dict:
    """The check over every deck of a run tree at once: {deck: its problems}."""
    return deck_check.run_problems(run_root, COND, lambda rel: deck_options(block, rel))


@pytest.mark.parametrize("block", BLOCKS)
def test_every_deck_the_flow_wrote_is_at_the_specs_conditions(block):
    decks = block_decks(block)
    assert decks, f"no deck under build/{block}/runs"
    benches = importlib.import_module(f"blocks.{block}.benches")
    bad = all_deck_problems(block, BUILD / block / "runs")
    assert not bad, bad
    # the timing check read a chopped pair in every step that chops: all but the current-noise
    # prediction, whose benches hold the switches static in each phase
    chopped = {str(d.relative_to(BUILD / block / "runs")) for d in decks
               if any(c.pulse for c in deck_check.read(d.read_text()).clocks)}
    steps = importlib.import_module(f"blocks.{block}.benches").STEP_RUN_FOLDERS
    timed = {s for s, prefix in steps.items() if any(r.startswith(prefix) for r in chopped)}
    ran = {s for s in steps if benches.step_corners(s, build_form(block))}     # the form's steps
    assert timed == ran - {"predict_current_noise"}, (timed, sorted(chopped)[:5])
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
    form = build_form(block)
    for step, prefix in steps.items():
        mine = [r for r in rel if r.startswith(prefix)]
        corners = {c for c in COND.corners for r in mine if re.search(rf"(^|[_/]){c}(_|/)", r)}
        # the short form runs the costliest steps at the typical corner alone (the table's
        # short_form_skips names what they leave); every other step, and every step of the long
        # form, runs every corner
        assert corners == set(benches.step_corners(step, form)), (step, form, sorted(mine)[:5], corners)
    assert {s for s in steps if benches.step_corners(s, "long") != tuple(COND.corners)} == set()


def build_form(block: str) -> str:
    """The form the block's build was signed off in (its signoff.json)."""
    summary = BUILD / block / "signoff.json"
    assert summary.is_file(), f"{summary} missing: the flow writes it (make test runs the short sign-off)"
    return json.loads(summary.read_text())["form"]


def seeds_in(text: str) -> list:
    return [int(s) for m in re.finditer(r"^\s*foreach\s+seed\s+(.*)$", text, re.M) for s in m.group(1).split()]


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_the_monte_carlo_draws_exactly_the_specs_seeds(view):
    """Each drive of inp (offset.DRIVES: the ideal source, use case 2's R_S || C_S) at each
    corner its step runs in the form: exactly the spec's seeds, in that corner's folders."""
    from blocks.chopper_opamp import benches, offset
    need_kit()
    record = BUILD / "chopper_opamp" / f"offset_{view}.json"
    assert record.is_file(), f"{record} missing: the flow's offset step writes it"
    form = json.loads(record.read_text())["form"]
    n = COND.monte_carlo_runs if form == "long" else COND.monte_carlo_runs_short
    decks = deck_check.decks_in(BUILD / "chopper_opamp" / "runs" / f"offset_{view}")
    for drive in offset.DRIVES:
        infix = f"_{drive.tag}" if drive.tag else ""
        step = f"offset_{view}" if drive is offset.IDEAL else f"offset_{view}_{drive.name}"
        for corner in benches.step_corners(step, form):
            mine = [d.read_text() for d in decks if d.parent.name.startswith(f"{corner}{infix}_mm")]
            seeds = sorted(s for text in mine for s in seeds_in(text))
            assert seeds == list(range(1, n + 1)), (drive.name, corner, seeds)


# ------------------------------------------------------------------ the deck check's own edges

@pytest.fixture(scope="module")
def real_decks():
    """An open-loop deck (static clocks, .alter to phase 2) and chopped closed-loop decks:
    the offset Monte Carlo (20 ns step), the gain/ripple bench (5 ns, short form) and the
    input conductance bench (the sinusoid at 2 f_CHOP on inp, ammeters at both pins)."""
    from blocks.chopper_opamp import benches, input_conductance, offset
    net = BUILD / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"
    need_kit()
    assert net.is_file(), f"{net} missing: the flow's netlist step writes it"
    return {"open_loop": benches.open_loop_deck(net, COND.typical_corner, benches.FORMS["short"]),
            "offset": offset.deck(net, COND.typical_corner, True, [1], offset.FORMS["short"]),
            # the same Monte Carlo with use case 2's R_S || C_S on inp
            "offset_rs100k": offset.deck(net, COND.typical_corner, True, [1], offset.RS100K.forms["short"],
                                         input_cards=offset.RS100K.input_cards),
            "gain_ripple": benches.gain_ripple_deck(net, COND.typical_corner, benches.FORMS["short"]),
            "input_conductance": input_conductance.deck(net, COND.typical_corner, input_conductance.PHASES_DEG[1],
                                                        input_conductance.FORMS["short"])}


CHOPPED_DECKS = ("offset", "offset_rs100k", "gain_ripple", "input_conductance")
CLOCK = bench_clock("chopper_opamp")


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
        assert deck_check.problems(text, COND, **CLOCK) == [], name


def _deck_pulses(text: str) -> dict:
    return {c.node: c.pulse for c in deck_check.read(text).clocks}


@pytest.mark.parametrize("which", CHOPPED_DECKS)
@pytest.mark.parametrize("clock, edge", clock_edges.EDGES)
@pytest.mark.parametrize("direction", [+1, -1])
def test_a_clock_edge_one_step_off_is_caught(real_decks, which, clock, edge, direction):
    """Any one edge moved by the deck's own .tran step, either way, makes one phase and one
    dead time longer than the other: the symmetry alone catches it, and so does the bench's
    dead time."""
    text = real_decks[which]
    step = clock_edges.tran_step(text)
    pulses = _deck_pulses(text)
    moved = clock_edges.with_clocks(text, {clock: clock_edges.move_edge(pulses[clock], edge, direction * step)})
    assert moved != text
    assert clock_edges.with_clocks(text, pulses) == text          # the rewriting alone changes nothing
    found = deck_check.problems(moved, COND, **CLOCK)
    assert any("high" in p and "differ" in p for p in found), found
    assert any("dead times" in p and "differ" in p for p in found), found
    assert deck_check.problems(moved, COND), "the symmetry check alone"


@pytest.mark.parametrize("which", CHOPPED_DECKS)
def test_the_old_unequal_phases_are_caught(real_decks, which):
    """The pair the benches once used, before the two phases were made equally long
    (phase 1 5 ns longer, dead times 25 and 20 ns fully low)."""
    from blocks.chopper_opamp import benches
    text = clock_edges.with_clocks(real_decks[which], clock_edges.old_unequal_pulses(
        COND.vdd_v, COND.chop_period_s, benches.DEAD_TIME_S, benches.EDGE_S))
    found = deck_check.problems(text, COND, **CLOCK)
    assert any("high 2475.000000 and 2470.000000 ns" in p for p in found), found
    assert any("dead times 30.000000 (after Vphi1) and 25.000000 ns" in p for p in found), found
    assert deck_check.problems(text, COND)


@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_a_deck_off_by_one_condition_is_caught(real_decks, plant):
    which, change = PLANTS[plant]
    text = change(real_decks[which])
    assert text != real_decks[which], f"plant {plant} changed nothing"
    assert deck_check.problems(text, COND), plant


# ------------------------------------------------------------------ one item off, the rest right

CASES = ROOT / "tests" / "cases" / "deck_check"


def syn_deck(kind: str, corner: str = COND.typical_corner) -> str:
    """A synthetic deck of tests/cases/deck_check: 'chopped' (the bench's own PULSE pair)
    or 'static' (both switches held, phase 2 by `alter`), at the spec's conditions."""
    from blocks.chopper_opamp import benches
    from chopflow import ngspice
    values = dict(LIB="kit_library.spice", CORNER=corner, TEMP_C=f"{COND.temperature_c!r}",
                  VDD_V=repr(COND.vdd_v), CLOAD_F=repr(COND.load_f))
    if kind == "chopped":
        values["CLOCKS"] = benches.chopped_clocks(COND.chop_period_s)
    return ngspice.fill_template((CASES / f"{kind}.spice").read_text(), values)


def _one_sub(pattern: str, repl, text: str) -> str:
    """text with pattern (a whole card) replaced exactly once, else the plant is broken."""
    new, n = re.subn(pattern, repl, text, flags=re.M | re.I)
    if n != 1:
        raise AssertionError(f"the plant's card {pattern!r} stands {n} times, not once")
    return new


def _pulse_off(clock: str, index: int | str, change) -> callable:
    """The clock's PULSE with one argument changed: its period (6), or its 'high' or 'low' level."""
    def plant(text: str) -> str:
        p = list(_deck_pulses(text)[clock])
        i = index if isinstance(index, int) else (0 if (p[0] > p[1]) == (index == "high") else 1)
        p[i] = change(p[i])
        return clock_edges.with_clocks(text, {clock: tuple(p)})
    return plant


def _dc_level(clock: str, dv: float) -> callable:
    return lambda t: _one_sub(rf"^(V{clock} {clock} 0 )(\S+)$", lambda m: f"{m.group(1)}{float(m.group(2)) + dv!r}", t)


def _alter_level(clock: str, dv: float) -> callable:
    return lambda t: _one_sub(rf"^(\s*alter V{clock} dc = )(\S+)$", lambda m: f"{m.group(1)}{float(m.group(2)) + dv!r}", t)


def _temperature(dt: float) -> callable:
    return lambda t: _one_sub(r"^\.temp .*$", f".temp {COND.temperature_c + dt!r}", t)


def _second_lib(section) -> callable:
    """A second .lib line beside the deck's, of `section` (None: the deck's own again)."""
    def plant(text: str) -> str:
        line = re.search(r"^\.lib (\S+) (\S+)$", text, re.M).group(0)
        lib, own = line.split()[1:]
        return _one_sub(r"^\.lib .*$", f"{line}\n.lib {lib} {section or own}", text)
    return plant


def _delete_clock(clock: str) -> callable:
    return lambda t: _one_sub(rf"^V{clock} {clock} 0 .*\n", "", t)


def _double_clock(clock: str) -> callable:
    """A second source on the clock's node, a copy of its own card."""
    return lambda t: _one_sub(rf"^(V{clock} ({clock} 0 .*))$", rf"\1\nV{clock}_second \2", t)


_TIMING_FALLOUT = r"^Vphi1, Vphi2: periods .* differ$"       # two periods: no timing to compare
_PAIR_FALLOUT = r"^\d PULSE clocks among "                    # not a pair: no timing to compare
_VDD, _T = COND.vdd_v, COND.temperature_c

# name: (synthetic deck kind, plant, [patterns each a problem must match], [patterns other
# problems may match]); every case changes one item of one deck, by as little as a bench could
SINGLE = {
    "temperature 0.01 C low": ("static", _temperature(-0.01), [rf"^\.temp \[{_T - 0.01!r}\] "], []),
    "temperature 0.01 C high": ("static", _temperature(+0.01), [rf"^\.temp \[{_T + 0.01!r}\] "], []),
    "chopped: temperature 0.01 C low": ("chopped", _temperature(-0.01), [rf"^\.temp \[{_T - 0.01!r}\] "], []),
    "second .lib line, the same section": ("static", _second_lib(None), [r"^2 \.lib lines "], []),
    "second .lib line, another spec corner": ("chopped", _second_lib(COND.corners[-1]), [r"^2 \.lib lines "], []),
    **{f"{c} period 1e-6 {side}": ("chopped", _pulse_off(c, 6, lambda v, f=f: v * f),
                                   [rf"^V{c}: period "], [_TIMING_FALLOUT])
       for c in ("phi1", "phi2") for side, f in (("long", 1 + 1e-6), ("short", 1 - 1e-6))},
    **{f"{c} {lv} level {dv:+g} V": ("chopped", _pulse_off(c, lv, lambda v, dv=dv: v + dv), [rf"^V{c}: level "], [])
       for c in ("phi1", "phi2") for lv in ("high", "low") for dv in (1e-6, -1e-6)},
    **{f"static {c} level {dv:+g} V": ("static", _dc_level(c, dv), [rf"^V{c}: level "], [])
       for c in ("phi1", "phi2") for dv in (1e-6, -1e-6)},
    **{f"static {c} alter {dv:+g} V": ("static", _alter_level(c, dv), [r"^clock alter to "], [])
       for c in ("phi1", "phi2") for dv in (1e-6, -1e-6)},
    **{f"{kind} {c} source deleted": (kind, _delete_clock(c), [rf"^no clock source on {c} "],
                                      [_PAIR_FALLOUT] if kind == "chopped" else [])
       for kind in ("chopped", "static") for c in ("phi1", "phi2")},
    **{f"{kind} {c} source doubled": (kind, _double_clock(c), [rf"^2 clock sources on {c} "],
                                      [_PAIR_FALLOUT] if kind == "chopped" else [])
       for kind in ("chopped", "static") for c in ("phi1", "phi2")},
}


def _single_item_verdict(plant: str, text: str) -> None:
    kind, change, must, may = SINGLE[plant]
    planted = change(text)
    assert planted != text, f"plant {plant} changed nothing"
    for opts in (CLOCK, {}):        # with the bench's clock and with the symmetry alone
        found = deck_check.problems(planted, COND, **opts)
        assert found, plant
        for pattern in must:
            assert any(re.search(pattern, p) for p in found), (plant, pattern, found)
        stray = [p for p in found if not any(re.search(x, p) for x in must + may)]
        assert not stray, (plant, stray)


@pytest.mark.parametrize("kind", ["chopped", "static"])
def test_the_synthetic_decks_pass_the_check(kind):
    text = syn_deck(kind)
    assert deck_check.problems(text, COND, **CLOCK) == [] and deck_check.problems(text, COND) == []
    assert deck_check.problems(text, COND, **CLOCK, corner=COND.typical_corner) == []
    clocks = deck_check.read(text).clocks
    assert [(c.node, c.levels) for c in clocks] == (
        [("phi1", (_VDD, 0.0)), ("phi2", (0.0, _VDD))] if kind == "chopped" else [("phi1", (_VDD,)), ("phi2", (0.0,))])


@pytest.mark.parametrize("plant", sorted(SINGLE))
def test_one_item_off_in_a_synthetic_deck_is_caught_alone(plant):
    """One condition of one item (one clock's period or level, the temperature, the corner
    section, one clock source) off in a deck whose every other condition is right: the check
    names that item and nothing else (a timing check that cannot compare says so as well)."""
    _single_item_verdict(plant, syn_deck(SINGLE[plant][0]))


@pytest.mark.parametrize("plant", sorted(SINGLE))
def test_one_item_off_in_a_real_deck_is_caught_alone(real_decks, plant):
    """The same plants in the decks the benches write: the open-loop deck for the static
    cases, the offset and gain/ripple decks for the chopped ones."""
    kind = SINGLE[plant][0]
    for which in (("open_loop",) if kind == "static" else CHOPPED_DECKS):
        _single_item_verdict(plant, real_decks[which])


def test_a_corner_named_by_its_folder_holds_only_its_sections():
    """Given the deck's corner, another of the spec's corners (or its mismatch section) is a
    miss; the corner's own mismatch section passes, and fails once mismatch is not allowed."""
    typ, other = COND.typical_corner, next(c for c in COND.corners if c != COND.typical_corner)
    assert deck_check.problems(syn_deck("static", other), COND, corner=other) == []
    assert deck_check.problems(syn_deck("static", f"{other}_mm"), COND, corner=other) == []
    for section in (typ, f"{typ}_mm"):
        found = deck_check.problems(syn_deck("static", section), COND, corner=other)
        assert found == [f"corner section {section} in a deck of corner {other} "
                         f"(allowed: {sorted([other, other + '_mm'])})"], found
    assert deck_check.problems(syn_deck("static", f"{other}_mm"), COND, corner=other, mismatch_ok=False)
    # without the deck's corner any of the spec's sections passes: the whole-set check passes it
    assert deck_check.problems(syn_deck("static", typ), COND) == []
    with pytest.raises(ValueError):
        deck_check.problems(syn_deck("static"), COND, corner="sf")


@pytest.mark.parametrize("rel, corner", [
    ("schematic_ss_open_loop/bench.spice", "ss"), ("offset_schematic/tt_mm_3/offset.spice", "tt"),
    ("noise_extracted/ff_chopped_0/noise.spice", "ff"), ("rc_proof/full_static_p1/op.spice", None),
    ("predict_ss_noise_g10/noise.spice", "ss")])
def test_the_corner_a_path_names(rel, corner):
    assert deck_check.corner_in_path(rel, ("tt", "ss", "ff")) == corner


def test_a_path_naming_two_corners_is_refused():
    with pytest.raises(deck_check.DeckParseError):
        deck_check.corner_in_path("schematic_ss_ff_open_loop/bench.spice", ("tt", "ss", "ff"))


# ------------------------------------------------------------------ one deck off among all the flow's

def copy_decks(block: str, dest: Path) -> list:
    """Every deck the flow ran for the block, with its folder's .spiceinit, copied under dest
    (the same relative paths): the check over the copy reads what the check over the build
    reads. Returns the decks' relative paths."""
    root = BUILD / block / "runs"
    rels = []
    for deck in block_decks(block):
        rel = deck.relative_to(root)
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        (dest / rel).write_text(deck.read_text())
        init = deck.parent / ".spiceinit"
        (dest / rel).with_name(".spiceinit").write_text(init.read_text())
        rels.append(rel.as_posix())
    return rels


def _supply(factor: float) -> callable:
    return lambda t: _one_sub(r"^(Vdd vdd 0 (?:dc )?)(\S+)$", lambda m: f"{m.group(1)}{float(m.group(2)) * factor!r}", t)


def _section_to(corner: str) -> callable:
    """The deck's corner section moved to `corner`'s (its mismatch section to that corner's)."""
    return lambda t: _one_sub(r"^(\.lib \S+ )([a-z]+)(_mm)?$", lambda m: f"{m.group(1)}{corner}{m.group(3) or ''}", t)


_LAST, _OTHER = COND.corners[-1], next(c for c in COND.corners if c != COND.typical_corner)
# name: (the corner of the deck planted, the start of its path, which of that corner's decks
# there (sorted), plant, pattern of the one problem it must leave)
ONE_DECK = {
    "supply 1e-6 high": (_LAST, "", 0, _supply(1 + 1e-6), r"^supply \["),
    "supply 1e-6 low": (_LAST, "", -1, _supply(1 - 1e-6), r"^supply \["),
    "temperature 0.01 C low": (_OTHER, "", -1, _temperature(-0.01), r"^\.temp \["),
    "temperature 0.01 C high": (_OTHER, "", 0, _temperature(+0.01), r"^\.temp \["),
    # the typical corner's section in another corner's folder: every section is still one of
    # the spec's, and all the spec's corners were still run elsewhere; only the deck's own
    # corner tells it
    "another spec corner's section": (_OTHER, "", 0, _section_to(COND.typical_corner),
                                      r"^corner section \S+ in a deck of corner "),
    "another spec corner's mismatch section": (_LAST, "offset_", 0, _section_to(COND.typical_corner),
                                               r"^corner section \S+_mm in a deck of corner "),
    "a second .lib line": (_LAST, "", 1, _second_lib(None), r"^2 \.lib lines "),
}


def one_deck_victim(rels: list, plant: str) -> str:
    corner, start, index = ONE_DECK[plant][:3]
    mine = sorted(r for r in rels if r.startswith(start) and deck_check.corner_in_path(r, COND.corners) == corner)
    assert len(mine) > 1, (plant, corner, start, mine)
    return mine[index]


@pytest.fixture(scope="module")
def all_decks_copy(tmp_path_factory):
    dest = tmp_path_factory.mktemp("all_decks")
    rels = copy_decks("chopper_opamp", dest)
    assert all_deck_problems("chopper_opamp", dest) == {}, "the healthy copy must pass as the build does"
    return dest, rels


@pytest.mark.parametrize("plant", sorted(ONE_DECK))
def test_one_deck_of_one_corner_off_among_all_is_named_alone(all_decks_copy, plant):
    """Every deck the flow ran, copied; one deck of one corner changed by one condition: the
    check over the whole set fails and names that deck alone."""
    root, rels = all_decks_copy
    change, pattern = ONE_DECK[plant][3:]
    rel = one_deck_victim(rels, plant)
    healthy = (root / rel).read_text()
    try:
        (root / rel).write_text(change(healthy))
        bad = all_deck_problems("chopper_opamp", root)
    finally:
        (root / rel).write_text(healthy)
    assert list(bad) == [rel], sorted(bad)
    assert len(bad[rel]) == 1 and re.search(pattern, bad[rel][0]), bad


def test_a_deck_in_a_folder_naming_no_corner_is_named_alone(all_decks_copy):
    """A deck whose run folder names no corner (and is no step known to run at one) cannot
    be held to its corner: the whole-set check names it, and it alone."""
    root, rels = all_decks_copy
    stray = root / "unnamed_step" / rels[0].split("/")[-1]
    stray.parent.mkdir()
    try:
        stray.write_text((root / rels[0]).read_text())
        (stray.parent / ".spiceinit").write_text((root / rels[0]).with_name(".spiceinit").read_text())
        bad = all_deck_problems("chopper_opamp", root)
    finally:
        for f in stray.parent.iterdir():
            f.unlink()
        stray.parent.rmdir()
    assert list(bad) == [f"unnamed_step/{stray.name}"], sorted(bad)
    assert len(bad[f"unnamed_step/{stray.name}"]) == 1 and "names no corner" in bad[f"unnamed_step/{stray.name}"][0]


def test_a_run_tree_without_decks_fails(tmp_path):
    assert deck_check.run_problems(tmp_path, COND) == {".": [f"no deck under {tmp_path}"]}


def test_spice_numbers():
    assert deck_check.spice_number("10p") == pytest.approx(1e-11)
    assert deck_check.spice_number("200k") == pytest.approx(2e5)
    assert deck_check.spice_number("1Meg") == pytest.approx(1e6)
    assert deck_check.spice_number("1.8") == 1.8
    assert deck_check.spice_number("2.5e-06") == 2.5e-6
    with pytest.raises(deck_check.DeckParseError):
        deck_check.spice_number("{{VDD_V}}")


# ------------------------------------------------------------------ the clock timing reader, on synthetic text

# a synthetic pair of our own numbers (1 us period, 10 ns fully low, 2 ns edges): at VDD/2
# each phase is high 500 - 10 - 2 = 488 ns and each dead time 10 + 2 = 12 ns
SYN_DEAD, SYN_EDGE, SYN_PER = 10e-9, 2e-9, 1e-6


def syn_pulses(vdd: float = COND.vdd_v) -> dict:
    half = SYN_PER / 2
    return {"phi1": (vdd, 0.0, half - SYN_DEAD - SYN_EDGE, SYN_EDGE, SYN_EDGE, half + SYN_DEAD, SYN_PER),
            "phi2": (0.0, vdd, half, SYN_EDGE, SYN_EDGE, half - SYN_DEAD - 2 * SYN_EDGE, SYN_PER)}


def syn_text(pulses: dict, order=("phi1", "phi2")) -> str:
    return "\n".join(clock_edges.pulse_card(n, pulses[n]) for n in order) + "\n"


def syn_problems(pulses: dict, order=("phi1", "phi2"), bench: bool = True) -> list:
    clocks = deck_check.read(syn_text(pulses, order)).clocks
    extra = dict(dead_time_s=SYN_DEAD, edge_s=SYN_EDGE) if bench else {}
    return deck_check.clock_timing_problems(clocks, COND.vdd_v, **extra)


def test_the_reader_gives_the_synthetic_pairs_times():
    clocks = deck_check.read(syn_text(syn_pulses())).clocks
    assert [c.pulse for c in clocks] == [pytest.approx(p) for p in syn_pulses().values()]
    mid = deck_check.phase_timing(*clocks, COND.vdd_v / 2)
    assert mid.high_s == pytest.approx((488e-9, 488e-9), abs=1e-15)
    assert mid.dead_s == pytest.approx((12e-9, 12e-9), abs=1e-15)
    # at 10 % of VDD each edge gives 0.1 of its 2 ns to the dead time's either end
    low = deck_check.phase_timing(*clocks, 0.1 * COND.vdd_v)
    assert low.dead_s == pytest.approx((10.4e-9, 10.4e-9), abs=1e-15)
    assert low.high_s == pytest.approx((489.6e-9, 489.6e-9), abs=1e-15)
    assert deck_check.pulse_crossings(clocks[1].pulse, 0.9) == pytest.approx((501e-9, 989e-9), abs=1e-15)
    # phi1 high first or low first: the reader takes either clock's starting level
    assert deck_check.pulse_crossings(clocks[0].pulse, 0.9) == pytest.approx((1001e-9, 489e-9), abs=1e-15)
    assert syn_problems(syn_pulses()) == [] and syn_problems(syn_pulses(), bench=False) == []
    assert syn_problems(syn_pulses(), order=("phi2", "phi1")) == []


@pytest.mark.parametrize("order", [("phi1", "phi2"), ("phi2", "phi1")])
@pytest.mark.parametrize("longer", ["phi1", "phi2"])
def test_the_reader_catches_either_phase_longer(order, longer):
    """1 ps of high time more on either phase, with the cards in either order (the dead time
    after the longer phase shorter by as much)."""
    pulses = syn_pulses()
    pulses[longer] = clock_edges.move_edge(pulses[longer], "fall", 1e-12)
    found = syn_problems(pulses, order)
    assert any("high" in p and "differ" in p for p in found), found
    assert any("dead times" in p and "differ" in p for p in found), found
    assert syn_problems(pulses, order, bench=False)


@pytest.mark.parametrize("order", [("phi1", "phi2"), ("phi2", "phi1")])
@pytest.mark.parametrize("after", ["phi1", "phi2"])
def test_the_reader_catches_either_dead_time_longer(order, after):
    """Both phases high alike, one dead time 1 ps longer and the other shorter: phi1 and phi2
    both shifted, so that only the dead times move."""
    pulses = syn_pulses()
    shift = 1e-12 if after == "phi1" else -1e-12
    pulses["phi2"] = clock_edges.move_edge(clock_edges.move_edge(pulses["phi2"], "rise", shift), "fall", shift)
    found = syn_problems(pulses, order)
    assert not any("high" in p for p in found), found
    assert any("dead times" in p and "differ" in p for p in found), found
    assert syn_problems(pulses, order, bench=False)


@pytest.mark.parametrize("sign", [+1, -1])
def test_the_reader_holds_the_dead_time_to_the_benches(sign):
    """Both dead times alike but 1 ps off the bench's: only the bench's figure catches it."""
    half = SYN_PER / 2
    d = SYN_DEAD + sign * 1e-12
    pulses = {"phi1": (COND.vdd_v, 0.0, half - d - SYN_EDGE, SYN_EDGE, SYN_EDGE, half + d, SYN_PER),
              "phi2": (0.0, COND.vdd_v, half, SYN_EDGE, SYN_EDGE, half - d - 2 * SYN_EDGE, SYN_PER)}
    found = syn_problems(pulses)
    assert len(found) == 2 and all("dead time after" in p for p in found), found
    assert syn_problems(pulses, bench=False) == []


@pytest.mark.parametrize("clock, edge", clock_edges.EDGES)
def test_the_reader_holds_each_edge_to_the_benches(clock, edge):
    """An edge 1 ps slow with its middle kept in place: the VDD/2 times do not move, the
    bench's edge catches it."""
    pulses = syn_pulses()
    v1, v2, td, tr, tf, pw, per = pulses[clock]
    first = "rise" if v2 > v1 else "fall"
    pulses[clock] = (v1, v2, td - 0.5e-12, tr + 1e-12, tf, pw - 0.5e-12, per) if edge == first else \
        (v1, v2, td, tr, tf + 1e-12, pw - 0.5e-12, per)
    found = syn_problems(pulses)
    assert found == [f"V{clock}: {edge} 2.001e-09 s (the bench's edge 2e-09 s)"], found
    assert syn_problems(pulses, bench=False) == []


def test_the_reader_refuses_overlap_and_half_a_pair():
    pulses = syn_pulses()
    # phi2 rising 13 ns early: it crosses VDD/2 1 ns before phi1 falls through it
    pulses["phi2"] = clock_edges.move_edge(pulses["phi2"], "rise", -13e-9)
    assert any("overlap" in p for p in syn_problems(pulses, bench=False))
    # 11 ns early: apart at VDD/2 by 1 ns, overlapping at 10 % of VDD (-0.6 ns apart)
    pulses = syn_pulses()
    pulses["phi2"] = clock_edges.move_edge(pulses["phi2"], "rise", -11e-9)
    found = syn_problems(pulses, bench=False)
    assert any("overlap at 0.18 V" in p for p in found), found
    half_pair = deck_check.read(syn_text(syn_pulses())[:-1].split("\n")[0] + "\nVphi2 phi2 0 0\n").clocks
    assert deck_check.clock_timing_problems(half_pair, COND.vdd_v)
    # static clocks (both DC) have no timing
    assert deck_check.clock_timing_problems(deck_check.read("Vphi1 phi1 0 1.8\nVphi2 phi2 0 0\n").clocks, COND.vdd_v) == []
    with pytest.raises(deck_check.DeckParseError):
        deck_check.pulse_crossings(syn_pulses()["phi1"], 2.0)
    with pytest.raises(ValueError):
        deck_check.clock_timing_problems(deck_check.read(syn_text(syn_pulses())).clocks, COND.vdd_v, dead_time_s=SYN_DEAD)


def test_the_edge_planter_moves_one_edge():
    p = syn_pulses()["phi1"]                    # high first: its fall at td, its rise after pw
    assert clock_edges.move_edge(p, "fall", 1e-9)[2:6] == pytest.approx((p[2] + 1e-9, p[3], p[4], p[5] - 1e-9))
    assert clock_edges.move_edge(p, "rise", 1e-9)[2:6] == pytest.approx((p[2], p[3], p[4], p[5] + 1e-9))
    clocks = deck_check.read(syn_text(clock_edges.unequal_high_times(syn_pulses(), 4e-9))).clocks
    t = deck_check.phase_timing(*clocks, COND.vdd_v / 2)
    assert t.high_s == pytest.approx((490e-9, 486e-9), abs=1e-15)
    assert t.dead_s == pytest.approx((12e-9, 12e-9), abs=1e-15)


# ------------------------------------------------------------------ figures against the table's cells

def coverage_problems(block: str, figures: list, form: str = "long") -> list:
    """Rows of `block` whose figures do not cover exactly the table's cells (in the short
    form, less the cells its short_form_skips names); a row whose bench is not built yet
    ('none yet') must report none."""
    out = []
    skipped = {(k["row"], k["corner"], k["view"]) for k in spec.load_short_form_skips()} \
        if form == spec.SHORT_FORM else set()
    for row in (r for r in spec.load_rows() if r.block == block):
        got = {(f["corner"], f["view"]) for f in figures if f["name"] == row.name}
        want = set() if not row.bench_built else \
            {(c, v) for c in row.corners for v in row.views if (row.name, c, v) not in skipped}
        if got != want:
            out.append(f"{row.name}: extra {sorted(got - want)}, missing {sorted(want - got)}")
    figs = [dict(f, block=block) for f in figures]
    return out + spec.stray_figures(spec.load_rows(), figs)


@pytest.mark.parametrize("block", BLOCKS)
def test_the_figures_cover_exactly_the_specs_cells(block):
    need_kit()
    summary = BUILD / block / "signoff.json"
    assert summary.is_file(), f"{summary} missing: the flow writes it (make test runs the short sign-off)"
    data = json.loads(summary.read_text())
    assert coverage_problems(block, data["figures"], data["form"]) == []


def test_the_coverage_check_catches_a_cell_more_or_less():
    rows = [r for r in spec.load_rows() if r.block == "chopper_opamp" and
            r.bench_built]
    exact = [dict(name=r.name, corner=c, view=v, value=1.0, unit=r.unit) for r in rows for c in r.corners for v in r.views]
    assert coverage_problems("chopper_opamp", exact) == []
    assert coverage_problems("chopper_opamp", exact[1:])                                   # one fewer
    assert coverage_problems("chopper_opamp", exact + [dict(exact[0], corner="sf")])       # another corner
    assert coverage_problems("chopper_opamp", exact + [dict(exact[0], view="layout")])     # another view
    # the short form leaves exactly its skipped cells, and only the short form may
    skips = {(k["row"], k["corner"], k["view"]) for k in spec.load_short_form_skips()}
    short = [f for f in exact if (f["name"], f["corner"], f["view"]) not in skips]
    assert len(short) < len(exact)
    assert coverage_problems("chopper_opamp", short, "short") == []
    assert coverage_problems("chopper_opamp", short, "long")
    assert coverage_problems("chopper_opamp", short[1:], "short")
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


# ------------------------------------------------------------------ clock levels through the edges

@pytest.mark.parametrize("level, ok", [(None, True), (1.55, False), (1.799, False), (0.05, False)])
def test_an_edge_sizing_deck_may_hold_the_clock_only_at_its_named_levels(level, ok):
    """Use case 2's sizing holds a clock at the levels benches.EDGE_LEVELS_V names; one more
    alter at a level between two of them, just under the supply or just over 0 is a miss,
    and without the levels named every level between the rails is."""
    from blocks.chopper_opamp import benches, current_noise_bench as cb
    net = BUILD / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"
    need_kit()
    text = cb.sizing_deck(net, [], COND.typical_corner, cb.FORMS["short"], cb.edge_states())
    if level is not None:
        text = text.replace("alter Vphi1 dc = 1.5\n", f"alter Vphi1 dc = {level}\n", 1)
    got = deck_check.problems(text, COND, **CLOCK, edge_levels_v=benches.EDGE_LEVELS_V)
    assert (got == []) is ok, got
    assert deck_check.problems(text, COND, **CLOCK)          # levels not named: every edge alter misses
