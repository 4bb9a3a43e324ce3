"""Reduction of Magic's RC netlist to one the chopped transients can afford, proven
against the full network on the open-loop benches (chopflow.signoff.rc_proof).

Magic's resistance extraction (extresist) writes the op-amp as about 22,000 resistors and
8,500 capacitors on 13,700 nodes: every tile of every wire, tap ring and well. On it one
chopped period costs about 150 times the C-only view (a 30 us offset transient at tt:
705 CPU s against 4.8), and the noise and offset benches need hundreds of periods.

Two steps:
1. Parallel fingers joined where they lie together. Magic writes one card per finger, each
   with its own terminal nodes; netgen adds the fingers of one device back together (same
   model and size, same nets). Joining terminals is a short between points of a net:
   exact where the net carries no DC current (a gate: gates join whole), an approximation
   where it does, its error the IR drop between the points. So drains, sources and bodies
   join only among fingers whose terminals lie within JOIN_SPAN_UM of each other (Magic's
   .res.ext gives every node's position). Measured on the op-amp at tt against the full
   network (static offset, worst node of the operating point, resistors kept):
   every finger joined: 4.5 uV, 190 uV, 554; 20 um: 1.7 uV, 162 uV, 760; 10 um: 0.07 uV,
   60 uV, 1,326; 5 um: 0.24 uV, 53 uV, 2,222; none joined: 0, 0, 10,720. Joining every
   finger failed on the input pair (its source fingers sit at different points of the
   tail wire, and the pair turns a source difference 1:1 into input offset) and on the
   output stage (its 100 uA spreads its fingers' drains and sources over 0.15 mV).
2. Each net reduced exactly onto what is left (ports and device terminals): the Schur
   complement of its conductance matrix (Kron reduction; every DC resistance between kept
   nodes stays what it was, so the operating point and every IR drop are kept). A removed
   node's capacitors move to the kept nodes of its net by the elimination's own weights
   (its voltage per unit voltage of each kept node: the time-constant-equilibration rule
   of Sheehan, "TICER: realizable reduction of extracted RC circuits", section 3, taken to
   the whole net at once). Weights below CAP_WEIGHT_MIN are left out and the rest scaled to
   the whole capacitance: a node's charge goes to the terminals it is near, which keeps the
   capacitor count near the resistor count; no capacitance is lost.

The reduced nets are dense meshes among their terminals. ngspice's default solver (Sparse
1.3) factored such meshes at up to 16 times the C-only cost where KLU took 3.4 times (a
30 us offset transient at tt, every pair finger kept apart), so the netlist asks for KLU
itself (KLU_OPTION). At JOIN_SPAN_UM the same transient costs 1.6 times the C-only view's.

Where a step of the noise bench's chopped transient goes (blocks/chopper_opamp/view_cost.py,
tt, 40 periods after the 20 settling ones, one ngspice thread, ngspice's `acct`; run on the
reduction as it stands, CAP_WEIGHT_MIN 0.1, from the extraction of 9ef0757, before the tool
was committed): the schematic solves 164 equations at 55 us a Newton iteration (device load
41, LU 6), the C-only view 214 at 84, this view 561 (176 kept nodes and 75 MOS cards after the
bench's merge of identical fingers, about 5 model-internal nodes a card) at 354 us (load 173,
LU 132, solve 14). CPU s per simulated ms: schematic 5.3, C-only 6.3, this view 25.7 (24.4 in a
second run: one netlist's figure moved by up to 14 % between runs on a shared machine).

Cuts measured against the rc_proof step's limits (unchanged), none adopted: every finger
joined (36 cards, 13.6 CPU s/ms; offset 4.5 uV); spans of 15 and 20 um (node 154 and 162 uV,
offset 0.87 and 1.7 uV); terminals joined where the full network's operating-point voltages
(both phases) agree within 10-40 uV instead of by distance (offset 0.5-1.6 uV, DC gain
0.45 % at 10 uV; within 5 uV it passes with 100 cards, slower); bodies alone by that voltage
rule (20 uV passes at offset 0.84 uV with one card fewer; 60 uV: 1.7 uV); conductances of the
reduced meshes below 1 or 3 % of a node's total dropped (source stepping then failed);
resistors below 1 ohm shorted before the reduction (at most 4 of the 469 terminals would
meet, so the reduced netlist would barely shrink; not simulated); CAP_WEIGHT_MIN 0.2 and 0.25
(DC gain 0.24 %: fail). CAP_WEIGHT_MIN 0.3 passes (855 capacitors to 310; DC gain 0.138 %
against the 0.2 % limit, where 0.1 reads 0.092 %) for 8-14 % less time a Newton iteration
and 3-10 % less per simulated ms, inside the 14 % the same netlist moved between runs; it
is not adopted: the DC gain's difference moved 0.046 points with the capacitors' placement
alone, at 10 mHz where femtofarads should not matter, so its margin of 0.06 points may be
numerical, and the extraction names its subnodes differently from run to run.
The input pair is the bound: its source, drain and body terminals hold 28 of the 75 cards,
and a shift of one side's mean source voltage is input offset 1:1.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla
from scipy.cluster.hierarchy import fcluster, linkage
from scipy.sparse import csgraph

from chopflow import deck_check, ngspice

# a removed node's capacitance goes to the kept nodes carrying at least this share of it
# (on the op-amp 0.1 took the capacitors from 10,284 to 774; the proof holds GBW and phase
# margin to the full network's)
CAP_WEIGHT_MIN = 0.1
# finger terminals of one device within this of each other are joined (join_fingers)
JOIN_SPAN_UM = 10.0
# the reduced netlist asks ngspice for KLU (see above): a netlist-wide option, harmless to
# the rest of a bench (the C-only view's static offsets agree to 0.01 uV with either solver)
KLU_OPTION = ".options klu"
# a conductance this small against the node's own total is rounding, not a wire
RELATIVE_FLOOR = 1e-12

class ReductionError(ValueError):
    pass


def spice_value(text: str) -> float:
    try:
        return deck_check.spice_number(text)
    except ValueError:
        raise ReductionError(f"not a SPICE number: {text!r}") from None


@dataclass
class Network:
    """One subcircuit split into what the reduction keeps as it is and its R and C."""
    cell: str
    head: list                     # lines before the .subckt line
    subckt_line: str
    ports: list
    devices: list                  # cards other than R and C (their nodes are kept)
    device_nodes: set
    resistors: list                # (a, b, ohms)
    capacitors: list               # (a, b, farads)
    tail: list = field(default_factory=list)   # lines after .ends

    @property
    def kept(self) -> set:
        return set(self.ports) | self.device_nodes


def _positional_nodes(card: str) -> list:
    """The node tokens of an X or M card: between the name and the model (the last
    positional token), parameters (name=value) left out."""
    tok = [t for t in card.split() if "=" not in t]
    return tok[1:-1]


def parse(netlist_text: str, cell: str) -> Network:
    lines = netlist_text.splitlines()
    cards = ngspice.cards(netlist_text)
    head, start = [], None
    for i, l in enumerate(lines):
        t = l.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == cell.lower():
            start = i
            break
        head.append(l)
    if start is None:
        raise ReductionError(f"no .subckt {cell}")
    inside, sub, devices, res, caps, tail = False, None, [], [], [], []
    done = False
    for c in cards:
        t = c.split()
        if not t:
            continue
        h = t[0].lower()
        if not inside:
            if h == ".subckt" and len(t) > 1 and t[1].lower() == cell.lower():
                inside, sub = True, c
            continue
        if done:
            tail.append(c)
            continue
        if h.startswith(".ends"):
            done = True
            continue
        if h[0] == "r":
            if len(t) < 4:
                raise ReductionError(f"resistor card without a value: {c}")
            ohms = spice_value(t[3])
            if ohms <= 0:
                raise ReductionError(f"resistor of {ohms} ohm: {c}")
            res.append((t[1], t[2], ohms))
        elif h[0] == "c":
            if len(t) < 4:
                raise ReductionError(f"capacitor card without a value: {c}")
            caps.append((t[1], t[2], spice_value(t[3])))
        else:
            devices.append(c)
    if sub is None or not done:
        raise ReductionError(f"no complete .subckt {cell}")
    dev_nodes = set()
    for c in devices:
        if c.split()[0][0].lower() in "xm":
            dev_nodes.update(_positional_nodes(c))
        elif not c.startswith("."):
            raise ReductionError(f"card kind not handled by the reduction: {c}")
    return Network(cell, head, sub, sub.split()[2:], devices, dev_nodes, res, caps, tail)


@dataclass
class Reduced:
    text: str
    resistors_in: int
    resistors_out: int
    capacitors_in: int
    capacitors_out: int
    nodes_in: int
    nodes_out: int
    merged_terminals: int          # finger terminals joined into their device's one
    groups: int                    # devices (parallel fingers) after grouping
    dropped_floating_caps_f: float  # on wire islands no device or port reaches
    dropped_internal_caps_f: float  # both ends moved onto one node: a capacitor inside a wire


_LAYOUT_PARAMS = {"ad", "as", "pd", "ps", "nrd", "nrs"}


def base_net(node: str) -> str:
    """The net of an extresist node: `tail.n5`, `tail.t3` and `tail` are all net tail."""
    return node.split(".", 1)[0]


def finger_groups(devices: list) -> dict:
    """Parallel fingers: cards of one model and size whose terminals sit on the same nets
    (a fet's drain and source in either order), the devices netgen joins when it adds
    parallel widths. key -> [(card index, {role: node})]."""
    groups: dict = {}
    for idx, c in enumerate(devices):
        tok = c.split()
        if tok[0][0].lower() not in "xm":
            continue
        nodes = _positional_nodes(c)
        model = [t for t in tok if "=" not in t][-1].lower()
        params = tuple(sorted(t.lower() for t in tok if "=" in t and t.split("=")[0].lower() not in _LAYOUT_PARAMS))
        roles = {f"n{k}": n for k, n in enumerate(nodes)}
        if "fet" in model and len(nodes) == 4:
            d, g, s_, b = nodes
            if base_net(d) > base_net(s_):            # drain and source in net order
                d, s_ = s_, d
            roles = {"ds_lo": d, "g": g, "ds_hi": s_, "b": b}
        key = (model, params) + tuple(base_net(roles[r]) for r in sorted(roles))
        groups.setdefault(key, []).append((idx, roles))
    return groups


def _laplacians(resistors: list) -> dict:
    """net -> (node names, conductance Laplacian as csr)."""
    by_net: dict = {}
    for a, b, ohms in resistors:
        if base_net(a) != base_net(b):
            raise ReductionError(f"a resistor joins two nets: {a} {b}")
        if a != b:
            by_net.setdefault(base_net(a), []).append((a, b, 1.0 / ohms))
    out = {}
    for name, res in by_net.items():
        nodes = sorted({n for a, b, _ in res for n in (a, b)})
        idx = {n: k for k, n in enumerate(nodes)}
        n = len(nodes)
        rows = [idx[a] for a, b, _ in res] + [idx[b] for a, b, _ in res]
        cols = [idx[b] for a, b, _ in res] + [idx[a] for a, b, _ in res]
        vals = [-g for *_, g in res] * 2
        lap = sp.coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsr()
        out[name] = (nodes, lap - sp.diags(np.asarray(lap.sum(axis=1)).ravel()))
    return out


def _schur(nodes: list, lap, kept: set) -> tuple[list, np.ndarray, dict]:
    """The net's conductance matrix reduced onto its kept nodes (exact at DC), and for each
    eliminated node its voltage per unit voltage of each kept node (the weights its
    capacitance is moved by). Nodes of an island that reaches no kept node get none."""
    keep = [k for k, x in enumerate(nodes) if x in kept]
    drop = [k for k, x in enumerate(nodes) if x not in kept]
    weights: dict = {}
    if not keep:
        return [], np.zeros((0, 0)), weights
    lkk = lap[keep][:, keep].toarray()
    if drop:
        sub = lap[drop][:, drop]
        lik = lap[drop][:, keep].toarray()
        ncomp, comp = csgraph.connected_components(sub != 0, directed=False)
        reach = np.zeros(ncomp, bool)
        np.logical_or.at(reach, comp, np.abs(lik).sum(axis=1) > 0)
        live = reach[comp]
        sel = np.flatnonzero(live)
        if sel.size:
            w = -spla.splu(sub[sel][:, sel].tocsc()).solve(lik[sel])
            lkk = lkk + lap[keep][:, [drop[i] for i in sel]].toarray() @ w
            for r, i in enumerate(sel):
                row = w[r]
                nz = np.flatnonzero(np.abs(row) > 1e-15)
                weights[nodes[drop[i]]] = {nodes[keep[j]]: float(row[j]) for j in nz}
    return [nodes[k] for k in keep], lkk, weights


def _renamed(card: str, rn) -> str:
    tok = card.split()
    if tok[0][0].lower() in "xm":
        k = len(_positional_nodes(card))
        tok = [tok[0]] + [rn(t) for t in tok[1:1 + k]] + tok[1 + k:]
        return " ".join(tok)
    return card


def res_ext_positions(res_ext_text: str, unit_um: float) -> dict:
    """node -> (x, y) in um from extresist's .res.ext (`rnode "name" R C x y type`)."""
    out = {}
    for line in res_ext_text.splitlines():
        if line.startswith("rnode "):
            t = line.split()
            out[t[1].strip('"')] = (float(t[4]) * unit_um, float(t[5]) * unit_um)
    return out


def join_fingers(net: Network, positions: dict, span_um: float) -> dict:
    """Parallel fingers (finger_groups) joined: old node -> the node it joins. Gates join
    whole (a gate net carries no DC current: joining its nodes moves no DC voltage); a
    drain, source or body joins the fingers' terminals that lie within span_um of each
    other (complete linkage on their positions): the IR drop between two terminals of one
    net grows with the wire between them."""
    rename: dict = {}
    ports = set(net.ports)
    for members in finger_groups(net.devices).values():
        if len(members) < 2:
            continue
        first = members[0][1]
        for role in first:
            terms = [t for t in dict.fromkeys(m[1][role] for m in members) if t not in ports]
            if len({base_net(t) for t in terms}) != 1 or len(terms) < 2:
                continue
            if role == "g" or span_um == float("inf"):
                for t in terms[1:]:
                    rename[t] = terms[0]
                continue
            missing = [t for t in terms if t not in positions]
            if missing:
                raise ReductionError(f"no position for {missing[:3]} (the .res.ext beside the netlist)")
            xy = np.array([positions[t] for t in terms])
            if span_um <= 0:
                continue
            labels = fcluster(linkage(xy, "complete"), span_um, "distance")
            head: dict = {}
            for t, lab in zip(terms, labels):
                if lab in head:
                    rename[t] = head[lab]
                else:
                    head[lab] = t
    return rename


def reduce(netlist_text: str, cell: str, positions: dict, span_um: float = None,
           cap_weight_min: float = None, floor: float = RELATIVE_FLOOR) -> Reduced:
    """Parallel fingers joined (join_fingers), then each net's resistor network reduced
    exactly onto the ports and the devices' terminals (the Schur complement of its
    conductance matrix); a removed node's capacitors go to the kept nodes of its net by
    the same elimination's weights, those below cap_weight_min left out and the rest
    scaled to the whole capacitance."""
    span_um = JOIN_SPAN_UM if span_um is None else span_um
    cap_weight_min = CAP_WEIGHT_MIN if cap_weight_min is None else cap_weight_min
    net = parse(netlist_text, cell)
    rename = join_fingers(net, positions, span_um)

    def rn(n):
        return rename.get(n, n)
    devices = [_renamed(c, rn) for c in net.devices]
    kept = set(net.ports) | {rn(n) for n in net.device_nodes}
    resistors = [(rn(a), rn(b), o) for a, b, o in net.resistors]
    nodes_in = len({n for a, b, _ in net.resistors for n in (a, b)} | net.kept)
    weights: dict = {}
    out_r = []
    for name, (nodes, lap) in _laplacians(resistors).items():
        names, lkk, w = _schur(nodes, lap, kept)
        for node, wt in w.items():
            if cap_weight_min > 0:
                top = max(wt.values())
                wt = {k: x for k, x in wt.items() if x >= min(cap_weight_min, top)}
                tot = sum(wt.values())
                wt = {k: x / tot for k, x in wt.items()}
            weights[node] = wt
        for i in range(len(names)):
            for j in range(i + 1, len(names)):
                gij = -lkk[i, j]
                if gij > floor * max(lkk[i, i], lkk[j, j]):
                    out_r.append((names[i], names[j], 1.0 / gij))
    for k in kept:
        weights.setdefault(k, {k: 1.0})
    caps: dict = {}
    floating = internal = 0.0
    for a, b, f in net.capacitors:
        a, b = rn(a), rn(b)
        wa, wb = weights.get(a), weights.get(b)
        if wa is None or wb is None:
            floating += f
            continue
        for ka, xa in wa.items():
            for kb, xb in wb.items():
                if ka == kb:
                    internal += f * xa * xb
                    continue
                key = (ka, kb) if ka < kb else (kb, ka)
                caps[key] = caps.get(key, 0.0) + f * xa * xb
    out_c = sorted((a, b, f) for (a, b), f in caps.items() if f > 0)
    out_r.sort()
    lines = list(net.head) + [f"* chopflow.signoff.rc_reduce: {len(out_r)} resistors and {len(out_c)} capacitors "
                              f"for Magic's {len(net.resistors)} and {len(net.capacitors)}; the dense terminal "
                              f"meshes want KLU", KLU_OPTION, net.subckt_line] + devices
    lines += [f"R{k} {a} {b} {ohms:.12g}" for k, (a, b, ohms) in enumerate(out_r)]
    lines += [f"C{k} {a} {b} {f * 1e15:.9g}f" for k, (a, b, f) in enumerate(out_c)]
    lines += [".ends"] + list(net.tail)
    nodes_out = len({n for a, b, _ in out_r for n in (a, b)} | kept)
    return Reduced("\n".join(lines) + "\n", len(net.resistors), len(out_r), len(net.capacitors), len(out_c),
                   nodes_in, nodes_out, len(rename), len(finger_groups(net.devices)), floating, internal)


def reduce_file(src: Path, dst: Path, cell: str, positions: dict) -> Reduced:
    r = reduce(Path(src).read_text(), cell, positions)
    Path(dst).write_text(r.text)
    return r
