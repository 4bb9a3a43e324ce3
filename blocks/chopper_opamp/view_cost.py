"""What a view of the op-amp costs per simulated ms of the chopped noise transient.

The transient is the noise bench's own (noise.play: the closed loop at gain 10, the
project's chopping clocks, every device's noise played from its fixed-seed record, the
short form's step and xtrtol) for a fixed count of chopping periods, on the netlist the
noise bench would simulate (parallel fingers merged, wires quiet). Per view: CPU seconds
per simulated ms two ways, ngspice's process CPU (what noise.py reports; it includes the
model load) and the transient analysis alone (ngspice's `acct` statistics), and where the
transient's time goes: circuit equations, Newton iterations, device load, LU
factorisation and solve (`acct`: load, decomposition and solve times, in CPU seconds).

    python -m blocks.chopper_opamp.view_cost [--periods 40] [--corner tt] \
        [--view NAME=NETLIST ...] [--json OUT]

Without --view it measures the schematic, the C-only view and the reduced RC view of the
block's build folder. One ngspice per view, as many at once as the process may use cores
(taskset); the sizing run (.noise) of each view comes first and is not counted. Not a CI
test: each view takes tens of seconds on one core.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from chopflow import ngspice
from chopflow import noise_sources as ns

from . import benches, noise

# a netlist-wide option placed in the copy ahead of its .subckt: ngspice then prints its
# analysis statistics at the end of the batch run
ACCT_OPTION = ".options acct"
# `acct` lines read (ngspice 45 batch output): name in the log -> key
_ACCT = {"Circuit Equations": "equations", "Transient iterations": "tran_iterations",
         "Transient timepoints": "tran_timepoints", "Accepted timepoints": "accepted_timepoints",
         "Rejected timepoints": "rejected_timepoints", "Transient analysis time": "tran_s",
         "Transient load time": "load_s", "Transient factor time": "lu_s", "Transient solve time": "solve_s",
         "Transient trunc time": "trunc_s", "Total analysis time (seconds)": "analysis_s"}


def parse_acct(log_text: str) -> dict:
    """The `acct` statistics of an ngspice log: the last value of each line read."""
    out = {}
    for line in log_text.splitlines():
        m = re.match(r"^\s*([A-Za-z][A-Za-z .()\-]*?)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m and _ACCT.get(m.group(1)):
            out[_ACCT[m.group(1)]] = float(m.group(2))
    return out


def count_cards(netlist: Path) -> dict:
    """MOS cards (and how many fingers they stand for, m and nf counted), resistor and capacitor
    cards inside the cell."""
    mos = mos_instances = res = caps = 0
    for c in ns.subckt_cards(Path(netlist).read_text(), noise.CELL):
        tok = c.split()
        h = tok[0][0].lower()
        head = ns._positional(c)
        if h == "x" and "fet" in head[-1].lower():
            mos += 1
            params = {t.split("=")[0].lower(): t.split("=", 1)[1] for t in tok[len(head):] if "=" in t}
            mos_instances += int(float(params.get("m", 1))) * int(float(params.get("nf", 1)))
        elif h == "r":
            res += 1
        elif h == "c":
            caps += 1
    return dict(mos_cards=mos, mos_fingers=mos_instances, resistors=res, capacitors=caps)


def measure_view(name: str, netlist: Path, root: Path, periods: int, corner: str, form_name: str = "short") -> dict:
    """The noise bench's chopped transient on one view for `periods` chopping periods."""
    form = noise.FORMS[form_name]
    vroot = root / name
    shutil.rmtree(vroot, ignore_errors=True)
    vroot.mkdir(parents=True)
    with_acct = vroot / f"{noise.CELL}.acct.spice"
    with_acct.write_text(ACCT_OPTION + "\n" + Path(netlist).read_text())
    merged, merges = noise.merged_netlist(with_acct, vroot)
    quiet, quieted = noise.quiet_wires(merged, vroot)
    devices, _ = ns.find_devices(quiet, noise.CELL)
    sizings, problems = noise.size_corners(quiet, devices, [corner], form, vroot)
    if problems:
        return dict(view=name, netlist=str(netlist), problems=problems)
    rec = noise.chopped_record(corner, 0, form, periods)
    played = noise.play(quiet, devices, sizings[corner], rec, vroot / rec.name)
    log = (vroot / rec.name / "ngspice.log").read_text(errors="replace")
    acct = parse_acct(log)
    sim_ms = 1e3 * (rec.samples - 1) * rec.dt_s
    out = dict(view=name, netlist=str(netlist), corner=corner, periods=periods,
               settle_periods=rec.settle_periods, steps_per_period=rec.steps_per_period,
               xtrtol=rec.xtrtol, simulated_ms=sim_ms, noise_devices=len(devices),
               **count_cards(merged), process_cpu_s=played.cpu_s,
               process_cpu_s_per_ms=played.cpu_s / sim_ms, acct=acct,
               problems=[played.problem] if played.problem else [])
    if "tran_s" in acct:
        out["tran_cpu_s_per_ms"] = acct["tran_s"] / sim_ms
        its = acct.get("tran_iterations")
        if its:
            out["us_per_iteration"] = {k: 1e6 * acct[k] / its for k in ("tran_s", "load_s", "lu_s", "solve_s")
                                       if k in acct}
    else:
        out["problems"].append(f"no acct statistics in {vroot / rec.name / 'ngspice.log'}")
    return out


