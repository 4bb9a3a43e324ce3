"""Magic's second count of the MIM capacitors taken out of its extracted netlists, and the
check that it is gone.

Magic extracts each `sky130_fd_pr__cap_mim_m3_1` as a device (an X card, `c0` the met4 top
plate, `c1` the met3 bottom plate, w and l in um) and also writes the met4 top plate over
the met3 bottom plate as a parasitic capacitor between the same two nets: the tech file's
`defaultoverlap allm4 metal4 allm3 metal3` (aF/um2) times the plate area, and the plates'
edges (`defaultsideoverlap`, aF/um, each way). The kit's MIM model already holds the plate
capacitance, area and perimeter (2.0 fF/um2 and 0.151 fF/um, "SKY130 device table for the
chopper op-amp's hand analysis", section 4), so the area part is counted twice: on the
op-amp 862.7 fF from `out` to `miller_mid` beside four 50 x 50 um MIMs, where
a second 2.5-D extraction (another tool; its run not recorded) finds 23.8 fF (the plate edges) and the area part is
84.03 aF/um2 x 10,000 um2 = 840.3 fF. It took 4 % off GBW ("Hand analysis of the chopper
op-amp", section 12.3; "Chopper-amplifier subsystem on SKY130", section chopper_opamp,
the extraction note).

- `tech_coefficients(tech_path)`: the area coefficient (F/um2) and the two edge coefficients
  (F/um) read from the extract section of Magic's tech file (the first style, `ngspice`, its
  default variant `()`); a missing line, a line twice, or a style not in microns and aF
  (`units microns`, `cscale 1`) raises `MimOverlapError`.
- `remove_double_count(netlist_text, cell, coeffs)`: for each pair of nets that carries MIMs
  (the base nets of c0 and c1: in Magic's RC netlist a node `out.t24` is on net `out`), the
  parasitic C cards between nodes of those two nets sum to Magic's total; the devices'
  w l times the area coefficient is taken off by scaling every such card by
  (total - overlap)/total. A total under the overlap (Magic did not count it, or the netlist
  was fixed already) raises, and so does a netlist that carries this module's mark; every
  other line is kept byte for byte. Returns the new text and a report per net pair.
- `fringe_estimate_f(w_um, l_um, coeffs)`: one device's plate edges, 2 (w + l) times the sum
  of the two edge coefficients; `check(netlist_text, cell, coeffs)`: a problem for each MIM
  net pair whose parasitic between the plates' nets exceeds the sum of its devices' fringe
  estimates (Magic's raw op-amp netlists: 862.7 fF against 90.5 fF; fixed: 22.4 fF).

Units: F, um, F/um2, F/um, as the names say. Netlist values take SPICE's scale suffixes
(`0.12747f`, `0.86268p`, `0`); a scaled card is written in fF with nine significant digits.

    python -m chopflow.signoff.mim_overlap NETLIST --cell CELL [--tech TECH] [--out FIXED]

checks NETLIST (exit 1 on a problem); with --out writes the fixed netlist, checks it and
prints the report as JSON. Bad input exits 2 with one line.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# the kit's other MIM (met5 over met4): its overlap is another line of the tech file, which
# this module does not read, so a netlist holding one is refused
OTHER_MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_2",)
# the tech file's lines (after the keyword): plate area (aF/um2), then the edges (aF/um):
# met4's edge over met3 and met3's edge under met4
AREA_KEY = ("defaultoverlap", "allm4", "metal4", "allm3", "metal3")
EDGE_M4_KEY = ("defaultsideoverlap", "allm4", "metal4", "allm3", "metal3")
EDGE_M3_KEY = ("defaultsideoverlap", "allm3", "metal3", "allm4", "metal4")
AF = 1e-18
# the comment line a fixed netlist carries (before the cell's .ends): a second removal
# is refused on it even where the edges alone would exceed a small MIM's plate area
MARK = "* chopflow.signoff.mim_overlap:"

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a number, a scale suffix (meg before m), then at most the unit F: `1p`, `1pF`, `0.5fF`
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?(f)?", re.I)
_PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)")


class MimOverlapError(ValueError):
    """A tech file or netlist this module cannot read, or a removal it refuses."""


@dataclass(frozen=True)
class Coefficients:
    plate_area_f_per_um2: float        # defaultoverlap allm4 metal4 allm3 metal3
    edge_m4_over_m3_f_per_um: float    # defaultsideoverlap allm4 metal4 allm3 metal3
    edge_m3_under_m4_f_per_um: float   # defaultsideoverlap allm3 metal3 allm4 metal4
    source: str = ""                   # tech file, style, variant and line numbers

    @property
    def edge_f_per_um(self) -> float:
        return self.edge_m4_over_m3_f_per_um + self.edge_m3_under_m4_f_per_um


# ---------------------------------------------------------------- the tech file
def _tech_lines(text: str):
    """(line number, tokens) of every line, backslash continuations joined, comments out."""
    out, buf, start = [], "", None
    for n, raw in enumerate(text.splitlines(), 1):
        if start is None:
            start = n
        if raw.rstrip().endswith("\\"):
            buf += raw.rstrip()[:-1] + " "
            continue
        line, buf = buf + raw, ""
        if not line.lstrip().startswith("#") and line.split():
            out.append((start, line.split()))
        start = None
    return out


def _variant_names(spec: str) -> set:
    """'(),(orig),(si)' -> {'', 'orig', 'si'}; '*' -> None (every variant)."""
    if spec.strip() == "*":
        return None
    names = re.findall(r"\(([^()]*)\)", spec)
    if not names:
        raise MimOverlapError(f"cannot read variants {spec!r}")
    return {s.strip() for s in names}


def tech_coefficients(tech_path=None, style: Optional[str] = None, variant: str = "") -> Coefficients:
    """The MIM plates' coefficients from Magic's tech file (default: the kit's, `kit.magic_tech()`):
    the extract section's first style (or `style`), its variant `variant` (`""` is `()`, what
    Magic uses when none is named). Raises MimOverlapError naming what is missing."""
    if tech_path is None:
        from chopflow import kit
        kit.require_kit()
        tech_path = kit.magic_tech()
    tech_path = Path(tech_path)
    if not tech_path.is_file():
        raise MimOverlapError(f"tech file {tech_path} not found")
    lines = _tech_lines(tech_path.read_text(errors="replace"))
    # the sections: a name alone on a line at the top level, up to its 'end'
    section, current = None, None
    for n, tok in lines:
        if current is None:
            current = tok[0]
            if current == "extract":
                if section is not None:
                    raise MimOverlapError(f"{tech_path}:{n}: a second extract section")
                section = []
            continue
        if tok == ["end"]:
            if current == "extract":
                section.append(None)
            current = None
        elif current == "extract":
            section.append((n, tok))
    if section is None:
        raise MimOverlapError(f"{tech_path}: no extract section")
    if not section or section[-1] is not None:
        raise MimOverlapError(f"{tech_path}: extract section without its end")
    section.pop()
    # the style's lines, each with the variants it applies to
    styles, current = {}, None
    for n, tok in section:
        if tok[0] == "style":
            if len(tok) < 2:
                raise MimOverlapError(f"{tech_path}:{n}: style without a name")
            declared = {""}
            if len(tok) >= 4 and tok[2] == "variants":
                declared = _variant_names(" ".join(tok[3:]))
            current = tok[1]
            styles.setdefault(current, {"line": n, "variants": declared, "lines": []})
            active = None
            continue
        if current is None:
            continue
        if tok[0] == "variants":
            active = _variant_names(" ".join(tok[1:]))
            continue
        styles[current]["lines"].append((n, tok, active))
    if not styles:
        raise MimOverlapError(f"{tech_path}: extract section without a style")
    name = style if style is not None else next(iter(styles))
    if name not in styles:
        raise MimOverlapError(f"{tech_path}: no extract style {name!r} (styles: {', '.join(styles)})")
    st = styles[name]
    if st["variants"] is not None and variant not in st["variants"]:
        raise MimOverlapError(f"{tech_path}: extract style {name} has no variant ({variant}) "
                              f"(variants: {', '.join(f'({v})' for v in sorted(st['variants']))})")
    mine = [(n, tok) for n, tok, active in st["lines"] if active is None or variant in active]
    where = f"{tech_path}, extract style {name}({variant})"

    def one(key, count_tokens):
        hits = [(n, tok) for n, tok in mine if tuple(tok[:len(key)]) == key]
        label = " ".join(key)
        if not hits:
            raise MimOverlapError(f"{where}: no line '{label} ...'")
        if len(hits) > 1:
            raise MimOverlapError(f"{where}: '{label}' on lines {', '.join(str(n) for n, _ in hits)}, "
                                  "expected once")
        n, tok = hits[0]
        if len(tok) != len(key) + count_tokens:
            raise MimOverlapError(f"{where}, line {n}: cannot read '{' '.join(tok)}'")
        return n, tok[len(key):]

    _, units = one(("units",), 1)
    if units[0].lower() != "microns":
        raise MimOverlapError(f"{where}: units {units[0]}, not microns: the coefficients' units are unknown")
    _, cscale = one(("cscale",), 1)
    if _float(cscale[0], f"{where}: cscale") != 1.0:
        raise MimOverlapError(f"{where}: cscale {cscale[0]}, not 1: the coefficients are not in aF")
    got = {}
    for label, key in (("area", AREA_KEY), ("edge_m4", EDGE_M4_KEY), ("edge_m3", EDGE_M3_KEY)):
        n, (value,) = one(key, 1)
        v = _float(value, f"{where}, line {n}")
        if v <= 0:
            raise MimOverlapError(f"{where}, line {n}: '{' '.join(key)} {value}' is not positive")
        got[label] = (n, v * AF)
    return Coefficients(got["area"][1], got["edge_m4"][1], got["edge_m3"][1],
                        f"{where}, lines {got['area'][0]}, {got['edge_m4'][0]}, {got['edge_m3'][0]}")


def _float(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise MimOverlapError(f"{where}: {text!r} is not a number") from None


# ---------------------------------------------------------------- the netlist
def spice_value(token: str, where: str = "") -> float:
    """'0.12747f' -> 1.2747e-16, '0.86268p', '1e-15', '0', '2pF'; anything else raises."""
    m = _VALUE.fullmatch(token)      # a lone f is the scale (femto), taken first
    if not m:
        raise MimOverlapError(f"{where}not a SPICE value: {token!r}")
    scale = m.group(2)
    return float(m.group(1)) * (_SCALE[scale.lower()] if scale else 1.0)


def _format_f(value_f: float) -> str:
    return f"{value_f * 1e15:.9g}f"


@dataclass
class _Card:
    first: int            # index of its first physical line
    lines: list           # indices of its physical lines (first, then '+' lines)
    tokens: list          # (text, line index, start, end)

    @property
    def words(self) -> list:
        return [t[0] for t in self.tokens]


def _cards(lines: list) -> list:
    """The logical cards of `lines` (physical lines with their ends): '+' lines continue the
    card before, '*' lines and blank lines are none; '$' or ';' starts an inline comment."""
    cards = []
    for i, line in enumerate(lines):
        body = line.rstrip("\r\n")
        head = body.lstrip()
        if not head or head.startswith("*"):
            continue
        offset = 0
        if head.startswith("+"):
            if not cards:
                raise MimOverlapError(f"line {i + 1}: '+' continues no card")
            offset = body.index("+") + 1
            card = cards[-1]
            card.lines.append(i)
        else:
            card = _Card(i, [i], [])
            cards.append(card)
        for m in re.finditer(r"\S+", body[offset:]):
            if m.group(0)[0] in "$;":
                break
            card.tokens.append((m.group(0), i, offset + m.start(), offset + m.end()))
    return cards


def _base(node: str) -> str:
    """The net of a node: Magic's RC netlist names subnodes `out.t24`, `out.n3`."""
    return node.split(".", 1)[0].lower()


