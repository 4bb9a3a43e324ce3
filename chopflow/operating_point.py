"""Operating point of every transistor of a block in a bench: the numbers a hand analysis
starts from (I_D, V_GS, V_th, V_DS, V_dsat, g_m, g_ds, C_gg), read from ngspice's BSIM4
instance of each kit subcircuit.

    python -m chopflow.operating_point --block chopper_opamp [--corner tt] [--phase p1]

A block that has an operating-point bench names it in its benches module as
`operating_point_deck(netlist, corner, phase, control)`; the table goes to stdout as
Markdown, one row per transistor card.
"""
from __future__ import annotations

import argparse
import importlib
import re
import sys
from pathlib import Path

from chopflow import conditions, kit, ngspice
from chopflow.noise_sources import _positional, subckt_cards

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ("id", "vgs", "vth", "vds", "vdsat", "gm", "gds", "cgg")
FET = re.compile(r"^sky130_fd_pr__([np]fet_01v8\w*)$", re.I)


def transistors(netlist: Path, cell: str) -> list[tuple[str, str]]:
    """(card name, kit model) of every transistor card of the cell, in netlist order."""
    out = []
    for card in subckt_cards(Path(netlist).read_text(), cell):
        tok = _positional(card)
        if tok[0].lower().startswith("x") and FET.match(tok[-1]):
            out.append((tok[0].lower(), tok[-1].lower()))
    return out


def control(devices: list, instance: str = "xdut") -> str:
    """op, then each device's parameters as FIGURE lines."""
    lines = [".control", "op"]
    for card, model in devices:
        inner = f"m.{instance}.{card}.m{model}"
        for p in PARAMS:
            lines += [f"let opv = @{inner}[{p}]", f'echo "FIGURE {card}:{p} $&opv"']
    return "\n".join(lines + [".endc"])


def table(figures: dict, devices: list) -> list[dict]:
    rows = []
    for card, model in devices:
        v = {p: figures.get(f"{card}:{p}") for p in PARAMS}
        if None in v.values():
            raise ngspice.DeckError(f"{card}: operating point not read ({v})")
        gm_id = v["gm"] / abs(v["id"]) if v["id"] else float("nan")
        rows.append(dict(device=card, model=model, **v, gm_id=gm_id,
                         vov=abs(v["vgs"]) - abs(v["vth"]), intrinsic_gain=v["gm"] / v["gds"]))
    return rows


def markdown(rows: list) -> str:
    head = ("| device | I_D (uA) | V_GS (V) | V_th (V) | V_GS-V_th (mV) | V_DS (V) | V_dsat (V) | g_m (uS) "
            "| g_m/I_D (1/V) | g_ds (uS) | g_m/g_ds | C_gg (fF) |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in rows:
        lines.append(f"| {r['device']} | {1e6 * abs(r['id']):.2f} | {abs(r['vgs']):.3f} | {abs(r['vth']):.3f} | "
                     f"{1e3 * r['vov']:.0f} | {abs(r['vds']):.3f} | {abs(r['vdsat']):.3f} | {1e6 * r['gm']:.1f} | "
                     f"{r['gm_id']:.1f} | {1e6 * r['gds']:.3f} | {r['intrinsic_gain']:.0f} | {1e15 * r['cgg']:.1f} |")
    return "\n".join(lines)


def measure(netlist: Path, cell: str, deck_of, corner: str, phase: str, run_dir: Path) -> list[dict]:
    devices = transistors(netlist, cell)
    r = ngspice.run_deck(deck_of(netlist, corner, phase, control(devices)), run_dir, "operating_point")
    if r.returncode != 0:
        raise ngspice.DeckError(f"operating point run failed (see {r.log})")
    return table(r.figures, devices)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chopflow.operating_point")
    ap.add_argument("--block", required=True)
    ap.add_argument("--netlist", type=Path, help="default: build/<block>/netlist/sim/<block>.spice")
    ap.add_argument("--corner", default=conditions.load().typical_corner)
    ap.add_argument("--phase", default="p1")
    args = ap.parse_args(argv)
    try:
        kit.require_kit()
    except kit.NoKitError as e:
        print(e, file=sys.stderr)
        return 2
    benches = importlib.import_module(f"blocks.{args.block}.benches")
    netlist = args.netlist or ROOT / "build" / args.block / "netlist" / "sim" / f"{args.block}.spice"
    if not netlist.is_file():
        print(f"{netlist} missing: make -C blocks/{args.block} netlist", file=sys.stderr)
        return 1
    rows = measure(netlist.resolve(), args.block, benches.operating_point_deck, args.corner, args.phase,
                   ROOT / "build" / args.block / "runs" / f"operating_point_{args.corner}_{args.phase}")
    print(f"operating point, {args.block}, {args.corner}, switches static in {args.phase}\n")
    print(markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
