"""Device noise for transient simulation: ngspice makes no device noise in `.tran`
("ngspice 45 with sky130A: facts measured on this kind of machine", section "Transient noise"), so each device's noise is sized from `.noise` and played
back into a copy of the block's netlist as a current source from a fixed-seed record.

1. Sizing (measured from the simulator, no hand formula): in a bench with the chopper
   switches held static, `.noise` gives each device's contribution to the output, and an
   `.ac` run per device gives the transfer |H_k| from a unit current between its drain and
   source (its two terminals, for a resistor) to the same output. The device's noise
   current density is S_k(f) = contribution_k(f) / |H_k(f)|^2, split into a white part
   (everything but the 1/f component) and a 1/f part fitted as K / f^alpha. Both static
   phases are sized and kept: a switch is noisy when on and silent when off.
2. Records: per device a white and a 1/f Gaussian record (numpy, fixed seeds), scaled
   sample by sample to the phase the clock is in, written as one multi-column file.
3. Playback: the netlist copy carries one XSPICE `filesource` whose outputs are current
   sources `%id(drain source)`, one per device, inside the block's subcircuit. The block's
   own netlist is never edited.

Parallel fingers (same model, same gate and bulk, same drain/source pair in either order)
form one noise device: their independent noise currents between the same two nodes add in
power, so one source with the summed density is exact. That makes the extracted view (one
card per finger) carry as many sources as the schematic.
"""
from __future__ import annotations

import csv
import json
import math
import re
import zlib
from functools import lru_cache
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

from chopflow import ngspice
from chopflow.measure import read_traces

FET_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$", re.I)
# the kit's poly resistors: X cards r0 r1 sub; the noise current is placed across r0-r1 (the
# Norton equivalent of every noisy element inside, sized like a fet's)
RES_MODEL = re.compile(r"^sky130_fd_pr__res_\w+$", re.I)
NOISELESS_MODEL = re.compile(r"^sky130_fd_pr__cap_\w+$", re.I)
# a device whose output contribution stays below this share of the total output noise
# at every swept frequency is played as silent (an off switch): its omission moves the
# output density by less than 1e-6 of itself
NEGLIGIBLE_SHARE = 1e-6
# 1/f below this share of the white density at the sweep's lowest frequency is left out
FLICKER_NEGLIGIBLE = 1e-3
# the fitted density must follow the sized one within this everywhere in the sweep
MAX_FIT_ERROR_DB = 0.5
# the 1/f exponent must be one number in both phases, as one flicker record serves both
MAX_EXPONENT_SPREAD = 0.02
SOURCE_PREFIX = "inz"       # sizing test sources: i.<path>.inz<k>
RECORD_MODEL = "chopflow_noise_record"


class NoiseSizingError(RuntimeError):
    pass


# ------------------------------------------------------------------ the block's devices

@dataclass(frozen=True)
class NoiseDevice:
    name: str                 # the card name (schematic), or first card + finger count
    model: str
    plus: str                 # drain (fet) or first terminal: the noise current flows plus -> minus
    minus: str
    gate: str
    bulk: str
    members: tuple            # the card names (lower case) whose noise this source plays

    @property
    def key(self) -> str:
        """The device's place in its netlist: same key in the schematic and a view whose
        nodes are nets (the C-only view) of an LVS-clean block. Parallel fingers share it."""
        a, b = sorted((self.plus, self.minus))
        return f"{self.model}:{a}:{b}:{self.gate}:{self.bulk}"

    @property
    def net_key(self) -> str:
        """The key by nets: an RC view's subnodes (`tail.t45`, Magic's extresist) read as
        their net, so a device of the RC view finds the schematic's device it belongs to.
        Fingers the RC view keeps on separate subnodes are separate noise devices (each its
        own transfer) under one net_key."""
        a, b = sorted((_net(self.plus), _net(self.minus)))
        return f"{self.model}:{a}:{b}:{_net(self.gate)}:{_net(self.bulk)}"


def _net(node: str) -> str:
    return node.split(".", 1)[0]


def subckt_cards(netlist_text: str, cell: str) -> list[str]:
    """The cards between `.subckt cell` and its `.ends` (continuations joined)."""
    cards, inside = [], False
    for c in ngspice.cards(netlist_text):
        tok = c.split()
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            inside = True
            continue
        if inside and head.startswith(".ends"):
            return cards
        if inside:
            cards.append(c)
    raise NoiseSizingError(f"no complete .subckt {cell} in the netlist")


def _positional(card: str) -> list[str]:
    """The name, nodes and model: the tokens before the first parameter (name=value)."""
    out = []
    for t in card.split():
        if "=" in t:
            break
        out.append(t)
    return out


