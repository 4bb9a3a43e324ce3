"""The unmet list: everything the specification names that is not yet built or not yet met,
in three groups (spec/unmet.yaml), each kept exact:

- `unmet`: binding rows not met or not measured (judged against the figures, chopflow.spec).
  An entry may carry `out_of_reach`: the hand analysis's argument that the row cannot be met
  and at least three recorded attempts at meeting it, each with its figure in the row's unit;
  chopflow.spec takes the best figure by the row's compare and refuses it if it meets the limit;
- `not_built`: every block, bench, view, layout check and next-release option the
  specification names that does not exist yet, judged against the table and the repository:
  a block is built when `blocks/<block>/Makefile` exists, a row's bench when the row names its
  file instead of `none yet`, a chopping option when `conditions.chop_hz_options` lists it;
- `faults_not_caught`: every planted fault of the spec's inventory whose check does not
  catch it yet, judged against the records the fault tests leave
  (`build/planted_faults/<name>.json`, written through `record_fault`); a fault without a
  record (its test does not exist yet, or has not run) has no proof that it is caught.
  The inventory holds two kinds (`kind`, FAULT_KINDS): a `fault`, which a gate or a row
  must catch by a miss (`caught_by`), and a `bench_check`, a patch or a part played on a
  copy that a bench must read back as the physics says (`checked_by`: the row whose bench
  reads it). A bench check whose record says it failed is a broken bench, not a fault
  caught or missed; it stands in the same group, marked `kind: bench_check`, under the
  same exactness rules, and is printed apart from the faults.

An entry that is built and met, or a fault that is caught, must come off; one that is
neither must be on. No release while the unmet group holds a row without `out_of_reach`, or
either other group holds an entry: a row shown out of reach may stand at a release, listed
with its best figure."""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "spec" / "unmet.yaml"
SPEC = ROOT / "spec" / "spec.yaml"
FAULT_RECORDS = "planted_faults"          # under the build folder
NOT_BUILT_KINDS = ("block", "bench", "view", "check", "option")
ROW_KINDS = ("bench", "view", "check")    # entries that cover rows whose bench is `none yet`
GATES = ("drc", "lvs")                    # what catches a fault besides a row of the table
# the planted-fault inventory's kinds, each with the key naming what judges it: a fault is
# caught by a gate or a row's miss; a bench check is read back by a row's bench
FAULT_KINDS = {"fault": "caught_by", "bench_check": "checked_by"}
BENCH_CHECKS_SAY = ("bench checks: patches on copies the bench must read back; "
                    "a failed one is a broken bench, not a caught fault")
NONE_YET = "none yet"
# an out_of_reach entry rests on the hand analysis and on recorded tries at meeting the row:
# at least this many, so one unlucky try never takes a row off the release's way
MIN_ATTEMPTS = 3
UNMET_KEYS = {"name", "why", "out_of_reach"}
OUT_OF_REACH_KEYS = {"analysis", "attempts"}
ATTEMPT_KEYS = {"run", "what", "figure"}


class UnmetError(ValueError):
    pass


# libyaml's safe loader reads the same documents as PyYAML's own, ten times faster: the
# spec check reads the table several times and its tests run it hundreds of times
_SAFE_LOADER = getattr(yaml, "CSafeLoader", yaml.SafeLoader)


def read_yaml(path: Path):
    """A YAML file of the project (the table, the unmet list), read safely."""
    return yaml.load(Path(path).read_text(), Loader=_SAFE_LOADER)


@dataclass
class NotBuilt:
    name: str
    kind: str
    why: str
    rows: list = field(default_factory=list)
    chop_hz: float | None = None


@dataclass
class Attempt:
    run: str                     # "<commit> <form>": the run that measured it
    what: str                    # what was tried
    figure: float                # in the row's unit


@dataclass
class OutOfReach:
    analysis: str                # why the row cannot be met (the hand analysis's argument)
    attempts: list               # Attempt, at least MIN_ATTEMPTS


@dataclass
class Lists:
    unmet: dict                  # binding row -> why
    not_built: list              # NotBuilt
    faults_not_caught: dict      # fault -> why
    out_of_reach: dict = field(default_factory=dict)   # binding row of `unmet` -> OutOfReach
    # fault -> its kind as the list says it (FAULT_KINDS; an entry without `kind` is a fault)
    fault_kinds: dict = field(default_factory=dict)

    def entries(self) -> int:
        return len(self.unmet) + len(self.not_built) + len(self.faults_not_caught)

    def plain_unmet(self) -> list:
        """Rows of the unmet group without out_of_reach: each of them refuses a release."""
        return [n for n in self.unmet if n not in self.out_of_reach]

    def release_blockers(self) -> int:
        return len(self.plain_unmet()) + len(self.not_built) + len(self.faults_not_caught)


