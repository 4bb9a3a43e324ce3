"""Use case 1 for a user's own set-up: the op-amp's input current noise predicted for their
source, feedback network, gain, corners, view and temperatures, with the noise figure it
leaves at the source and the input bias current's DC error across R_S.

    python -m chopflow.predict_noise --block chopper_opamp --source "1Meg || 50p" --rg 20k --gain 10 \\
        --corner tt ss ff --temp 27 125 --view schematic [--band 1 1k] [--form long] [--json]

The source is R_S, C_S or R_S || C_S on inp, from the common mode ('1Meg || 50p': the first
term R_S, the second C_S; '50pF' or '1MegOhm' say by their unit). The network is R_G with
R_F = (gain - 1) R_G, or R_F given (--rf, one gain); gain 1 is a follower (no R_G). Several
gains may be given (--gain 1 2 5 10): each is a network of its own on the same R_G.

The terms are Kusuda's, "Analysis of input current noise and even-order harmonic folding in
chopper op-amps", sections II and III (eq. 1, 2, 5, 10 and 12). Each is the one the flow's
prediction step prints (the block's
current_noise_prediction.network_terms: the same function on the same decks, so the
benches' own network gives the flow's figures digit for digit); "Input current noise of a
chopper amplifier: the source, its errata, and how we use it", section "Predicting your own
set-up", says what each line means. Every input is checked before anything runs; a refusal
names its argument, prints nothing else and exits 2. A simulation that fails prints its
problems, no figures, and exits 1.
"""
from __future__ import annotations

import argparse
import importlib
import importlib.util
import json
import sys
from pathlib import Path

from .closed_loop import ClosedLoopNetwork, NetworkError
# the module command line's conventions: one error line naming the argument, exit 2; SI values
from .current_noise import _Parser, _si_arg as _si

ROOT = Path(__file__).resolve().parent.parent
PREDICTION_MODULE = "current_noise_prediction"


def blocks_with_prediction() -> list[str]:
    """The blocks whose folder has use case 1's prediction (blocks/<name>/current_noise_prediction.py)."""
    return sorted(p.parent.name for p in (ROOT / "blocks").glob(f"*/{PREDICTION_MODULE}.py"))


def prediction_module(block: str):
    known = blocks_with_prediction()
    if block not in known:
        raise ValueError(f"--block: {block!r} has no current-noise prediction; the blocks that have one: {known}")
    return importlib.import_module(f"blocks.{block}.{PREDICTION_MODULE}")


def networks_from(args) -> list[ClosedLoopNetwork]:
    """One network a gain, on the same source and R_G (gain 1: a follower, R_G unused)."""
    gains = args.gain or []
    if not gains:
        raise NetworkError("--gain: give the closed-loop gain (1 for a follower)")
    if args.rf is not None and len(gains) != 1:
        raise NetworkError("--rf: give R_F with one gain only (R_F = (gain - 1) R_G otherwise)")
    out = []
    for g in gains:
        if g == 1:
            if args.rf is not None:
                raise NetworkError("--gain: 1 is a follower (out shorted to inn): give no --rf")
            if len(gains) == 1 and args.rg is not None:
                raise NetworkError("--gain: 1 is a follower (out shorted to inn): give no --rg")
            out.append(ClosedLoopNetwork.parse(args.source, 1))
        else:
            out.append(ClosedLoopNetwork.parse(args.source, g, args.rg, args.rf))
    return out


def parser() -> argparse.ArgumentParser:
    ap = _Parser(prog="python -m chopflow.predict_noise",
                 description="Use case 1 for your set-up: the op-amp's input current noise, the input voltage noise "
                             "from the same .noise, the noise figure at your source and the input bias current's DC "
                             "error. SI values with SPICE suffixes (1Meg, 50p, 20k).")
    ap.add_argument("--block", default="chopper_opamp", help="the block (default chopper_opamp)")
    ap.add_argument("--source", required=True, help="R_S, C_S or 'R_S || C_S' on inp, e.g. '1Meg || 50p'")
    ap.add_argument("--gain", type=_si("--gain"), nargs="+", required=True,
                    help="closed-loop gain(s), 1 + R_F/R_G (1: a follower)")
    ap.add_argument("--rg", help="R_G, inn to the common mode, Ohm (needed at gain >= 2)")
    ap.add_argument("--rf", help="R_F, out to inn, Ohm (default (gain - 1) R_G; one gain only)")
    ap.add_argument("--corner", nargs="+", default=["tt"], help="process corners (default tt)")
    ap.add_argument("--temp", nargs="+", default=["27"], help="temperatures, C, -40 to 125 (default 27)")
    ap.add_argument("--view", default="schematic", help="schematic or extracted (default schematic)")
    ap.add_argument("--band", nargs=2, type=_si("--band"), metavar=("LO", "HI"),
                    help="the noise figure's band, Hz (default 1 1k)")
    ap.add_argument("--form", default="long", help="the prediction's .ac/.noise points: long (default) or short "
                                                 "(the flow's CI form)")
    ap.add_argument("--run-root", type=Path, help="where the simulations run (default build/<block>/predict_noise)")
    ap.add_argument("--no-bias", action="store_true", help="leave out the input bias current's short run")
    ap.add_argument("--json", action="store_true", help="print one JSON object")
    return ap