def find_devices(netlist: Path, cell: str) -> tuple[list[NoiseDevice], list[str]]:
    """The noise devices of the cell (fingers grouped) and the cards that make no noise.
    A card this module cannot place a noise source on is an error, never skipped."""
    groups: dict = {}
    noiseless = []
    for card in subckt_cards(Path(netlist).read_text(), cell):
        tok = _positional(card)
        name = tok[0].lower()
        kind = name[0]
        if kind == "x":
            model = tok[-1]
            if FET_MODEL.match(model):
                if len(tok) != 6:
                    raise NoiseSizingError(f"{name}: a fet needs d g s b, got {tok[1:-1]}")
                d, g, s, b = tok[1:5]
            elif RES_MODEL.match(model):
                if len(tok) != 5:
                    raise NoiseSizingError(f"{name}: a resistor needs r0 r1 sub, got {tok[1:-1]}")
                d, s, g, b = tok[1], tok[2], "", tok[3]
            elif NOISELESS_MODEL.match(model):
                noiseless.append(name)
                continue
            else:
                raise NoiseSizingError(f"{name}: no noise source placement known for model {model}")
        elif kind == "r":
            if re.search(r"\bnoisy\s*=\s*0\b", card, re.I):
                noiseless.append(name)      # a resistor told to make no noise (wires: blocks' noise.py)
                continue
            model, (d, s), g, b = "resistor", tok[1:3], "", ""
        elif kind == "c":
            noiseless.append(name)
            continue
        elif kind == ".":
            continue
        else:
            raise NoiseSizingError(f"{name}: element kind '{kind}' has no noise model here")
        dev = NoiseDevice(name, model.lower(), d, s, g, b, (name,))
        groups.setdefault(dev.key, []).append(dev)
    devices = []
    for members in groups.values():
        first = members[0]
        name = first.name if len(members) == 1 else f"{first.name}_x{len(members)}"
        devices.append(NoiseDevice(name, first.model, first.plus, first.minus, first.gate, first.bulk,
                                   tuple(m.name for m in members)))
    if not devices:
        raise NoiseSizingError(f"{cell}: no noisy device found")
    return devices, noiseless


_DRAIN_SIDE, _SOURCE_SIDE = ("ad", "pd", "nrd"), ("as", "ps", "nrs")


def _fet_card(card: str):
    """(name, d, g, s, b, model, params) of a fet X card whose parameters are all plain
    name=value tokens, else None (such a card is left as it is)."""
    tok = card.split()
    pos = _positional(card)
    if len(pos) != 6 or pos[0][0].lower() != "x" or not FET_MODEL.match(pos[-1]):
        return None
    params = {}
    for t in tok[6:]:
        if t.count("=") != 1 or "'" in t or "{" in t:
            return None
        k, v = t.split("=")
        params[k.lower()] = v
    return pos[0], pos[1], pos[2], pos[3], pos[4], pos[5], params


def merge_parallel_instances(netlist_text: str, cell: str) -> tuple[str, dict]:
    """The netlist with identical parallel fet instances of the cell written as one
    instance with m = their count: SPICE's m is exactly that many copies in parallel, so
    the circuit is the same (tests compare op, ac, noise and transient), with fewer device
    evaluations per time step. Instances are identical when they have the same model,
    gate, bulk and parameters, and the same (node, area, perimeter) on each side: a finger
    with drain and source swapped is written back with its sides swapped. Cards that carry
    m or mult, or parameters that are expressions, are left alone (extracted netlists have
    neither). Returns the text and {kept card: [merged cards]}."""
    lines = []
    for line in netlist_text.splitlines():     # continuation lines joined: one card a line
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = end = None
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            start = i
        elif start is not None and tok[0].lower().startswith(".ends"):
            end = i
            break
    if start is None or end is None:
        raise NoiseSizingError(f"no complete .subckt {cell} in the netlist")
    groups, body = {}, []            # body: lines, or the key of a group at its first place
    for line in lines[start + 1:end]:
        fet = _fet_card(line) if line.strip() and not line.lstrip().startswith("*") else None
        if fet is None or "m" in fet[6] or "mult" in fet[6]:
            body.append(line)
            continue
        name, d, g, s, b, model, p = fet
        dside = (d,) + tuple(p.get(k, "") for k in _DRAIN_SIDE)
        sside = (s,) + tuple(p.get(k, "") for k in _SOURCE_SIDE)
        rest = tuple(sorted((k, v) for k, v in p.items() if k not in _DRAIN_SIDE + _SOURCE_SIDE))
        key = (model.lower(), g, b, frozenset((dside, sside)), rest)
        if key not in groups:
            # the first instance's card and orientation stand: its noise source points the same way
            groups[key] = (line, [])
            body.append(key)
        groups[key][1].append(name)
    merges, cards = {}, []
    for item in body:
        if isinstance(item, str):
            cards.append(item)
            continue
        first, names = groups[item]
        if len(names) == 1:
            cards.append(first)
        else:
            cards.append(f"{first.rstrip()} m={len(names)}")
            merges[names[0]] = names[1:]
    out = lines[:start + 1] + cards + lines[end:]
    return "\n".join(out) + "\n", merges


def insert_into_subckt(netlist_text: str, cell: str, cards: list[str]) -> str:
    """A copy of the netlist with `cards` placed just before the cell's `.ends`."""
    lines = netlist_text.splitlines()
    inside = False
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            inside = True
        elif inside and head.startswith(".ends"):
            return "\n".join(lines[:i] + cards + lines[i:]) + "\n"
    raise NoiseSizingError(f"no complete .subckt {cell} in the netlist")


# ------------------------------------------------------------------ sizing decks

def sizing_source_cards(devices: list[NoiseDevice]) -> list[str]:
    """Zero current sources across each device; the sizing deck sets one AC magnitude at a time."""
    return ["* chopflow.noise_sources: sizing test currents, one per noise device"] + [
        f"{SOURCE_PREFIX}{k} {d.plus} {d.minus} dc 0 ac 0" for k, d in enumerate(devices)]


@dataclass(frozen=True)
class Sweep:
    points_per_decade: int
    f_start_hz: float
    f_stop_hz: float

    def spice(self) -> str:
        return f"dec {self.points_per_decade} {self.f_start_hz:g} {self.f_stop_hz:g}"


