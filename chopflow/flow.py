"""Sign-off flow of one block: netlist, simulation of the schematic, layout,
DRC (KLayout and Magic), extraction, LVS, simulation of the extracted netlist,
and the summary build/<block>/signoff.json. Each step is its own command and
fails (exit 1) on a miss; `signoff` runs them all and writes the summary.

    python -m chopflow.flow --block chopper_opamp --step STEP [--form short|long]
"""
from __future__ import annotations

import argparse
import importlib
import importlib.util
import json
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from chopflow import kit, ngspice, progress, spec
from chopflow.signoff import drc_klayout, drc_magic, extract, lvs, mim_overlap, rc_check, rc_reduce, xschem_netlist
from chopflow.signoff.common import StepResult

ROOT = Path(__file__).resolve().parent.parent
STEPS = ("netlist", "sim_schematic", "layout", "drc_klayout", "drc_magic",
         "extract", "rc_proof", "lvs", "sim_extracted")


class Block:
    """A block folder: blocks/<name>/ with <name>.sch, benches.py and layout.py, and where
    the block has steps of its own, steps.py."""

    def __init__(self, name: str, build_root: Path | None = None):
        self.name = name
        self.dir = ROOT / "blocks" / name
        if not self.dir.is_dir():
            raise SystemExit(f"no block folder {self.dir}")
        self.sch = self.dir / f"{name}.sch"
        self.cell = name
        self.build = Path(build_root or ROOT / "build") / name
        self.benches = importlib.import_module(f"blocks.{name}.benches")
        # a block may add steps of its own (e.g. a prediction) after the common ones: the
        # STEPS (name -> f(block, form)) of blocks/<name>/steps.py, a module apart from the
        # benches, which the step modules import (tests/test_block_imports.py: no circle)
        extra = {}
        if importlib.util.find_spec(f"blocks.{name}.steps") is not None:
            steps = importlib.import_module(f"blocks.{name}.steps")
            if not isinstance(getattr(steps, "STEPS", None), dict):
                raise SystemExit(f"blocks/{name}/steps.py has no STEPS dict (name -> f(block, form))")
            extra = dict(steps.STEPS)
        clash = set(extra) & set(STEPS)
        if clash:
            raise SystemExit(f"block {name} redefines common steps {sorted(clash)}")
        self.extra_steps = extra
        self.steps = STEPS + tuple(extra)

    def judge(self, figures: list, view: str) -> tuple[list, list]:
        """judge_figures for this block: what a block's step judges its figures with."""
        return judge_figures(self.name, figures, view)

    @property
    def layout(self):
        return importlib.import_module(f"blocks.{self.name}.layout")

    def path(self, *parts) -> Path:
        return self.build.joinpath(*parts)

    @property
    def lvs_ref(self) -> Path:
        return self.path("netlist", "lvs", f"{self.cell}.spice")

    @property
    def sim_netlist(self) -> Path:
        return self.path("netlist", "sim", f"{self.cell}.spice")

    @property
    def gds(self) -> Path:
        return self.path("layout", f"{self.cell}.gds")

    @property
    def lvs_netlist(self) -> Path:
        return self.path("extract", "lvs", f"{self.cell}.spice")

    @property
    def pex_netlist(self) -> Path:
        """The C-only view (Magic's parasitic capacitors, the MIM plates counted once)."""
        return self.path("extract", "pex", f"{self.cell}.pex.spice")

    @property
    def rc_netlist(self) -> Path:
        """The full RC view: Magic's resistor network and capacitors (MIM plates once)."""
        return self.path("extract", "rc", f"{self.cell}.rc.spice")

    @property
    def rc_reduced_netlist(self) -> Path:
        """The RC view reduced (chopflow.signoff.rc_reduce), proven against the full one by
        the rc_proof step."""
        return self.path("extract", "rc", f"{self.cell}.rc_reduced.spice")

    @property
    def extracted_netlist(self) -> Path:
        """What every bench of the extracted view simulates: the reduced RC view."""
        return self.rc_reduced_netlist

    def magic_netlist(self, view_netlist: Path) -> Path:
        """Magic's own netlist a view is made from (<name>.magic.spice beside it)."""
        return view_netlist.with_name(view_netlist.name.replace(".spice", ".magic.spice"))


