"""What a generated ngspice deck says of its conditions (supply, load, clock period and
levels, the phases' timing, corner section, temperature), read from the deck text alone,
and the differences from the specification's conditions (chopflow.conditions) and from
the bench's own clock (its dead time and edge, passed in by the caller).

The check reads the text the simulator read: a bench that kept a copy of a condition,
or filled in another, shows here whatever its Python says. run_problems checks every deck
of a run tree at once, each against the corner its run folder was run for, so that one
deck off among many is named alone."""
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
# tolerance of a clock time read back, as a fraction of the period. A PULSE argument printed
# with 9 significant digits is off by up to 5e-9 of itself, and a crossing or a dead time
# adds up to four arguments, each under the period: 2e-8 of the period (0.1 ps at 200 kHz).
# A deck's .tran step (2 ns at the least, the long form's gain bench) is 2e4 times that.
TIME_REL_TOL = 2e-8
# where the phases' times are read, as a fraction of the supply: the spec's clock rows define
# the dead time at VDD/2 (clock_dead_time_min_ns, clock_dead_time_max_ns) and the overlap at
# 10 % of VDD (clock_overlap_ns); the high times are read at VDD/2 with the dead times
TIMING_FRACTION = 0.5
OVERLAP_FRACTION = 0.1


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
    pulse: tuple | None = None         # (v1, v2, td, tr, tf, pw, per) of a PULSE, else None


@dataclass(frozen=True)
class PhaseTiming:
    """Two clocks' times at one threshold, in seconds: each one's high time, and the dead
    times that follow each (both below the threshold, from one's fall to the other's rise)."""
    threshold_v: float
    high_s: tuple                      # (first clock, second clock)
    dead_s: tuple                      # (after the first clock, after the second)
    period_s: float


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
    """(levels, period, pulse) of an independent source's value tokens: DC or PULSE."""
    text = " ".join(tokens)
    m = re.search(r"pulse\s*\(([^)]*)\)", text, re.I)
    if m:
        args = [spice_number(a) for a in m.group(1).replace(",", " ").split()]
        if len(args) != 7:
            raise DeckParseError(f"pulse with {len(args)} arguments (the benches give all 7): {text}")
        return (args[0], args[1]), args[6], tuple(args)
    vals = [t for t in tokens if t.lower() not in ("dc",)]
    if not vals:
        raise DeckParseError(f"source with no value: {text}")
    return (spice_number(vals[0]),), None, None


def pulse_crossings(pulse: tuple, level_v: float) -> tuple:
    """(rising, falling): the times within the PULSE's first period (from td on) at which it
    crosses level_v upward and downward, its edges taken as the straight ramps SPICE draws."""
    v1, v2, td, tr, tf, pw, per = pulse
    if not min(v1, v2) < level_v < max(v1, v2):
        raise DeckParseError(f"pulse {pulse} never crosses {level_v:g} V")
    if min(tr, tf, pw) < 0 or tr + pw + tf > per:
        raise DeckParseError(f"pulse {pulse}: its edges and width do not fit its period")
    first = td + tr * (level_v - v1) / (v2 - v1)              # v1 -> v2
    second = td + tr + pw + tf * (level_v - v2) / (v1 - v2)   # v2 -> v1
    return (first, second) if v2 > v1 else (second, first)


def phase_timing(a: ClockSource, b: ClockSource, level_v: float) -> PhaseTiming:
    """High and dead times of two PULSE clocks at level_v. The times are taken modulo the
    period; going once round, a's rise, a's fall, b's rise, b's fall must add up to one
    period, else the phases overlap (or one lies inside the other) and DeckParseError says so."""
    if a.pulse is None or b.pulse is None:
        raise DeckParseError(f"{a.name}, {b.name}: timing needs two PULSE clocks")
    per = a.pulse[6]
    if not math.isclose(per, b.pulse[6], rel_tol=TIME_REL_TOL):
        raise DeckParseError(f"{a.name}, {b.name}: periods {per:g} and {b.pulse[6]:g} s differ")
    (ra, fa), (rb, fb) = pulse_crossings(a.pulse, level_v), pulse_crossings(b.pulse, level_v)
    high = ((fa - ra) % per, (fb - rb) % per)
    dead = ((rb - fa) % per, (ra - fb) % per)
    if abs(sum(high) + sum(dead) - per) > TIME_REL_TOL * per:
        raise DeckParseError(f"{a.name}, {b.name}: the phases overlap at {level_v:g} V "
                             f"(high {high[0]:.4g}, {high[1]:.4g} s; apart {dead[0]:.4g}, {dead[1]:.4g} s)")
    return PhaseTiming(level_v, high, dead, per)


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
                out.supplies_v.append(_source_value(tok[3:])[0][0])
            elif plus in clock_nodes and minus == "0":
                out.clocks.append(ClockSource(tok[0], plus, *_source_value(tok[3:])))
        elif head == load_name and len(tok) >= 4:
            out.loads_f.append(spice_number(tok[3]))
    return out