def sizing_control(devices: list[NoiseDevice], phases: dict, instance: str, out_node: str,
                   input_source: str, sweep: Sweep) -> str:
    """The .control block of a sizing run. phases: name -> control lines that hold the
    switches in that phase. Per phase it writes the closed-loop gain from the input
    source (`gain_<p>`), the noise plot with every device's share (`noise_<p>.raw`) and
    the transfer from each device's test current to the output (`h_<p>_<k>`)."""
    src = input_source.lower()
    # ngspice has no .noise under KLU, which the reduced RC view asks for (rc_reduce): the
    # sizing solves with Sparse 1.3 (the same circuit; the transients keep KLU)
    lines = [".control", "option sparse"]
    for p, setup in phases.items():
        lines += [setup,
                  f"alter @{src}[acmag] = 1",
                  f"ac {sweep.spice()}",
                  f"wrdata gain_{p} mag(v({out_node}))",
                  "destroy all",
                  f"noise v({out_node}) {src} {sweep.spice()} 1",
                  "setplot previous",
                  f"write noise_{p}.raw",
                  "destroy all",
                  f"alter @{src}[acmag] = 0"]
        for k in range(len(devices)):
            test = f"@i.{instance}.{SOURCE_PREFIX}{k}[acmag]"
            lines += [f"alter {test} = 1", f"ac {sweep.spice()}",
                      f"wrdata h_{p}_{k} mag(v({out_node}))", f"alter {test} = 0", "destroy all"]
        lines.append(f'echo "FIGURE sized_{p} {len(devices)}"')
    lines.append(".endc")
    return "\n".join(lines)


# ------------------------------------------------------------------ reading a sizing run

def _wrdata(path: Path) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise NoiseSizingError(f"{path} missing")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 2:
        raise NoiseSizingError(f"{path}: {d.shape[1]} columns, expected 2")
    return d[:, 0], d[:, 1]


def _member_vectors(names: list[str], instance: str, member: str) -> list[tuple[str, str | None]]:
    """The noise vectors of one card: per noisy element inside it, its total and its 1/f
    vector. ngspice names them onoise.<dev> and onoise.<dev>.1overf (MOS), onoise_<dev> and
    onoise_<dev>_1overf (R), <dev> being the element's path, e.g.
    m.xdut.xmpair1.msky130_fd_pr__nfet_01v8 (one element) or r.xdut.xrnull.rend1 and
    r.xdut.xrnull.rend2 (a kit resistor: its two heads; its body is a behavioural resistor
    that ngspice gives no noise)."""
    mine = []
    for n in names:
        low = n.lower()
        if not low.startswith("onoise") or low in ("onoise_spectrum", "onoise_total"):
            continue
        parts = low[len("onoise") + 1:].split(".")
        if len(parts) >= 3 and parts[1] == instance and re.split(r"_(?=1overf|thermal)", parts[2])[0] == member:
            mine.append(n)
    if not mine:
        raise NoiseSizingError(f"no noise vector for {instance}.{member}")
    # an element's total is the shortest name it prefixes; its parts carry a suffix
    elements = sorted((n for n in mine if not any(o != n and n.lower().startswith(o.lower()) for o in mine)),
                      key=len)
    out = []
    for e in elements:
        parts = [n for n in mine if n != e and n.lower().startswith(e.lower())]
        flicker = [n for n in parts if n.lower().endswith("1overf")]
        out.append((e, flicker[0] if flicker else None))
    return out


@dataclass
class PhaseSize:
    """One device in one static phase: S(f) = white + flicker_k / f^flicker_exponent, A^2/Hz."""
    white_a2_hz: float
    flicker_k_a2: float           # the 1/f part's density at 1 Hz
    flicker_exponent: float
    fit_error_db: float           # largest |fit - sized| over the sweep
    negligible: bool              # silent in this phase (see NEGLIGIBLE_SHARE)
    output_share_1khz: float      # share of the output noise power at 1 kHz

    def density(self, f: np.ndarray) -> np.ndarray:
        f = np.asarray(f, float)
        fl = self.flicker_k_a2 / f ** self.flicker_exponent if self.flicker_k_a2 > 0 else 0.0
        return self.white_a2_hz + fl


@dataclass
class SizedDevice:
    device: NoiseDevice
    phases: dict                  # phase -> PhaseSize
    transfer: dict = field(repr=False)       # phase -> |H_k(f)| on the Sizing's sweep, V/A at the output

    @property
    def flicker_exponent(self) -> float:
        ks = [(p.flicker_k_a2, p.flicker_exponent) for p in self.phases.values() if p.flicker_k_a2 > 0]
        if not ks:
            return 1.0
        return float(sum(k * a for k, a in ks) / sum(k for k, _ in ks))


@dataclass
class Sizing:
    """Every device of one netlist at one corner, both phases; gains are the closed-loop
    |v(out)/v(in)| per phase, for referring output densities to the input."""
    devices: list                 # SizedDevice
    freq_hz: np.ndarray
    gain: dict                    # phase -> array
    output_density: dict          # phase -> onoise_spectrum^2, V^2/Hz
    meta: dict = field(default_factory=dict)

    def by_key(self) -> dict:
        return {s.device.key: s for s in self.devices}


def fit_phase(f: np.ndarray, white: np.ndarray, flicker: np.ndarray, share_1khz: float,
              negligible: bool, where: str) -> PhaseSize:
    """White as the median of its sized density, 1/f as a straight line in log-log."""
    if negligible:
        return PhaseSize(0.0, 0.0, 1.0, 0.0, True, share_1khz)
    if np.any(white <= 0) or not np.all(np.isfinite(white)):
        raise NoiseSizingError(f"{where}: non-positive or non-finite white density")
    w = float(np.median(white))
    k, alpha = 0.0, 1.0
    if flicker is not None and flicker[0] > FLICKER_NEGLIGIBLE * w:
        if np.any(flicker <= 0):
            raise NoiseSizingError(f"{where}: 1/f density not positive over the sweep")
        slope, icpt = np.polyfit(np.log(f), np.log(flicker), 1)
        k, alpha = float(np.exp(icpt)), float(-slope)
    sized = white + (flicker if flicker is not None else 0.0)
    fitted = w + (k / f ** alpha if k > 0 else 0.0)
    err = float(np.max(np.abs(10 * np.log10(fitted / sized))))
    if err > MAX_FIT_ERROR_DB:
        raise NoiseSizingError(f"{where}: white + K/f^a misses the sized density by {err:.2f} dB")
    return PhaseSize(w, k, alpha, err, False, share_1khz)


