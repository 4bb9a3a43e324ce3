"""What the wires the current-noise bench leaves quiet leave out of use case 2's input current noise.

The current-noise bench plays the extracted (RC) view with the view's wires quiet (noisy=0,
noise.quiet_wires) but for those whose two ends lie on the input switches' paths (its
keep_nets: the pins and the pair's gates), which play their noise like devices. What an edge
moves into the input is the input switch's thermal noise sampled on C_IN (Kusuda, "Analysis of
input current noise and even-order harmonic folding in chopper op-amps", section II, eq. 5).
The wires between the input pin and the switch, and between the switch and the pair's gates,
are in series with the switch's channel in the loop that charges C_IN: at the two nodes it
joins, a wire network is one resistor of its effective resistance R_w, and its noise there is
4kT R_w. Both noises then reach C_IN through one transfer (the loop's, quiet wires and all:
a quiet wire keeps its resistance), so their shares of the sampled variance stand as their
densities do.

Which part of R_w is left out. Drive a unit current through the network's two nodes: wire k
carries i_k. By reciprocity a noise voltage e_k in series with wire k appears across the two
nodes as e_k i_k, and the wires' noises are independent, so the network's noise there is
4kT sum_k R_k i_k^2, and the sum over all wires is R_w (the power the unit current spends).
Each wire holds its part R_k i_k^2 of R_w; the quiet ones' parts sum to R_w,quiet and the
played ones' to R_w,played, and the two make R_w exactly. That split is the reduction used
here. Shorting the played wires and reading the quiet ones' effective resistance would read
no more than R_w,quiet, and in general less (of all the ways a unit current can flow through
the quiet wires, the one spending least in them is what that reading gives, and the network's
own need not be it): the wrong side for a bound. R_w less the played wires' effective
resistance with the quiet ones shorted reads no less than R_w,quiet (the same argument for the
played wires); the split lies between, and is exact.

With the switch's noise written as a series voltage of density 4kT R_n, the played copy
holds R_n + R_w,played of the path's R_n + R_w, and the played term falls short of the
path's whole term by

    10 log10((R_n + R_w) / (R_n + R_w,played)) = 10 log10(1 + R_w,quiet / (R_n + R_w,played)) dB

(with nothing played, 10 log10(1 + R_w / R_n): the figure for every wire quiet, reported
beside it as the reason the paths' wires are played).

R_n, the switch's noise resistance, is the R_on of the played share kT/C x R_on / (R_on + R_w)
when the channel is a plain resistor. The sky130 switch is not one: at tt, full on, 1/gds is
1.30 kOhm, the loop sees 1.61 kOhm (an AC current across the switch against an AC voltage in
series with it, read at the pair gate), and its noise is 4kT x 1.39 kOhm (the same loop's
.noise). So R_n is read from ngspice itself: in a copy of the schematic each input switch gets
a noisy test resistor R_TEST_OHM in series at its pin side, and .noise in each static phase
gives, per switch on, the ratio of its own contribution to its test resistor's across the pair
gates (both pass through one transfer; the ratio must hold flat over the sweep within
FLATNESS_MAX): R_n = R_TEST_OHM x that ratio. 1/gds from the same .op is reported beside it
(R_on), and checks that each switch is read in the phase it is on in.

The figure is meant as a bound: the switch samples as it opens, its resistance and with it its
noise resistance rising through the edge, so the quiet wires' share of what it samples should
be at most their share at full on, where R_n is read; and it is reckoned against the switches'
term alone, not the whole current noise.

The netlist read is the one the bench simulates (its quiet copy): a wire is quiet where the
bench's own reading (noise_sources.find_devices) finds it noiseless, played where it finds it a
noise device. For each input switch (the schematic's INPUT_SWITCHES, found in the view by their
nets): R_w from the input pin (the port node) to the switch's pin-side terminal, plus from its
gate-side terminal to the pair's gate terminals (the devices the pair gate net drives), each
split as above. A switch split into fingers on separate subnodes has its terminal subnodes
taken as one node (shorted); shorting can only lower a network's resistance, so with fingers
R_w would be read low (the view holds one card a switch: no such case now).

The bound, the largest of the paths over switches and corners, must not lie past
ALLOWANCE_SHARE of the width of the estimator's 95 % interval (current_noise_bench's
estimator_interval_db for the form the extracted step runs): a part of the term that small
is lost in the estimator's own scatter. The caller passes that interval in: this module
imports none of the step modules that would import it.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla
from scipy.sparse import csgraph

from chopflow import ngspice
from chopflow import noise_sources as ns
from chopflow.signoff import rc_reduce

from . import benches

CELL = benches.CELL
# the schematic's input switches (current_noise_bench.INPUT_SWITCHES; tests hold the two equal)
INPUT_SWITCHES = tuple(f"xmchop_in{k}" for k in (1, 2, 3, 4))
# the clock nets, in the order of benches.STATIC_PHASES' levels
CLOCK_NETS = ("phi1", "phi2")
# the share of the estimator's 95 % interval width the left-out part may take
ALLOWANCE_SHARE = 0.1
# a switch read on in its phase conducts at least this many times more than in the other:
# less, and the phase a switch was read in is not the one it is on in
ON_OFF_RATIO_MIN = 1e3
# the test resistor in series with each switch: no DC flows in it (the switch's drain and
# source sit at one voltage), so the operating point is the bench's
R_TEST_OHM = 100.0
# the .noise sweep: from above the switch's 1/f (none: no drain current) to about 19 times
# the R_on C_IN pole (53 MHz), which holds 97 % of the sampled variance
NOISE_SWEEP = "dec 10 1e5 1e9"
# the ratio's largest spread over the sweep (max / min - 1): a switch and a resistor in series
# share one transfer while the switch is a two-terminal resistor; its own capacitances part
# them at the top of the sweep (the inn-side pair at tt: 0.1 % at 300 MHz, 1.8 % at 1 GHz)
FLATNESS_MAX = 0.05


class WireBoundError(ValueError):
    pass


# ------------------------------------------------------------------ the wires' resistance

def wire_parts(resistors: list, a_nodes, b_nodes) -> tuple[float, list]:
    """The resistance between node set a and node set b of a resistor network
    (resistors: (node, node, ohms)), each set's nodes shorted together, and each resistor's
    part of it, R_k i_k^2 for a unit current through the two sets (the parts sum to the
    resistance): unit voltage on a, zero on b, the network's Laplacian solved for the rest.
    A node in both sets gives 0 (they are one node). No resistor path: WireBoundError."""
    a, b = set(a_nodes), set(b_nodes)
    if not a or not b:
        raise WireBoundError("an empty node set has no resistance to anything")
    for x, y, ohms in resistors:
        if not (isinstance(ohms, (int, float)) and math.isfinite(ohms) and ohms > 0):
            raise WireBoundError(f"resistor {x} {y} of {ohms} ohm")
    if a & b:
        return 0.0, [0.0] * len(resistors)

    # each set one node
    def merged(n):
        return "\0a" if n in a else "\0b" if n in b else n
    ends = [(merged(x), merged(y), 1.0 / ohms) for x, y, ohms in resistors]
    edges = [e for e in ends if e[0] != e[1]]
    nodes = sorted({n for x, y, _ in edges for n in (x, y)} | {"\0a", "\0b"})
    idx = {n: k for k, n in enumerate(nodes)}
    n = len(nodes)
    rows = [idx[x] for x, _, _ in edges] + [idx[y] for _, y, _ in edges]
    cols = [idx[y] for _, y, _ in edges] + [idx[x] for x, _, _ in edges]
    adj = sp.coo_matrix(([g for *_, g in edges] * 2, (rows, cols)), shape=(n, n)).tocsr()
    ia, ib = idx["\0a"], idx["\0b"]
    _, comp = csgraph.connected_components(adj, directed=False)
    if comp[ia] != comp[ib]:
        raise WireBoundError(f"no resistor path between {sorted(a)} and {sorted(b)}")
    live = np.flatnonzero(comp == comp[ia])
    lap = (sp.diags(np.asarray(adj.sum(axis=1)).ravel()) - adj).tocsr()[live][:, live]
    pos = {int(k): j for j, k in enumerate(live)}
    ja, jb = pos[ia], pos[ib]
    inner = [j for j in range(len(live)) if j not in (ja, jb)]
    v_live = np.zeros(len(live))
    v_live[ja] = 1.0
    if inner:
        rhs = -lap[inner][:, [ja]].toarray().ravel()
        sub = lap[inner][:, inner].tocsc()
        v_live[inner] = spla.spsolve(sub, rhs) if len(inner) > 1 else rhs / sub[0, 0]
    current = float(lap[[ja]].dot(v_live)[0])
    if not (math.isfinite(current) and current > 0):
        raise WireBoundError(f"no current between {sorted(a)} and {sorted(b)} at unit voltage ({current})")
    # a node off the live part carries no current: its voltage is that of nothing, 0 will do
    v = np.zeros(n)
    v[live] = v_live
    parts = [0.0 if x == y else float(g * (v[idx[x]] - v[idx[y]]) ** 2 / current ** 2) for x, y, g in ends]
    r_ohm = 1.0 / current
    if not math.isclose(sum(parts), r_ohm, rel_tol=1e-6):
        raise WireBoundError(f"the wires' parts sum to {sum(parts):.9g} ohm of {r_ohm:.9g} between "
                             f"{sorted(a)} and {sorted(b)}: the network was not solved")
    return r_ohm, parts


def effective_resistance(resistors: list, a_nodes, b_nodes) -> float:
    """The resistance between node set a and node set b (wire_parts)."""
    return wire_parts(resistors, a_nodes, b_nodes)[0]


def _net(node: str) -> str:
    return node.split(".", 1)[0]


def schematic_switches(schematic_netlist: Path) -> tuple[dict, dict]:
    """switch name -> (its device in the schematic, pin net, gate-side net); and per
    gate-side net the pair's net keys: the devices (other than the switches) whose gate it is."""
    sch, _ = ns.find_devices(schematic_netlist, CELL)
    ports = {p.lower() for p in ngspice.subckt_ports(schematic_netlist, CELL)}
    out, pairs = {}, {}
    for name in INPUT_SWITCHES:
        found = [d for d in sch if name in d.members]
        if len(found) != 1:
            raise WireBoundError(f"the schematic has {len(found)} devices named {name}")
        d = found[0]
        pin = [x for x in (d.plus, d.minus) if x.lower() in ports]
        if len(pin) != 1:
            raise WireBoundError(f"{name}: {len(pin)} of its drain and source on the block's pins "
                                 f"({d.plus}, {d.minus})")
        gate_net = d.minus if pin[0] == d.plus else d.plus
        out[name] = (d, pin[0], gate_net)
    keys = {d.net_key for d, _, _ in out.values()}
    for _, _, g in out.values():
        pair = {d.net_key for d in sch if d.gate == g and d.net_key not in keys}
        if not pair:
            raise WireBoundError(f"no device of the schematic has its gate on {g}: no pair to sample on")
        pairs[g] = pair
    return out, pairs


