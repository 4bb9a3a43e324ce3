"""The proof that the reduced RC view (chopflow.signoff.rc_reduce) is the full one for the
open-loop benches, at the typical corner, run by the flow's rc_proof step in CI.

On both netlists, with identical decks:
- the closed loop at gain 10, input at the common mode, switches held in each phase
  (the hand analysis's operating point): every node the reduced view keeps (ports and
  device terminals) within NODE_TOL_V of the full view, and the static offset, v(out) -
  v(cm) over the closed-loop gain, within OFFSET_TOL_UV;
- the flow's open-loop bench in each phase: DC gain within GAIN_TOL_REL (of the gain, not
  of its dB), GBW within GBW_TOL_REL, phase margin within PM_TOL_DEG.

Both decks find their operating points by source stepping (gminsteps=0), as the offset
bench does: on the full network (13,700 nodes) gmin stepping ran past ten minutes for one
point where source stepping takes 30 s. A point ngspice found only by its pseudo-transient
fallback is refused (it stops on a stale state; the offset bench says why). KLU solves both
(the reduced netlist asks for it; the full one is given it here, so the two differ only in
their networks).
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from chopflow import ngspice
from chopflow.signoff.common import StepResult

NODE_TOL_V = 1e-4
OFFSET_TOL_UV = 1.0
GAIN_TOL_REL = 2e-3
GBW_TOL_REL = 2e-3
PM_TOL_DEG = 0.2
PSEUDO_TRANSIENT_OP = "Transient op started"
DECK_OPTIONS = ".options gminsteps=0 klu"
OP_RAW = "op.raw"


def read_op_raw(path: Path) -> dict:
    """name (lower case) -> value of a binary ngspice raw file of one operating point.
    (spicelib reads the full RC view's 14,000 vectors into tens of GB.)"""
    b = Path(path).read_bytes()
    i = b.index(b"Binary:\n")
    lines = b[:i].decode(errors="replace").splitlines()
    nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    if npts != 1:
        raise ValueError(f"{path}: {npts} points, an operating point has one")
    if any("complex" in l for l in lines if l.startswith("Flags:")):
        raise ValueError(f"{path}: complex data, not an operating point")
    k = next(j for j, l in enumerate(lines) if l.startswith("Variables:"))
    names = [lines[k + 1 + j].split()[1].lower() for j in range(nvar)]
    data = np.frombuffer(b[i + 8:i + 8 + 8 * nvar], dtype="<f8")
    if data.size != nvar:
        raise ValueError(f"{path}: {data.size} values for {nvar} variables")
    return dict(zip(names, data.tolist()))


def node_voltages(raw: dict, instance: str = "xdut") -> dict:
    """The DUT's internal node voltages of an operating point: node -> V."""
    out = {}
    pre = f"v({instance}."
    for n, v in raw.items():
        if n.startswith(pre) and n.endswith(")"):
            out[n[len(pre):-1]] = v
        elif n.startswith(instance + "."):
            out[n[len(instance) + 1:]] = v
    return out


def _op_control(gain: float) -> str:
    return (f"{DECK_OPTIONS}\n.control\nop\nwrite {OP_RAW} all\nlet o = v(out) - v(cm)\n"
            f'echo "FIGURE static_out_v $&o"\n.endc\n')


def jobs(benches, netlist: Path, view: str, run_root: Path, corner: str) -> list:
    out = []
    for phase in benches.STATIC_PHASES:
        deck = benches.operating_point_deck(netlist, corner, phase, _op_control(benches.CLOSED_LOOP_GAIN))
        out.append((deck, run_root / f"{view}_static_{phase}", f"static_{phase}"))
    ol = benches.open_loop_deck(netlist, corner, benches.FORMS["short"])
    out.append((DECK_OPTIONS + "\n" + ol, run_root / f"{view}_open_loop", "open_loop"))
    return out


def read(benches, results: list) -> tuple[dict, list]:
    """{static_<p>: {offset_uv, nodes}, open_loop: {figure: value}}, problems."""
    data, problems = {}, []
    for r in results:
        if r.returncode != 0 or r.unparsed:
            problems.append(f"{r.run_dir}: ngspice exit {r.returncode}, unmeasured {r.unparsed} (see {r.log})")
            continue
        if PSEUDO_TRANSIENT_OP in r.log.read_text(errors="replace"):
            problems.append(f"{r.run_dir}: source stepping failed, ngspice fell back to a pseudo-transient "
                            f"operating point (see {r.log})")
            continue
        if r.name == "open_loop":
            data["open_loop"] = dict(r.figures)
            continue
        try:
            nodes = node_voltages(read_op_raw(r.run_dir / OP_RAW))
        except (OSError, ValueError, StopIteration) as e:
            problems.append(f"{r.run_dir}: {e}")
            continue
        data[r.name] = {"offset_uv": 1e6 * r.figures["static_out_v"] / benches.CLOSED_LOOP_GAIN,
                        "nodes": nodes}
    return data, problems


def compare(benches, full: dict, reduced: dict) -> tuple[list, list]:
    """(rows, problems): each compared quantity with both values, the difference and its
    limit; a quantity missing on either side is a problem."""
    rows, problems = [], []

    def row(name, a, b, diff, limit, unit):
        ok = diff <= limit
        rows.append(dict(name=name, full=a, reduced=b, difference=diff, limit=limit, unit=unit, ok=ok))
        if not ok:
            problems.append(f"{name}: reduced {b:.6g} against full {a:.6g} {unit}: "
                            f"{diff:.3g} past {limit:g}")
    for phase in benches.STATIC_PHASES:
        k = f"static_{phase}"
        if k not in full or k not in reduced:
            problems.append(f"{k}: not measured on {'full' if k not in full else 'reduced'} view")
            continue
        fa, rb = full[k], reduced[k]
        common = sorted(set(fa["nodes"]) & set(rb["nodes"]))
        only = sorted(set(rb["nodes"]) - set(fa["nodes"]))
        if only or not common:
            problems.append(f"{k}: reduced-view nodes missing from the full view: {only[:5]}")
            continue
        worst = max(common, key=lambda n: abs(fa["nodes"][n] - rb["nodes"][n]))
        d = abs(fa["nodes"][worst] - rb["nodes"][worst])
        row(f"node_v_{phase} (worst of {len(common)}: {worst})", fa["nodes"][worst], rb["nodes"][worst], d,
            NODE_TOL_V, "V")
        row(f"static_offset_uv_{phase}", fa["offset_uv"], rb["offset_uv"], abs(fa["offset_uv"] - rb["offset_uv"]),
            OFFSET_TOL_UV, "uV")
    fo, ro = full.get("open_loop"), reduced.get("open_loop")
    if fo is None or ro is None:
        problems.append(f"open loop: not measured on {'full' if fo is None else 'reduced'} view")
        return rows, problems
    for phase in benches.STATIC_PHASES:
        keys = {"dc_gain_db": "gain", "gbw_hz": "gbw", "phase_margin_deg": "pm"}
        for key, kind in keys.items():
            name = f"{key}_{phase}"
            if name not in fo or name not in ro:
                problems.append(f"{name}: not measured")
                continue
            a, b = fo[name], ro[name]
            if kind == "gain":
                diff = abs(10 ** ((b - a) / 20) - 1)
                row(f"dc_gain_rel_{phase}", a, b, diff, GAIN_TOL_REL, "rel")
            elif kind == "gbw":
                row(f"gbw_rel_{phase}", a, b, abs(b / a - 1), GBW_TOL_REL, "rel")
            else:
                row(f"phase_margin_deg_{phase}", a, b, abs(b - a), PM_TOL_DEG, "deg")
    return rows, problems


def run(block, corner: str | None = None) -> StepResult:
    t0 = time.monotonic()
    b = block.benches
    corner = corner or b.TYPICAL_CORNER
    missing = [str(p) for p in (block.rc_netlist, block.rc_reduced_netlist) if not p.is_file()]
    if missing:
        return StepResult("rc_proof", False, 1, {"problems": [f"{m} missing: run the extract step" for m in missing]})
    root = block.path("runs", "rc_proof")
    views = {"full": block.rc_netlist, "reduced": block.rc_reduced_netlist}
    all_jobs = {v: jobs(b, n, v, root, corner) for v, n in views.items()}
    flat = [j for v in views for j in all_jobs[v]]
    t_run = time.monotonic()
    results = ngspice.run_many(flat)
    seconds = time.monotonic() - t_run
    data, problems = {}, []
    k = 0
    for v in views:
        n = len(all_jobs[v])
        data[v], p = read(b, results[k:k + n])
        problems += [f"{v}: {x}" for x in p]
        k += n
    rows, cmp_problems = compare(b, data.get("full", {}), data.get("reduced", {}))
    problems += cmp_problems
    summary = [f"{r['name']}: full {r['full']:.6g}, reduced {r['reduced']:.6g} {r['unit']} "
               f"(difference {r['difference']:.3g}, limit {r['limit']:g})" for r in rows]
    return StepResult("rc_proof", not problems, len(problems),
                      {"corner": corner, "rows": rows, "problems": problems, "summary": summary,
                       "netlists": {v: str(n) for v, n in views.items()},
                       "simulation_wall_s": round(seconds, 1), "total_s": round(time.monotonic() - t0, 1)})