def _why(entry: dict, group: str) -> str:
    why = str(entry.get("why") or "").strip()
    if not why:
        raise UnmetError(f"{group}: {entry.get('name')} stands there without a reason (why)")
    return why


def _named(entries, group: str) -> dict:
    out = {}
    for e in entries or []:
        if not isinstance(e, dict) or not e.get("name"):
            raise UnmetError(f"{group}: an entry without a name: {e!r}")
        if e["name"] in out:
            raise UnmetError(f"{group}: {e['name']} stands twice")
        out[e["name"]] = e
    return out


def _not_built_entry(e: dict) -> NotBuilt:
    kind = e.get("kind")
    if kind not in NOT_BUILT_KINDS:
        raise UnmetError(f"not_built: {e['name']} has kind {kind!r}, not one of {NOT_BUILT_KINDS}")
    rows = list(e.get("rows") or [])
    if (kind in ROW_KINDS) != bool(rows):
        raise UnmetError(f"not_built: {e['name']} ({kind}) " +
                         ("names the rows it covers" if kind in ROW_KINDS else "covers no rows") +
                         (" but names none" if kind in ROW_KINDS else f" but names {rows}"))
    chop = e.get("chop_hz")
    if (kind == "option") != (chop is not None):
        raise UnmetError(f"not_built: {e['name']}: an option names its chop_hz, nothing else does")
    return NotBuilt(e["name"], kind, _why(e, "not_built"), rows, None if chop is None else float(chop))


def _text(value) -> str:
    return value.strip() if isinstance(value, str) else ""


def _attempt(name: str, i: int, a) -> Attempt:
    where = f"unmet: {name}: out_of_reach attempt {i}"
    if not isinstance(a, dict):
        raise UnmetError(f"{where} is not a mapping of run, what and figure: {a!r}")
    stray = set(a) - ATTEMPT_KEYS
    if stray:
        raise UnmetError(f"{where} has unknown keys {sorted(stray)} (it holds {sorted(ATTEMPT_KEYS)})")
    for key in ("run", "what"):
        if not _text(a.get(key)):
            raise UnmetError(f"{where} has no {key}: an attempt names the run that measured it "
                             f"and what was tried")
    figure = a.get("figure")
    # a bool is an int to Python and a string is no figure: neither is a measured value
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise UnmetError(f"{where} has no numeric figure (in the row's unit): {figure!r}")
    return Attempt(a["run"].strip(), a["what"].strip(), float(figure))


def _out_of_reach(name: str, o) -> OutOfReach:
    if not isinstance(o, dict):
        raise UnmetError(f"unmet: {name}: out_of_reach holds an analysis and its attempts, not {o!r}")
    stray = set(o) - OUT_OF_REACH_KEYS
    if stray:
        raise UnmetError(f"unmet: {name}: out_of_reach has unknown keys {sorted(stray)}")
    if not _text(o.get("analysis")):
        raise UnmetError(f"unmet: {name}: out_of_reach without an analysis of why the row cannot be met")
    attempts = o.get("attempts")
    if not isinstance(attempts, list) or len(attempts) < MIN_ATTEMPTS:
        n = len(attempts) if isinstance(attempts, list) else 0
        raise UnmetError(f"unmet: {name}: out_of_reach records {n} attempts, at least {MIN_ATTEMPTS} needed")
    return OutOfReach(o["analysis"].strip(), [_attempt(name, i, a) for i, a in enumerate(attempts, 1)])


