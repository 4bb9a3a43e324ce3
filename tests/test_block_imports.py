"""No circle in the imports of the flow (chopflow/) and the blocks (blocks/): every module's
imports are read from its source (ast), those inside functions included, and so are the
modules chopflow.flow loads by name (importlib.import_module with an f-string, matched
against the modules there are). A block's bench module (its conditions and decks) imports
none of the block's step modules: the steps import the benches, never the other way round.
No kit needed; nothing is imported."""
from __future__ import annotations

import ast
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "import_cycles"
PACKAGES = ("blocks", "chopflow")
BLOCKS = sorted(p.parent.name for p in (ROOT / "blocks").glob("*/benches.py"))


def module_files(root: Path, packages) -> dict:
    """{dotted module name: file} of every .py file under root/<package> (a package's
    __init__.py under the package's own name)."""
    out = {}
    for pkg in packages:
        for f in sorted((root / pkg).rglob("*.py")):
            parts = f.relative_to(root).with_suffix("").parts
            if parts[-1] == "__init__":
                parts = parts[:-1]
            out[".".join(parts)] = f
    return out


def _prefixes(name: str) -> list:
    parts = name.split(".")
    return [".".join(parts[:i]) for i in range(1, len(parts) + 1)]


def _import_module_targets(call: ast.Call, known) -> set:
    """The modules an importlib.import_module(...) call can load: a literal name, or an
    f-string whose fields each stand for one part of a dotted name."""
    if not call.args:
        return set()
    arg = call.args[0]
    if isinstance(arg, ast.Constant) and isinstance(arg.value, str):
        return {arg.value}
    if isinstance(arg, ast.JoinedStr):
        pattern = "".join(re.escape(v.value) if isinstance(v, ast.Constant) else r"[A-Za-z_]\w*"
                          for v in arg.values)
        return {m for m in known if re.fullmatch(pattern, m)}
    return set()


def _is_import_module(call: ast.Call) -> bool:
    f = call.func
    return ((isinstance(f, ast.Attribute) and f.attr == "import_module"
             and isinstance(f.value, ast.Name) and f.value.id == "importlib")
            or (isinstance(f, ast.Name) and f.id == "import_module"))