def _pa(x: float) -> str:
    return f"{x * 1e12:8.4f}"


TERM_LINES = (
    ("shot", "shot noise of the switches' channel charge (eq. 1)"),
    ("ktc", "kT/C of the switch gates (eq. 2)"),
    ("switches_sampled", "the input switches' noise sampled at the gates (eq. 12)"),
    ("sampled_fold", "the op-amp's other noise sampled and folded (eq. 10)"),
    ("total", "the op-amp's own total"),
    ("network_sampled", "your network's noise sampled at the gates"),
    ("total_noisy_network", "total with your network noisy"),
)


def report_text(data: dict, module) -> str:
    """The command's printout: per temperature and corner, each network's terms and figures."""
    out = [f"{data['block']}, {data['view']} view ({data['netlist']}), {data['form']} form"]
    for label, n in data["networks"].items():
        out.append(f"network {label}: {ClosedLoopNetwork(**{k: v for k, v in n.items() if k != 'label'}).describe()}")
    lo, hi = data["band_hz"]
    for temp in data["temps"].values():
        for corner, c in temp["corners"].items():
            i = c["inputs"]
            out.append("")
            out.append(f"{temp['temp_c']:g} C, {corner}: C_IN {i['cin_f'] * 1e15:.1f} fF, G_IN "
                       f"{2 * i['cin_f'] * i['fchop_hz'] * 1e6:.4f} uS, (W L C_ox) of a switch "
                       f"{i['cgate_sw_f'] * 1e15:.2f} fF, its V_ov from the channel charge {i['vov_sw_v'] * 1e3:.0f} mV")
            for label, t in c["networks"].items():
                out.append(f"  {label}:")
                out.append(f"    input current noise, pA/rtHz at {module.FOLD_AT_HZ:g} Hz (flat below f_CHOP/2):")
                out += [f"      {_pa(t[k])}  {what}" for k, what in TERM_LINES]
                out.append(f"      {_pa(t['gin'])}  (eq. 5, sqrt(4kT G_IN): a case with both pins held, not "
                           "your circuit's; not in the totals)")
                out.append(f"    the source's own current noise sqrt(4kT/R_S): {_pa(t['source_current_noise']).strip()} "
                           "pA/rtHz")
                out.append(f"    input voltage noise at {module.NF_SPOT_HZ:g} Hz: {t['en_v_rthz_at_spot'] * 1e9:.2f} "
                           f"nV/rtHz (op-amp), {t['en_noisy_network_v_rthz_at_spot'] * 1e9:.2f} with your network noisy")
                nf = t["noise_figure"]
                out.append(f"    noise figure at the source, {lo:g}-{hi:g} Hz: {nf['op_amp']['band_db']:.2f} dB "
                           f"(op-amp), {nf['noisy_network']['band_db']:.2f} dB (network noisy); at "
                           f"{nf['spot_hz']:g} Hz: {nf['op_amp']['spot_db']:.2f} / {nf['noisy_network']['spot_db']:.2f} dB")
                if "input_bias" in t:
                    b = t["input_bias"]
                    out.append(f"    input bias current into inp {b['inp_a'] * 1e12:+.1f} pA (inn "
                               f"{b['inn_a'] * 1e12:+.1f}): DC error at inp {b['dc_error_v'] * 1e6:+.2f} uV across R_S"
                               + ("" if b["netlist"] == data["netlist"] else f" (on {Path(b['netlist']).name})"))
    return "\n".join(out)


def main(argv=None) -> int:
    ap = parser()
    a = ap.parse_args(argv)
    try:
        module = prediction_module(a.block)
        networks = networks_from(a)
        from .flow import Block
        block = Block(a.block)
        band = tuple(a.band) if a.band else module.NF_BAND_HZ
        run_root = a.run_root or block.path("predict_noise")
        # every value checked before anything runs: predict_setup checks the rest first
        data, problems = module.predict_setup(block, networks, a.corner, a.temp, a.view, run_root, a.form, band,
                                              bias=not a.no_bias)
    except ValueError as e:     # NetworkError is one
        ap.exit(2, f"{ap.prog}: error: {' '.join(str(e).split())}\n")
    if problems:
        sys.stderr.write("\n".join(["the prediction did not complete (no figures printed):"] + problems) + "\n")
        return 1
    print(json.dumps(data, indent=1) if a.json else report_text(data, module))
    return 0


if __name__ == "__main__":
    sys.exit(main())