def read_sizing(run_dir: Path, devices: list[NoiseDevice], phases, instance: str) -> Sizing:
    run_dir = Path(run_dir)
    gain, out_density, sized = {}, {}, {d.key: {} for d in devices}
    transfers = {d.key: {} for d in devices}
    freq = None
    for p in phases:
        fg, g = _wrdata(run_dir / f"gain_{p}")
        raw = run_dir / f"noise_{p}.raw"
        if not raw.is_file():
            raise NoiseSizingError(f"{raw} missing")
        rr = RawRead(str(raw))
        names = rr.get_trace_names()
        lower = {n.lower(): n for n in names}

        def vec(name, rr=rr):
            return np.abs(np.real(np.asarray(rr.get_trace(name).get_wave())))
        f = vec(lower["frequency"])
        if not np.allclose(f, fg, rtol=1e-7):
            raise NoiseSizingError(f"{run_dir}: gain and noise sweeps differ")
        if freq is None:
            freq = f
        elif not np.allclose(freq, f, rtol=1e-7):
            raise NoiseSizingError(f"{run_dir}: the phases have different sweeps")
        total = vec(lower["onoise_spectrum"]) ** 2
        gain[p], out_density[p] = g, total
        at_1k = int(np.argmin(np.abs(np.log(f / 1e3))))
        for k, d in enumerate(devices):
            fh, h = _wrdata(run_dir / f"h_{p}_{k}")
            if not np.allclose(fh, f, rtol=1e-7):
                raise NoiseSizingError(f"{run_dir}: transfer sweep of {d.name} differs")
            contrib = np.zeros_like(f)
            flick = np.zeros_like(f)
            has_flicker = False
            for m in d.members:
                for t_name, f_name in _member_vectors(names, instance, m):
                    contrib += vec(t_name) ** 2
                    if f_name is not None:
                        flick += vec(f_name) ** 2
                        has_flicker = True
            negligible = bool(np.all(contrib < NEGLIGIBLE_SHARE * total))
            if not negligible and np.any(h <= 0):
                raise NoiseSizingError(f"{run_dir}: no transfer from {d.name} to the output")
            h2 = np.where(h > 0, h, 1.0) ** 2
            white = (contrib - flick) / h2
            fl = flick / h2 if has_flicker else None
            sized[d.key][p] = fit_phase(f, white, fl, float(contrib[at_1k] / total[at_1k]), negligible,
                                        f"{run_dir.name} {d.name} phase {p}")
            transfers[d.key][p] = h
    out = []
    for d in devices:
        sd = SizedDevice(d, sized[d.key], transfers[d.key])
        spread = [abs(ps.flicker_exponent - sd.flicker_exponent) for ps in sd.phases.values()
                  if ps.flicker_k_a2 > 0]
        if spread and max(spread) > MAX_EXPONENT_SPREAD:
            raise NoiseSizingError(f"{run_dir.name} {d.name}: 1/f exponent differs between phases by "
                                   f"{max(spread):.3f}")
        out.append(sd)
    return Sizing(out, freq, gain, out_density)


def write_table(sizing: Sizing, path_stem: Path, meta: dict) -> list[Path]:
    """The sizing table: device, phase, white PSD, 1/f coefficient and exponent, corner...
    as CSV (one row per device and phase) and JSON (with the members and nodes)."""
    rows = []
    for sd in sizing.devices:
        d = sd.device
        for p, ps in sd.phases.items():
            rows.append(dict(meta, device=d.name, model=d.model, plus=d.plus, minus=d.minus, gate=d.gate,
                             bulk=d.bulk, members=" ".join(d.members), phase=p, **asdict(ps)))
    csv_path, json_path = Path(f"{path_stem}.csv"), Path(f"{path_stem}.json")
    with csv_path.open("w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    json_path.write_text(json.dumps({"meta": meta, "units": "A^2/Hz; flicker_k_a2 is the 1/f density at 1 Hz",
                                     "rows": rows}, indent=1))
    return [csv_path, json_path]


_TABLE_DEVICE_KEYS = ("device", "model", "plus", "minus", "gate", "bulk", "members")
_TABLE_PHASE_KEYS = tuple(PhaseSize.__dataclass_fields__)


def read_table(path_stem: Path) -> Sizing:
    """A sizing table written by write_table, read back from its JSON: every device with
    each state's density (what the records are drawn from), the table's meta. The
    transfers, gains and output densities are not in the table: the Sizing has none
    (empty sweep). Refused unless every row holds every field, agrees with the meta, and
    every device has the same states, each once."""
    path = Path(f"{path_stem}.json")
    if not path.is_file():
        raise NoiseSizingError(f"{path} missing")
    data = json.loads(path.read_text())
    meta, rows = data.get("meta"), data.get("rows")
    if not isinstance(meta, dict) or not isinstance(rows, list) or not rows:
        raise NoiseSizingError(f"{path}: no meta or no rows")
    devices: dict = {}
    for i, r in enumerate(rows):
        missing = [k for k in (*meta, *_TABLE_DEVICE_KEYS, "phase", *_TABLE_PHASE_KEYS) if k not in r]
        if missing:
            raise NoiseSizingError(f"{path}: row {i} has no {missing}")
        if any(r[k] != v for k, v in meta.items()):
            raise NoiseSizingError(f"{path}: row {i} disagrees with the table's meta {meta}")
        d = NoiseDevice(r["device"], r["model"], r["plus"], r["minus"], r["gate"], r["bulk"],
                        tuple(r["members"].split()))
        phases = devices.setdefault(d, {})
        if r["phase"] in phases:
            raise NoiseSizingError(f"{path}: {d.name} phase {r['phase']} stands twice")
        phases[r["phase"]] = PhaseSize(*(r[k] for k in _TABLE_PHASE_KEYS))
    states = [sorted(p) for p in devices.values()]
    if any(s != states[0] for s in states):
        raise NoiseSizingError(f"{path}: the devices are not sized in the same states")
    return Sizing([SizedDevice(d, p, {}) for d, p in devices.items()], np.array([]), {}, {}, dict(meta))


