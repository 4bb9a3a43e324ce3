"""Planted clock timing for the tests: a chopped deck's phi1/phi2 PULSE pair with one edge
moved, or with other phases altogether, written into a copy of the deck text. The benches
keep one clock (benches.clock_pulses); every unequal clock lives here, in the tests."""
from __future__ import annotations

import re

EDGES = (("phi1", "rise"), ("phi1", "fall"), ("phi2", "rise"), ("phi2", "fall"))


def move_edge(pulse: tuple, edge: str, dt_s: float) -> tuple:
    """The PULSE (v1, v2, td, tr, tf, pw, per) with its rise or fall moved later by dt_s
    (earlier if negative) and its other edge left in place."""
    v1, v2, td, tr, tf, pw, per = pulse
    first = "rise" if v2 > v1 else "fall"          # the v1 -> v2 edge, at td
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r}: rise or fall")
    if edge == first:
        return (v1, v2, td + dt_s, tr, tf, pw - dt_s, per)
    return (v1, v2, td, tr, tf, pw + dt_s, per)


def pulse_card(name: str, pulse: tuple) -> str:
    """A clock card as the benches print it (9 significant digits)."""
    return f"V{name} {name} 0 pulse(" + " ".join(f"{v:.9g}" for v in pulse) + ")"


def with_clocks(text: str, pulses: dict) -> str:
    """The deck text with each named clock's PULSE card replaced; each must stand once."""
    for name, pulse in pulses.items():
        pattern = re.compile(rf"^V{name} {name} 0 pulse\(.*\)$", re.M | re.I)
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"the deck holds {len(pattern.findall(text))} PULSE cards for {name}, not one")
        text = pattern.sub(pulse_card(name, pulse), text)
    return text


def tran_step(text: str) -> float:
    """The deck's .tran step (its TSTEP), the same for every transient in it."""
    steps = {float(s) for s in re.findall(r"^\s*\.?tran\s+(\S+)", text, re.M | re.I)}
    if len(steps) != 1:
        raise ValueError(f"the deck's transients take steps {sorted(steps)}, not one")
    return steps.pop()


def old_unequal_pulses(vdd_v: float, period_s: float, dead_s: float, edge_s: float) -> dict:
    """The pair the benches once used, before the two phases were made equally long: phi1's
    low pulse edge_s short, so phase 1 was 5 ns longer than phase 2 and the dead times 25 and
    20 ns (both fully low)."""
    half = period_s / 2
    return {"phi1": (vdd_v, 0.0, half - dead_s - edge_s, edge_s, edge_s, half + dead_s - edge_s, period_s),
            "phi2": (0.0, vdd_v, half, edge_s, edge_s, half - dead_s - 2 * edge_s, period_s)}


def unequal_high_times(pulses: dict, difference_s: float) -> dict:
    """phase 1 high difference_s longer than phase 2, both dead times kept equal: phi1's fall
    and phi2's rise both move later by difference_s / 2 (phi2's fall and phi1's rise stay)."""
    half_d = difference_s / 2
    return {"phi1": move_edge(pulses["phi1"], "fall", half_d), "phi2": move_edge(pulses["phi2"], "rise", half_d)}