def wires(netlist: Path) -> tuple:
    """The view's wires and devices as the bench plays them: (net, wires, devices), net the
    parsed subcircuit (rc_reduce.Network), wires a list of (card name, node, node, ohms,
    quiet) in net.resistors' order, quiet where noise_sources.find_devices (the bench's own
    reading) finds the wire noiseless, played where it finds it a noise device."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise WireBoundError(f"{netlist} missing: the current-noise bench writes the copy it plays "
                             "(from the extract step's reduced RC view)")
    try:
        text = netlist.read_text()
        net = rc_reduce.parse(text, CELL)
        devices, noiseless = ns.find_devices(netlist, CELL)
        cards = ns.subckt_cards(text, CELL)
    except (rc_reduce.ReductionError, ns.NoiseSizingError, ValueError) as e:
        raise WireBoundError(f"{netlist}: {e}") from None
    if not net.resistors:
        raise WireBoundError(f"{netlist}: no resistor inside {CELL}: not an RC view")
    names = [c.split()[0].lower() for c in cards if c.split()[0].lower().startswith("r")]
    if len(names) != len(net.resistors) or len(set(names)) != len(names):
        raise WireBoundError(f"{netlist}: {len(names)} resistor cards ({len(set(names))} names) against "
                             f"{len(net.resistors)} resistors read")
    for c in cards:
        flags = [t for t in c.split() if "noisy" in t.lower()]
        if c.split()[0].lower().startswith("r") and any(not re.fullmatch(r"noisy=[01]", t, re.I) for t in flags):
            raise WireBoundError(f"{netlist}: a wire's noise flag is neither noisy=0 nor noisy=1: {c}")
    quiet = set(noiseless)
    played = {m for d in devices if d.model == "resistor" for m in d.members}
    out = []
    for name, (x, y, ohms) in zip(names, net.resistors):
        if (name in quiet) == (name in played):
            raise WireBoundError(f"{netlist}: wire {name} read {'both' if name in quiet else 'neither'} quiet "
                                 "and played")
        out.append((name, x, y, ohms, name in quiet))
    return net, out, devices


def _side(wire_list: list, a, b) -> tuple[float, float, float, list]:
    """(R_w, R_w,quiet, R_w,played, the quiet wires carrying a part: (name, ohm of R_w),
    largest first)."""
    r, parts = wire_parts([(x, y, ohms) for _, x, y, ohms, _ in wire_list], a, b)
    quiet = sorted(((w[0], p) for w, p in zip(wire_list, parts) if w[4] and p > 0), key=lambda q: -q[1])
    played = sum((p for w, p in zip(wire_list, parts) if not w[4]), 0.0)
    return r, sum((p for _, p in quiet), 0.0), played, quiet


def wire_paths(netlist: Path, schematic_netlist: Path) -> dict:
    """switch -> its pin, gate-side net, terminal subnodes, and the wires' effective
    resistances in the netlist the bench plays (r_w_pin_ohm: pin to pin-side terminals;
    r_w_gate_ohm: gate-side terminals to the pair's gate terminals; r_w_ohm their sum), each
    split into the quiet wires' part (r_w_quiet_*_ohm) and the played ones' (r_w_played_ohm);
    quiet_wires: the quiet wires on the path, each with its part in ohm, largest first."""
    net, wire_list, rc = wires(netlist)
    switches, pairs = schematic_switches(schematic_netlist)
    ports = set(net.ports)
    out = {}
    for name, (d, pin, gate_net) in switches.items():
        if pin not in ports:
            raise WireBoundError(f"{netlist}: {CELL} has no pin {pin}")
        fingers = [x for x in rc if x.net_key == d.net_key]
        if not fingers:
            raise WireBoundError(f"{netlist}: input switch {name} ({d.net_key}) not found")
        pin_t = sorted({t for f in fingers for t in (f.plus, f.minus) if _net(t) == pin})
        gate_t = sorted({t for f in fingers for t in (f.plus, f.minus) if _net(t) == gate_net})
        pair_t = sorted({x.gate for x in rc if x.net_key in pairs[gate_net]})
        if not pin_t or not gate_t:
            raise WireBoundError(f"{netlist}: {name} has no terminal on {pin if not pin_t else gate_net}")
        if not pair_t:
            raise WireBoundError(f"{netlist}: no pair device on {gate_net} "
                                 f"(the schematic's {sorted(pairs[gate_net])})")
        try:
            r_pin, q_pin, p_pin, quiet_pin = _side(wire_list, [pin], pin_t)
            r_gate, q_gate, p_gate, quiet_gate = _side(wire_list, gate_t, pair_t)
        except WireBoundError as e:
            raise WireBoundError(f"{netlist}: {name}: {e}") from None
        out[name] = dict(pin=pin, gate_net=gate_net, fingers=len(fingers), pin_terminals=pin_t,
                         gate_terminals=gate_t, pair_gate_terminals=pair_t, r_w_pin_ohm=r_pin,
                         r_w_gate_ohm=r_gate, r_w_ohm=r_pin + r_gate, r_w_quiet_pin_ohm=q_pin,
                         r_w_quiet_gate_ohm=q_gate, r_w_quiet_ohm=q_pin + q_gate,
                         r_w_played_ohm=p_pin + p_gate,
                         quiet_wires=sorted(quiet_pin + quiet_gate, key=lambda q: -q[1]))
    return out


def wire_counts(netlist: Path) -> dict:
    """{quiet, played}: how many of the view's wires the bench plays quiet and noisy."""
    _, wire_list, _ = wires(netlist)
    quiet = sum(w[4] for w in wire_list)
    return dict(quiet=quiet, played=len(wire_list) - quiet)


# ------------------------------------------------------------------ the switches' noise resistance

def on_phase(gate_net: str) -> str:
    """The static phase (benches.STATIC_PHASES) in which a switch driven by gate_net is on."""
    if gate_net not in CLOCK_NETS:
        raise WireBoundError(f"switch gate on {gate_net}: not one of the clocks {CLOCK_NETS}")
    k = CLOCK_NETS.index(gate_net)
    on = [p for p, levels in benches.STATIC_PHASES.items() if levels[k] == max(levels)]
    if len(on) != 1:
        raise WireBoundError(f"{len(on)} static phases hold {gate_net} high")
    return on[0]


def _instance(name: str, model: str) -> str:
    return f"m.xdut.{name}.m{model}"


def _test_resistor(name: str) -> str:
    return f"rt_{name}"


def with_test_resistors(schematic_text: str, switches: dict) -> str:
    """The schematic with R_TEST_OHM in series at each input switch's pin side: the switch's
    pin terminal moved to a node of its own, the resistor from the pin to it."""
    lines, inside, done = [], False, set()
    for line in schematic_text.splitlines():
        tok = line.split()
        head = tok[0].lower() if tok else ""
        if head == ".subckt" and len(tok) > 1 and tok[1].lower() == CELL:
            inside = True
        elif inside and head.startswith(".ends"):
            lines += [f"{_test_resistor(n)} {pin} {pin}_{n} {R_TEST_OHM:g}" for n, (_, pin, _) in switches.items()]
            inside = False
        elif inside and head in switches:
            _, pin, _ = switches[head]
            where = [k for k in (1, 3) if len(tok) > 4 and tok[k] == pin]
            if len(where) != 1:
                raise WireBoundError(f"{head}: its card does not hold {pin} once as drain or source: {line}")
            tok[where[0]] = f"{pin}_{head}"
            line = " ".join(tok)
            done.add(head)
        lines.append(line)
    missing = set(switches) - done
    if missing:
        raise WireBoundError(f"no card for {sorted(missing)} in the schematic")
    return "\n".join(lines) + "\n"


def switch_deck(netlist: Path, corner: str, switches: dict) -> str:
    """.op and .noise in each static phase, the closed loop at the input common mode (the DC
    point of use case 2's bench: no DC current in R_S or the feedback): each switch's gds,
    and the switches' and test resistors' contributions to the noise across the pair gates
    (where the edge samples it; at the output the inn-side pair parted 18 % above 300 MHz,
    where the loop has let go and the switch's own capacitances carry what is left)."""
    gates = sorted({g for _, _, g in switches.values()})
    if len(gates) not in (1, 2):
        raise WireBoundError(f"the switches drive {len(gates)} gate nets: {gates}")
    out = ",".join(f"xdut.{g}" for g in reversed(gates))
    lines = [".control", "option sparse"]
    for k, phase in enumerate(benches.STATIC_PHASES):
        if k:
            lines.append(benches.static_phase_alters(phase))
        lines.append("op")
        for name, (d, _, _) in switches.items():
            lines.append(f"let {name}_gds = @{_instance(name, d.model)}[gds]")
            lines.append(f'echo "FIGURE {name}_gds_{phase} $&{name}_gds"')
        vecs = [f"onoise.{_instance(n, d.model)} onoise_r.xdut.{_test_resistor(n)}"
                for n, (d, _, _) in switches.items() if on_phase(d.gate) == phase]
        lines += [f"noise v({out}) Vin {NOISE_SWEEP} 1", "setplot previous",
                  f"wrdata switch_noise_{phase} {' '.join(vecs)}", f'echo "FIGURE noise_written_{phase} 1"',
                  "destroy all"]
    lines.append(".endc")
    first = next(iter(benches.STATIC_PHASES))
    return benches.operating_point_deck(netlist, corner, first, "\n".join(lines))


def read_on_resistance(figures: dict, switch_gates: dict) -> tuple[dict, list]:
    """switch -> R_on (1 / gds in its on phase) from the deck's figures; switch_gates:
    switch -> its gate net. A missing, non-finite or non-positive gds, or a switch that does
    not conduct ON_OFF_RATIO_MIN times more in its on phase than in the other, is a problem."""
    out, problems = {}, []
    for name, gate in switch_gates.items():
        try:
            phase = on_phase(gate)
        except WireBoundError as e:
            problems.append(f"{name}: {e}")
            continue
        other = [p for p in benches.STATIC_PHASES if p != phase]
        g_on = figures.get(f"{name}_gds_{phase}", math.nan)
        g_off = [figures.get(f"{name}_gds_{p}", math.nan) for p in other]
        if not (isinstance(g_on, (int, float)) and math.isfinite(g_on) and g_on > 0):
            problems.append(f"{name}: gds in {phase} (on) is {g_on}: no on-resistance")
            continue
        if not all(math.isfinite(g) for g in g_off):
            problems.append(f"{name}: gds in {other} (off) not read")
            continue
        if any(g_on < ON_OFF_RATIO_MIN * abs(g) for g in g_off):
            problems.append(f"{name}: gds {g_on:.4g} S in {phase} against {g_off} S in {other}: "
                            f"not {ON_OFF_RATIO_MIN:g} times more where it should be on")
            continue
        out[name] = 1.0 / g_on
    return out, problems


def noise_resistance(freq_hz, switch_v, test_v) -> float:
    """R_n from the contributions (V/rtHz) of a switch and of its test resistor at one
    output: R_TEST_OHM x the ratio of their powers integrated over the sweep (the variance
    each leaves on C_IN); the ratio must be flat over the sweep within FLATNESS_MAX."""
    f, sw, rt = (np.asarray(x, float) for x in (freq_hz, switch_v, test_v))
    if f.size < 2 or sw.shape != f.shape or rt.shape != f.shape:
        raise WireBoundError(f"contributions of {sw.size} and {rt.size} points on {f.size} frequencies")
    if not (np.all(np.isfinite(sw)) and np.all(np.isfinite(rt)) and np.all(rt > 0) and np.all(sw > 0)):
        raise WireBoundError("a contribution is not a positive number")
    ratio = (sw / rt) ** 2
    spread = ratio.max() / ratio.min() - 1
    if spread > FLATNESS_MAX:
        raise WireBoundError(f"the switch's noise against its series resistor's spreads {100 * spread:.2f} % "
                             f"over {f[0]:g}-{f[-1]:g} Hz (at most {100 * FLATNESS_MAX:g} %): not one series noise")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise WireBoundError("the sweep's frequencies do not rise")
    lnf = np.log(f)
    return R_TEST_OHM * float(np.trapezoid(sw ** 2 * f, lnf) / np.trapezoid(rt ** 2 * f, lnf))


def read_noise_resistance(run_dir: Path, switch_gates: dict) -> tuple[dict, list]:
    """switch -> R_n from the deck's wrdata files (switch_noise_<phase>: frequency and value
    columns in pairs, each on switch's contribution then its test resistor's)."""
    out, problems = {}, []
    by_phase: dict = {}
    for name, gate in switch_gates.items():
        try:
            by_phase.setdefault(on_phase(gate), []).append(name)
        except WireBoundError as e:
            problems.append(f"{name}: {e}")
    for phase, names in by_phase.items():
        path = Path(run_dir) / f"switch_noise_{phase}"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as e:
            problems += [f"{n}: no noise read in {phase} ({path}: {e})" for n in names]
            continue
        if data.shape[1] != 4 * len(names):
            problems += [f"{n}: {path} holds {data.shape[1]} columns for {len(names)} switches" for n in names]
            continue
        for k, n in enumerate(names):
            try:
                out[n] = noise_resistance(data[:, 4 * k], data[:, 4 * k + 1], data[:, 4 * k + 3])
            except WireBoundError as e:
                problems.append(f"{n} in {phase}: {e}")
    return out, problems


def switch_resistance(schematic_netlist: Path, corners, run_root: Path) -> tuple[dict, list, float]:
    """corner -> switch -> {r_on_ohm, r_noise_ohm} (ngspice, the schematic with test
    resistors, at each corner); problems; CPU seconds."""
    switches, _ = schematic_switches(schematic_netlist)
    gates = {name: d.gate for name, (d, _, _) in switches.items()}
    jobs = []
    for c in corners:
        run_dir = Path(run_root) / f"{c}_switches"
        run_dir.mkdir(parents=True, exist_ok=True)
        for f in run_dir.glob("switch_noise_*"):
            f.unlink()
        copy = run_dir / f"{CELL}.test_resistors.spice"
        copy.write_text(with_test_resistors(Path(schematic_netlist).read_text(), switches))
        jobs.append((switch_deck(copy, c, switches), run_dir, "switches"))
    results = ngspice.run_many(jobs)
    out, problems, cpu = {}, [], 0.0
    for c, r in zip(corners, results):
        cpu += r.cpu_s
        if r.returncode != 0 or any(f"noise_written_{p}" not in r.figures for p in benches.STATIC_PHASES):
            problems.append(f"{c}: the switches' .op and .noise failed (exit {r.returncode}, see {r.log})")
            continue
        r_on, p_on = read_on_resistance(r.figures, gates)
        r_n, p_n = read_noise_resistance(r.run_dir, gates)
        problems += [f"{c}: {m}" for m in p_on + p_n]
        out[c] = {n: dict(r_on_ohm=r_on.get(n, math.nan), r_noise_ohm=r_n.get(n, math.nan)) for n in gates}
    return out, problems, cpu


# ------------------------------------------------------------------ the bound

def _ohm_or_fail(what: str, ohms, least: float) -> None:
    if not (isinstance(ohms, (int, float)) and not isinstance(ohms, bool) and math.isfinite(ohms) and ohms >= least):
        raise WireBoundError(f"{what} of {ohms} ohm")


def left_out_db(r_quiet_ohm: float, r_noise_ohm: float, r_played_ohm: float = 0.0) -> float:
    """What the quiet R_w,quiet in series with a switch of noise resistance R_n and played
    wires R_w,played leaves out of the sampled term, in dB:
    10 log10(1 + R_w,quiet / (R_n + R_w,played)); nothing played, 10 log10(1 + R_w / R_n)."""
    if not (isinstance(r_noise_ohm, (int, float)) and math.isfinite(r_noise_ohm) and r_noise_ohm > 0):
        raise WireBoundError(f"the switch's noise resistance is {r_noise_ohm} ohm")
    _ohm_or_fail("R_w,quiet", r_quiet_ohm, 0.0)
    _ohm_or_fail("R_w,played", r_played_ohm, 0.0)
    return 10 * math.log10(1 + r_quiet_ohm / (r_noise_ohm + r_played_ohm))


def worst_path(rows: list, key: str = "left_out_db") -> dict:
    """The row with the largest rows[key] (the first of equals)."""
    if not rows:
        raise WireBoundError("no switch path to bound")
    worst = rows[0]
    for r in rows[1:]:
        if r[key] > worst[key]:
            worst = r
    return worst


def allowance_db(interval_db) -> float:
    """ALLOWANCE_SHARE of the width of the estimator's 95 % interval (lo, hi) in dB."""
    lo, hi = interval_db
    width = hi - lo
    if not (math.isfinite(width) and width > 0):
        raise WireBoundError(f"the estimator's 95 % interval {lo}/{hi} dB has no width")
    return ALLOWANCE_SHARE * width


def bound(quiet_netlist: Path, schematic_netlist: Path, corners, form_name: str, interval_db, run_root: Path,
          switch_ohm: dict | None = None, quiet_count: int | None = None) -> tuple[dict, list]:
    """The quiet wires' bound for the current-noise step's JSON, and its problems (none: the
    bound lies within the allowance). quiet_netlist: the copy the bench plays (its quiet copy,
    noise.quiet_wires after noise.merged_netlist). interval_db: (lo, hi) of the estimator's
    95 % interval for the form the extracted step runs. switch_ohm (corner -> switch ->
    {r_noise_ohm, r_on_ohm}): given, or measured in run_root (switch_resistance).
    quiet_count: how many wires the bench says it quieted (noise.quiet_wires' count, which
    leaves out a wire the view itself holds quiet); given, the copy must hold at least that
    many quiet wires: the view itself (none quiet) handed in for the copy would read nothing
    left out."""
    corners = list(corners)
    data = dict(form=form_name, corners=corners, allowance_share=ALLOWANCE_SHARE, quiet_netlist=str(quiet_netlist),
                interval_95_db=list(interval_db), r_test_ohm=R_TEST_OHM, cpu_s=0.0)
    if not corners:
        return data, ["quiet wires: no corner to bound them at"]
    try:
        data["allowance_db"] = allowance_db(interval_db)
        data["wires"] = wire_counts(quiet_netlist)
        if quiet_count is not None and data["wires"]["quiet"] < quiet_count:
            return data, [f"quiet wires: {quiet_netlist} holds {data['wires']['quiet']} quiet wires, the bench quieted "
                          f"{quiet_count}: not the copy it played"]
        paths = wire_paths(quiet_netlist, schematic_netlist)
        if switch_ohm is None:
            switch_ohm, problems, data["cpu_s"] = switch_resistance(schematic_netlist, corners, run_root)
            problems = [f"quiet wires: {m}" for m in problems]
        else:
            problems = []
    except (WireBoundError, ns.NoiseSizingError, ngspice.DeckError, OSError) as e:
        return data, [f"quiet wires: {e}"]
    rows = []
    for name, p in paths.items():
        p["r_on_ohm"], p["r_noise_ohm"], p["left_out_db"], p["left_out_all_quiet_db"] = {}, {}, {}, {}
        for c in corners:
            s = switch_ohm.get(c, {}).get(name, {})
            r_n = s.get("r_noise_ohm", math.nan)
            p["r_on_ohm"][c], p["r_noise_ohm"][c] = s.get("r_on_ohm", math.nan), r_n
            try:
                lo = left_out_db(p["r_w_quiet_ohm"], r_n, p["r_w_played_ohm"])
                all_quiet = left_out_db(p["r_w_ohm"], r_n)
            except WireBoundError as e:
                problems.append(f"quiet wires: {name} {c}: {e}")
                continue
            p["left_out_db"][c], p["left_out_all_quiet_db"][c] = lo, all_quiet
            rows.append(dict(switch=name, corner=c, r_w_ohm=p["r_w_ohm"], r_w_quiet_ohm=p["r_w_quiet_ohm"],
                             r_w_played_ohm=p["r_w_played_ohm"], r_noise_ohm=r_n, left_out_db=lo,
                             left_out_all_quiet_db=all_quiet))
    data["switches"] = paths
    if problems:
        return data, problems
    w = worst_path(rows)
    data["worst"] = w
    data["bound_db"] = w["left_out_db"]
    # what every wire quiet would leave out (the bench's copy before the paths' wires were
    # played): reported, not judged
    data["worst_all_quiet"] = worst_path(rows, "left_out_all_quiet_db")
    data["bound_all_quiet_db"] = data["worst_all_quiet"]["left_out_all_quiet_db"]
    if w["left_out_db"] > data["allowance_db"]:
        named = ", ".join(f"{n} {r:.0f}" for n, r in paths[w["switch"]]["quiet_wires"][:4])
        problems.append(f"quiet wires: the played copy leaves out {w['left_out_db']:.3f} dB of the input switches' "
                        f"sampled noise at {w['switch']} {w['corner']} (R_w,quiet {w['r_w_quiet_ohm']:.0f} of the "
                        f"path's {w['r_w_ohm']:.0f} ohm, noiseless wires {named} ohm, in series with the switch's "
                        f"noise resistance {w['r_noise_ohm']:.0f} ohm and {w['r_w_played_ohm']:.0f} ohm of played "
                        f"wire), "
                        f"past {ALLOWANCE_SHARE:g} of the estimator's 95 % interval ({data['allowance_db']:.3f} dB, "
                        f"{form_name} form)")
    return data, problems


def summary(data: dict) -> list:
    """Lines for the current-noise step's summary."""
    if "bound_db" not in data:
        return [f"quiet wires: no bound ({data.get('form')} form)"]
    w, q = data["worst"], data["worst_all_quiet"]
    lo, hi = data["interval_95_db"]
    lines = [f"quiet wires ({data['wires']['quiet']} of the RC view's wires noiseless in the played copy, "
             f"{data['wires']['played']} played): at most {data['bound_db']:.3f} dB of the switches' sampled term "
             f"(eq. 5) left out, {w['switch']} {w['corner']} (R_w,quiet {w['r_w_quiet_ohm']:.0f} of "
             f"{w['r_w_ohm']:.0f} ohm against the switch's noise resistance {w['r_noise_ohm']:.0f} ohm); allowed "
             f"{data['allowance_db']:.3f} dB ({ALLOWANCE_SHARE:g} of the {data['form']} form's 95 % interval "
             f"{lo:+.2f}/{hi:+.2f} dB); every wire quiet would leave out {data['bound_all_quiet_db']:.3f} dB "
             f"({q['switch']} {q['corner']})"]
    for name, p in data["switches"].items():
        rn = ", ".join(f"{c} {v:.0f}" for c, v in p["r_noise_ohm"].items())
        ron = ", ".join(f"{c} {v:.0f}" for c, v in p["r_on_ohm"].items())
        lo_db = ", ".join(f"{c} {v:.3f}" for c, v in p["left_out_db"].items())
        all_db = ", ".join(f"{c} {v:.3f}" for c, v in p["left_out_all_quiet_db"].items())
        lines.append(f"  {name} {p['pin']}->{p['gate_net']}: R_w {p['r_w_pin_ohm']:.0f} + {p['r_w_gate_ohm']:.0f} "
                     f"ohm, played {p['r_w_played_ohm']:.0f}, quiet {p['r_w_quiet_pin_ohm']:.0f} + "
                     f"{p['r_w_quiet_gate_ohm']:.0f}; R_n {rn} ohm (1/gds {ron}); left out {lo_db} dB "
                     f"(every wire quiet: {all_db} dB)")
    return lines