# ------------------------------------------------------------------ records

def seed_for(*parts) -> np.random.SeedSequence:
    """A fixed seed from names (crc32, stable across runs and machines)."""
    return np.random.SeedSequence([zlib.crc32(str(p).encode()) for p in parts])


def flicker_record(n: int, dt_s: float, exponent: float, rng: np.random.Generator) -> np.ndarray:
    """Gaussian record with one-sided density 1/f^exponent (A^2/Hz at 1 Hz = 1), from the
    record's lowest frequency 1/(n dt) to its Nyquist frequency; no DC."""
    fs = 1.0 / dt_s
    f = np.fft.rfftfreq(n, dt_s)
    s = np.zeros_like(f)
    s[1:] = f[1:] ** -exponent
    # E|X_k|^2 = n fs S / 2 gives a variance of the integral of S (irfft scales by 1/n)
    x = np.sqrt(n * fs * s / 4) * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size))
    if n % 2 == 0:
        x[-1] = np.sqrt(n * fs * s[-1] / 2) * rng.standard_normal()
    return np.fft.irfft(x, n=n)


def white_record(n: int, dt_s: float, rng: np.random.Generator) -> np.ndarray:
    """Gaussian record with one-sided density 1 A^2/Hz up to the Nyquist frequency."""
    return rng.standard_normal(n) * math.sqrt(0.5 / dt_s)


def device_record(sd: SizedDevice, phase_of_sample: np.ndarray, phase_names: list, dt_s: float,
                  seed: np.random.SeedSequence) -> np.ndarray:
    """One device's noise current, A: a white and a 1/f record, each scaled at every sample
    to the density of the phase the clock is in (index into phase_names; -1 for the dead
    time, when every switch is off: the smaller of the phases' amplitudes)."""
    n = phase_of_sample.size
    rng_w, rng_f = (np.random.default_rng(s) for s in seed.spawn(2))
    white_amp = np.array([math.sqrt(sd.phases[p].white_a2_hz) for p in phase_names])
    flick_amp = np.array([math.sqrt(sd.phases[p].flicker_k_a2) for p in phase_names])
    white_amp = np.append(white_amp, white_amp.min())   # index -1: dead time
    flick_amp = np.append(flick_amp, flick_amp.min())
    out = white_amp[phase_of_sample] * white_record(n, dt_s, rng_w)
    if flick_amp.max() > 0:
        out += flick_amp[phase_of_sample] * flicker_record(n, dt_s, sd.flicker_exponent, rng_f)
    return out


# ------------------------------------------------------------------ clock edges

@dataclass(frozen=True)
class ClockStates:
    """The sized states of a two-phase clock through its edges: each phase's clock held at
    each of `levels_v` (descending, the first the full level) with the other phase's low.
    A switch's noise follows its conductance as its gate falls (4kT g), and stops when it is
    off: played at the full level until the clock crosses half the supply, a switch's noise
    current would still flow while the switch opens and after, straight into the gate
    capacitance it has just left (the charge the current-noise bench measures). Between
    levels a sample's density is interpolated linearly in the clock voltage; below the
    lowest level (the switch off) it is the lowest level's."""
    phases: tuple                 # ("p1", "p2"): phase k is clock k high
    levels_v: tuple               # descending; levels_v[0] is the clock's high level

    def __post_init__(self):
        lv = self.levels_v
        if len(self.phases) != 2 or len(lv) < 1 or any(b >= a for a, b in zip(lv, lv[1:])):
            raise NoiseSizingError(f"clock states need two phases and strictly descending levels, got "
                                   f"{self.phases} {lv}")

    def name(self, phase: str, k: int) -> str:
        return phase if k == 0 else f"{phase}_at_{self.levels_v[k]:.3f}v"

    def names(self) -> list:
        return [self.name(p, k) for p in self.phases for k in range(len(self.levels_v))]

    def levels(self) -> dict:
        """state name -> (clock 1 level, clock 2 level)."""
        out = {}
        for i, p in enumerate(self.phases):
            for k, v in enumerate(self.levels_v):
                out[self.name(p, k)] = (v, 0.0) if i == 0 else (0.0, v)
        return out

    def weights(self, clock_volts: list) -> tuple:
        """Per sample: two state indices into names() and the weight of the first (the
        density is w S[a] + (1 - w) S[b]). The phase is the clock that is higher."""
        v1, v2 = (np.asarray(v, float) for v in clock_volts)
        if v1.shape != v2.shape:
            raise NoiseSizingError("the two clock records differ in length")
        lv = np.asarray(self.levels_v)
        n_lv = lv.size
        branch = np.where(v1 >= v2, 0, 1)
        v = np.where(branch == 0, v1, v2)
        # k: the index of the highest level <= v (clipped to the ends)
        k = np.clip(np.searchsorted(-lv, -v, side="left"), 0, n_lv - 1)
        above = np.clip(k - 1, 0, n_lv - 1)
        span = lv[above] - lv[k]
        w = np.where(span > 0, (v - lv[k]) / np.where(span > 0, span, 1.0), 0.0)
        w = np.clip(w, 0.0, 1.0)
        w = np.where(v >= lv[0], 1.0, w)          # at or above the full level
        w = np.where(v < lv[-1], 0.0, w)          # below the lowest: the lowest
        base = branch * n_lv
        return base + above, base + k, w