@dataclass
class _Cell:
    lines: list
    start: int                 # index of the .subckt line
    ends: int                  # index of the .ends line
    mims: list                 # (card name, c0 node, c1 node, w_um, l_um, count)
    caps: list                 # (_Card, node a, node b, value_f)


def _read_cell(netlist_text: str, cell: str) -> _Cell:
    lines = netlist_text.splitlines(keepends=True)
    cards = _cards(lines)
    start = [k for k, c in enumerate(cards)
             if c.words[0].lower() == ".subckt" and len(c.words) > 1 and c.words[1].lower() == cell.lower()]
    if not start:
        raise MimOverlapError(f"no .subckt {cell} in the netlist")
    if len(start) > 1:
        raise MimOverlapError(f".subckt {cell} defined {len(start)} times")
    body, ends = [], None
    for c in cards[start[0] + 1:]:
        w0 = c.words[0].lower()
        if w0 == ".ends":
            ends = c.first
            break
        if w0 == ".subckt":
            raise MimOverlapError(f"line {c.first + 1}: .subckt inside .subckt {cell}")
        body.append(c)
    if ends is None:
        raise MimOverlapError(f".subckt {cell} without .ends")
    mims, caps = [], []
    for c in body:
        w = c.words
        where = f"line {c.first + 1} ({w[0]}): "
        low = [x.lower() for x in w]
        if any(x in OTHER_MIM_MODELS for x in low):
            raise MimOverlapError(f"{where}{' '.join(x for x in w if x.lower() in OTHER_MIM_MODELS)}: "
                                  f"only {MIM_MODEL}'s overlap (met4 over met3) is read")
        if w[0][0] in "xX" and MIM_MODEL in low:
            rest = " ".join(w[1:])
            params = {k.lower(): v for k, v in _PARAM.findall(rest)}
            plain = _PARAM.sub(" ", rest).split()
            if len(plain) != 3 or plain[-1].lower() != MIM_MODEL:
                raise MimOverlapError(f"{where}a {MIM_MODEL} card needs two nodes (c0 c1) then the "
                                      f"model: {' '.join(w)}")
            size = []
            for k in ("w", "l"):
                if k not in params:
                    raise MimOverlapError(f"{where}{MIM_MODEL} without {k}=")
                size.append(_float(params[k], f"{where}{k} (um, a plain number)"))
                if size[-1] <= 0:
                    raise MimOverlapError(f"{where}{k}={params[k]} is not positive")
            count = 1.0
            for k in ("m", "mult"):
                if k in params:
                    count *= _float(params[k], f"{where}{k}")
            mims.append((w[0], plain[0], plain[1], size[0], size[1], count))
        elif w[0][0] in "cC":
            if MIM_MODEL in low:
                raise MimOverlapError(f"{where}{MIM_MODEL} written as a C card: {' '.join(w)}")
            if len(w) < 4:
                raise MimOverlapError(f"{where}a C card needs two nodes and a value: {' '.join(w)}")
            caps.append((c, w[1], w[2], w[3:]))
    return _Cell(lines, cards[start[0]].first, ends, mims, caps)