def load(path: Path = UNMET) -> Lists:
    data = read_yaml(path) or {}
    stray = set(data) - {"unmet", "not_built", "faults_not_caught"}
    if stray:
        raise UnmetError(f"{path}: unknown groups {sorted(stray)}")
    entries = _named(data.get("unmet"), "unmet")
    for n, e in entries.items():
        extra = set(e) - UNMET_KEYS
        if extra:
            raise UnmetError(f"unmet: {n} has unknown keys {sorted(extra)} (an entry holds {sorted(UNMET_KEYS)})")
    unmet = {n: _why(e, "unmet") for n, e in entries.items()}
    out_of_reach = {n: _out_of_reach(n, e["out_of_reach"]) for n, e in entries.items() if "out_of_reach" in e}
    for group in ("not_built", "faults_not_caught"):
        for e in data.get(group) or []:
            if isinstance(e, dict) and "out_of_reach" in e:
                raise UnmetError(f"{group}: {e.get('name')} carries out_of_reach, which only a binding "
                                 f"row of the unmet group may")
    not_built = [_not_built_entry(e) for e in _named(data.get("not_built"), "not_built").values()]
    listed = _named(data.get("faults_not_caught"), "faults_not_caught")
    faults = {n: _why(e, "faults_not_caught") for n, e in listed.items()}
    kinds = {n: _kind(e, "faults_not_caught") for n, e in listed.items()}
    return Lists(unmet, not_built, faults, out_of_reach, kinds)


def _kind(entry: dict, where: str) -> str:
    kind = entry.get("kind", "fault")
    if kind not in FAULT_KINDS:
        raise UnmetError(f"{where}: {entry.get('name')} has kind {kind!r}, not one of {sorted(FAULT_KINDS)}")
    return kind


# ------------------------------------------------------------------ what the specification names beyond the rows

@dataclass
class Fault:
    name: str
    block: str
    gate: str                    # a fault's caught_by (a gate or a row), a bench check's checked_by (a row)
    what: str
    kind: str = "fault"          # FAULT_KINDS

    @property
    def inventory_key(self) -> str:
        """The inventory's key that names `gate` for this kind (caught_by, checked_by)."""
        return FAULT_KINDS[self.kind]


@dataclass
class Inventory:
    next_release_blocks: list
    next_release_chop_hz: list
    chop_hz_built: list          # conditions.chop_hz and conditions.chop_hz_options
    faults: dict                 # name -> Fault


def load_inventory(path: Path = SPEC, row_names=None) -> Inventory:
    data = read_yaml(path) or {}
    nr = data.get("next_release") or {}
    cond = data.get("conditions") or {}
    built = [float(f) for f in ([cond["chop_hz"]] if "chop_hz" in cond else []) +
             list(cond.get("chop_hz_options") or [])]
    faults = {}
    for n, f in _named(data.get("planted_faults"), "planted_faults").items():
        kind = _kind(f, "planted_faults")
        key = FAULT_KINDS[kind]
        for k in ("block", key, "what"):
            if not str(f.get(k) or "").strip():
                raise UnmetError(f"planted fault {n} ({kind}) has no {k}")
        other = [k for k in FAULT_KINDS.values() if k != key and k in f]
        if other:
            raise UnmetError(f"planted fault {n} is a {kind}, named by {key}, and carries {other}")
        # a stray key is most often a flow mapping's value cut at a comma: refuse it, never drop it
        stray = sorted(str(k) for k in f if k not in ("name", "block", "kind", "what", key))
        if stray:
            raise UnmetError(f"planted fault {n} carries keys {stray} beyond name, block, kind, {key} and what "
                             "(a comma inside an unquoted value of a {...} entry splits it: quote the value)")
        gate = f[key]
        if row_names is not None:
            # a fault is caught by a gate or a row's miss; a bench check is read by a row's bench
            allowed = (set(GATES) if kind == "fault" else set()) | set(row_names)
            if gate not in allowed:
                raise UnmetError(f"planted fault {n}: {key} {gate} is " +
                                 (f"neither a gate {GATES} nor a row of the table" if kind == "fault" else
                                  "not a row of the table (a bench check is read by a row's bench)"))
        faults[n] = Fault(n, f["block"], gate, f["what"], kind)
    return Inventory(list(nr.get("blocks") or []), [float(f) for f in nr.get("chop_hz") or []], built, faults)


# ------------------------------------------------------------------ what the repository holds

def bench_built(row) -> bool:
    return not str(row.raw.get("bench", "")).strip().startswith(NONE_YET)


def bench_file(row) -> str:
    """The file a built row's bench names: the first word of its `bench`."""
    return str(row.raw["bench"]).split()[0]


def blocks_built(root: Path = ROOT) -> set:
    return {p.parent.name for p in (Path(root) / "blocks").glob("*/Makefile")}


def blocks_signed_off(root: Path = ROOT) -> set:
    """The blocks `make signoff` runs: the top Makefile's BLOCKS."""
    m = re.search(r"^BLOCKS\s*:?=\s*(.*)$", (Path(root) / "Makefile").read_text(), re.M)
    if not m:
        raise UnmetError(f"{root}/Makefile sets no BLOCKS")
    return set(m.group(1).split())