@dataclass(frozen=True)
class EdgeWindows:
    """A record grid finer around given edges: a coarse step everywhere, and inside each
    window (per period: [start - pre, end + post] of each (start, end) edge) a fine step.
    What happens at an edge can then be resolved (a switch's noise sampled as it opens,
    over a few R_on C) without a fine step through the whole period."""
    period_s: float
    coarse_steps: int              # coarse samples a period
    edges_s: tuple                 # (start, end) of each edge within a period, seconds
    pre_s: float
    post_s: float
    fine_s: float                  # the fine step inside a window
    nest_fine_s: float = 0.0       # draw the windows' white noise at this finer step (nested)

    def window_times(self) -> np.ndarray:
        """The window samples of one period (seconds from the period's start), sorted: the
        middle of each fine step. None falls on an edge's corner: the clock's own
        breakpoints there, and this grid's repeated every period, would drift apart by
        rounding into a pair a few attoseconds apart, and the transient's step collapse (it
        did after 392 periods, with the grid on the corners)."""
        out = []
        for a, b in self.edges_s:
            lo, hi = a - self.pre_s, b + self.post_s
            n = int(round((hi - lo) / self.fine_s))
            if abs(n * self.fine_s - (hi - lo)) > 1e-6 * self.fine_s or n < 1:
                raise NoiseSizingError(f"window {(hi - lo) * 1e9:.4g} ns is no whole number of "
                                       f"{self.fine_s * 1e9:.4g} ns steps")
            if lo < 0 or hi > self.period_s:
                raise NoiseSizingError("an edge window crosses the period's boundary")
            out.append(lo + (np.arange(n) + 0.5) * self.fine_s)
        w = np.concatenate(out)
        if np.any(np.diff(np.sort(w)) <= 0):
            raise NoiseSizingError("edge windows overlap")
        return np.sort(w)

    def period_times(self) -> tuple[np.ndarray, np.ndarray]:
        """One period's sample times and which of them lie in a window."""
        w = self.window_times()
        coarse = np.arange(self.coarse_steps) * self.period_s / self.coarse_steps
        inside = np.zeros(coarse.size, bool)
        for a, b in self.edges_s:
            inside |= (coarse >= a - self.pre_s - 1e-15) & (coarse <= b + self.post_s + 1e-15)
        t = np.concatenate([coarse[~inside], w])
        is_w = np.concatenate([np.zeros((~inside).sum(), bool), np.ones(w.size, bool)])
        order = np.argsort(t)
        return t[order], is_w[order]


@dataclass
class RecordGrid:
    """The sample times of a played record and what the white noise needs of them: each
    sample's share of time (hhat: half the span to its neighbours) sets its variance,
    S / (2 hhat), so that the record's integral over any span has the variance S T / 2
    of white noise of one-sided density S, whatever the spacing."""
    times: np.ndarray
    in_window: np.ndarray
    coarse_s: float
    window_points: int = 0         # samples of each window (one a step), windows in order
    nest: int = 1                  # steps of the finest draw in one window step (nesting)

    @property
    def hhat(self) -> np.ndarray:
        t = self.times
        h = np.empty_like(t)
        h[1:-1] = (t[2:] - t[:-2]) / 2
        h[0] = t[1] - t[0]
        h[-1] = t[-1] - t[-2]
        return h

    @classmethod
    def uniform(cls, n: int, dt_s: float) -> "RecordGrid":
        return cls(np.arange(n) * dt_s, np.zeros(n, bool), dt_s)

    @classmethod
    def windowed(cls, w: EdgeWindows, periods: int) -> "RecordGrid":
        t1, is_w = w.period_times()
        t = (t1[None, :] + w.period_s * np.arange(periods)[:, None]).ravel()
        t = np.append(t, periods * w.period_s)
        finest = w.nest_fine_s or w.fine_s
        m = w.fine_s / finest
        if m < 1 - 1e-9 or abs(m - round(m)) > 1e-6:
            raise NoiseSizingError(f"{w.fine_s * 1e9:g} ns is no multiple of {finest * 1e9:g} ns")
        per_window = int(round((w.pre_s + w.post_s + (w.edges_s[0][1] - w.edges_s[0][0])) / w.fine_s))
        if any(abs((b - a) - (w.edges_s[0][1] - w.edges_s[0][0])) > 1e-15 for a, b in w.edges_s):
            raise NoiseSizingError("edge windows of unequal length")
        return cls(t, np.append(np.tile(is_w, periods), False), w.period_s / w.coarse_steps,
                   per_window, int(round(m)))

    def unit_white(self, rng: np.random.Generator) -> np.ndarray:
        """Unit-variance independent samples. Outside the windows from a stream of their own;
        inside, each sample (the middle of its step) is the normalised sum of a finer draw
        over its step, one draw a finest step. Grids that differ only in their windows' step
        (a multiple of the finest) then hold the same noise outside and the same draw,
        summed, inside."""
        rng_c, rng_w = (np.random.default_rng(s) for s in rng.bit_generator.seed_seq.spawn(2))
        z = np.empty(self.times.size)
        z[~self.in_window] = rng_c.standard_normal(int((~self.in_window).sum()))
        k = int(self.in_window.sum())
        if k:
            n_win, pts = k // self.window_points, self.window_points
            if n_win * pts != k:
                raise NoiseSizingError("window samples are no whole number of windows")
            fine = rng_w.standard_normal((n_win, pts, self.nest))
            z[self.in_window] = (fine.sum(axis=2) / math.sqrt(self.nest)).ravel()
        return z

    def white(self, rng: np.random.Generator) -> np.ndarray:
        """White noise of unit one-sided density on the grid."""
        return self.unit_white(rng) / np.sqrt(2 * self.hhat)

    def flicker(self, exponent: float, rng: np.random.Generator) -> np.ndarray:
        """1/f^exponent noise of unit density at 1 Hz, drawn on the coarse grid and
        interpolated (its power lies far below the coarse step's Nyquist frequency)."""
        n = int(math.ceil(self.times[-1] / self.coarse_s)) + 2
        x = flicker_record(n, self.coarse_s, exponent, rng)
        return np.interp(self.times, np.arange(n) * self.coarse_s, x)