def _pairs(cel: _Cell) -> list:
    """Net pairs that carry MIMs, in the order of their first device: for each,
    {'nets': (top, bottom) as written, 'key': frozenset, 'devices': [...], 'cards': [...]}."""
    pairs = {}
    for name, c0, c1, w, l, count in cel.mims:
        key = frozenset((_base(c0), _base(c1)))
        p = pairs.setdefault(key, {"nets": (c0.split(".", 1)[0], c1.split(".", 1)[0]),
                                   "key": key, "devices": [], "cards": []})
        p["devices"].append({"name": name, "w_um": w, "l_um": l, "m": count})
    for card, a, b, rest in cel.caps:
        key = frozenset((_base(a), _base(b)))
        if key in pairs and len(key) == 2:
            if len(rest) != 1:
                raise MimOverlapError(f"line {card.first + 1} ({card.words[0]}): a parasitic card between "
                                      f"the MIM nets with more than a value: {' '.join(card.words)}")
            value = spice_value(rest[0], f"line {card.first + 1} ({card.words[0]}): ")
            if value < 0:
                raise MimOverlapError(f"line {card.first + 1} ({card.words[0]}): negative value {rest[0]}")
            pairs[key]["cards"].append((card, value))
    return list(pairs.values())


def overlap_f(w_um: float, l_um: float, coeffs: Coefficients) -> float:
    """Magic's plate-area count of one MIM: w l times the area coefficient (F)."""
    return w_um * l_um * coeffs.plate_area_f_per_um2