def _block_problems(rows, lists: Lists, inv: Inventory, root: Path) -> list:
    out = []
    built, run = blocks_built(root), blocks_signed_off(root)
    for b in sorted(built - run):
        out.append(f"block {b} exists (blocks/{b}/Makefile) but make signoff does not run it: add it to BLOCKS")
    for b in sorted(run - built):
        out.append(f"make signoff runs block {b}, which has no blocks/{b}/Makefile")
    named = {r.block for r in rows} | set(inv.next_release_blocks)
    listed = {e.name for e in lists.not_built if e.kind == "block"}
    for b in sorted(named - built - listed):
        out.append(f"block {b} is not built and does not stand in not_built")
    for b in sorted(listed & built):
        out.append(f"block {b} is built now (blocks/{b}/Makefile): take it off not_built")
    for b in sorted(listed - named):
        out.append(f"not_built names block {b}, which no row of the table and no next-release block names")
    return out


def _row_problems(rows, lists: Lists, root: Path) -> list:
    out = []
    by_name = {r.name: r for r in rows}
    built = blocks_built(root)
    covered = {}
    for e in (e for e in lists.not_built if e.kind in ROW_KINDS):
        for n in e.rows:
            if n not in by_name:
                out.append(f"not_built entry {e.name} names {n}, which is not a row of the table")
            elif n in covered:
                out.append(f"row {n} stands in two not_built entries ({covered[n]}, {e.name})")
            else:
                covered[n] = e.name
    for row in rows:
        entry = covered.get(row.name)
        if bench_built(row):
            path = bench_file(row)
            if not (Path(root) / path).is_file():
                out.append(f"{row.name}: its bench {path} does not exist; a bench not built says '{NONE_YET}'")
            if row.block not in built:
                out.append(f"{row.name} names a bench but its block {row.block} is not built")
            if entry:
                out.append(f"{row.name} has its bench now ({path}): take it off not_built entry {entry}")
        elif row.block in built and not entry:
            out.append(f"row {row.name}: its bench is not built and no not_built entry names it")
        elif row.block not in built and entry:
            out.append(f"row {row.name} belongs to block {row.block}, not built, whose entry covers it: "
                       f"take it off {entry}")
    return out


def _option_problems(lists: Lists, inv: Inventory) -> list:
    out = []
    listed = {}
    for e in (e for e in lists.not_built if e.kind == "option"):
        if e.chop_hz in listed:
            out.append(f"chopping option {e.chop_hz:g} Hz stands twice in not_built")
        listed[e.chop_hz] = e.name
    for f in inv.next_release_chop_hz:
        built = f in inv.chop_hz_built
        if not built and f not in listed:
            out.append(f"chopping option {f:g} Hz is not built and does not stand in not_built")
        if built and f in listed:
            out.append(f"chopping option {f:g} Hz is built now (conditions.chop_hz_options): "
                       f"take {listed[f]} off not_built")
    for f, name in listed.items():
        if f not in inv.next_release_chop_hz:
            out.append(f"not_built option {name} ({f:g} Hz) is no chopping option of the next release")
    return out


def not_built_problems(rows, lists: Lists, inv: Inventory, root: Path = ROOT) -> list:
    """Why the not_built group is not exact; empty when it is."""
    return _block_problems(rows, lists, inv, root) + _row_problems(rows, lists, root) + \
        _option_problems(lists, inv)


# ------------------------------------------------------------------ planted faults

def records_dir(build: Path) -> Path:
    return Path(build) / FAULT_RECORDS


def record_fault(name: str, caught: bool, story: str, build: Path, spec_path: Path = SPEC) -> Path:
    """What a fault's test found, for the spec check. Refuses a fault the inventory lacks."""
    inv = load_inventory(spec_path)
    if name not in inv.faults:
        raise UnmetError(f"planted fault {name} is not in {spec_path}'s planted_faults")
    d = records_dir(build)
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{name}.json"
    path.write_text(json.dumps({"name": name, "caught": bool(caught), "story": story}, indent=1))
    return path


def read_records(build: Path) -> dict:
    out = {}
    for f in sorted(records_dir(build).glob("*.json")):
        rec = json.loads(f.read_text())
        if rec.get("name") != f.stem or not isinstance(rec.get("caught"), bool):
            raise UnmetError(f"{f}: a fault record names its fault as its file and says caught true or false")
        out[f.stem] = rec
    return out


