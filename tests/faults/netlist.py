"""Deliberate test bug helpers, tests only: what a fault changed in a copy of a netlist; the product is only read.

What a planted fault changed in a netlist: the healthy and the damaged netlist compared
card by card, so that a test checks its patch reached the netlist it simulates or
compares, and reached nothing else."""
from __future__ import annotations

from collections import Counter
from pathlib import Path
from typing import List, Tuple

from chopflow import ngspice


def _elements(path, named: bool) -> Counter:
    out = Counter()
    for card in ngspice.cards(Path(path).read_text()):
        if card.startswith("."):
            continue
        toks = card.split()
        out[" ".join(toks if named else toks[1:])] += 1
    return out


def card_changes(healthy, damaged, named: bool = True) -> Tuple[List[str], List[str]]:
    """(cards only the healthy netlist has, cards only the damaged one has), element
    cards with continuations joined. named=False drops each card's instance name, for an
    extractor that numbers devices in the order it meets them."""
    a, b = _elements(healthy, named), _elements(damaged, named)
    return sorted((a - b).elements()), sorted((b - a).elements())


def nets(path) -> set:
    """Every node named on an X card (between the instance name and the subcircuit) or
    on a .subckt line."""
    out = set()
    for card in ngspice.cards(Path(path).read_text()):
        pos = [t for t in card.split() if "=" not in t]
        if card.lower().startswith(".subckt"):
            out.update(pos[2:])
        elif card[:1].upper() == "X":
            out.update(pos[1:-1])
    return out