def fringe_estimate_f(w_um: float, l_um: float, coeffs: Coefficients) -> float:
    """One MIM's plate edges: the perimeter 2 (w + l) times the two edge coefficients (F)."""
    return 2.0 * (w_um + l_um) * coeffs.edge_f_per_um


def _pair_numbers(p: dict, coeffs: Coefficients) -> dict:
    devs = p["devices"]
    return {
        "nets": list(p["nets"]),
        "devices": devs,
        "cards": [c.words[0] for c, _ in p["cards"]],
        "magic_total_f": sum(v for _, v in p["cards"]),
        "overlap_f": sum(d["m"] * overlap_f(d["w_um"], d["l_um"], coeffs) for d in devs),
        "fringe_estimate_f": sum(d["m"] * fringe_estimate_f(d["w_um"], d["l_um"], coeffs) for d in devs),
    }


def _cards_n(p: dict) -> str:
    n = len(p["cards"])
    return f"{n} card" if n == 1 else f"{n} cards"


def _names(devs) -> str:
    return ", ".join(d["name"] for d in devs)


def remove_double_count(netlist_text: str, cell: str, coeffs: Coefficients):
    """(new netlist text, report): Magic's plate-area count taken off the parasitic cards
    between each MIM net pair of `cell`, every such card scaled by (total - overlap)/total.
    The report holds per pair: nets, devices, cards, magic_total_f, removed_f, left_f, scale,
    fringe_estimate_f. Raises MimOverlapError where the total is under the overlap or the
    netlist carries the mark of a removal already made."""
    cel = _read_cell(netlist_text, cell)
    pairs = _pairs(cel)
    if not pairs:
        return netlist_text, []
    for i in range(cel.start, cel.ends):
        if cel.lines[i].startswith(MARK):
            raise MimOverlapError(f"line {i + 1}: the plate overlap was removed already "
                                  f"({cel.lines[i].strip()})")
    lines = list(cel.lines)
    report, marks = [], []
    for p in pairs:
        r = _pair_numbers(p, coeffs)
        a, b = r["nets"]
        if len(p["key"]) == 1:
            # both plates on one net: Magic writes no coupling card, nothing to remove
            r.update(removed_f=0.0, left_f=0.0, scale=1.0, note="both plates on one net")
            report.append(r)
            continue
        total, over = r["magic_total_f"], r["overlap_f"]
        if total < over:
            raise MimOverlapError(
                f"{a}-{b}: parasitic C between the plates' nets {total * 1e15:.4g} fF "
                f"({_cards_n(p)}) is under the plate overlap to remove, "
                f"{over * 1e15:.4g} fF ({_names(r['devices'])}): Magic did not count it, "
                "or the netlist was fixed already")
        scale = (total - over) / total if total > 0 else 1.0
        for card, value in p["cards"]:
            if value == 0.0:
                continue
            text, li, s, e = card.tokens[3]
            lines[li] = lines[li][:s] + _format_f(value * scale) + lines[li][e:]
        r.update(removed_f=over, left_f=total - over, scale=scale)
        report.append(r)
        marks.append(f"{a}-{b} {total * 1e15:.6g}f - {over * 1e15:.6g}f = {(total - over) * 1e15:.6g}f")
    if marks:
        eol = "\r\n" if cel.lines[cel.ends].endswith("\r\n") else "\n"
        lines.insert(cel.ends, f"{MARK} MIM plate overlap removed: {'; '.join(marks)}{eol}")
    return "".join(lines), report