def _close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL_TOL, abs_tol=1e-15 if b == 0 else 0.0)


def clock_timing_problems(clocks: list, vdd_v: float, dead_time_s: float | None = None,
                          edge_s: float | None = None) -> list:
    """The chopping clocks' timing faults, as text. Whatever the bench: at VDD/2 the two dead
    times equal and the two high times equal (an unequal pair leaks the first stage's offset
    into the residual), and at 10 % of VDD no overlap. With the bench's dead time (both clocks
    fully low) and edge: every rise and fall takes edge_s, and each dead time at VDD/2 is
    dead_time_s + edge_s (the lower half of each straight edge, one falling and one rising,
    adds to the time both stay under VDD/2)."""
    if (dead_time_s is None) != (edge_s is None):
        raise ValueError("the bench's dead time and edge come together, or neither")
    pulses = [c for c in clocks if c.pulse is not None]
    if not pulses:
        return []
    if len(pulses) != 2 or len(clocks) != 2:
        return [f"{len(pulses)} PULSE clocks among {[c.name for c in clocks]} (two, or none)"]
    a, b = pulses
    out = []
    if edge_s is not None:
        for c in pulses:
            for edge, t in (("rise" if c.pulse[1] > c.pulse[0] else "fall", c.pulse[3]),
                            ("fall" if c.pulse[1] > c.pulse[0] else "rise", c.pulse[4])):
                if abs(t - edge_s) > TIME_REL_TOL * c.pulse[6]:
                    out.append(f"{c.name}: {edge} {t:.9g} s (the bench's edge {edge_s:.9g} s)")
    try:
        at = phase_timing(a, b, TIMING_FRACTION * vdd_v)
        phase_timing(a, b, OVERLAP_FRACTION * vdd_v)
    except DeckParseError as e:
        return out + [str(e)]
    tol = TIME_REL_TOL * at.period_s
    h, d = at.high_s, at.dead_s
    if abs(h[0] - h[1]) > tol:
        out.append(f"{a.name}, {b.name}: high {h[0] * 1e9:.6f} and {h[1] * 1e9:.6f} ns at VDD/2 "
                   f"differ by {(h[0] - h[1]) * 1e9:+.6f} ns")
    if abs(d[0] - d[1]) > tol:
        out.append(f"{a.name}, {b.name}: dead times {d[0] * 1e9:.6f} (after {a.name}) and {d[1] * 1e9:.6f} ns "
                   f"(after {b.name}) at VDD/2 differ by {(d[0] - d[1]) * 1e9:+.6f} ns")
    if dead_time_s is not None:
        want = dead_time_s + edge_s
        out += [f"dead time after {c.name} {t * 1e9:.6f} ns at VDD/2 (the bench's {dead_time_s * 1e9:g} ns "
                f"fully low + {edge_s * 1e9:g} ns of edge = {want * 1e9:.6f} ns)"
                for c, t in zip((a, b), d) if abs(t - want) > tol]
    return out