def fault_problems(lists: Lists, inv: Inventory, build: Path) -> list:
    """Why faults_not_caught is not exact against the inventory and the records."""
    out = []
    records = read_records(build)
    for n in sorted(set(lists.faults_not_caught) - set(inv.faults)):
        out.append(f"faults_not_caught names {n}, which is not a planted fault of the spec")
    for n in sorted(set(records) - set(inv.faults)):
        out.append(f"a record of fault {n}, which is not a planted fault of the spec")
    for n, f in inv.faults.items():
        rec, listed = records.get(n), n in lists.faults_not_caught
        if listed and lists.fault_kinds.get(n, "fault") != f.kind:
            out.append(f"faults_not_caught lists {n} as kind {lists.fault_kinds.get(n, 'fault')}, the "
                       f"spec's planted_faults as kind {f.kind}: say kind: {f.kind} there")
        # the words of each kind: what it is, what a good record says, what a bad one says, how it is listed
        what, good, bad, as_listed = (("bench check", "reads back now", "failed, a broken bench",
                                       "faults_not_caught (kind: bench_check)") if f.kind == "bench_check" else
                                      ("planted fault", "is caught now", "is not caught", "faults_not_caught"))
        if rec is None and not listed:
            out.append(f"{what} {n}: no record that " + ("the bench reads it back" if f.kind == "bench_check" else
                                                          "its check catches it") +
                       f" (its test does not exist yet or has not run): it stands in {as_listed} until one does")
        elif rec is not None and rec["caught"] and listed:
            out.append(f"{what} {n} {good} ({rec['story']}): take it off faults_not_caught")
        elif rec is not None and not rec["caught"] and not listed:
            out.append(f"{what} {n} {bad} ({rec['story']})" + ("," if f.kind == "bench_check" else "") +
                       f" and does not stand in {as_listed}")
    return out


# ------------------------------------------------------------------ printing

def print_groups(lists: Lists, out, best: dict | None = None, inventory: Inventory | None = None) -> None:
    """The three groups as CI prints them; best: row -> its out_of_reach entry's best figure
    as chopflow.spec words it (the row's compare picks it, so the table's module does). The
    third group prints its bench checks apart from its faults; with the inventory, every
    bench check of the spec follows in a group of its own, failed or not."""
    print(f"\nUNMET LIST (spec/unmet.yaml), {lists.entries()} entries in three groups:", file=out)
    reach = f"; {len(lists.out_of_reach)} of them out of reach" if lists.out_of_reach else ""
    print(f"\n1. binding rows not met or not measured ({len(lists.unmet)}{reach}):", file=out)
    for n, why in lists.unmet.items():
        o = lists.out_of_reach.get(n)
        if o is None:
            print(f"  - {n}: {why}", file=out)
            continue
        print(f"  - {n} [out of reach, {(best or {}).get(n, 'best figure not computed')}]: {why}", file=out)
        print(f"      analysis: {o.analysis}", file=out)
        for i, a in enumerate(o.attempts, 1):
            print(f"      attempt {i} of {len(o.attempts)} ({a.run}): {a.figure:.4g}, {a.what}", file=out)
    print(f"\n2. not_built ({len(lists.not_built)}):", file=out)
    for e in lists.not_built:
        what = f" rows {', '.join(e.rows)}" if e.rows else (f" {e.chop_hz:g} Hz" if e.chop_hz else "")
        print(f"  - {e.name} [{e.kind}{what}]: {e.why}", file=out)
    print(f"\n3. faults_not_caught ({len(lists.faults_not_caught)}):", file=out)
    checks = {n: why for n, why in lists.faults_not_caught.items() if lists.fault_kinds.get(n) == "bench_check"}
    for n, why in lists.faults_not_caught.items():
        if n not in checks:
            print(f"  - {n}: {why}", file=out)
    print(f"  bench checks failing ({len(checks)}); {BENCH_CHECKS_SAY}:", file=out)
    for n, why in checks.items():
        print(f"  - {n} [bench check]: {why}", file=out)
    if inventory is not None:
        mine = [f for f in inventory.faults.values() if f.kind == "bench_check"]
        print(f"\n{BENCH_CHECKS_SAY[0].upper()}{BENCH_CHECKS_SAY[1:]} ({len(mine)} in the spec's planted_faults):",
              file=out)
        for f in mine:
            state = "FAILING, listed in faults_not_caught" if f.name in checks else "not listed"
            print(f"  - {f.name} [read by {f.gate}'s bench; {state}]: {f.what}", file=out)