def check(netlist_text: str, cell: str, coeffs: Coefficients) -> list:
    """A problem (text with the numbers) for each MIM net pair of `cell` whose parasitic C
    between the plates' nets exceeds the sum of its devices' fringe estimates."""
    problems = []
    for p in _pairs(_read_cell(netlist_text, cell)):
        if len(p["key"]) == 1:
            continue
        r = _pair_numbers(p, coeffs)
        total, fringe = r["magic_total_f"], r["fringe_estimate_f"]
        if total > fringe:
            a, b = r["nets"]
            area = sum(d["m"] * d["w_um"] * d["l_um"] for d in r["devices"])
            perim = sum(d["m"] * 2 * (d["w_um"] + d["l_um"]) for d in r["devices"])
            problems.append(
                f"{a}-{b}: {total * 1e15:.4g} fF of parasitic C between the plates' nets "
                f"({_cards_n(p)}) exceeds the fringe estimate of its "
                f"{sum(d['m'] for d in r['devices']):g} {MIM_MODEL} ({_names(r['devices'])}), "
                f"{fringe * 1e15:.4g} fF ({perim:g} um of edge x "
                f"{coeffs.edge_f_per_um * 1e18:.4g} aF/um): the plate overlap "
                f"({area:g} um2 x {coeffs.plate_area_f_per_um2 * 1e18:.4g} aF/um2 = "
                f"{r['overlap_f'] * 1e15:.4g} fF) is counted beside the device")
    return problems


# ---------------------------------------------------------------- command line
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chopflow.signoff.mim_overlap",
                                 description=__doc__.split("\n\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--tech", default=None, help="Magic tech file (default: the kit's)")
    ap.add_argument("--out", default=None, help="write the fixed netlist here, then check it")
    a = ap.parse_args(argv)
    try:
        coeffs = tech_coefficients(a.tech)
        text = Path(a.netlist).read_text()
        report = None
        if a.out:
            text, report = remove_double_count(text, a.cell, coeffs)
            Path(a.out).write_text(text)
        problems = check(text, a.cell, coeffs)
    except (ValueError, OSError, RuntimeError) as e:  # RuntimeError: the kit missing (nokit)
        print(f"mim_overlap: {e}", file=sys.stderr)
        return 2
    if report is not None:
        print(json.dumps({"coefficients": coeffs.source, "pairs": report}, indent=1))
    for p in problems:
        print(p)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