def imports_of(name: str, path: Path, known) -> set:
    """The known modules that module `name` (its source at path) imports anywhere in its
    body: importing a.b.c runs a, a.b and a.b.c; `from a import b` also b if a.b is a module.
    A file that does not parse raises SyntaxError (a check that cannot read a module fails)."""
    tree = ast.parse(path.read_text(), filename=str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    wanted = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            wanted.update(a.name for a in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base_parts = package.split(".")
                if node.level - 1 > len(base_parts) - 1:
                    raise ImportError(f"{path}: relative import beyond the top package")
                base = ".".join(base_parts[:len(base_parts) - (node.level - 1)])
                base = f"{base}.{node.module}" if node.module else base
            else:
                base = node.module
            wanted.add(base)
            wanted.update(f"{base}.{a.name}" for a in node.names if a.name != "*")
        elif isinstance(node, ast.Call) and _is_import_module(node):
            wanted.update(_import_module_targets(node, known))
    out = set()
    for w in wanted:
        out.update(p for p in _prefixes(w) if p in known)
    out.discard(name)
    return out


def import_graph(root: Path, packages) -> dict:
    files = module_files(root, packages)
    return {name: imports_of(name, f, files) for name, f in files.items()}


def circle_groups(graph: dict) -> list:
    """The strongly connected groups of modules (Tarjan) of more than one module: within a
    group each module imports each other one, directly or through others."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []
    counter = [0]

    def connect(v):
        index[v] = low[v] = counter[0]
        counter[0] += 1
        stack.append(v)
        on_stack.add(v)
        for w in sorted(graph[v]):
            if w not in index:
                connect(w)
                low[v] = min(low[v], low[w])
            elif w in on_stack:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            group = set()
            while True:
                w = stack.pop()
                on_stack.discard(w)
                group.add(w)
                if w == v:
                    break
            if len(group) > 1:
                groups.append(group)

    for v in sorted(graph):
        if v not in index:
            connect(v)
    return sorted(sorted(g) for g in groups)


def cycles(graph: dict) -> list:
    """One circle of imports per group (circle_groups), as the list of modules along the
    shortest path round it from the group's first module, that module repeated at the end."""
    out = []
    for group in map(set, circle_groups(graph)):
        start = min(group)
        # the shortest way round from `start` back to itself inside its group
        paths, seen = [[start]], {start}
        found = None
        while paths and found is None:
            nxt = []
            for path in paths:
                for w in sorted(graph[path[-1]] & group):
                    if w == start:
                        found = path + [start]
                        break
                    if w not in seen:
                        seen.add(w)
                        nxt.append(path + [w])
                if found:
                    break
            paths = nxt
        out.append(found)
    return sorted(out)


def closure(graph: dict, start: str) -> set:
    seen, todo = set(), [start]
    while todo:
        for w in graph[todo.pop()]:
            if w not in seen:
                seen.add(w)
                todo.append(w)
    return seen


def step_modules(graph: dict, block: str) -> set:
    """A block's step modules: its steps module and every module of the block it reaches,
    but for the bench module and the block's package itself."""
    pkg = f"blocks.{block}"
    steps = f"{pkg}.steps"
    if steps not in graph:
        return set()
    inside = {m for m in closure(graph, steps) if m.startswith(pkg + ".")}
    return ({steps} | inside) - {f"{pkg}.benches"}


def bench_problems(graph: dict, block: str) -> list:
    """The block's step modules its bench module reaches, directly or through others."""
    reached = closure(graph, f"blocks.{block}.benches")
    return sorted(reached & step_modules(graph, block))


def _named(found: list) -> str:
    return "; ".join(" -> ".join(c) for c in found)


# ---------------------------------------------------------------- the project

@pytest.fixture(scope="module")
def graph() -> dict:
    return import_graph(ROOT, PACKAGES)


def test_the_graph_holds_every_module_and_the_flows_loads(graph):
    """A check that read nothing would pass: the graph has the flow, the wrappers and each
    block's modules, and the flow's loads by name (benches, steps, layout) are edges."""
    assert {"chopflow.flow", "chopflow.ngspice", "chopflow.signoff.common"} <= set(graph)
    for block in BLOCKS:
        pkg = f"blocks.{block}"
        assert {f"{pkg}.benches", f"{pkg}.steps", f"{pkg}.layout"} <= graph["chopflow.flow"], graph["chopflow.flow"]


def test_no_import_circle_in_the_flow_or_the_blocks(graph):
    found = cycles(graph)
    assert not found, (f"import circles: {_named(found)} (modules in a circle: "
                       f"{'; '.join(', '.join(g) for g in circle_groups(graph))})")


@pytest.mark.parametrize("block", BLOCKS)
def test_benches_import_none_of_the_step_modules(graph, block):
    steps = step_modules(graph, block)
    if block == "chopper_opamp":
        pkg = "blocks.chopper_opamp"
        assert {f"{pkg}.{m}" for m in ("steps", "noise", "noise_plot", "offset", "current_noise_prediction",
                                       "current_noise_bench")} <= steps, steps
    assert steps, f"blocks/{block}: no steps module"
    bad = bench_problems(graph, block)
    assert not bad, f"blocks/{block}/benches.py imports its step modules {bad}"
    assert "chopflow.flow" not in closure(graph, f"blocks.{block}.benches")


# ---------------------------------------------------------------- cases that must fail

def test_a_two_module_circle_is_found():
    """Deliberate test bug (tests/cases/import_cycles/two_module): bench imports plot at the
    top, plot imports bench inside a function."""
    g = import_graph(CASES, ["two_module"])
    assert g["two_module.bench"] == {"two_module", "two_module.plot"}
    assert cycles(g) == [["two_module.bench", "two_module.plot", "two_module.bench"]]


def test_a_circle_through_a_load_by_name_is_found():
    """Deliberate test bug (tests/cases/import_cycles/dispatch): a runner loads a block's steps
    with importlib and an f-string, and the steps import the runner."""
    g = import_graph(CASES, ["dispatch"])
    assert "dispatch.amp_block.steps" in g["dispatch.runner"]
    assert cycles(g) == [["dispatch.amp_block.steps", "dispatch.runner", "dispatch.amp_block.steps"]]


def _block_copy(tmp_path: Path) -> Path:
    root = tmp_path / "root"
    shutil.copytree(ROOT / "chopflow", root / "chopflow", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "blocks", root / "blocks", ignore=shutil.ignore_patterns("__pycache__", "*.spice",
                                                                                    "*.sch"))
    return root


def _plant(path, what: str, code: str) -> None:
    """Append a lazy import to a copy of a module, opening with the line that says so."""
    path.write_text(path.read_text() + f"\n\n# Deliberate test bug (tests/test_block_imports.py): {what}.\n" + code)


def test_benches_importing_a_step_module_fails(tmp_path):
    """A copy of the project whose bench module imports the noise step lazily again, as it
    did when it dispatched the steps: both the circle and the bench check fail."""
    root = _block_copy(tmp_path)
    _plant(root / "blocks" / "chopper_opamp" / "benches.py", "the bench module imports a step",
           "def _noise_step():\n    from . import noise\n    return noise\n")
    g = import_graph(root, PACKAGES)
    found = circle_groups(g)
    assert any({"blocks.chopper_opamp.benches", "blocks.chopper_opamp.noise"} <= set(c) for c in found), found
    assert "blocks.chopper_opamp.noise" in bench_problems(g, "chopper_opamp")


def test_steps_importing_the_flow_fails(tmp_path):
    """A copy whose steps module imports chopflow.flow (which loads it by name): a circle."""
    root = _block_copy(tmp_path)
    _plant(root / "blocks" / "chopper_opamp" / "steps.py", "the steps import the flow that loads them",
           "def _judge():\n    from chopflow.flow import judge_figures\n    return judge_figures\n")
    found = circle_groups(import_graph(root, PACKAGES))
    assert any({"blocks.chopper_opamp.steps", "chopflow.flow"} <= set(c) for c in found), found


def test_a_module_that_does_not_parse_fails(tmp_path):
    pkg = tmp_path / "garbled"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    (pkg / "amp.py").write_text("# Deliberate test bug: not Python\nfrom . import (\n")
    with pytest.raises(SyntaxError):
        import_graph(tmp_path, ["garbled"])


# ---------------------------------------------------------------- the flow's steps

def test_the_flow_finds_the_blocks_steps_in_their_order():
    """The steps `python -m chopflow.flow --block chopper_opamp --step NAME` knows, in the order
    `signoff` runs them: the common ones, then blocks/chopper_opamp/steps.py's STEPS."""
    from blocks.chopper_opamp import steps
    from chopflow import flow
    block = flow.Block("chopper_opamp")
    assert block.steps == flow.STEPS + tuple(steps.STEPS)
    assert block.steps == ("netlist", "sim_schematic", "layout", "drc_klayout", "drc_magic", "extract", "rc_proof",
                           "lvs", "sim_extracted", "predict_current_noise", "current_noise_schematic",
                           "current_noise_extracted", "noise_schematic", "noise_extracted", "offset_schematic",
                           "offset_extracted", "input_conductance_schematic", "input_conductance_extracted")
    assert all(block.extra_steps[n] is steps.STEPS[n] for n in steps.STEPS)


def test_a_steps_module_without_its_table_is_refused(monkeypatch):
    """Deliberate test bug: steps.py loaded without its STEPS; the flow stops naming it
    instead of running the block with the common steps alone."""
    from blocks.chopper_opamp import steps
    from chopflow import flow
    monkeypatch.delattr(steps, "STEPS")
    with pytest.raises(SystemExit, match="no STEPS"):
        flow.Block("chopper_opamp")