def device_record_grid(sd: SizedDevice, state_a: np.ndarray, state_b: np.ndarray, weight_a: np.ndarray,
                       state_names: list, grid: RecordGrid, seed: np.random.SeedSequence) -> np.ndarray:
    """device_record_states on any RecordGrid (uniform or with edge windows)."""
    rng_w, rng_f = (np.random.default_rng(s) for s in seed.spawn(2))
    white = np.array([sd.phases[p].white_a2_hz for p in state_names])
    flick = np.array([sd.phases[p].flicker_k_a2 for p in state_names])
    w_dens = weight_a * white[state_a] + (1 - weight_a) * white[state_b]
    out = np.sqrt(w_dens) * grid.white(rng_w)
    if flick.max() > 0:
        f_dens = weight_a * flick[state_a] + (1 - weight_a) * flick[state_b]
        out += np.sqrt(f_dens) * grid.flicker(sd.flicker_exponent, rng_f)
    return out


def breakpoint_card(name: str, w: EdgeWindows) -> str:
    """A voltage source on a node of its own whose corners are one period's window samples,
    repeated every period: the simulator steps on each (a filesource sets no breakpoint, and
    the transient's largest step is the coarse one). The repeat runs from the first window
    sample to the same sample a period later, so no corner lies on a period's boundary: there
    phase 1's clock rises, and ngspice's pulse corner (td + tr + pw + k per) and a repeated
    corner at k per, rounded each its own way, drifted into a pair some 1e-21 s apart and the
    step collapsed (after 782-785 periods, a 1000-period record at tt, gains 1 and 10)."""
    t = w.window_times()
    pts = " ".join(f"{x:.6e} 0" for x in t)
    return f"{name} {name.lower()}_node 0 pwl({pts} {t[0] + w.period_s:.9e} 0) r={t[0]:.6e}"


# XSPICE's filesource reads a record line into a buffer of about 512 characters: in ngspice 45
# a line of 62 columns (528 characters) failed ("some error occured during reading the data
# values", then the transient's time step collapsed) where 60 (496) read. A record holds at
# most this many device columns (17 + 8 x 48 = 401 characters); more devices, more records.
FILESOURCE_MAX_COLUMNS = 48


def record_parts(n_devices: int) -> list[range]:
    """The device columns of each record file, FILESOURCE_MAX_COLUMNS at most."""
    return [range(i, min(i + FILESOURCE_MAX_COLUMNS, n_devices))
            for i in range(0, n_devices, FILESOURCE_MAX_COLUMNS)]


def write_record(path: Path, dt_s: float, columns: np.ndarray, times: np.ndarray | None = None) -> list[float]:
    """The filesource file: time and one column per device, each column written relative
    to its largest magnitude (4 decimals: a quantisation floor 90 dB under the record);
    returns the per-column scale for the filesource's amplscale. Samples every dt_s, or at
    `times` (a RecordGrid's)."""
    n, m = columns.shape
    if m > FILESOURCE_MAX_COLUMNS:
        raise NoiseSizingError(f"{m} columns in one record: filesource reads at most "
                               f"{FILESOURCE_MAX_COLUMNS} (record_parts)")
    scale = np.max(np.abs(columns), axis=0)
    scale[scale == 0] = 1.0
    norm = columns / scale
    t = np.arange(n) * dt_s if times is None else np.asarray(times, float)
    if t.size != n:
        raise NoiseSizingError(f"{t.size} times for {n} samples")
    fmt = "%.12e" + " %.4f" * m + "\n"
    with Path(path).open("w") as fh:
        for i in range(0, n, 65536):
            blk = np.column_stack([t[i:i + 65536], norm[i:i + 65536]])
            fh.write("".join(fmt % tuple(r) for r in blk))
    return [float(s) for s in scale]