def problems(text: str, cond: Conditions, *, need_load: bool = True, need_clocks: bool = True,
             mismatch_ok: bool = True, supply_node: str = "vdd", load_name: str = "cload",
             clock_nodes: tuple = ("phi1", "phi2"), dead_time_s: float | None = None,
             edge_s: float | None = None, edge_levels_v: tuple = (), corner: str | None = None) -> list:
    """The deck's conditions that differ from the specification's, as text (empty: none).
    dead_time_s and edge_s, the bench's (never a copy), add the check of the chopping
    clocks' dead times and edges to the check of their symmetry (clock_timing_problems).
    edge_levels_v: the levels a bench that sizes through the clock's edges holds a clock at
    (its own, named by the bench); any other static level is a miss.
    corner: the corner the deck was run for (its run folder's); its section, or that
    corner's mismatch section, is then the only one allowed: another of the spec's corners
    is as wrong as one the spec does not name."""
    try:
        d = read(text, supply_node, load_name, clock_nodes)
    except DeckParseError as e:
        return [f"unreadable: {e}"]
    out = []
    if corner is not None and corner not in cond.corners:
        raise ValueError(f"corner {corner!r} is not one of the spec's {list(cond.corners)}")
    if corner is None:
        sections = set(cond.corners) | (set(cond.mismatch_sections()) if mismatch_ok else set())
    else:
        sections = {corner} | ({f"{corner}_mm"} if mismatch_ok else set())
    if len(d.lib_sections) != 1:
        out.append(f"{len(d.lib_sections)} .lib lines {d.lib_sections} (one corner section expected)")
    out += [f"corner section {s} is not one of the spec's {sorted(sections)}" if corner is None else
            f"corner section {s} in a deck of corner {corner} (allowed: {sorted(sections)})"
            for s in d.lib_sections if s not in sections]
    if d.temperatures_c != [cond.temperature_c]:
        out.append(f".temp {d.temperatures_c} (the spec's {cond.temperature_c:g} C, exactly once)")
    if d.temp_options:
        out.append(f"temp= in .options ({d.temp_options}): the temperature is set twice")
    if len(d.supplies_v) != 1 or not _close(d.supplies_v[0], cond.vdd_v):
        out.append(f"supply {d.supplies_v} V (the spec's {cond.vdd_v:g} V, one source)")
    if need_load and (len(d.loads_f) != 1 or not _close(d.loads_f[0], cond.load_f)):
        out.append(f"load {d.loads_f} F (the spec's {cond.load_f:g} F, one capacitor)")
    if need_clocks:
        # each chopping clock driven by exactly one source: a missing one leaves its switches'
        # gates to whatever else the deck holds, a second one fights the first
        for node in clock_nodes:
            n = sum(c.node == node for c in d.clocks)
            if n != 1:
                out.append(f"{'no' if n == 0 else n} clock source{'s' if n > 1 else ''} on {node} "
                           f"(one on each of {list(clock_nodes)}; found {[c.name for c in d.clocks]})")
    levels_ok = (0.0, cond.vdd_v)
    for c in d.clocks:
        if c.period_s is not None and not _close(c.period_s, cond.chop_period_s):
            out.append(f"{c.name}: period {c.period_s:g} s (the spec's 1/{cond.chop_hz:g} Hz = "
                       f"{cond.chop_period_s:g} s)")
        for v in c.levels:
            if not any(_close(v, ok) for ok in levels_ok):
                out.append(f"{c.name}: level {v:g} V (0 or the supply {cond.vdd_v:g} V)")
    alters_ok = levels_ok + tuple(v for v in edge_levels_v if 0 < v <= cond.vdd_v)
    for v in d.clock_alters_v:
        if not any(_close(v, ok) for ok in alters_ok):
            out.append(f"clock alter to {v:g} V (0 or the supply {cond.vdd_v:g} V"
                       + (f", or an edge level {list(edge_levels_v)}" if edge_levels_v else "") + ")")
    return out + clock_timing_problems(d.clocks, cond.vdd_v, dead_time_s, edge_s)


def corner_in_path(rel: str, corners: tuple) -> str | None:
    """The one corner a run folder's path names (a corner name between '/' or '_' and
    '_' or '/', the flow's folder names: `schematic_ss_open_loop/`, `offset_schematic/tt_mm_1/`);
    None if it names none; two corners in one path is an error, never a guess."""
    found = sorted(c for c in corners if re.search(rf"(^|[_/]){re.escape(c)}(_|/)", rel))
    if len(found) > 1:
        raise DeckParseError(f"{rel}: the path names corners {found}, not one")
    return found[0] if found else None


def run_problems(run_root: Path, cond: Conditions, options=None) -> dict:
    """Every deck under run_root (decks_in) checked at once: {deck's path under run_root:
    its problems}, the decks without one left out. options(rel) gives each deck's keyword
    arguments to problems() (its corner, the bench's clock, ...) and may raise
    DeckParseError, which stands as that deck's problem. A root holding no deck is a
    problem of its own, never an empty verdict."""
    root = Path(run_root)
    decks = decks_in(root)
    if not decks:
        return {".": [f"no deck under {root}"]}
    out = {}
    for deck in decks:
        rel = deck.relative_to(root).as_posix()
        try:
            found = problems(deck.read_text(), cond, **(options(rel) if options else {}))
        except DeckParseError as e:
            found = [str(e)]
        if found:
            out[rel] = found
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