def _save(block: Block, result: StepResult, seconds: float) -> StepResult:
    result.details["seconds"] = round(seconds, 2)
    out = block.path("steps", f"{result.name}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.to_json(indent=1))
    return result


def _rows_by_name(block_name: str) -> dict:
    return {r.name: r for r in spec.load_rows() if r.block == block_name}


def judge_figures(block_name: str, figures: list, view: str) -> tuple[list, list]:
    """Each figure with the table's limit and its pass (None where no row judges it),
    and the binding misses as text. A miss of a row that stands in the unmet list is
    recorded in the figure but is no error of the step: the spec check keeps that list
    exact, and from the first release on no row may stand there."""
    rows = _rows_by_name(block_name)
    unmet = set(spec.load_unmet())
    judged, misses = [], []
    for f in figures:
        row = rows.get(f["name"])
        ok = row.passes(f["value"]) if row and row.compare != "report" else None
        judged.append(dict(f, limit=row.limit if row else None, **{"pass": ok}))
        if row and row.kind == "binding" and ok is False and row.name not in unmet:
            misses.append(f"{f['name']} {f['corner']} {view}: {f['value']:.4g} {row.unit} against "
                          f"{'<=' if row.compare == 'max' else '>='} {row.limit:.4g}")
    return judged, misses


def simulate(block: Block, netlist: Path, view: str, form: str, run_root: Path,
             corners=None) -> tuple[list, StepResult]:
    kwargs = {} if corners is None else {"corners": corners}
    jobs = block.benches.jobs(netlist, view, run_root, form, **kwargs)
    results = ngspice.run_many(jobs)
    figures, problems = block.benches.figures(results, view, form)
    judged, misses = judge_figures(block.name, figures, view)
    measured = {(f["name"], f["corner"]) for f in figures}
    for name in block.benches.MEASURED_ROWS:
        for corner in (corners or block.benches.CORNERS):
            if (name, corner) not in measured:
                problems.append(f"{name} {corner} {view}: not measured")
    errors = problems + misses
    res = StepResult(f"sim_{view}", not errors, len(errors),
                     {"problems": problems, "misses": misses, "form": form, "figures": judged})
    return judged, res


# ---- steps: each returns a StepResult and leaves its record in build/<block>/steps/

def step_netlist(block: Block, form: str) -> StepResult:
    ref = xschem_netlist.netlist(block.sch, block.path("netlist", "lvs"), lvs=True)
    sim = xschem_netlist.netlist(block.sch, block.path("netlist", "sim"), lvs=False)
    return StepResult("netlist", True, 0, {"lvs": str(ref), "sim": str(sim)})


def step_sim_schematic(block: Block, form: str) -> StepResult:
    return simulate(block, block.sim_netlist, "schematic", form, block.path("runs"))[1]


def step_sim_extracted(block: Block, form: str) -> StepResult:
    return simulate(block, block.extracted_netlist, "extracted", form, block.path("runs"))[1]


def step_layout(block: Block, form: str) -> StepResult:
    block.gds.parent.mkdir(parents=True, exist_ok=True)
    info = block.layout.build(block.gds)
    area_mm2 = info["area_um2"] * 1e-6
    fig = dict(name="area_mm2", corner="layout", view="layout", value=area_mm2, unit="mm2",
               interval={"exact": "the drawn geometry's bounding box"})
    judged, _ = judge_figures(block.name, [fig], "layout")
    return StepResult("layout", block.gds.is_file(), 0 if block.gds.is_file() else 1,
                      {"gds": str(block.gds), "figures": judged, **info})


def step_drc_klayout(block: Block, form: str) -> StepResult:
    return drc_klayout.run(block.gds, block.cell, block.path("drc_klayout", f"{block.cell}.lyrdb"))


def step_drc_magic(block: Block, form: str) -> StepResult:
    return drc_magic.run(block.gds, block.cell, block.path("drc_magic"))


def step_extract(block: Block, form: str) -> StepResult:
    """Magic's three netlists (LVS, C-only, RC) in the schematic's port order (they are
    instantiated by position), then the views made from them: the MIM plates counted once
    in the C-only and RC views (chopflow.signoff.mim_overlap), the RC view reduced
    (chopflow.signoff.rc_reduce), and the RC netlist checked against the GDS: a wire's
    resistance and the resistor count (chopflow.signoff.rc_check)."""
    ports = extract.reference_ports(block.lvs_ref, block.cell)
    res = extract.run(block.gds, block.cell, block.lvs_netlist.parent, block.pex_netlist.parent,
                      rc_dir=block.rc_netlist.parent, port_order=ports)
    d, problems = res.details, list(res.details["problems"])
    for v in (block.pex_netlist, block.rc_netlist, block.rc_reduced_netlist):
        v.unlink(missing_ok=True)
    if problems:
        return StepResult("extract", False, len(problems), d, res.report)
    coeffs = mim_overlap.tech_coefficients(kit.magic_tech())
    d["mim_overlap"] = {}
    for view in (block.pex_netlist, block.rc_netlist):
        fixed, report = mim_overlap.remove_double_count(Path(d["pex_netlist" if view == block.pex_netlist
                                                                else "rc_netlist"]).read_text(), block.cell, coeffs)
        view.write_text(fixed)
        d["mim_overlap"][view.name] = report
        problems += [f"{view.name}: {p}" for p in mim_overlap.check(fixed, block.cell, coeffs)]
    # finger terminals joined by where they lie: the positions of Magic's .res.ext, its unit
    # calibrated on the pins (rc_check)
    unit_um = rc_check.res_ext_unit_um(block.gds, block.cell, Path(d["rc_res_ext"]).read_text())
    positions = rc_reduce.res_ext_positions(Path(d["rc_res_ext"]).read_text(), unit_um)
    red = rc_reduce.reduce_file(block.rc_netlist, block.rc_reduced_netlist, block.cell, positions)
    d["rc_reduction"] = {k: v for k, v in red.__dict__.items() if k != "text"}
    for view in (block.pex_netlist, block.rc_netlist, block.rc_reduced_netlist):
        problems += extract.port_problems(view, block.cell, ports)
    tech = kit.magic_tech()
    rc_magic, res_ext = Path(d["rc_netlist"]), Path(d["rc_res_ext"])
    rows, wire_problems = rc_check.compare_wires(block.gds, block.cell, rc_magic, res_ext, tech)
    d["rc_wire_check"] = [{k: v for k, v in r.items() if k != "path"} for r in rows]
    problems += wire_problems
    problems += rc_check.count_check(block.gds, block.cell, rc_magic)
    d.update(views={"c_only": str(block.pex_netlist), "rc": str(block.rc_netlist),
                    "rc_reduced": str(block.rc_reduced_netlist), "extracted": str(block.extracted_netlist)},
             problems=problems)
    return StepResult("extract", not problems, len(problems), d, res.report)


def step_rc_proof(block: Block, form: str) -> StepResult:
    from chopflow import rc_proof
    return rc_proof.run(block)


def step_lvs(block: Block, form: str) -> StepResult:
    return lvs.run(block.lvs_netlist, block.lvs_ref, block.cell, block.path("lvs"))


STEP_FUNCS = {n: globals()[f"step_{n}"] for n in STEPS}


def run_step(block: Block, name: str, form: str) -> StepResult:
    func = STEP_FUNCS.get(name) or block.extra_steps.get(name)
    if func is None:
        raise SystemExit(f"block {block.name} has no step {name} (steps: {', '.join(block.steps)})")
    t0 = time.monotonic()
    with progress.step(f"[{block.name}] {name}") as tally:
        try:
            res = func(block, form)
        except kit.NoKitError:
            raise
        except Exception as e:  # a step that cannot run is a failed step, recorded as such
            res = StepResult(name, False, 1, {"exception": f"{type(e).__name__}: {e}"})
    res.details["simulator_cpu_s"] = round(tally.simulator_cpu_s, 2)
    return _save(block, res, time.monotonic() - t0)


def summary(block: Block) -> dict:
    steps, figures = {}, []
    for name in block.steps:
        f = block.path("steps", f"{name}.json")
        if not f.is_file():
            steps[name] = {"pass": False, "errors": 1, "missing": True}
            continue
        d = json.loads(f.read_text())
        steps[name] = {"pass": d["passed"], "errors": d["error_count"],
                       "seconds": d["details"].get("seconds")}
        figures += d["details"].get("figures", [])
    # the summary names extraction as 'extraction'
    steps["extraction"] = steps.pop("extract")
    # what the "extracted" figures were simulated on: the reduced RC view, proven by rc_proof
    ext = block.path("steps", "extract.json")
    views = json.loads(ext.read_text())["details"].get("views", {}) if ext.is_file() else {}
    extracted_view = {"view": "rc_reduced", "netlist": views.get("extracted"),
                      "proven_against": views.get("rc"), "proof_step": "rc_proof",
                      "c_only_netlist": views.get("c_only")}
    return {"block": block.name, "cell": block.cell, "steps": steps, "figures": figures,
            "extracted_view": extracted_view}


def step_units(block: Block) -> list[tuple]:
    """The steps in order, those of a block's CONCURRENT_STEPS group gathered into one unit
    at the place of the group's first step."""
    groups = [tuple(g) for g in getattr(block.benches, "CONCURRENT_STEPS", ())]
    for g in groups:
        unknown = set(g) - set(block.steps)
        if unknown:
            raise SystemExit(f"block {block.name}: concurrent steps {sorted(unknown)} are not steps")
    if len({s for g in groups for s in g}) != sum(len(g) for g in groups):
        raise SystemExit(f"block {block.name}: a step stands in two concurrent groups")
    units, done = [], set()
    for name in block.steps:
        if name in done:
            continue
        unit = next((tuple(s for s in block.steps if s in g) for g in groups if name in g), (name,))
        units.append(unit)
        done.update(unit)
    return units


def _report(block: Block, name: str, res: StepResult) -> None:
    print(f"[{block.name}] {name:14} {'pass' if res.passed else 'FAIL'} "
          f"errors={res.error_count} ({res.details.get('seconds')} s)", flush=True)
    for line in res.details.get("summary", []):
        print(f"    {line}")
    if not res.passed:
        for key in ("problems", "misses", "exception"):
            if res.details.get(key):
                print(f"    {key}: {res.details[key]}")


def _cpu_s(who: int) -> float:
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def _seconds_text(x: float) -> str:
    # round first: a difference of float sums a hair below zero would print as -0.0
    return f"{round(x, 1) + 0.0:.1f}"


def time_table(block: Block, timed_units: list, wall_s: float, own_cpu_s: float) -> list:
    """The lines of the sign-off's time table. timed_units: (unit, results, children CPU s of
    the unit). A step's simulator CPU is its ngspice runs' own (os.wait4); the other CPU is
    that of the process's other children (Magic, KLayout, Netgen, xschem, any other tool a
    step starts) over the unit, one figure for a unit whose steps ran side by side."""
    width = max(len(n) for unit, _, _ in timed_units for n in unit)
    lines = [f"[{block.name}] time per step (wall s; simulator CPU s; other children CPU s, "
             "one figure for steps run side by side):"]
    simulators_s = children_s = 0.0
    for unit, results, unit_children_s in timed_units:
        unit_simulators_s = sum(res.details["simulator_cpu_s"] for res in results)
        other_s = unit_children_s - unit_simulators_s
        simulators_s += unit_simulators_s
        children_s += unit_children_s
        for name, res in zip(unit, results):
            line = (f"  {name:{width}}  wall {_seconds_text(res.details['seconds']):>8} s  "
                    f"simulator CPU {_seconds_text(res.details['simulator_cpu_s']):>9} s")
            lines.append(line + (f"  other CPU {_seconds_text(other_s):>8} s" if len(unit) == 1 else ""))
        if len(unit) > 1:
            lines.append(f"  {'':{width}}  the {len(unit)} steps above ran side by side: other CPU "
                         f"{_seconds_text(other_s)} s for them together, not split per step")
    lines.append(f"[{block.name}] total: wall {_seconds_text(wall_s)} s; CPU "
                 f"{_seconds_text(children_s + own_cpu_s)} s = simulators {_seconds_text(simulators_s)} s "
                 f"+ other children {_seconds_text(children_s - simulators_s)} s "
                 f"+ this Python process {_seconds_text(own_cpu_s)} s")
    return lines


def signoff(block: Block, form: str) -> int:
    failed, timed_units = [], []
    t0, own0 = time.monotonic(), _cpu_s(resource.RUSAGE_SELF)
    for unit in step_units(block):
        children0 = _cpu_s(resource.RUSAGE_CHILDREN)
        # a unit of several steps runs side by side; chopflow.ngspice keeps the simulators
        # to one a core across all of them
        with ThreadPoolExecutor(max_workers=len(unit)) as pool:
            results = list(pool.map(lambda n: run_step(block, n, form), unit))
        timed_units.append((unit, results, _cpu_s(resource.RUSAGE_CHILDREN) - children0))
        for name, res in zip(unit, results):
            _report(block, name, res)
            if not res.passed:
                failed.append(name)
    times = time_table(block, timed_units, time.monotonic() - t0, _cpu_s(resource.RUSAGE_SELF) - own0)
    # kept for the main job's last lines (chopflow.times prints them after the faults and the spec check)
    data = dict(summary(block), form=form, time_table=times)
    out = block.path("signoff.json")
    out.write_text(json.dumps(data, indent=1))
    print(f"[{block.name}] wrote {out}")
    for line in times:
        print(line)
    sys.stdout.flush()
    return 1 if failed else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chopflow.flow")
    ap.add_argument("--block", required=True)
    ap.add_argument("--step", required=True, help=f"one of {', '.join(STEPS)}, a block's own step, signoff, summary")
    ap.add_argument("--form", default="short", choices=("short", "long"))
    args = ap.parse_args(argv)
    try:
        block = Block(args.block)
        # first: without a kit nothing is run, and nothing a sign-off wrote is deleted
        kit.require_kit()
        if args.step == "signoff":
            # never leave an old summary for the spec check to read
            shutil.rmtree(block.path("steps"), ignore_errors=True)
            block.path("signoff.json").unlink(missing_ok=True)
            return signoff(block, args.form)
        if args.step == "summary":
            block.path("signoff.json").write_text(json.dumps(dict(summary(block), form=args.form), indent=1))
            return 0
        res = run_step(block, args.step, args.form)
    except kit.NoKitError as e:
        print(str(e), file=sys.stderr)
        return 2
    print(res.to_json(indent=1) if not res.passed else f"{args.step}: pass")
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