def default_views(block_build: Path) -> dict:
    cell = noise.CELL
    return {"schematic": block_build / "netlist" / "sim" / f"{cell}.spice",
            "c_only": block_build / "extract" / "pex" / f"{cell}.pex.spice",
            "rc_reduced": block_build / "extract" / "rc" / f"{cell}.rc_reduced.spice"}


def measure(views: dict, root: Path, periods: int, corner: str) -> list:
    missing = [str(p) for p in views.values() if not Path(p).is_file()]
    if missing:
        raise SystemExit(f"missing netlists (run the netlist and extract steps): {missing}")
    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        return list(pool.map(lambda kv: measure_view(kv[0], Path(kv[1]), root, periods, corner), views.items()))


def table(rows: list) -> str:
    head = (f"{'view':<14}{'MOS':>5}{'(fing)':>7}{'R':>7}{'C':>6}{'eq':>6}{'iters':>8}"
            f"{'proc s/ms':>11}{'tran s/ms':>11}{'us/it':>8}{'load':>7}{'LU':>7}{'solve':>7}")
    lines = [head]
    for r in rows:
        if r.get("problems") and "acct" not in r:
            lines.append(f"{r['view']:<14} failed: {r['problems']}")
            continue
        a, u = r["acct"], r.get("us_per_iteration", {})
        lines.append(f"{r['view']:<14}{r['mos_cards']:>5}{r['mos_fingers']:>7}{r['resistors']:>7}"
                     f"{r['capacitors']:>6}{a.get('equations', float('nan')):>6.0f}"
                     f"{a.get('tran_iterations', float('nan')):>8.0f}{r['process_cpu_s_per_ms']:>11.1f}"
                     f"{r.get('tran_cpu_s_per_ms', float('nan')):>11.1f}{u.get('tran_s', float('nan')):>8.1f}"
                     f"{u.get('load_s', float('nan')):>7.1f}{u.get('lu_s', float('nan')):>7.1f}"
                     f"{u.get('solve_s', float('nan')):>7.1f}")
    return "\n".join(lines)


def main(argv=None) -> int:
    root_dir = Path(__file__).resolve().parents[2]
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("--periods", type=int, default=40, help="chopping periods measured (after the settling one)")
    p.add_argument("--corner", default=benches.TYPICAL_CORNER)
    p.add_argument("--view", action="append", default=[], metavar="NAME=NETLIST")
    p.add_argument("--build", type=Path, default=root_dir / "build" / noise.CELL)
    p.add_argument("--json", type=Path)
    a = p.parse_args(argv)
    views = dict(v.split("=", 1) for v in a.view) if a.view else default_views(a.build)
    rows = measure(views, a.build / "runs" / "view_cost", a.periods, a.corner)
    print(table(rows))
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps(rows, indent=1))
    bad = [r for r in rows if r.get("problems")]
    for r in bad:
        print(f"{r['view']}: {r['problems']}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