def filesource_cards(devices: list[NoiseDevice], record: Path, amplscale: list[float],
                     part: int = 0) -> list[str]:
    """The filesource playing one record file; part k > 0 (record_parts) names its
    instance and model apart from the first's."""
    ports = " ".join(f"%id({d.plus} {d.minus})" for d in devices)
    zeros = " ".join("0" for _ in devices)
    scales = " ".join(f"{s:.9e}" for s in amplscale)
    model = RECORD_MODEL if part == 0 else f"{RECORD_MODEL}{part}"
    return ["* chopflow.noise_sources: one noise current per device, played from a fixed-seed record",
            f"anz{part or ''} [{ports}] {model}",
            f".model {model} filesource (file=\"{Path(record).resolve()}\" amploffset=[{zeros}] "
            f"amplscale=[{scales}] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]


# ------------------------------------------------------------------ clocks

def spice_pulse(t: np.ndarray, v1: float, v2: float, td: float, tr: float, tf: float, pw: float,
                per: float) -> np.ndarray:
    """The value of a SPICE PULSE(v1 v2 td tr tf pw per) source at times t."""
    t = np.asarray(t, float)
    tau = np.where(t < td, -1.0, np.mod(t - td, per))
    out = np.full(t.shape, float(v1))
    rise = (tau >= 0) & (tau < tr)
    out[rise] = v1 + (v2 - v1) * tau[rise] / tr
    high = (tau >= tr) & (tau < tr + pw)
    out[high] = v2
    fall = (tau >= tr + pw) & (tau < tr + pw + tf)
    out[fall] = v2 + (v1 - v2) * (tau[fall] - tr - pw) / tf
    return out


def phase_index(clock_voltages: list[np.ndarray], threshold_v: float) -> np.ndarray:
    """Index of the clock that is high at each sample (its phase), -1 where none is."""
    high = np.array([v > threshold_v for v in clock_voltages])
    if np.any(high.sum(axis=0) > 1):
        raise NoiseSizingError("two clock phases are high at once: the phases overlap")
    idx = np.full(high.shape[1], -1, dtype=int)
    for k in range(high.shape[0]):
        idx[high[k]] = k
    return idx


# ------------------------------------------------------------------ densities of a record

@dataclass
class Psd:
    freq_hz: np.ndarray
    density: np.ndarray           # one-sided, V^2/Hz
    segments: int
    segment_s: float


def uniform(raw: Path, trace: str, dt_s: float, start_s: float) -> np.ndarray:
    """The trace resampled on a uniform grid of step dt_s from start_s to the record's end."""
    r = read_traces(raw, [trace])
    t, v = r["time"], r[trace]
    if t[-1] <= start_s:
        raise ValueError(f"{raw}: record ends at {t[-1]:.4g} s, before {start_s:.4g} s")
    tu = start_s + np.arange(int(math.floor((t[-1] - start_s) / dt_s + 1e-6))) * dt_s
    return np.interp(tu, t, v)


def welch(records: list[np.ndarray], dt_s: float, segment_s: float) -> Psd:
    """Welch density (Hann, 50 % overlap, mean removed per segment) averaged over records
    of independent seeds, weighted by their segment counts."""
    from scipy.signal import welch as sp_welch
    nseg = int(round(segment_s / dt_s))
    total, count, f = None, 0, None
    for x in records:
        if x.size < nseg:
            raise ValueError(f"a record of {x.size} samples is shorter than one {nseg}-sample segment")
        f, p = sp_welch(x, fs=1 / dt_s, window="hann", nperseg=nseg, noverlap=nseg // 2, detrend="constant")
        k = 1 + (x.size - nseg) // (nseg - nseg // 2)
        total = p * k if total is None else total + p * k
        count += k
    return Psd(f, total / count, count, segment_s)


def band_mask(f: np.ndarray, lo_hz: float, hi_hz: float) -> np.ndarray:
    """The bins from lo_hz to hi_hz, both ends included (to rounding)."""
    return (f >= lo_hz * (1 - 1e-9)) & (f <= hi_hz * (1 + 1e-9))


def band_average(f: np.ndarray, density: np.ndarray, lo_hz: float, hi_hz: float) -> tuple[float, int]:
    m = band_mask(f, lo_hz, hi_hz)
    if m.sum() == 0:
        raise ValueError(f"no frequency bin in {lo_hz:g}-{hi_hz:g} Hz")
    return float(np.mean(density[m])), int(m.sum())


def interp_loglog(f_new: np.ndarray, f: np.ndarray, y: np.ndarray) -> np.ndarray:
    if f_new.min() < f[0] * (1 - 1e-9) or f_new.max() > f[-1] * (1 + 1e-9):
        raise ValueError(f"{f_new.min():g}-{f_new.max():g} Hz lies outside the sweep {f[0]:g}-{f[-1]:g} Hz")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(y)))


@lru_cache(maxsize=None)
def band_interval_db(records: int, record_s: float, segment_s: float, lo_hz: float, hi_hz: float,
                     trials: int = 400, seed: int = 7) -> tuple[float, float]:
    """The 2.5 and 97.5 percentiles, in dB, of the band-averaged Welch density of white
    Gaussian noise of unit density, for `records` records of record_s each and Welch
    segments of segment_s: how far one measurement of that length may fall from the true
    density. Fixed seed; the rate is the lowest that holds the band (the band and the
    segment set the statistics, not the rate)."""
    dt = 1.0 / (4 * hi_hz)
    rng = np.random.default_rng(seed)
    n = int(round(record_s / dt))
    err = []
    for _ in range(trials):
        psd = welch([white_record(n, dt, rng) for _ in range(records)], dt, segment_s)
        err.append(10 * math.log10(band_average(psd.freq_hz, psd.density, lo_hz, hi_hz)[0]))
    lo, hi = np.percentile(err, [2.5, 97.5])
    return float(lo), float(hi)


def chopped_density(sd: SizedDevice, phase: str, f_hz: np.ndarray, fchop_hz: float,
                    harmonics: int = 2001) -> np.ndarray:
    """A device's noise current density after ideal square-wave chopping at fchop_hz:
    sum over odd n of (2/(pi n))^2 (S(|f - n fchop|) + S(f + n fchop)). The white part
    passes unchanged; the 1/f part is read at the odd harmonics."""
    ps = sd.phases[phase]
    out = np.full(np.shape(f_hz), ps.white_a2_hz, dtype=float)
    if ps.flicker_k_a2 > 0:
        n = np.arange(1, harmonics + 1, 2)[:, None]
        fl = lambda x: ps.flicker_k_a2 / np.abs(x) ** ps.flicker_exponent  # noqa: E731
        out = out + np.sum(4 / (np.pi * n) ** 2 * (fl(f_hz - n * fchop_hz) + fl(f_hz + n * fchop_hz)), axis=0)
    return out
