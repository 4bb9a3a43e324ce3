"""What a generated ngspice deck says of its conditions (supply, load, clock period and
levels, corner section, temperature), read from the deck text alone, and the
differences from the specification's conditions (chopflow.conditions).

The check reads the text the simulator read: a bench that kept a copy of a condition,
or filled in another, shows here whatever its Python says."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from chopflow.conditions import Conditions
from chopflow.ngspice import cards

# SPICE scale suffixes (case-insensitive; `meg` before `m`, which is milli)
_SUFFIX = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
           ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
# relative tolerance of a condition read back from the deck: the benches print 9 digits
REL_TOL = 1e-9


class DeckParseError(ValueError):
    pass


def spice_number(token: str) -> float:
    """'1.8', '1e-11', '10p', '200k', '1meg', '5ns' -> float; anything else raises."""
    m = _NUMBER.match(token.strip())
    if not m:
        raise DeckParseError(f"not a SPICE number: {token!r}")
    value, tail = float(m.group(1)), m.group(2).lower()
    for suffix, scale in _SUFFIX:
        if tail.startswith(suffix):
            return value * scale
    return value


@dataclass
class ClockSource:
    name: str
    node: str
    levels: tuple                      # the voltages it takes
    period_s: float | None             # None: a DC level (switches held in one phase)


@dataclass
class DeckConditions:
    lib_sections: list = field(default_factory=list)
    temperatures_c: list = field(default_factory=list)
    temp_options: list = field(default_factory=list)     # `temp=` in .options: a second source
    supplies_v: list = field(default_factory=list)
    loads_f: list = field(default_factory=list)
    clocks: list = field(default_factory=list)
    clock_alters_v: list = field(default_factory=list)   # `alter Vphi.. dc = X` in .control


def _source_value(tokens: list) -> tuple:
    """(levels, period) of an independent source's value tokens: DC or PULSE."""
    text = " ".join(tokens)
    m = re.search(r"pulse\s*\(([^)]*)\)", text, re.I)
    if m:
        args = [spice_number(a) for a in m.group(1).replace(",", " ").split()]
        if len(args) != 7:
            raise DeckParseError(f"pulse with {len(args)} arguments (the benches give all 7): {text}")
        return (args[0], args[1]), args[6]
    vals = [t for t in tokens if t.lower() not in ("dc",)]
    if not vals:
        raise DeckParseError(f"source with no value: {text}")
    return (spice_number(vals[0]),), None


def read(text: str, supply_node: str = "vdd", load_name: str = "cload",
         clock_nodes: tuple = ("phi1", "phi2")) -> DeckConditions:
    out = DeckConditions()
    in_control = False
    for card in cards(text):
        tok = card.split()
        head = tok[0].lower()
        if head == ".control":
            in_control = True
            continue
        if head == ".endc":
            in_control = False
            continue
        if in_control:
            if head == "alter" and len(tok) >= 2 and tok[1].lower() in {f"v{n}" for n in clock_nodes}:
                m = re.search(r"dc\s*=\s*(\S+)", card, re.I)
                if not m:
                    raise DeckParseError(f"clock alter without a dc value: {card}")
                out.clock_alters_v.append(spice_number(m.group(1)))
            continue
        if head == ".lib":
            if len(tok) != 3:
                raise DeckParseError(f".lib line without one section: {card}")
            out.lib_sections.append(tok[2])
        elif head == ".temp":
            out.temperatures_c += [spice_number(t) for t in tok[1:]]
        elif head in (".options", ".option"):
            out.temp_options += re.findall(r"\btemp\s*=\s*(\S+)", card, re.I)
        elif head.startswith("v") and len(tok) >= 4:
            plus, minus = tok[1].lower(), tok[2].lower()
            if plus == supply_node and minus == "0":
                levels, _ = _source_value(tok[3:])
                out.supplies_v.append(levels[0])
            elif plus in clock_nodes and minus == "0":
                levels, period = _source_value(tok[3:])
                out.clocks.append(ClockSource(tok[0], plus, levels, period))
        elif head == load_name and len(tok) >= 4:
            out.loads_f.append(spice_number(tok[3]))
    return out


def _close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL_TOL, abs_tol=1e-15 if b == 0 else 0.0)


def problems(text: str, cond: Conditions, *, need_load: bool = True, need_clocks: bool = True,
             mismatch_ok: bool = True, supply_node: str = "vdd", load_name: str = "cload",
             clock_nodes: tuple = ("phi1", "phi2")) -> list:
    """The deck's conditions that differ from the specification's, as text (empty: none)."""
    try:
        d = read(text, supply_node, load_name, clock_nodes)
    except DeckParseError as e:
        return [f"unreadable: {e}"]
    out = []
    sections = set(cond.corners) | (set(cond.mismatch_sections()) if mismatch_ok else set())
    if len(d.lib_sections) != 1:
        out.append(f"{len(d.lib_sections)} .lib lines (one corner section expected)")
    out += [f"corner section {s} is not one of the spec's {sorted(sections)}"
            for s in d.lib_sections if s not in sections]
    if d.temperatures_c != [cond.temperature_c]:
        out.append(f".temp {d.temperatures_c} (the spec's {cond.temperature_c:g} C, exactly once)")
    if d.temp_options:
        out.append(f"temp= in .options ({d.temp_options}): the temperature is set twice")
    if len(d.supplies_v) != 1 or not _close(d.supplies_v[0], cond.vdd_v):
        out.append(f"supply {d.supplies_v} V (the spec's {cond.vdd_v:g} V, one source)")
    if need_load and (len(d.loads_f) != 1 or not _close(d.loads_f[0], cond.load_f)):
        out.append(f"load {d.loads_f} F (the spec's {cond.load_f:g} F, one capacitor)")
    if need_clocks and {c.node for c in d.clocks} != set(clock_nodes):
        out.append(f"clock sources on {sorted(c.node for c in d.clocks)} (expected {list(clock_nodes)})")
    levels_ok = (0.0, cond.vdd_v)
    for c in d.clocks:
        if c.period_s is not None and not _close(c.period_s, cond.chop_period_s):
            out.append(f"{c.name}: period {c.period_s:g} s (the spec's 1/{cond.chop_hz:g} Hz = "
                       f"{cond.chop_period_s:g} s)")
        for v in c.levels:
            if not any(_close(v, ok) for ok in levels_ok):
                out.append(f"{c.name}: level {v:g} V (0 or the supply {cond.vdd_v:g} V)")
    for v in d.clock_alters_v:
        if not any(_close(v, ok) for ok in levels_ok):
            out.append(f"clock alter to {v:g} V (0 or the supply {cond.vdd_v:g} V)")
    return out


def decks_in(run_root: Path) -> list:
    """Every deck ngspice ran under run_root: chopflow.ngspice.run_deck writes each deck
    beside a .spiceinit; netlist copies in the same folder hold a .subckt and no .lib."""
    found = []
    for init in sorted(Path(run_root).rglob(".spiceinit")):
        for f in sorted(init.parent.glob("*.spice")):
            text = f.read_text(errors="replace")
            if re.search(r"^\s*\.lib\s", text, re.I | re.M):
                found.append(f)
    return found
