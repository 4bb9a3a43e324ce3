"""The offset bench's sensitivity to unequal phases ("Hand analysis of the chopper op-amp",
section 3.5), measured on copies of its deck text with other clocks: the bench keeps one
clock (benches.clock_pulses), every unequal one is written here.

Per seed the offset bench gives the chopped residual and the static offsets of each phase;
half their difference, (p1 - p2)/2, is the first stage's offset V_os that chopping
demodulates. By hand (section 3.5) the residual moves by V_os x (phase 1's share - phase 2's
share) / T, each phase counted from its own rising edge to the other's (the output holds
through the dead time after it): with equal dead times, by V_os dt/T for a high-time
difference dt, 0.2 uV per ns per mV at 200 kHz.

    python -m tests.phase_asymmetry --seeds 30 --form long     # the hand analysis' figures
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

import numpy as np

from blocks.chopper_opamp import benches, offset
from chopflow import ngspice
from tests import clock_edges

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"


def hand_slope_uv_per_ns_per_mv(period_s: float | None = None) -> float:
    """d(residual)/d(high-time difference) per unit of V_os, equal dead times: 1/T."""
    period_s = period_s or benches.chop_period_s()
    return 1e3 * 1e-9 / period_s          # 1 mV for 1 ns of the period, in uV


def variants(diffs_ns, edge_moves=(), old: bool = False) -> dict:
    """name -> (group, move in ns, the effective difference in ns by hand, the PULSE pair).
    A high-time difference ('high') keeps the dead times equal. An edge move changes one
    high time and one dead time: by hand phi1's rise earlier by d counts 2 d (phase 1 gains
    d, taken from the dead time after phase 2, which held phase 2's level), its fall later
    by d counts 0 (the d it takes from the dead time after phase 1 held phase 1's level
    already); phi2's edges the same with the sign turned."""
    base = benches.clock_pulses(benches.chop_period_s())
    out = {}
    for d in diffs_ns:
        out[f"high{d:+g}ns"] = ("high", float(d), float(d), clock_edges.unequal_high_times(base, d * 1e-9))
    for clock, edge, d in edge_moves:
        moved = dict(base, **{clock: clock_edges.move_edge(base[clock], edge, d * 1e-9)})
        per_ns = {"rise": -2.0, "fall": 0.0}[edge] * (1 if clock == "phi1" else -1)
        out[f"{clock}_{edge}{d:+g}ns"] = (f"{clock}_{edge}", float(d), per_ns * d, moved)
    if old:
        out["old"] = ("old", 0.0, 10.0, clock_edges.old_unequal_pulses(
            benches.VDD_V, benches.chop_period_s(), benches.DEAD_TIME_S, benches.EDGE_S))
    return out


def measure(netlist: Path, plan: dict, seeds: list, form_name: str, root: Path,
            corner: str = benches.TYPICAL_CORNER) -> dict:
    """name -> {seed: {chopped_uv, static_p1_uv, static_p2_uv, ...}} of the offset bench
    with each variant's clocks, in the corner's mismatch section."""
    form = offset.FORMS[form_name]
    jobs, batches = [], []
    for name, (*_, pulses) in plan.items():
        for k in range(0, len(seeds), offset.SEEDS_PER_PROCESS):
            chunk = tuple(seeds[k:k + offset.SEEDS_PER_PROCESS])
            b = offset.Batch(corner, True, chunk, root / f"{name}_{chunk[0]}-{chunk[-1]}")
            text = clock_edges.with_clocks(offset.deck(netlist, corner, True, list(chunk), form), pulses)
            jobs.append((text, b.run_dir, "offset"))
            batches.append((name, b))
    results = ngspice.run_many(jobs)
    out, problems = {name: {} for name in plan}, []
    for (name, b), r in zip(batches, results):
        values, probs = offset.read_batch(b, r, form)
        out[name].update(values)
        problems += probs
    if problems:
        raise RuntimeError(problems)
    return out


def vos_mv(v: dict) -> float:
    """The demodulated first-stage offset of one seed: half the static phases' difference."""
    return (v["static_p1_uv"] - v["static_p2_uv"]) / 2e3


def fit_slope(points: list) -> float:
    """points: (seed, effective difference ns, V_os mV, residual uV). The least-squares k of
    residual = a_seed + k x difference x V_os (each seed its own intercept), uV/(ns mV)."""
    by_seed = {}
    for s, d, v, r in points:
        by_seed.setdefault(s, []).append((d * v, r))
    num = den = 0.0
    for rows in by_seed.values():
        x, y = np.array(rows).T
        if len(x) < 2:
            continue
        num += float(np.sum((x - x.mean()) * (y - y.mean())))
        den += float(np.sum((x - x.mean()) ** 2))
    if den == 0:
        raise ValueError("no seed with two differences: no slope")
    return num / den


def tracking(residual_uv, vos_mv_) -> tuple:
    """(slope, r): the least-squares slope of the residual on V_os over the seeds,
    dimensionless (uV per uV), and their correlation."""
    x = 1e3 * np.asarray(vos_mv_, float)
    y = np.asarray(residual_uv, float)
    slope = float(np.polyfit(x, y, 1)[0])
    # a residual that does not move at all has no correlation to give
    r = float(np.corrcoef(x, y)[0, 1]) if np.ptp(y) > 0 else float("nan")
    return slope, r


def summarize(plan: dict, data: dict) -> dict:
    """Per variant the residual's statistics and its tracking of V_os; per group (high-time
    difference, each moved edge, with the equal phases as its zero) the fitted slope per ns
    of the move and per mV of V_os."""
    seeds = sorted(next(iter(data.values())))
    out = dict(seeds=seeds, variants={}, slopes_uv_per_ns_per_mv={})
    for name, (group, move, eff_ns, _) in plan.items():
        res = [data[name][s]["chopped_uv"] for s in seeds]
        slope, r = tracking(res, [vos_mv(data[name][s]) for s in seeds])
        st = offset.statistics(res)
        rip = offset.statistics([data[name][s]["ripple_mv"] for s in seeds])
        out["variants"][name] = dict(group=group, move_ns=move, effective_ns=eff_ns, mean_uv=st["mean"],
                                     sigma_uv=st["sigma"], row_uv=st["value"], tracking=slope, r=r,
                                     ripple_mv=rip["value"])
    zero = [n for n, v in plan.items() if v[0] == "high" and v[1] == 0]
    for group in sorted({v[0] for v in plan.values()} - {"old"}):
        names = [n for n, v in plan.items() if v[0] == group] + (zero if group != "high" else [])
        pts = [(s, plan[n][1], vos_mv(data[n][s]), data[n][s]["chopped_uv"]) for n in names for s in seeds]
        out["slopes_uv_per_ns_per_mv"][group] = fit_slope(pts)
    out["vos_sigma_uv"] = float(1e3 * np.std([vos_mv(data[next(iter(plan))][s]) for s in seeds], ddof=1))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, default=30)
    ap.add_argument("--form", choices=sorted(offset.FORMS), default="long")
    ap.add_argument("--diffs-ns", default="-10,-5,0,5,10")
    ap.add_argument("--edges", action="store_true", help="also phi1's rise and fall moved by +-10 ns")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "phase_asymmetry")
    a = ap.parse_args(argv)
    diffs = [float(x) for x in a.diffs_ns.split(",")]
    moves = [("phi1", e, d) for e in ("rise", "fall") for d in (-10, 10)] if a.edges else []
    plan = variants(diffs, moves, old=True)
    t0 = time.monotonic()
    data = measure(NETLIST, plan, list(range(1, a.seeds + 1)), a.form, a.out / "runs")
    summary = summarize(plan, data)
    summary.update(form=a.form, seconds=time.monotonic() - t0, hand_uv_per_ns_per_mv=hand_slope_uv_per_ns_per_mv())
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "summary.json").write_text(json.dumps(dict(summary, per_seed=data), indent=1, default=str))
    print(json.dumps(summary, indent=1))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
