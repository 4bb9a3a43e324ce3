"""Use case 2: the input current noise of the chopper op-amp measured in ngspice, the way
the source sets it up (Kusuda, "Analysis of input current noise and even-order harmonic
folding in chopper op-amps", section V, figure 7): the non-inverting loop at gains 1, 2, 5 and 10,
inp driven from the common mode through R_S = 100 kOhm in parallel with C_S = 100 pF, the
project's 200 kHz clock phases, the 10 pF load.

The feedback network loads the output as a user's would (R_G = 10 kOhm, R_F = (G - 1) R_G,
benches.feedback; gain 1 as the source: R_G open, R_F shorted) and is noiseless, neither its
elements nor any record playing its noise: the figure is the op-amp's own current noise. What
a user's noisy network adds is use case 1's `network_sampled` term
("Input current noise of a chopper amplifier: the source, its errata, and how we use it",
section "What a user's network adds"). Every gain's loop is checked with the network as its
load (loop_check: the open loop's DC gain, GBW and phase margin against the specification's
gbw_hz and phase_margin_deg), so no gain measures a crippled amplifier.

ngspice has no periodic noise analysis and makes no noise in a transient, so every noise
of the bench is played from fixed-seed records (chopflow/noise_sources.py): the op-amp's
devices as sized from `.noise`, once per corner (a device's density does not depend on the
loop's gain: the operating point is the same at every gain). Two things differ from the
voltage-noise bench (noise.py):

- the input switches' noise follows their conductance through the clock's falling edge
  (ns.ClockStates: the circuit sized with the clock held at levels through the edge), and
  stops when they are off. What an edge moves into the input is the switch's thermal noise
  sampled on C_IN (Kusuda, section II, eq. 5); played at its on-level while the switch
  opens, the current would charge the gate it has just left.
- the time step resolves R_on C_IN (about 3 ns): the sampled kT/C needs the switch's noise
  up to several times 1/(2 pi R_on C_IN)
  ("Input current noise of a chopper amplifier: the source, its errata, and how we use it",
  section "Use case 2: the current noise measured on our op-amp", under
  "What the switches' noise needs that the voltage-noise bench did not").

The measurement: the charge the input draws through R_S || C_S (read from v(inp): the
network's far end sits at the common mode), differenced on a uniform grid, its Welch
density averaged over a band where the sampled current noise is white.
"""
from __future__ import annotations

import math
import shutil
from dataclasses import asdict, dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from chopflow import current_noise as cn
from chopflow.closed_loop import ClosedLoopNetwork
from chopflow import ngspice
from chopflow import noise_sources as ns
from chopflow.measure import read_traces

from . import benches, input_wires, noise

CELL = benches.CELL
INSTANCE = "xdut"
COND = benches.COND
TEMP_K = COND.temperature_k
K_BOLTZMANN = 1.380649e-23
# use case 2's source and gains, the spec's conditions: R_S = 100 kOhm || C_S = 100 pF
GAINS = COND.current_noise_gains
RS_OHM = COND.source_rs_ohm
CS_F = COND.source_cs_f
# The feedback network, the closed-loop benches' own (benches.RG_OHM): 100 kOhm on the output
# at gain 10, 20 kOhm at gain 2. A network of 100 Ohm (1 kOhm at gain 10, 200 Ohm at gain 2)
# cut the loop's GBW to a third and a thirteenth ("Input current noise of a chopper
# amplifier", section "The feedback network"). No DC flows in it (out and inn sit at the
# common mode).
RG_OHM = benches.RG_OHM
# Two users' set-ups the benches' own network does not cover, on which use case 1's
# prediction is proven by measurement (the gains' rows keep the specification's source):
# a high-impedance sensor (1 MOhm || 50 pF, a 3.2 kHz corner) at gain 10 behind R_G = 20 kOhm,
# and a low-impedance one (10 kOhm, no C_S) at gain 5 behind R_G = 2 kOhm
USER_NETWORKS = (ClosedLoopNetwork.parse("1Meg || 50p", gain=10, rg="20k"),
                 ClosedLoopNetwork.parse("10k", gain=5, rg="2k"))
# Their report rows, by the network's label: each prints |measured - predicted| and is checked
# against current_noise_tracking_db's limit by the step (user_network_figures), so a miss of
# use case 1 on a network the benches do not use fails the step without binding a new row
USER_ROWS = {"1meg_50p_g10_rg20k": "current_noise_tracking_1meg_50p_g10_db",
             "10k_g5_rg2k": "current_noise_tracking_10k_g5_db"}
# The noise figure the sensor's designer chooses an amplifier by, cross-checked on the
# high-impedance sensor, where the op-amp's current noise weighs most against R_S's own:
# measured (R_S noisy against R_S noiseless, the same seeds) against use case 1's, within half
# a dB. The pair's own 95 % scatter is of that size: on synthetic pairs of 1000 periods with
# the densities of an op-amp of 10-20 nV/rtHz and 0.12 pA/rtHz behind this source (a noise
# figure of 5-8 dB over 20-100 kHz), -0.60/+0.60 to -0.72/+0.66 dB (noise_figure_interval_db;
# 4000 periods: about +-0.33 dB). R_S's share falls 14 dB over the band, so a few bins carry it.
# The step prints the interval beside the figure
NOISE_FIGURE_NETWORK = USER_NETWORKS[0]
NOISE_FIGURE_TOLERANCE_DB = 0.5
# the view the pair runs on: the prediction is the schematic's, and the RC view's records cost
# several times the schematic's a period
NOISE_FIGURE_VIEWS = ("schematic",)
# the gain the sizing runs at (every gain plays the same densities: see the module's text)
SIZING_GAIN = 10
BASE_SEED = "chopper_opamp/current_noise"
PHASES = noise.PHASES
CLOCK_STATES = ns.ClockStates(PHASES, benches.EDGE_LEVELS_V)
# the current is read on a grid of this many points a period (charge differences: exact
# averages, whatever steps the simulator took)
GRID_PER_PERIOD = 50


@dataclass(frozen=True)
class CurrentForm:
    """Record lengths by count: periods and steps per period, never seconds."""
    sweep: ns.Sweep
    steps_per_period: int          # the coarse step: the record's and the transient's largest
    window_fine_s: float           # the step inside the windows about the falling edges
    settle_periods: int
    periods: int                   # measured, per record
    chunks: int
    segment_periods: int           # Welch segment
    band_hz: tuple                 # the band the density is averaged over
    # the time-step study (long form): the switches' noise alone at these window steps, one
    # nested draw (the finest the nest), this many periods; () for none
    study_window_steps_s: tuple = ()
    study_periods: int = 0
    # the source's method (eq. 13): on the schematic each record gets a twin with R_S shorted
    # at the same seeds, both this many periods (0: not in this form); the output densities'
    # Welch segment and the band eq. 13 is averaged over
    paper_periods: int = 0
    # the coarse step of the records eq. 13 reads (the pairs and, on their view, the direct
    # reading they carry): see COARSE_STEPS_PER_PERIOD
    paper_steps_per_period: int = 1000
    paper_segment_periods: int = 100
    paper_band_hz: tuple = (2e3, 40e3)
    # the switches' noise alone at gain 10, one record per corner: its 95 % interval must fit
    # inside +-SWITCHES_INTERVAL_DB (switches_interval_problems)
    switches_periods: int = 300
    # the switches with the network's noise (the sqrt(4kT G_IN) cross-check, 1 dB): a 95 %
    # interval inside +-SWITCHES_NETWORK_INTERVAL_DB over SWITCHES_BAND_HZ
    switches_network_periods: int = 400
    # the plot's Welch segment of the input current's density against frequency (20 kHz bins)
    plot_segment_periods: int = 10
    # the noise figure's pair (NOISE_FIGURE_NETWORK at tt, R_S noiseless and noisy, the same
    # seeds), each this many periods (0: not in this form), and its Welch segment: 2 kHz bins,
    # where the rows' 10 kHz bins read the network's noise figure 0.2-0.6 dB under the integral
    # over their span (Hann's main lobe, four bins wide, takes in R_S's share below 20 kHz, about
    # 12 times its density at 20 kHz at 5 kHz; 2 kHz bins leave under 0.02 dB: the expected
    # Welch bins of 10-40 nV/rtHz and 0-0.12 pA/rtHz behind this source)
    noise_figure_periods: int = 0
    noise_figure_segment_periods: int = 100


# The band the density is read over: 20-100 kHz, where the sampled current is flat. Below it
# the 10 kHz bin reads 25 % low (Hann and the mean removed in each segment), and below the
# source's corner (16 kHz) the input's own dynamic conductance shunts part of its current
# (1 + G_IN R_S: 5-20 kHz reads 0.5 dB under 20-90 kHz); above about 100 kHz the density rises
# toward f_CHOP (90-130 kHz +0.7 dB at gain 1, +0.1 at gain 10, against 20-90 kHz). Measured on 1000-period
# records at every gain, tt, schematic ("Input current noise of a chopper amplifier", section
# "The measurement"; tests/test_current_noise_bench.py holds the band to the record).
BAND_HZ = (20e3, 100e3)
# The interval the rows' records need (half-width of the 95 % interval, estimator_interval_db):
# the tracking row's smallest margin is 2.0 dB (0.97 dB measured against 3, RC view, main job at
# 32e2819), the rise row's figure already takes off its own interval and read 2.7 dB or more,
# and the gain-10 row sits 9 dB under its limit: +-1 dB keeps the tracking row's margin at
# twice the interval. 160 periods give -0.89/+0.96 dB (400, to 9ef0757: -0.75/+0.62, for
# 2.5 times the RC view's cost). The switches' records keep SWITCHES_INTERVAL_DB (their check's
# tolerance is 1.5 dB) and eq. 13's pairs their 1000 periods (the methods row, listed unmet:
# its interval is -2.9/+1.7 dB even there, and a pair a tenth as long has no answer in one draw
# in nine). The time-step study plays one nested draw at every step: the steps differ by the
# step, not by the draw, so 100 periods show it as 300 did.
ROW_INTERVAL_DB = 1.0
# The switches' records (alone, with the network's noise, the time-step study: gain 10, only
# the switches' and the network's noise played) are read from 20 to 170 kHz: their current is
# a charge at each edge, white up there. On 600-period records (tt, schematic,
# tests/cases/current_noise/switches_densities_tt_600p.json) 20-170 kHz reads +0.11 dB
# (switches alone) and +0.15 dB (with the network) against 20-100 kHz, within a quarter of the
# record's 95 % width; sixteen bins where nine were shorten a record by about 40 % for the
# same interval (tests/test_current_noise_bench.py holds the flatness and the intervals). It stops three bins short of f_CHOP: on the
# RC view the input current holds a line at f_CHOP (the two phases' edges draw unequal
# charge there), which the Hann window spreads 16-23 dB over the 190-210 kHz bins (main job
# at 9cfa614, where this band reached 190 kHz). The rows' records keep BAND_HZ: with all the
# noise played gain 1 rises 0.7 dB above 100 kHz.
SWITCHES_BAND_HZ = (20e3, 170e3)
# The coarse step (outside the windows about the falling edges): 20 ns, 250 a period. What the
# edges sample is in the windows (0.25 ns); outside them the played noise need only follow the
# loop (a few MHz: 25 MHz of Nyquist at 20 ns). On 1500-period records at tt on the schematic,
# the windows' draw the same, 250 steps a period read gain 10 -0.07 dB and gain 1 -0.01 dB
# against 1000 (5 ns, the step to 85c4689) for 0.23 against 0.36 CPU s a period
# (tests/cases/current_noise/coarse_step_tt_1500p.json, held by tests/test_current_noise_bench.py).
# Eq. 13's pairs keep 5 ns (paper_steps_per_period): at 20 ns (main job at 97f7f9c) eq. 13 read
# 2.8-3.2 dB above the direct reading where it read 1.3-1.9 at 5 ns (652920f), the records'
# difference and the direct reading moving under 0.1 dB against their own: its correlated
# term (the op-amp's voltage noise with the current) doubled at gain 10, tt, 0.0067 to 0.0129
# pA^2/Hz. The step is not shown converged for that term, so the row keeps the step it was
# read at; which step the term converges at is not studied here.
COARSE_STEPS_PER_PERIOD = 250
FORMS = {
    "short": CurrentForm(ns.Sweep(10, 1.0, 1e7), COARSE_STEPS_PER_PERIOD, 0.25e-9, 10, 130, 1, 20, BAND_HZ,
                         switches_periods=280, switches_network_periods=400),
    # the sizing at 10 points a decade in both forms (20 in the long form to 9cfa614: 510 CPU s
    # of the RC view's sizing in the main job)
    "long": CurrentForm(ns.Sweep(10, 1.0, 1e7), COARSE_STEPS_PER_PERIOD, 0.25e-9, 10, 160, 1, 20, BAND_HZ,
                        (2e-9, 1e-9, 0.5e-9, 0.25e-9, 0.125e-9), 100, paper_periods=1000, switches_periods=280,
                        switches_network_periods=400, noise_figure_periods=1000),
}
# the view eq. 13 runs on: a pair of 1000-period records costs about 670 CPU s on the
# schematic (0.33 CPU s a period, short form at 9ef0757) and 10,600 on the RC view (5.3 CPU s a period)
PAPER_VIEWS = ("schematic",)


def paper_runs(form: CurrentForm, view: str) -> bool:
    return bool(form.paper_periods) and view in PAPER_VIEWS


def row_steps_per_period(form: CurrentForm, view: str) -> int:
    """The coarse step of the rows' records: where eq. 13 runs, its pairs' (the direct reading
    comes from the pair's R_S-in record)."""
    return form.paper_steps_per_period if paper_runs(form, view) else form.steps_per_period


def record_periods(form: CurrentForm, view: str) -> int:
    """The measured periods of a record: where eq. 13 runs, its pair's length (the direct
    reading comes from the pair's R_S-in record: one simulation serves both methods)."""
    return max(form.periods, form.paper_periods) if paper_runs(form, view) else form.periods
# the windows about each falling edge: 20 ns before it (about seven R_on C_IN: the gate's
# voltage as the switch opens is the noise of the last few R_on C_IN), the 5 ns edge, 3 ns
# after (the switch is off 1.7 ns into the fall: no noise left to play)
WINDOW_PRE_S = 20e-9
WINDOW_POST_S = 3e-9


# ------------------------------------------------------------------ the bench's circuit

SOURCES = ("rs", "shorted")


def need_bench_source(network: ClosedLoopNetwork) -> None:
    """Refuses a user's source the bench cannot read the input current through: C_S alone."""
    network.need_resistive_source(
        "use case 2's bench reads the input current as the charge drawn through R_S || C_S, and with "
        "C_S alone inp has no DC path to the common mode (the input's mean current charges C_S away "
        "from it): give R_S, or R_S || C_S")


def source_network(kind: str, network: ClosedLoopNetwork | None = None) -> str:
    """inp's drive: `rs` R_S || C_S from the common mode, noiseless; `shorted` R_S (and C_S
    across it) shorted, inp at the common mode: eq. 13's second spectrum
    (benches.source_network_cards, which the offset row behind the source uses too). With a
    user's network, its own R_S (|| C_S where it has one), noiseless, and `rs` alone: eq. 13's
    twins run on the specification's source."""
    if kind not in SOURCES:
        raise ValueError(f"source network {kind!r}: one of {SOURCES}")
    if network is None:
        return benches.source_network_cards(kind)
    need_bench_source(network)
    if kind != "rs":
        raise ValueError(f"source network {kind!r}: a user's network ({network.label}) is measured with its "
                         "R_S in (eq. 13's twins run on the specification's source)")
    return network.source_cards(noisy=False)


def feedback_cards(gain: int, network: ClosedLoopNetwork | None = None) -> str:
    """R_G = RG_OHM, R_F = (gain - 1) R_G, noiseless (benches.feedback(noisy=False)): the
    figure is the op-amp's own current noise; gain 1 as the source measures it: R_G open, R_F
    shorted. R_S is noiseless too: the bench measures the current the input draws through it,
    which R_S's noise would add to (as eq. 13's 4kTR_S term does to the output;
    "Input current noise of a chopper amplifier", section "The source's own method (eq. 13)").
    With a user's network, its own R_F and R_G at its own gain, noiseless for the same reason."""
    if network is not None:
        if network.gain != gain:
            raise ValueError(f"gain {gain!r}: the network {network.label} is at gain {network.gain:g}")
        return network.feedback_cards(noisy=False)
    if gain not in GAINS:
        raise ValueError(f"gain {gain!r}: one of use case 2's {GAINS}")
    if gain == 1:
        return "Vshort_rf out inn 0"
    return benches.feedback(gain, noisy=False)


def network_load_ohm(gain: int) -> float:
    """The network's load on the output to the common mode (R_F + R_G; none at gain 1, where
    the output drives inn alone)."""
    return math.inf if feedback_cards(gain).startswith("Vshort") else RG_OHM * gain


# ------------------------------------------------------------------ the loop with the network

# the rows whose limits say an amplifier is not crippled: the loop check holds every gain's
# network, as a load on the open loop, to them
LOOP_ROWS = ("gbw_hz", "phase_margin_deg")


def json_load(load_ohm: float):
    """A load for the JSON: None for none (strict JSON has no infinity)."""
    return None if math.isinf(load_ohm) else load_ohm


def loop_deck(netlist: Path, corner: str, gain: int, form_name: str, network: ClosedLoopNetwork | None = None) -> str:
    """The flow's open-loop bench (benches.open_loop_deck: DC gain, GBW, phase margin in each
    static phase) with the network's load on the output to the common mode (R_F + R_G at
    gain >= 2; at gain 1 the output drives inn alone, the bench's own connection); a user's
    network's own R_F + R_G where given."""
    deck = benches.open_loop_deck(netlist, corner, benches.FORMS[form_name])
    load = network_load_ohm(gain) if network is None else network.load_ohm()
    if math.isinf(load):
        return deck
    if deck.count("\n.control") != 1:
        raise ValueError("the open-loop deck has no single .control block to put the network's load before")
    return deck.replace("\n.control", f"\n* use case 2's network at gain {gain} as a load\nRnetwork_load out cm {load:g}"
                                      "\n.control", 1)


def loop_limits(rows=None) -> dict:
    """name -> (compare, limit) of LOOP_ROWS from the specification."""
    from chopflow import spec
    by_name = {r.name: r for r in (rows if rows is not None else spec.load_rows())}
    return {r: (by_name[r].compare, by_name[r].limit) for r in LOOP_ROWS}


def loop_problems(loop: dict, limits: dict) -> list:
    """Every (corner, gain) whose open loop with the network misses a limit (the worse phase)."""
    out = []
    for key, c in loop.items():
        for name, (compare, limit) in limits.items():
            v = c[name]
            ok = (v <= limit) if compare == "max" else (v >= limit)
            if not (math.isfinite(v) and ok):
                out.append(f"{key}: the open loop loaded by the network reads {name} {v:.4g} against the "
                           f"specification's {compare} {limit:g}: the gain would measure a crippled amplifier")
    return out


def loop_figures(f: dict) -> dict:
    """The open loop's DC gain, GBW and phase margin of a run's figures, each the worse of the
    two static phases (benches.worst_phase: the row's sense)."""
    return {k: benches.worst_phase(k, {p: f[f"{k}_{p}"] for p in benches.STATIC_PHASES})
            for k in ("dc_gain_db", "gbw_hz", "phase_margin_deg")}


def loop_check(netlist: Path, corners: list, form_name: str, root: Path, user_corners=()) -> tuple[dict, list]:
    """Per corner and gain: the load the network puts on the output and the open loop's DC
    gain, GBW and phase margin with it (worse phase), judged against the specification's
    gbw_hz and phase_margin_deg; the same for each user network at user_corners (a user's
    network loads the output too: network (b)'s 10 kOhm is the heaviest load measured)."""
    cases = [(c, g, None) for c in corners for g in GAINS]
    cases += [(c, user_gain(n), n) for c in user_corners for n in USER_NETWORKS]
    jobs = [(loop_deck(netlist, c, g, form_name) if n is None else loop_deck(netlist, c, g, form_name, n),
             root / (f"loop_{c}_g{g}" if n is None else f"loop_{c}_{n.label}"), "loop") for c, g, n in cases]
    for _, d, _ in jobs:
        shutil.rmtree(d, ignore_errors=True)
    results = ngspice.run_many(jobs)
    out, problems = {}, []
    for (c, g, n), r in zip(cases, results):
        need = [f"{k}_{p}" for k in ("dc_gain_db", "gbw_hz", "phase_margin_deg") for p in benches.STATIC_PHASES]
        if r.returncode != 0 or r.unparsed or any(k not in r.figures for k in need):
            problems.append(f"{c} gain {g}: loop check run failed (exit {r.returncode}, unparsed {r.unparsed}, "
                            f"see {r.log})")
            continue
        if n is None:
            out[f"{c}_g{g}"] = dict(corner=c, gain=g, load_ohm=json_load(network_load_ohm(g)),
                                    **loop_figures(r.figures))
        else:
            out[f"{c}_{n.label}"] = dict(corner=c, gain=g, network=n.label, load_ohm=json_load(n.load_ohm()),
                                         **loop_figures(r.figures))
    problems += loop_problems(out, loop_limits())
    return out, problems


# ------------------------------------------------------------------ sizing through the edges

def state_alters(names) -> dict:
    levels = CLOCK_STATES.levels()
    return {n: f"alter Vphi1 dc = {levels[n][0]:g}\nalter Vphi2 dc = {levels[n][1]:g}" for n in names}


def edge_states() -> list:
    """The clock states below the full level (the full levels are the phases p1, p2)."""
    return [n for n in CLOCK_STATES.names() if n not in PHASES]


def sizing_deck(netlist: Path, devices: list, corner: str, form: CurrentForm, states) -> str:
    control = ns.sizing_control(devices, state_alters(states), INSTANCE, "out", "Vin", form.sweep)
    return benches.closed_loop_deck(netlist, corner, benches.static_clocks(PHASES[0]), feedback_cards(SIZING_GAIN),
                                    control, input_cards=source_network("rs"))


def size(netlist: Path, devices: list, corners: list, form: CurrentForm, root: Path,
         switch_keys: set) -> tuple[dict, list]:
    """corner -> Sizing over every clock state, at SIZING_GAIN (every gain plays it). Every
    device is sized in the two phases; the input switches (switch_keys, input_switch_keys)
    also at the edge levels (a second run with their test sources alone). The other devices'
    noise does not depend on the clock's level (their bias does not): at an edge level each
    keeps its phase's density."""
    switches = played_devices(devices, "switches", switch_keys)
    netlist_text = Path(netlist).read_text()
    jobs = []
    cases = list(dict.fromkeys(corners))
    for corner in cases:
        for part, devs, states in (("phases", devices, list(PHASES)), ("edges", switches, edge_states())):
            run_dir = root / f"{corner}_sizing_{part}"
            shutil.rmtree(run_dir, ignore_errors=True)
            run_dir.mkdir(parents=True)
            copy = run_dir / f"{CELL}.sizing.spice"
            copy.write_text(ns.insert_into_subckt(netlist_text, CELL, ns.sizing_source_cards(devs)))
            jobs.append((sizing_deck(copy, devs, corner, form, states), run_dir, "sizing"))
    results = ngspice.run_many(jobs)
    out, problems = {}, []
    for n, case in enumerate(cases):
        sized = {}
        for part, devs, states, r in (("phases", devices, list(PHASES), results[2 * n]),
                                      ("edges", switches, edge_states(), results[2 * n + 1])):
            if r.returncode != 0 or any(f"sized_{p}" not in r.figures for p in states):
                problems.append(f"{case} {part}: sizing run failed (exit {r.returncode}, see {r.log})")
                continue
            try:
                sized[part] = ns.read_sizing(r.run_dir, devs, states, INSTANCE)
            except (ns.NoiseSizingError, ValueError, KeyError) as e:
                problems.append(f"{case} {part}: {type(e).__name__}: {e}")
        if len(sized) != 2:
            continue
        s, edges = sized["phases"], sized["edges"].by_key()
        levels = CLOCK_STATES.levels()
        for sd in s.devices:
            for st in edge_states():
                phase = PHASES[0] if levels[st][0] > 0 else PHASES[1]
                sd.phases[st] = edges[sd.device.key].phases[st] if sd.device.key in edges else sd.phases[phase]
        s.meta = dict(corner=case, gain=SIZING_GAIN, cpu_s=results[2 * n].cpu_s + results[2 * n + 1].cpu_s,
                      switch_keys=sorted(switch_keys))
        ns.write_table(s, results[2 * n].run_dir / "noise_sources", dict(corner=case, gain=SIZING_GAIN))
        out[case] = s
    return out, problems


# ------------------------------------------------------------------ records

@dataclass(frozen=True)
class Record:
    corner: str
    gain: int
    chunk: int
    steps_per_period: int          # the coarse step: the record's and the transient's largest
    periods: int
    settle_periods: int
    window_fine_s: float           # the step inside the windows about the falling edges
    played: str = "all"            # PLAYED: "switches" only the input switches' noise (the step study
                                   # and the switches-alone figure), "others" all but theirs (the pairs study)
    # the windows' white noise drawn at this finer step and averaged down (the time-step
    # study: one draw at every window step); 0: drawn at the window's own step
    window_nest_s: float = 0.0
    source: str = "rs"             # inp's drive (SOURCES): R_S || C_S, or shorted (eq. 13's second spectrum)
    # a user's source and feedback network in place of the bench's own (use case 1 proven on
    # set-ups the benches do not use); None: the specification's source and benches.RG_OHM
    network: ClosedLoopNetwork | None = None
    # R_S's thermal noise played across it (source_noise_cards): the noise figure's record with
    # the source noisy. Every other record keeps R_S noiseless, so its figure is the op-amp's own
    rs_noise: bool = False

    def __post_init__(self):
        if self.source not in SOURCES:
            raise ValueError(f"record source {self.source!r}: one of {SOURCES}")
        if self.network is not None:
            need_bench_source(self.network)
            if self.network.gain != self.gain:
                raise ValueError(f"record gain {self.gain!r}: the network {self.network.label} is at gain "
                                 f"{self.network.gain:g}")
            if self.source != "rs":
                raise ValueError(f"record source {self.source!r}: a user's network is measured with its R_S in")
        if self.rs_noise and self.source != "rs":
            raise ValueError("rs_noise: R_S is shorted in this record, there is no R_S to play the noise of")

    @property
    def dt_s(self) -> float:
        return benches.chop_period_s() / self.steps_per_period

    @property
    def windows(self) -> ns.EdgeWindows:
        return ns.EdgeWindows(benches.chop_period_s(), self.steps_per_period, falling_edges(),
                              WINDOW_PRE_S, WINDOW_POST_S, self.window_fine_s, self.window_nest_s)

    def grid(self) -> ns.RecordGrid:
        return ns.RecordGrid.windowed(self.windows, self.settle_periods + self.periods)

    @property
    def name(self) -> str:
        # every field that changes the record: the time-step study's nested draw at 250 ps and
        # the switches-alone record at tt are otherwise the same name
        nest = f"_nest{1e12 * self.window_nest_s:.0f}ps" if self.window_nest_s else ""
        # a user's network and R_S's noise only where set: the bench's own records keep their
        # names (their run folders, and the records the planted checks replay by name)
        user = (f"_{self.network.label}" if self.network is not None else "") + ("_rsnoisy" if self.rs_noise else "")
        return (f"{self.corner}_g{self.gain}_{self.played}_{self.chunk}_"
                f"{self.steps_per_period}_{1e12 * self.window_fine_s:.0f}ps{nest}_{self.periods}p_"
                f"{self.settle_periods}s_{self.source}{user}")


def falling_edges() -> tuple:
    """(start, end) of each clock's falling edge within a period: where a switch opens."""
    p = benches.clock_pulses(benches.chop_period_s())
    v1, v2, td, tr, tf, pw, _ = p["phi1"]          # high first: v1 -> v2 is its fall
    u1, u2, ud, ur, uf, upw, _ = p["phi2"]         # low first: its fall follows its high time
    if not (v1 > v2 and u2 > u1):
        raise ValueError("phase 1 must start high and phase 2 low")
    fall2 = ud + ur + upw
    return ((td, td + tr), (fall2, fall2 + uf))


INPUT_SWITCHES = tuple(f"xmchop_in{k}" for k in (1, 2, 3, 4))
# The nets of the input switches' paths, pin to pair gate. The RC view's wires on them are in
# series with the switches, and a noiseless resistance in series with a switch lowers the kT/C
# its edge samples (kT/C x R_n / (R_n + R_w): 0.53-0.73 dB of the switches' term with the 216
# Ohm of these wires against the switches' 1.2-1.7 kOhm noise resistance, input_wires.py), so
# they play their noise like devices; the view's other wires stay quiet (noise.quiet_wires).
INPUT_PATH_NETS = ("inp", "inn", "pair_g1", "pair_g2")


def input_switch_keys(schematic_netlist: Path) -> set:
    """The input switches' keys by nets (NoiseDevice.net_key), from the schematic's cards: an
    extracted view has no schematic names, and finds its switches by these."""
    sch, _ = ns.find_devices(schematic_netlist, CELL)
    keys = {d.net_key for d in sch if set(d.members) & set(INPUT_SWITCHES)}
    if len(keys) != len(INPUT_SWITCHES):
        raise ns.NoiseSizingError(f"the schematic has {len(keys)} of the input switches {INPUT_SWITCHES}")
    return keys


PLAYED = ("all", "switches", "others", "switches_network")


def played_devices(devices: list, played: str, switch_keys: set) -> list:
    """The devices a record plays: all, the input switches alone (also with the network's
    noise, `switches_network`: network_resistors), or all but them."""
    if played not in PLAYED:
        raise ValueError(f"played {played!r}: one of {PLAYED}")
    if played == "all":
        return devices
    sw = [d for d in devices if d.net_key in switch_keys]
    if {d.net_key for d in sw} != set(switch_keys):
        raise ns.NoiseSizingError(f"input switches {sorted(set(switch_keys) - {d.net_key for d in sw})} "
                                  "not among the noise devices")
    return sw if played in ("switches", "switches_network") else [d for d in devices if d.net_key not in switch_keys]


def network_resistors(rec) -> list:
    """(name, plus node, minus node, resistance) of the network's resistors whose noise a
    record plays: only a `switches_network` record's, where the switches and the network
    together are every dissipation an edge's charge meets, so the current noise must be
    sqrt(4kT G_IN) (the deterministic method's cross-check). Every other record plays the
    network noiseless (the op-amp's own figure). A user's network plays its own R_F and R_G."""
    if rec.played != "switches_network" or rec.gain == 1:
        return []
    if getattr(rec, "network", None) is not None:
        return list(rec.network.resistors())
    return [("rf", "out", "inn", RG_OHM * (rec.gain - 1)), ("rg", "inn", "cm", RG_OHM)]


def record_source(rec) -> tuple[float, float]:
    """(R_S, C_S) of the network a record reads its input current through: its own user
    network's, or the bench's (read when called: a test that changes them sees its change)."""
    if getattr(rec, "network", None) is None:
        return RS_OHM, CS_F
    return rec.network.rs_ohm, rec.network.cs_f


def source_noise_cards(rec, grid: ns.RecordGrid, run_dir: Path) -> list:
    """The cards that play R_S's thermal current 4kT/R_S across it, sn to inp, from a record
    file of its own in run_dir and a fixed seed of its own (the chunk's: the op-amp's draws are
    the device seeds, the same with R_S noisy or not); none where the record keeps R_S
    noiseless."""
    if not getattr(rec, "rs_noise", False):
        return []
    rs_ohm, _ = record_source(rec)
    column = math.sqrt(thermal_a2_hz(rs_ohm)) * grid.white(
        np.random.default_rng(ns.seed_for(BASE_SEED, "source_rs", rec.chunk)))
    record = run_dir / "source_record.txt"
    scale = ns.write_record(record, rec.dt_s, column[:, None], grid.times)
    return ns.filesource_cards([ns.NoiseDevice("rs", "resistor", "sn", "inp", "", "", ("rs",))], record, scale, 91)


def thermal_a2_hz(r_ohm: float) -> float:
    """A resistor's thermal noise current, one-sided, at the spec's temperature."""
    return 4 * K_BOLTZMANN * TEMP_K / r_ohm


def clock_volts(t: np.ndarray) -> list:
    pulses = benches.clock_pulses(benches.chop_period_s())
    return [ns.spice_pulse(t, *pulses["phi1"]), ns.spice_pulse(t, *pulses["phi2"])]


def noisy_netlist(netlist: Path, devices: list, sizing: ns.Sizing, rec: Record, run_dir: Path) -> tuple[Path, str]:
    """The records, the netlist copy that plays the devices' noise, and the bench's own cards
    for the deck's top level: the breakpoint source, and the network's noise where the record
    plays it (network_resistors; R_S only in the noise figure's noisy record, source_noise_cards)."""
    grid = rec.grid()
    a, b, w = CLOCK_STATES.weights(clock_volts(grid.times))
    names = CLOCK_STATES.names()
    by_key = sizing.by_key()
    devs = played_devices(devices, rec.played, set(sizing.meta["switch_keys"]))
    cols = np.column_stack([ns.device_record_grid(by_key[d.key], a, b, w, names, grid,
                                                  ns.seed_for(BASE_SEED, rec.chunk, d.key)) for d in devs])
    cards = []
    for k, part in enumerate(ns.record_parts(len(devs))):
        record = run_dir / f"device_record_{k}.txt"
        scale = ns.write_record(record, rec.dt_s, cols[:, part], grid.times)
        cards += ns.filesource_cards([devs[i] for i in part], record, scale, k)
    copy = run_dir / f"{CELL}.noisy.spice"
    copy.write_text(ns.insert_into_subckt(Path(netlist).read_text(), CELL, cards))
    return copy, "\n".join([ns.breakpoint_card("Vbreak_windows", rec.windows)] + network_cards(rec, grid, run_dir)
                           + source_noise_cards(rec, grid, run_dir))


def network_columns(rec, grid: ns.RecordGrid) -> np.ndarray:
    """The network's thermal noise currents on the record's grid, one column a resistor
    (network_resistors: 4kT/R each, its own fixed seed); shape (samples, 0) where none plays."""
    resistors = network_resistors(rec)
    if not resistors:
        return np.zeros((grid.times.size, 0))
    return np.column_stack([math.sqrt(thermal_a2_hz(r)) * grid.white(
        np.random.default_rng(ns.seed_for(BASE_SEED, "network", rec.chunk, n))) for n, _, _, r in resistors])


def network_cards(rec, grid: ns.RecordGrid, run_dir: Path) -> list:
    """The cards that play network_columns across the network's resistors (a record file of
    their own in run_dir); none where the record plays no network noise."""
    resistors = network_resistors(rec)
    if not resistors:
        return []
    bdev = [ns.NoiseDevice(n, "resistor", p, m, "", "", (n,)) for n, p, m, _ in resistors]
    record = run_dir / "network_record.txt"
    scale = ns.write_record(record, rec.dt_s, network_columns(rec, grid), grid.times)
    return ns.filesource_cards(bdev, record, scale, 90)


def transient_deck(copy: Path, rec: Record, bench_cards: str) -> str:
    tstop = (rec.settle_periods + rec.periods) * benches.chop_period_s()
    analysis = "\n".join([bench_cards, benches.analysis_fragment("current_noise_transient", dict(
        TSTEP_S=rec.dt_s, TSTOP_S=tstop, TMAX_S=rec.dt_s))])
    return benches.closed_loop_deck(copy, rec.corner, benches.chopped_clocks(benches.chop_period_s()),
                                    feedback_cards(rec.gain, rec.network), analysis,
                                    input_cards=source_network(rec.source, rec.network))


@dataclass
class Played:
    rec: Record
    current_a: np.ndarray | None   # mean input current per grid interval, after settling (R_S in)
    grid_dt_s: float
    cpu_s: float
    problem: str = ""
    out_v: np.ndarray | None = None   # mean output voltage per grid interval, after settling


def play(netlist: Path, devices: list, sizing: ns.Sizing, rec: Record, run_dir: Path) -> Played:
    """Records, netlist copy, transient, and the input current on the grid. The record files
    are removed after the run (their seeds and the sizing table make them again)."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    try:
        copy, bench = noisy_netlist(netlist, devices, sizing, rec, run_dir)
        return play_prepared(copy, bench, rec, run_dir)
    finally:
        for f in run_dir.glob("*_record*.txt"):
            f.unlink()


def play_prepared(copy: Path, bench_cards: str, rec: Record, run_dir: Path) -> Played:
    """The transient of a netlist copy and bench cards that already play rec's records
    (noisy_netlist's, or copies of them edited elsewhere), run in run_dir."""
    grid = benches.chop_period_s() / GRID_PER_PERIOD
    r = ngspice.run_deck(transient_deck(copy, rec, bench_cards), run_dir, "transient", raw="out.raw")
    raw = run_dir / "out.raw"
    if r.returncode != 0 or not raw.is_file():
        return Played(rec, None, grid, r.cpu_s, f"{run_dir}: ngspice exit {r.returncode}, no out.raw (see {r.log})")
    tr = read_traces(raw, ["v(inp)", "v(out)"])
    # with R_S's noise played across it, the charge through R_S || C_S holds that noise's
    # current beside the input's: no reading of the input current (the pair reads out_v)
    current = (input_current(tr, rec.settle_periods, rec.periods, *record_source(rec))
               if rec.source == "rs" and not rec.rs_noise else None)
    return Played(rec, current, grid, r.cpu_s, out_v=grid_means(tr["time"], tr["v(out)"], rec.settle_periods,
                                                               rec.periods))


def grid_times(settle_periods: int, periods: int) -> np.ndarray:
    """The record's grid after settling: GRID_PER_PERIOD intervals a period."""
    period = benches.chop_period_s()
    return settle_periods * period + np.arange(periods * GRID_PER_PERIOD + 1) * period / GRID_PER_PERIOD


def grid_means(t: np.ndarray, v: np.ndarray, settle_periods: int, periods: int) -> np.ndarray:
    """v's mean over each interval of the record's grid after settling: its trapezoidal
    integral differenced on the grid, exact whatever steps the simulator took."""
    q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    tg = grid_times(settle_periods, periods)
    if t[-1] < tg[-1] * (1 - 1e-12):
        raise ValueError(f"record ends at {t[-1]:.4g} s, before {tg[-1]:.4g} s")
    return np.diff(np.interp(tg, t, q)) / np.diff(tg)


def input_current(tr: dict, settle_periods: int, periods: int, rs_ohm: float | None = None,
                  cs_f: float | None = None) -> np.ndarray:
    """The current the input draws from its source network (tr: a record's time and v(inp),
    read_traces), as its mean over each grid interval: its charge differenced on the grid
    (exact averages, whatever steps the simulator took). The network's far end sits at the
    common mode, so the charge through it is C_S (v_cm - v_inp) plus the integral of
    (v_cm - v_inp) / R_S (R_S's own current): a node voltage, smooth, where the current
    itself is a train of spikes at the edges. (A zero-volt source's current in series with
    R_S || C_S, integrated over the simulator's points, read 0.7-1.8 dB high: the spikes
    between points; "Input current noise of a chopper amplifier", section
    "The measurement".) rs_ohm and cs_f: a user's network's (C_S 0 where it has none); the
    bench's own by default."""
    rs = RS_OHM if rs_ohm is None else rs_ohm
    cs = CS_F if cs_f is None else cs_f
    if not (rs is not None and math.isfinite(rs) and rs > 0) or not (math.isfinite(cs) and cs >= 0):
        raise ValueError(f"R_S {rs!r} Ohm, C_S {cs!r} F: the charge is read through a positive R_S and a "
                         "C_S of zero or more")
    t, u = tr["time"], benches.VCM_V - tr["v(inp)"]
    tg = grid_times(settle_periods, periods)
    return grid_means(t, u, settle_periods, periods) / rs + cs * np.diff(np.interp(tg, t, u)) / np.diff(tg)


def density(played: list, form: CurrentForm) -> dict:
    """The input current noise: the Welch density of the input current averaged over the band."""
    dt = played[0].grid_dt_s
    psd = ns.welch([p.current_a for p in played], dt, form.segment_periods * benches.chop_period_s())
    lo, hi = form.band_hz
    mean, bins = ns.band_average(psd.freq_hz, psd.density, lo, hi)
    if not (math.isfinite(mean) and mean >= 0):
        # a record that diverged or held no samples: no figure, never one a row could pass
        raise ValueError(f"the input current's band mean density is {mean!r} A^2/Hz over "
                         f"{lo:g}-{hi:g} Hz: not a density")
    return dict(value_pa=1e12 * math.sqrt(mean), bins=bins, segments=psd.segments,
                freq_hz=psd.freq_hz, density_a2_hz=psd.density)


# ------------------------------------------------------------------ the rows

ROW = "input_current_noise_pa_rthz_g{gain}"
TRACKING = "current_noise_tracking_db"
RISE = "current_noise_gain_rise_db"
METHODS = "current_noise_methods_db"
PREDICTION_JSON = "current_noise_prediction.json"


def cases(view: str, form_name: str) -> list:
    """(corner, gain) per view and form: every gain at the typical corner and gain 10 at every
    corner the step runs (benches.step_corners: in CI the schematic alone; the table's
    short_form_skips names the cells this leaves)."""
    tt = benches.TYPICAL_CORNER
    corners = benches.step_corners(f"current_noise_{view}", form_name)
    if not corners:
        return []
    return [(tt, g) for g in GAINS] + [(c, 10) for c in corners if c != tt]


def estimator_interval_db(form: CurrentForm, records: int = 1, trials: int = 400, seed: int = 11,
                          periods: int | None = None) -> tuple:
    """The 2.5 and 97.5 percentiles, in dB, of this estimator on synthetic records of a known
    current noise: a charge of independent Gaussian size at every chopping edge (two a
    period), read on the same grid, segments and band as the bench's records (the form's
    length, or `periods`: record_periods of the view)."""
    rng = np.random.default_rng(seed)
    period = benches.chop_period_s()
    grid = period / GRID_PER_PERIOD
    periods = periods or form.periods
    n_grid = periods * GRID_PER_PERIOD
    edges = np.arange(2 * periods) * (GRID_PER_PERIOD // 2)     # the grid interval of each edge
    # density 2 r var(q) with r = 2 f_CHOP edges a second: unit density for var(q) = 1/(2 r)
    sigma_q = math.sqrt(1.0 / (2 * 2 / period))
    err = []
    for _ in range(trials):
        recs = []
        for _ in range(records):
            i = np.zeros(n_grid)
            np.add.at(i, edges, rng.standard_normal(edges.size) * sigma_q / grid)
            recs.append(i)
        psd = ns.welch(recs, grid, form.segment_periods * period)
        err.append(10 * math.log10(ns.band_average(psd.freq_hz, psd.density, *form.band_hz)[0]))
    lo, hi = np.percentile(err, [2.5, 97.5])
    return float(lo), float(hi), np.asarray(err)


@lru_cache(maxsize=None)
def rise_interval_db(form: CurrentForm, trials: int = 400, periods: int | None = None) -> tuple:
    """The 95 % interval of the difference of two independent estimates (gain 1 and gain 10),
    in dB: from two independent draws of estimator_interval_db's distribution (fixed seeds:
    one answer per form and length, kept)."""
    _, _, a = estimator_interval_db(form, trials=trials, seed=11, periods=periods)
    _, _, b = estimator_interval_db(form, trials=trials, seed=12, periods=periods)
    lo, hi = np.percentile(a - b, [2.5, 97.5])
    return float(lo), float(hi)


def tracking_db(measured_pa: dict, predicted_pa: dict, reference: str = "prediction") -> tuple[float, dict]:
    """The tracking row: the largest |20 log10(measured / predicted)| over the gains measured
    (each must have its prediction); and each gain's error. The methods row is the same
    with eq. 13's readings against the direct ones (reference names what is compared with)."""
    if not measured_pa:
        raise ValueError("no gain measured")
    missing = [g for g in measured_pa if g not in predicted_pa]
    if missing:
        raise ValueError(f"no {reference} at gains {missing}")
    # every pair checked before max(): Python's max drops a NaN that is not first, so a gain
    # reading NaN would leave the row passing on the others
    bad = [g for g in measured_pa if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0
                                             for x in (measured_pa[g], predicted_pa[g]))]
    if bad:
        raise ValueError("not a positive number at " + "; ".join(
            f"gain {g}: measured {measured_pa[g]!r} pA/rtHz, {reference} {predicted_pa[g]!r} pA/rtHz" for g in bad))
    err = {g: 20 * math.log10(measured_pa[g] / predicted_pa[g]) for g in measured_pa}
    return max(abs(e) for e in err.values()), err


def gain_rise_db(g1_pa: float, g10_pa: float, interval_db: tuple) -> float:
    """The rise row: 20 log10(gain 1 / gain 10) less the upper end of the 95 % interval of
    that difference (a rise inside the estimator's own scatter shows nothing)."""
    return 20 * math.log10(g1_pa / g10_pa) - interval_db[1]


def predictions(build: Path, term: str = "total") -> dict:
    """corner -> gain -> a predicted term (pA/rtHz; the total unless named) from the
    prediction step's JSON."""
    path = build / PREDICTION_JSON
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run predict_current_noise first")
    import json
    data = json.loads(path.read_text())
    if data.get("rg_ohm") != RG_OHM:
        raise ValueError(f"{path}: predicted with R_G {data.get('rg_ohm')} Ohm, the bench's is {RG_OHM} Ohm")
    out = {c: {int(g): 1e12 * t[term] for g, t in v["gains"].items()} for c, v in data["corners"].items()}
    bad = [(c, g) for c, v in out.items() for g, x in v.items() if not (math.isfinite(x) and x > 0)]
    if bad:
        raise ValueError(f"{path}: {term} is not a positive number at {bad}")
    return out


# The switches alone against use case 1's `switches_sampled` (eq. 12 on the switches' share of
# the gate density, which is eq. 5 where the pins are held): a factor of 2 in the current is
# 6 dB, the network's effect on the term 5.5 dB at gain 10 ("Input current noise of a chopper
# amplifier", section "What the edges sample of the switches' noise"); 1.5 dB is a quarter of
# either, and twice the 95 % interval SWITCHES_INTERVAL_DB that the record's length buys.
SWITCHES_TOLERANCE_DB = 1.5
# The RC view reads the switches alone 0.8-1.2 dB (main job at 32e2819) and 1.6-1.8 dB (at
# 9cfa614, another extraction's draw) above use case 1's term, which the schematic predicts:
# its input paths' wires are played beside the switches and its C_IN is 9 % larger (G_IN 0.68
# against 0.63 uS). The check's 1.5 dB less that systematic +1 dB leaves about half a dB:
# 280 periods over SWITCHES_BAND_HZ give -0.58/+0.56 dB (160 gave -0.71/+0.72)
SWITCHES_INTERVAL_DB = 0.6
# the sqrt(4kT G_IN) cross-check allows 1 dB and the schematic read -0.41 to -0.49 dB against it
# (main job at 32e2819): its records need about half a dB (400 periods over SWITCHES_BAND_HZ:
# -0.49/+0.43; at 160, -0.71/+0.72, CI's schematic read -1.07 dB at tt at 22d89a9)
SWITCHES_NETWORK_INTERVAL_DB = 0.5


def switches_alone_problems(alone: dict, predicted_pa: dict) -> list:
    """alone: corner -> {value_pa}; predicted_pa: corner -> switches_sampled at gain 10."""
    out = []
    for corner, a in alone.items():
        pred = predicted_pa.get(corner)
        if pred is None:
            out.append(f"switches alone {corner}: no prediction of the switches' term")
            continue
        err = 20 * math.log10(a["value_pa"] / pred) if a["value_pa"] > 0 else -math.inf
        if not abs(err) <= SWITCHES_TOLERANCE_DB:
            out.append(f"switches alone {corner}: {a['value_pa']:.4f} pA/rtHz against use case 1's switches' term "
                       f"{pred:.4f} ({err:+.2f} dB, +-{SWITCHES_TOLERANCE_DB} asked)")
    return out


def switches_form(form: CurrentForm) -> CurrentForm:
    """The form the switches' records are read in: the same segments over SWITCHES_BAND_HZ."""
    return replace(form, band_hz=SWITCHES_BAND_HZ)


def switches_interval_problems(form: CurrentForm) -> list:
    out = []
    for what, periods, limit in (("switches-alone", form.switches_periods, SWITCHES_INTERVAL_DB),
                                 ("switches-with-the-network", form.switches_network_periods,
                                  SWITCHES_NETWORK_INTERVAL_DB)):
        lo, hi, _ = estimator_interval_db(switches_form(form), periods=periods)
        if not max(-lo, hi) <= limit:
            out.append(f"the {what} record of {periods} periods reads within {lo:+.2f}/{hi:+.2f} dB 95 % of the "
                       f"time, not inside +-{limit} dB: lengthen it")
    return out


def planned_records(form: CurrentForm, form_name: str, view: str, sized: set) -> tuple:
    """The step's records on one view, by the corners sized: the gains' records, eq. 13's
    twins, the switches alone and with the network, the time-step study, the users' networks
    and the noise figure's pair. Their names are their run folders: two alike raise
    (noise.run_parallel)."""
    todo = [(c, g) for c, g in cases(view, form_name) if c in sized]
    periods = record_periods(form, view)
    steps = row_steps_per_period(form, view)
    recs = [Record(c, g, k, steps, periods, form.settle_periods, form.window_fine_s)
            for c, g in todo for k in range(form.chunks)]
    # eq. 13's twins: R_S shorted, the same seeds (chunk 0's draw)
    twins = [Record(c, g, 0, steps, periods, form.settle_periods, form.window_fine_s,
                    source="shorted") for c, g in todo] if paper_runs(form, view) else []
    alone = switches_alone_records(form, {p: [c for c in switches_corners(view, form_name, p) if c in sized]
                                          for p in SWITCHES_PLAYED})
    study = study_records(form) if view == "schematic" and benches.TYPICAL_CORNER in sized else []
    users = user_network_records(form, [c for c in user_network_corners(view, form_name) if c in sized])
    # a record of the pair that is a user's record already (a form whose noise figure's records
    # are as long as the rows') runs once: one run folder a record
    pair = [r for r in noise_figure_records(form) if r not in users] if noise_figure_runs(form, view, sized) else []
    return recs, twins, alone, study, users, pair


def measure(netlist: Path, view: str, form_name: str, root: Path, schematic_netlist: Path) -> tuple[dict, list]:
    form = FORMS[form_name]
    shutil.rmtree(root, ignore_errors=True)
    merged, merges = noise.merged_netlist(netlist, root)
    quiet, quieted = noise.quiet_wires(merged, root, keep_nets=INPUT_PATH_NETS)
    devices, noiseless = ns.find_devices(quiet, CELL)
    todo = cases(view, form_name)
    corners = list(dict.fromkeys(c for c, _ in todo))
    sizings, problems = size(quiet, devices, corners, form, root, input_switch_keys(schematic_netlist))
    recs, twins, alone, study, users, pair = planned_records(form, form_name, view, set(sizings))
    # the progress estimate weighs a record by its simulated periods (the study's finer
    # windows cost more a period: the estimate is rough there)
    planned = recs + twins + alone + study + users + pair
    # longest first (the pool then ends on short records, not on one long one started last);
    # the results are put back in the planned order
    order = sorted(range(len(planned)), key=lambda i: -(planned[i].settle_periods + planned[i].periods))
    started = noise.run_parallel([(root / planned[i].name, lambda r=planned[i]: play(quiet, devices, sizings[r.corner], r,
                                                                                    root / r.name))
                                  for i in order], weights=[planned[i].settle_periods + planned[i].periods for i in order])
    runs = [None] * len(planned)
    for i, run in zip(order, started):
        runs[i] = run
    played, runs = runs[:len(recs)], runs[len(recs):]
    shorted_runs, runs = runs[:len(twins)], runs[len(twins):]
    alone_played, runs = runs[:len(alone)], runs[len(alone):]
    study_played, runs = runs[:len(study)], runs[len(study):]
    users_played, pair_played = runs[:len(users)], runs[len(users):]
    shorted = {(p.rec.corner, p.rec.gain): p for p in shorted_runs}
    problems += [p.problem for p in played + shorted_runs + alone_played + study_played + users_played + pair_played
                 if p.problem]
    out = dict(view=view, form=form_name, form_counts={k: v for k, v in asdict(form).items() if k != "sweep"},
               rg_ohm=RG_OHM, rs_ohm=RS_OHM, cs_f=CS_F, quiet_wires=quieted, quiet_netlist=str(quiet), cases={},
               loads_ohm={str(g): json_load(network_load_ohm(g)) for g in GAINS})
    # the switches' records are read over their own, wider band (SWITCHES_BAND_HZ); a record
    # that holds no density (NaN, nothing in the band) is a named problem of the step
    sw_form = switches_form(form)
    read = {}
    for p in alone_played + study_played:
        if p.problem:
            continue
        try:
            read[p.rec] = density([p], sw_form)["value_pa"]
        except ValueError as e:
            problems.append(f"{p.rec.name}: {e}")
    if study:
        out["time_step_study"] = [dict(window_step_s=p.rec.window_fine_s, value_pa=read[p.rec],
                                       cpu_s_per_period=p.cpu_s / (p.rec.periods + p.rec.settle_periods))
                                  for p in study_played if p.rec in read]
    out["switches_alone"] = {p.rec.corner: dict(value_pa=read[p.rec], gain=p.rec.gain,
                                                periods=p.rec.periods, cpu_s=p.cpu_s)
                             for p in alone_played if p.rec in read and p.rec.played == "switches"}
    # the switches with the network's noise: every dissipation the edges' charge meets
    # (the deterministic method's sqrt(4kT G_IN), tests/test_input_conductance.py)
    out["switches_network"] = {p.rec.corner: dict(value_pa=read[p.rec], gain=p.rec.gain,
                                                  periods=p.rec.periods, cpu_s=p.cpu_s)
                               for p in alone_played if p.rec in read and p.rec.played == "switches_network"}
    out["switches_band_hz"] = list(sw_form.band_hz)
    # the users' networks: what the step's reader compares use case 1 with, and the noise
    # figure's pair where it runs (the problems of records that did not run are counted above)
    out["user_networks"], user_problems = read_user_networks(
        users_played, form, [c for c in user_network_corners(view, form_name) if c in sizings])
    problems += user_problems
    if noise_figure_runs(form, view, sizings):
        by_rec = {p.rec: p for p in users_played + pair_played}
        nf, nf_problems = read_noise_figure([by_rec[r] for r in noise_figure_records(form)], form)
        problems += nf_problems
        if nf is not None:
            out["noise_figure"] = nf
    out["_played"] = played
    out["_shorted"] = shorted
    for c, g in todo:
        mine = [p for p in played if not p.problem and (p.rec.corner, p.rec.gain) == (c, g)]
        reading = case_reading(mine, form, f"{c} gain {g}", problems)
        if reading is None:
            continue
        case = dict(corner=c, gain=g, **reading)
        if twins:
            twin = shorted.get((c, g))
            if twin is None or twin.problem:
                problems.append(f"{c} gain {g}: eq. 13's twin with R_S shorted did not run")
            else:
                try:
                    case["paper"] = paper_reading(mine[0], twin, form)
                except ValueError as e:
                    problems.append(f"{c} gain {g}: eq. 13: {e}")
                else:
                    problems += [f"{c} gain {g}: {m}" for m in split_problems(case["paper"])]
        out["cases"][f"{c}_g{g}"] = case
    return out, problems


SWITCHES_PLAYED = ("switches", "switches_network")


def switches_corners(view: str, form_name: str, played: str = "switches") -> list:
    """The corners of the switches-alone (`switches`) or switches-with-the-network records:
    every corner the step runs, fewer in CI's short form (benches.SHORT_FORM_CORNERS, under
    current_noise_<view>_<played>: a 300-period record costs about 120-150 CPU s on the
    schematic; both run at tt there, on the schematic alone; the main job runs both at every
    corner of both views)."""
    if played not in SWITCHES_PLAYED:
        raise ValueError(f"played {played!r}: one of {SWITCHES_PLAYED}")
    step = [c for c in dict.fromkeys(c for c, _ in cases(view, form_name))]
    allowed = benches.step_corners(f"current_noise_{view}_{played}", form_name)
    return [c for c in step if c in allowed]


def switches_alone_records(form: CurrentForm, corners_by_played: dict) -> list:
    """The input switches' noise alone at gain 10 (the switches-alone check against use case
    1's `switches_sampled`) and with the network's noise (the deterministic method's
    cross-check), one record per corner of each (corners_by_played: played -> corners),
    form.switches_periods long: a 95 % interval inside +-SWITCHES_INTERVAL_DB."""
    periods = {"switches": form.switches_periods, "switches_network": form.switches_network_periods}
    return [Record(c, SIZING_GAIN, 0, form.steps_per_period, periods[played], form.settle_periods,
                   form.window_fine_s, played) for played in SWITCHES_PLAYED for c in corners_by_played[played]]


def study_records(form: CurrentForm) -> list:
    """The time-step study: the input switches' noise alone (what needs the fine step), gain
    10 at the typical corner, at each window step, one draw nested at the finest."""
    if not form.study_window_steps_s:
        return []
    finest = min(form.study_window_steps_s)
    return [Record(benches.TYPICAL_CORNER, 10, 0, form.steps_per_period, form.study_periods, form.settle_periods,
                   step, "switches", window_nest_s=finest) for step in form.study_window_steps_s]


# ------------------------------------------------------------------ users' networks

def user_gain(network: ClosedLoopNetwork):
    """The network's gain as a record's (a whole gain as an int: its name reads g10, not g10.0)."""
    return int(network.gain) if float(network.gain).is_integer() else network.gain


def user_network_corners(view: str, form_name: str) -> list:
    """The corners the users' networks are measured at: the step's, fewer in CI's short form
    (benches.SHORT_FORM_CORNERS under current_noise_<view>_user_networks: tt on the schematic
    there; the table's short_form_skips names the cells left; the main job runs every corner of
    both views)."""
    step = list(dict.fromkeys(c for c, _ in cases(view, form_name)))
    allowed = benches.step_corners(f"current_noise_{view}_user_networks", form_name)
    return [c for c in step if c in allowed]


def user_network_records(form: CurrentForm, corners: list) -> list:
    """One record per corner, network and chunk (form.periods long) with the user's network in
    place of the bench's, noiseless. They play the step's sizing of the corner: a device's
    noise density does not depend on the loop or the source (no DC flows in either: the same
    operating point). The coarse step is the form's own (250 a period reads the rows' direct
    figure within 0.1 dB of 1000: COARSE_STEPS_PER_PERIOD)."""
    return [Record(c, user_gain(net), k, form.steps_per_period, form.periods, form.settle_periods,
                   form.window_fine_s, network=net)
            for c in corners for net in USER_NETWORKS for k in range(form.chunks)]


def noise_figure_runs(form: CurrentForm, view: str, corners) -> bool:
    """The noise figure's pair runs in a form that gives it periods, on NOISE_FIGURE_VIEWS, where
    the typical corner is among the step's (sized) corners."""
    return bool(form.noise_figure_periods) and view in NOISE_FIGURE_VIEWS and benches.TYPICAL_CORNER in corners


def noise_figure_records(form: CurrentForm) -> list:
    """NOISE_FIGURE_NETWORK at tt, R_S noiseless then noisy, chunk 0 both: the op-amp's draws are
    the same (the device seeds hang on the chunk and the device alone), so the records'
    difference is R_S's noise through the loop, alone."""
    quiet = Record(benches.TYPICAL_CORNER, user_gain(NOISE_FIGURE_NETWORK), 0, form.steps_per_period,
                   form.noise_figure_periods, form.settle_periods, form.window_fine_s, network=NOISE_FIGURE_NETWORK)
    return [quiet, replace(quiet, rs_noise=True)]


def noise_figure_measured(out_noisy_v: np.ndarray, out_quiet_v: np.ndarray, dt_s: float, segment_s: float,
                          band_hz: tuple) -> dict:
    """The noise figure at the source from two output records at the same seeds, R_S noisy and
    R_S noiseless: S_total the Welch density of the noisy one, S_source that of their
    difference (R_S's noise alone: the op-amp's own cancels), each averaged over the band's
    bins; NF = 10 log10(S_total / S_source). Both pass the loop's one gain from the source, so
    the ratio at the output is the ratio at the source. span_hz is what the bins cover (half
    a bin beyond the first and the last): the band a prediction must integrate over to read
    the same."""
    a, b = np.asarray(out_noisy_v, float), np.asarray(out_quiet_v, float)
    if a.shape != b.shape or a.ndim != 1:
        raise ValueError(f"the two output records differ in shape ({a.shape} against {b.shape}): not a same-seed pair")
    total = ns.welch([a], dt_s, segment_s)
    source = ns.welch([a - b], dt_s, segment_s)
    s_total, bins = ns.band_average(total.freq_hz, total.density, *band_hz)
    s_source, _ = ns.band_average(source.freq_hz, source.density, *band_hz)
    if not (math.isfinite(s_total) and math.isfinite(s_source) and s_source > 0 and s_total > 0):
        raise ValueError(f"over {band_hz[0]:g}-{band_hz[1]:g} Hz the output reads {s_total!r} V^2/Hz with R_S noisy "
                         f"and R_S's share {s_source!r}: no noise figure")
    f = total.freq_hz[ns.band_mask(total.freq_hz, *band_hz)]
    bin_hz = float(total.freq_hz[1] - total.freq_hz[0])
    return dict(measured_db=10 * math.log10(s_total / s_source), output_total_v2_hz=s_total,
                output_source_v2_hz=s_source, bins=bins, segments=total.segments, band_hz=list(band_hz),
                segment_s=segment_s, bin_hz=bin_hz, span_hz=[float(f[0]) - bin_hz / 2, float(f[-1]) + bin_hz / 2])


def noise_figure_span_hz(form: CurrentForm) -> tuple:
    """What the noise figure's bins cover in a form, known before any record runs (the span
    noise_figure_measured returns): half a bin beyond the first and the last bin in the band."""
    bin_hz = 1.0 / (form.noise_figure_segment_periods * benches.chop_period_s())
    k = np.arange(0, int(form.band_hz[1] / bin_hz) + 2) * bin_hz
    f = k[ns.band_mask(k, *form.band_hz)]
    if not f.size:
        raise ValueError(f"no bin of {bin_hz:g} Hz in {form.band_hz[0]:g}-{form.band_hz[1]:g} Hz")
    return float(f[0] - bin_hz / 2), float(f[-1] + bin_hz / 2)


def _shaped_record(white: np.ndarray, dt_s: float, freq_hz: np.ndarray, density: np.ndarray) -> np.ndarray:
    """A white record of unit one-sided density given the density on freq_hz (log-log between
    its points, its end values beyond them), circularly in the frequency domain."""
    f = np.fft.rfftfreq(white.size, dt_s)
    fc = np.clip(f, freq_hz[0], freq_hz[-1])
    d = np.exp(np.interp(np.log(fc), np.log(freq_hz), np.log(density)))
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(d), white.size)


def noise_figure_interval_db(freq_hz, source_v2_hz, amp_v2_hz, samples: int, dt_s: float, segment_s: float,
                             band_hz: tuple, trials: int = 200, seed: int = 15) -> tuple:
    """The 2.5 and 97.5 percentiles, in dB, of noise_figure_measured's error on synthetic
    same-seed pairs (samples long, the bench's grid, segments and band) whose source and
    amplifier shares have the given densities (positive, on rising freq_hz; a constant for
    white): the scatter a pair of this length leaves, against the densities' own band means at
    the bins."""
    f = np.asarray(freq_hz, float)
    src, amp = (np.broadcast_to(np.asarray(x, float), f.shape) for x in (source_v2_hz, amp_v2_hz))
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0) or not (np.all(src > 0) and np.all(amp > 0)):
        raise ValueError("the interval needs positive densities on a rising grid of two frequencies or more")
    rng = np.random.default_rng(seed)
    err, want = [], None
    for _ in range(trials):
        s = _shaped_record(rng.standard_normal(samples) / math.sqrt(2 * dt_s), dt_s, f, src)
        a = _shaped_record(rng.standard_normal(samples) / math.sqrt(2 * dt_s), dt_s, f, amp)
        got = noise_figure_measured(a + s, a, dt_s, segment_s, band_hz)
        if want is None:
            fb = np.arange(got["bins"]) * got["bin_hz"] + got["span_hz"][0] + got["bin_hz"] / 2
            at = lambda d: np.exp(np.interp(np.log(fb), np.log(f), np.log(d)))  # noqa: E731
            want = 10 * math.log10(np.mean(at(src) + at(amp)) / np.mean(at(src)))
        err.append(got["measured_db"] - want)
    lo, hi = np.percentile(err, [2.5, 97.5])
    return float(lo), float(hi)


def noise_figure_densities(inputs: dict, network: ClosedLoopNetwork) -> tuple:
    """(freq_hz, the source's 4kT Re Z_S, the op-amp's noise referred to the source), V^2/Hz,
    from the prediction's inputs (noise_figure_inputs) on the network's source impedance."""
    f = np.asarray(inputs["en_freq_hz"], float)
    z = network.source_impedance(f)
    return (f, cn.source_noise_v2_hz(z, inputs["temp_k"]),
            cn.amplifier_noise_v2_hz(inputs["en_v2_hz"], inputs["in_a2_hz"], z, inputs["gin_s"]))


def noise_figure_predicted_db(inputs: dict, network: ClosedLoopNetwork, band_hz: tuple) -> float:
    """Use case 1's noise figure over the band (chopflow.current_noise.noise_figure_db) from the
    prediction's inputs (noise_figure_inputs): the op-amp's own input voltage density, its
    current noise squared, G_IN and the temperature, on the network's source impedance. The
    voltage density is the op-amp's own, not the one with the network's noise: the bench's
    records play R_F and R_G noiseless. The band is the measured bins' span
    (noise_figure_measured's span_hz): each Welch bin holds its neighbours' power, and over
    20-100 kHz R_S's share falls 14 dB, so the bins read a wider band than their centres."""
    f = np.asarray(inputs["en_freq_hz"], float)
    return cn.noise_figure_db(f, inputs["en_v2_hz"], inputs["in_a2_hz"], network.source_impedance(f),
                              inputs["temp_k"], band_hz, gin_s=inputs["gin_s"])


def noise_figure_problems(measured_db: float, predicted_db: float) -> list:
    """The measured noise figure against use case 1's (NOISE_FIGURE_TOLERANCE_DB)."""
    diff = measured_db - predicted_db
    if math.isfinite(diff) and abs(diff) <= NOISE_FIGURE_TOLERANCE_DB:
        return []
    return [f"the noise figure measured {measured_db:.3f} dB against the prediction's {predicted_db:.3f} dB "
            f"({diff:+.3f} dB, +-{NOISE_FIGURE_TOLERANCE_DB} asked; {NOISE_FIGURE_NETWORK.describe()})"]


def _prediction_data(build: Path) -> tuple[Path, dict]:
    import json
    path = Path(build) / PREDICTION_JSON
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run predict_current_noise first")
    return path, json.loads(path.read_text())


# the values a prediction's network is described by, where its JSON describes it
NETWORK_FIELDS = ("rs_ohm", "cs_f", "gain", "rg_ohm", "rf_ohm")


def _network_entry(path: Path, data: dict, corner: str, label: str) -> dict:
    described = (data.get("networks") or {}).get(label)
    if described is not None:
        net = next((n for n in USER_NETWORKS if n.label == label), None)
        differ = [k for k in NETWORK_FIELDS if net is not None and k in described and not (
            (described[k] is None and getattr(net, k) is None) or (
                described[k] is not None and getattr(net, k) is not None
                and math.isclose(described[k], getattr(net, k), rel_tol=1e-9, abs_tol=1e-30)))]
        if differ:
            raise ValueError(f"{path}: the network {label} was predicted with "
                             + ", ".join(f"{k} {described[k]!r} (the bench's {getattr(net, k)!r})" for k in differ))
    corners = data.get("corners") or {}
    if corner not in corners:
        raise ValueError(f"{path}: no prediction at corner {corner} (it holds {sorted(corners)})")
    nets = corners[corner].get("networks")
    if not isinstance(nets, dict):
        raise ValueError(f"{path}: corner {corner} holds no users' networks: predict_current_noise predicts "
                         f"current_noise_bench.USER_NETWORKS")
    if label not in nets:
        raise ValueError(f"{path}: corner {corner} holds no prediction for the network {label} "
                         f"(it holds {sorted(nets)})")
    return nets[label]


def network_predictions(build: Path, term: str = "total", corners=None) -> dict:
    """corner -> network label -> a predicted term of USER_NETWORKS (pA/rtHz; the op-amp's own
    total unless named) from the prediction step's JSON, at every corner given (all of them by
    default). A missing file, corner, network or term, or a value that is not a positive
    number, raises, naming it."""
    path, data = _prediction_data(build)
    out = {}
    for c in (corners if corners is not None else benches.CORNERS):
        for net in USER_NETWORKS:
            entry = _network_entry(path, data, c, net.label)
            if term not in entry:
                raise KeyError(f"{path}: {c} {net.label}: no term {term!r}")
            x = entry[term]
            if not (isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0):
                raise ValueError(f"{path}: {c} {net.label}: {term} is {x!r}, not a positive number")
            out.setdefault(c, {})[net.label] = 1e12 * x
    return out


def noise_figure_inputs(build: Path, network: ClosedLoopNetwork = NOISE_FIGURE_NETWORK,
                        corner: str | None = None) -> dict:
    """What use case 1's noise figure needs of the prediction's JSON for a network at a corner
    (tt by default): the op-amp's own input voltage density on its frequencies (V^2/Hz), its
    current noise squared (A^2/Hz, the total), G_IN and the temperature. The temperature must be
    the bench's: R_S's played noise is 4kT/R_S at it."""
    path, data = _prediction_data(build)
    corner = corner or benches.TYPICAL_CORNER
    entry = _network_entry(path, data, corner, network.label)
    missing = [k for k in ("en_freq_hz", "en_v2_hz", "total", "gin_s", "temp_k") if k not in entry]
    if missing:
        raise KeyError(f"{path}: {corner} {network.label}: no {missing}")
    f, en = np.asarray(entry["en_freq_hz"], float), np.asarray(entry["en_v2_hz"], float)
    if f.ndim != 1 or f.shape != en.shape or f.size < 2 or not (np.all(np.isfinite(en)) and np.all(en > 0)) \
            or not np.all(np.diff(f) > 0):
        raise ValueError(f"{path}: {corner} {network.label}: en_freq_hz and en_v2_hz must be one rising grid of "
                         f"frequencies and positive densities ({f.shape} against {en.shape})")
    total, gin, temp = entry["total"], entry["gin_s"], entry["temp_k"]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (total, gin, temp)) or total <= 0 \
            or gin < 0 or temp <= 0:
        raise ValueError(f"{path}: {corner} {network.label}: total {total!r} A/rtHz, gin_s {gin!r} S, "
                         f"temp_k {temp!r} K: not a prediction")
    if not math.isclose(temp, TEMP_K, rel_tol=1e-9):
        raise ValueError(f"{path}: predicted at {temp:g} K, the bench plays R_S's noise at {TEMP_K:g} K")
    return dict(en_freq_hz=f, en_v2_hz=en, in_a2_hz=total ** 2, gin_s=float(gin), temp_k=float(temp))


def tracking_limit_db(rows=None) -> float:
    """current_noise_tracking_db's limit, from the specification's table: the users' networks'
    tracking is held to it."""
    from chopflow import spec
    by_name = {r.name: r for r in (rows if rows is not None else spec.load_rows())}
    row = by_name.get(TRACKING)
    if row is None or row.compare != "max" or not isinstance(row.limit, (int, float)) or not row.limit > 0:
        raise ValueError(f"the specification has no max limit for {TRACKING}: the users' networks' tracking "
                         "has nothing to be held to")
    return float(row.limit)


USER_OUTSIDE_INTERVAL = ("outside the record's interval: a term the prediction counts or misses; see "
                         "\"Input current noise of a chopper amplifier\", section \"Predicting your own set-up\"")


def user_network_figures(cases: dict, pred: dict, form: CurrentForm, view: str, limit_db: float) -> tuple:
    """The users' networks' report rows (USER_ROWS), one per measured case: |20 log10(measured /
    predicted)| in dB, with the signed difference, both densities and the record's 95 %
    interval (estimator_interval_db at its periods). Returns (figures, problems, notes): a
    difference beyond limit_db (current_noise_tracking_db's) is a problem of the step; one
    outside the record's own interval, inside the limit or not, is a note for the summary."""
    figs, problems, notes, intervals = [], [], [], {}
    for case in cases.values():
        c, label = case["corner"], case["label"]
        row = USER_ROWS.get(label)
        if row is None:
            problems.append(f"{label} {c} {view}: no row of the table names this network (USER_ROWS)")
            continue
        m, p = case.get("value_pa"), (pred.get(c) or {}).get(label)
        bad = [f"{what} {x!r} pA/rtHz" for what, x in (("measured", m), ("predicted", p))
               if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0)]
        if bad:
            problems.append(f"{row} {c} {view}: {', '.join(bad)}: no tracking to read")
            continue
        periods = case["periods"]
        if periods not in intervals:
            intervals[periods] = estimator_interval_db(form, periods=periods)[:2]
        lo, hi = intervals[periods]
        d = 20 * math.log10(m / p)
        figs.append(dict(name=row, corner=c, view=view, value=abs(d), unit="dB", difference_db=d, measured_pa=m,
                         predicted_pa=p, network=case.get("network", label), periods=periods,
                         interval=dict(lo=lo, hi=hi, unit="dB",
                                       how=f"the estimator on synthetic edge-charge records of {periods} periods "
                                           "(estimator_interval_db), the reading against its prediction")))
        if not abs(d) <= limit_db:
            problems.append(f"{row} {c} {view}: measured {m:.4f} pA/rtHz against use case 1's {p:.4f} ({d:+.2f} dB), "
                            f"beyond {TRACKING}'s {limit_db:g} dB: the prediction misses this network")
        if not lo <= d <= hi:
            notes.append(f"{row} {c} {view}: {d:+.2f} dB lies {USER_OUTSIDE_INTERVAL} (95 % within "
                         f"{lo:+.2f}/{hi:+.2f} dB)")
    return figs, problems, notes


def read_user_networks(played: list, form: CurrentForm, corners: list) -> tuple[dict, list]:
    """The users' networks' densities (density, the rows' estimator), per corner and network:
    key -> the case; a network's records that did not all run, or hold no density, are problems."""
    out, problems = {}, []
    for c in corners:
        for net in USER_NETWORKS:
            mine = [p for p in played if not p.problem and p.rec.corner == c and p.rec.network == net]
            reading = case_reading(mine, form, f"{c} {net.label}", problems)
            if reading is None:
                continue
            out[f"{c}_{net.label}"] = dict(
                corner=c, label=net.label, network=net.describe(), gain=net.gain, rs_ohm=net.rs_ohm, cs_f=net.cs_f,
                rg_ohm=net.rg_ohm, rf_ohm=net.rf_ohm, load_ohm=json_load(net.load_ohm()), **reading)
    return out, problems


def case_reading(mine: list, form: CurrentForm, what: str, problems: list) -> dict | None:
    """A case's figure from its records (the form's chunks, all run): the rows' estimator
    (density) and what the JSON keeps beside it; None, with the problem named by `what`, where
    a record is missing or holds no density."""
    if len(mine) != form.chunks:
        problems.append(f"{what}: {len(mine)} of {form.chunks} records")
        return None
    try:
        d = density(mine, form)
    except ValueError as e:
        problems.append(f"{what}: {e}")
        return None
    return dict(value_pa=d["value_pa"], bins=d["bins"], segments=d["segments"], periods=mine[0].rec.periods,
                cpu_s=[p.cpu_s for p in mine],
                cpu_s_per_period=sum(p.cpu_s for p in mine) / sum(p.rec.periods + p.rec.settle_periods for p in mine))


def read_noise_figure(pair: list, form: CurrentForm) -> tuple[dict | None, list]:
    """The noise figure measured on the pair noise_figure_records made (R_S noiseless, noisy)."""
    quiet, noisy = pair
    if quiet.problem or noisy.problem:
        return None, [f"noise figure: {quiet.problem or noisy.problem}"]
    if replace(quiet.rec, rs_noise=True) != noisy.rec or quiet.out_v is None or noisy.out_v is None:
        return None, [f"noise figure: {noisy.rec.name} is not the R_S-noisy twin of {quiet.rec.name}"]
    try:
        nf = noise_figure_measured(noisy.out_v, quiet.out_v, quiet.grid_dt_s,
                                   form.noise_figure_segment_periods * benches.chop_period_s(), form.band_hz)
    except ValueError as e:
        return None, [f"noise figure: {e}"]
    return dict(nf, corner=quiet.rec.corner, label=quiet.rec.network.label, network=quiet.rec.network.describe(),
                periods=quiet.rec.periods, samples=int(quiet.out_v.size), cpu_s=[quiet.cpu_s, noisy.cpu_s]), []


def plot(data: dict, pred: dict, played: list, shorted: dict, png: Path) -> None:
    """Measured and predicted current noise against gain (as the source's figure 9, section V; eq. 13's
    readings beside the direct ones where they were run), the input current's density against
    frequency at each gain, and the output densities with R_S in and shorted that eq. 13
    subtracts, referred to the input (typical corner)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tt = benches.TYPICAL_CORNER
    at_tt = sorted((c["gain"], c["value_pa"]) for c in data["cases"].values() if c["corner"] == tt)
    # eq. 13's pairs at the ends of the gain range (gains 2 and 5 read as gain 10 does)
    pairs = [(p, shorted[(p.rec.corner, p.rec.gain)]) for p in played
             if p.rec.corner == tt and p.rec.gain in (min(GAINS), max(GAINS))
             and (p.rec.corner, p.rec.gain) in shorted and not shorted[(p.rec.corner, p.rec.gain)].problem]
    fig, axes = plt.subplots(1, 3 if pairs else 2, figsize=(16.5 if pairs else 11, 4.2))
    a, b = axes[0], axes[1]
    gains = [g for g, _ in at_tt]
    lo, hi = data["interval_95_db"]
    meas = np.array([v for _, v in at_tt])
    # the estimate falls within [lo, hi] dB of the density 95 % of the time, so the density
    # lies within [-hi, -lo] dB of the estimate
    a.errorbar(gains, meas, yerr=[meas * (1 - 10 ** (-hi / 20)), meas * (10 ** (-lo / 20) - 1)], fmt="o",
               capsize=3, label="measured (95 % interval of the density)")
    a.plot(gains, [pred[tt][g] for g in gains], "s--", label="predicted (use case 1)")
    eq13 = sorted((c["gain"], c["paper"]["eq13_pa"]) for c in data["cases"].values()
                  if c["corner"] == tt and "paper" in c)
    if eq13:
        a.plot([g for g, _ in eq13], [v for _, v in eq13], "^:", label="eq. 13 (R_S in and shorted)")
    a.set_xscale("log")
    a.set_xticks(gains)
    a.set_xticklabels([str(g) for g in gains])
    a.set_xlabel("closed-loop gain")
    a.set_ylabel("input current noise, pA/rtHz")
    a.set_title(f"{tt}, {data['view']}: R_S 100 kOhm || C_S 100 pF")
    a.grid(True, which="both", alpha=0.3)
    a.legend(fontsize=8)
    for p in played:
        if p.rec.corner != tt or p.current_a is None:
            continue
        psd = ns.welch([p.current_a], p.grid_dt_s, FORMS[data["form"]].plot_segment_periods * benches.chop_period_s())
        keep = (psd.freq_hz > 0) & (psd.freq_hz <= 1e6)
        b.loglog(psd.freq_hz[keep], 1e12 * np.sqrt(psd.density[keep]), label=f"gain {p.rec.gain}")
    b.axvspan(*FORMS[data["form"]].band_hz, alpha=0.1, color="k", label="band read")
    b.set_xlabel("frequency, Hz")
    b.set_ylabel("input current density, pA/rtHz")
    b.set_title("the current the input draws through R_S || C_S")
    b.grid(True, which="both", alpha=0.3)
    b.legend(fontsize=8)
    if pairs:
        c = axes[2]
        form = FORMS[data["form"]]
        seg = form.paper_segment_periods * benches.chop_period_s()
        for rs, sh in pairs:
            g = rs.rec.gain
            for rec, style, what in ((rs, "-", "R_S in"), (sh, "--", "R_S shorted")):
                psd = ns.welch([rec.out_v], rec.grid_dt_s, seg)
                keep = (psd.freq_hz > 0) & (psd.freq_hz <= benches.CHOP_HZ)
                c.loglog(psd.freq_hz[keep], 1e9 * np.sqrt(psd.density[keep]) / g, style,
                         label=f"gain {g}, {what}")
        c.axvspan(*form.paper_band_hz, alpha=0.1, color="k", label="eq. 13's band")
        c.set_xlabel("frequency, Hz")
        c.set_ylabel("output density / gain, nV/rtHz")
        c.set_title("eq. 13's two output densities (same seeds)")
        c.grid(True, which="both", alpha=0.3)
        c.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def figures(data: dict, pred: dict, form: CurrentForm) -> tuple[list, list]:
    view = data["view"]
    periods = record_periods(form, view)
    figs, problems = [], []
    lo, hi, _ = estimator_interval_db(form, periods=periods)
    reading = dict(lo=lo, hi=hi, unit="dB", how=f"the estimator on synthetic edge-charge records of {periods} periods "
                                               "(estimator_interval_db)")
    for case in data["cases"].values():
        figs.append(dict(name=ROW.format(gain=case["gain"]), corner=case["corner"], view=view,
                         value=case["value_pa"], unit="pA/rtHz", interval=dict(reading)))
    tt = benches.TYPICAL_CORNER
    at_tt = {c["gain"]: c["value_pa"] for c in data["cases"].values() if c["corner"] == tt}
    if at_tt:
        try:
            worst, err = tracking_db(at_tt, pred.get(tt, {}))
            # the prediction is one answer: the row scatters as each gain's reading does
            figs.append(dict(name=TRACKING, corner=tt, view=view, value=worst, unit="dB",
                             per_gain_db={str(g): e for g, e in err.items()}, gains=sorted(err),
                             interval=dict(reading, how=reading["how"] + ", each gain's reading against "
                                           "its prediction")))
        except ValueError as e:
            problems.append(f"{TRACKING}: {e}")
    if 1 in at_tt and 10 in at_tt:
        if not all(math.isfinite(at_tt[g]) and at_tt[g] > 0 for g in (1, 10)):
            # a NaN rise would be judged a miss, a zero would crash the step: either way, named
            problems.append(f"{RISE}: gain 1 reads {at_tt[1]!r} pA/rtHz, gain 10 {at_tt[10]!r}: no rise to read")
        else:
            interval = rise_interval_db(form, periods=periods)
            figs.append(dict(name=RISE, corner=tt, view=view, value=gain_rise_db(at_tt[1], at_tt[10], interval),
                             unit="dB", rise_db=20 * math.log10(at_tt[1] / at_tt[10]), interval_db=list(interval),
                             interval=dict(lo=interval[0], hi=interval[1], unit="dB",
                                           how="of the difference of two readings (rise_interval_db); the figure "
                                               "is the rise less its upper end")))
    for corner in dict.fromkeys(c["corner"] for c in data["cases"].values() if "paper" in c):
        eq13 = {c["gain"]: c["paper"]["eq13_pa"] for c in data["cases"].values()
                if c["corner"] == corner and "paper" in c}
        direct = {c["gain"]: c["value_pa"] for c in data["cases"].values() if c["corner"] == corner}
        try:
            worst, err = tracking_db(eq13, direct, reference="direct reading")
        except ValueError as e:
            problems.append(f"{METHODS} {corner}: {e}")
            continue
        worst_gain = max(err, key=lambda g: abs(err[g]))
        paper = next(c["paper"] for c in data["cases"].values() if c["corner"] == corner and c["gain"] == worst_gain)
        if "interval_95_db" in paper:
            lo_p, hi_p = paper["interval_95_db"]
            iv = dict(lo=min(0.0, lo_p), hi=max(0.0, hi_p), unit="dB",
                      how=f"eq. 13's reading at gain {worst_gain}, the worst (paper_interval_db)")
        else:
            iv = None
        figs.append(dict(name=METHODS, corner=corner, view=view, value=worst, unit="dB",
                         per_gain_db={str(g): e for g, e in err.items()}, **({"interval": iv} if iv else {})))
    return figs, problems


def run(block, view: str, form_name: str, judge):
    """The flow step current_noise_<view>."""
    import json
    import time
    from chopflow.signoff.common import StepResult
    t0 = time.monotonic()
    name = f"current_noise_{view}"
    netlist = block.sim_netlist if view == "schematic" else block.extracted_netlist
    out_json = block.path(f"{name}.json")
    out_json.unlink(missing_ok=True)
    if not netlist.is_file():
        return StepResult(name, False, 1, {"problems": [f"{netlist} missing"]})
    try:
        pred = predictions(block.build)
        pred_switches = {c: v[SIZING_GAIN] for c, v in predictions(block.build, "switches_sampled").items()}
    except (FileNotFoundError, ValueError, KeyError) as e:
        return StepResult(name, False, 1, {"problems": [f"{type(e).__name__}: {e}"]})
    form = FORMS[form_name]
    if not cases(view, form_name):
        # written plainly where the step's reader sees it; the spec check prints the cells
        return StepResult(name, True, 0, {"problems": [], "misses": [], "form": form_name, "figures": [],
                                          "summary": [f"not run in the {form_name} form: its cells stand in the "
                                                      "table's short_form_skips, the main job measures them"]})
    # what the users' networks are held to, read before any record runs: a prediction or a limit
    # that is missing fails the step at once, not after the records
    user_corners = user_network_corners(view, form_name)
    nf_runs = noise_figure_runs(form, view, [c for c, _ in cases(view, form_name)])
    try:
        pred_networks = network_predictions(block.build, corners=user_corners) if user_corners else {}
        nf_inputs = noise_figure_inputs(block.build) if nf_runs else None
        limit_db = tracking_limit_db()
        if nf_runs:
            lo_hz, hi_hz = noise_figure_span_hz(form)
            f = nf_inputs["en_freq_hz"]
            if lo_hz < f[0] * (1 - 1e-12) or hi_hz > f[-1] * (1 + 1e-12):
                raise ValueError(f"the prediction's input voltage density covers {f[0]:g}-{f[-1]:g} Hz, the noise "
                                 f"figure's bins span {lo_hz:g}-{hi_hz:g} Hz: predict_current_noise must reach them")
    except (FileNotFoundError, ValueError, KeyError) as e:
        return StepResult(name, False, 1, {"problems": [f"{type(e).__name__}: {e}"]})
    data, problems = measure(netlist, view, form_name, block.path("runs", name), block.sim_netlist)
    played, shorted = data.pop("_played"), data.pop("_shorted")
    for c in data["cases"].values():
        if "paper" in c:
            # eq. 13's own scatter at the levels this case reads (its current, the op-amp's noise)
            c["paper"]["interval_95_db"] = list(paper_interval_db(form, c["periods"], c["value_pa"],
                                                                  c["paper"]["output_shorted_nv_rthz"]))
    figs, fig_problems = figures(data, pred, form)
    problems += fig_problems
    step_corners = list(dict.fromkeys(c for c, _ in cases(view, form_name)))
    data["loop"], loop_probs = loop_check(netlist, step_corners, form_name, block.path("runs", name, "loop"),
                                          user_network_corners(view, form_name))
    problems += loop_probs
    problems += switches_interval_problems(form)
    problems += switches_alone_problems(data["switches_alone"], pred_switches)
    summary_extra = []
    for which, key, what in (("switches", "switches_alone", "switches alone"),
                             ("switches_network", "switches_network", "switches with the network")):
        sw_corners = switches_corners(view, form_name, which)
        problems += [f"{what} {c}: not measured" for c in sw_corners if c not in data[key]]
        if sw_corners != step_corners:
            # written plainly where the step's reader sees it
            summary_extra.append(f"{what}: " + (", ".join(sw_corners) if sw_corners else "not run")
                                 + f" in the {form_name} form (the main job runs every corner the step runs)")
    data["switches_corners"] = {p: switches_corners(view, form_name, p) for p in SWITCHES_PLAYED}
    data["predicted_switches_pa"] = pred_switches
    lo, hi, _ = estimator_interval_db(form, periods=record_periods(form, view))
    data["interval_95_db"] = [lo, hi]
    if view == "extracted":
        # what the wires the played copy keeps quiet leave out of the switches' sampled term
        data["input_wires"], wire_problems = input_wires.bound(
            Path(data["quiet_netlist"]), block.sim_netlist, step_corners, form_name, (lo, hi),
            block.path("runs", name, "input_wires"), quiet_count=data["quiet_wires"])
        problems += wire_problems
    user_figs, user_problems, user_notes = user_network_figures(data["user_networks"], pred_networks, form, view,
                                                                limit_db)
    figs += user_figs
    problems += user_problems
    data["user_network_corners"] = user_corners
    data["predicted_networks_pa"] = pred_networks
    data["tracking_limit_db"] = limit_db
    nf_lines = []
    if nf_runs:
        nf = data.get("noise_figure")
        if nf is None:
            problems.append(f"the noise figure ({NOISE_FIGURE_NETWORK.label}, {benches.TYPICAL_CORNER}): not measured")
        else:
            try:
                nf["predicted_db"] = noise_figure_predicted_db(nf_inputs, NOISE_FIGURE_NETWORK, tuple(nf["span_hz"]))
                # the scatter of a pair of this length where the densities are the prediction's
                nf["interval_95_db"] = list(noise_figure_interval_db(
                    *noise_figure_densities(nf_inputs, NOISE_FIGURE_NETWORK), nf["samples"],
                    benches.chop_period_s() / GRID_PER_PERIOD, nf["segment_s"], tuple(nf["band_hz"])))
            except ValueError as e:
                problems.append(f"the noise figure: {e}")
            else:
                nf.update(difference_db=nf["measured_db"] - nf["predicted_db"], gin_s=nf_inputs["gin_s"],
                          temp_k=nf_inputs["temp_k"], in_pa=1e12 * math.sqrt(nf_inputs["in_a2_hz"]),
                          tolerance_db=NOISE_FIGURE_TOLERANCE_DB)
                problems += noise_figure_problems(nf["measured_db"], nf["predicted_db"])
                nf_lines.append(
                    f"noise figure {nf['label']} {nf['corner']} over {nf['band_hz'][0] / 1e3:g}-"
                    f"{nf['band_hz'][1] / 1e3:g} kHz ({nf['bins']} bins of {nf['bin_hz'] / 1e3:g} kHz, predicted over "
                    f"their span {nf['span_hz'][0] / 1e3:g}-{nf['span_hz'][1] / 1e3:g} kHz): measured "
                    f"{nf['measured_db']:.3f} dB (R_S noisy against noiseless, the same seeds, {nf['periods']} periods; 95 % within {nf['interval_95_db'][0]:+.2f}/"
                    f"{nf['interval_95_db'][1]:+.2f} dB), use case 1's {nf['predicted_db']:.3f} dB "
                    f"({nf['difference_db']:+.3f} dB, +-{NOISE_FIGURE_TOLERANCE_DB} asked)")
    else:
        nf_lines.append(f"the noise figure's pair ({NOISE_FIGURE_NETWORK.label}) is not run on the {view} view in "
                        f"the {form_name} form: two records of {FORMS['long'].noise_figure_periods} periods at "
                        f"{benches.TYPICAL_CORNER}, run by the main job on the "
                        f"{' and '.join(NOISE_FIGURE_VIEWS)}")
    done = {(f["corner"], f["name"]) for f in figs}
    for c, g in cases(view, form_name):
        if (c, ROW.format(gain=g)) not in done:
            problems.append(f"{ROW.format(gain=g)} {c} {view}: not measured")
    for c in user_corners:
        for net in USER_NETWORKS:
            if (c, USER_ROWS[net.label]) not in done:
                problems.append(f"{USER_ROWS[net.label]} {c} {view}: not measured")
    judged, misses = judge(figs, view)
    data["predicted_pa"] = pred
    data["seconds"] = time.monotonic() - t0
    out_json.write_text(json.dumps(dict(data, figures=judged), indent=1))
    if form_name == "long" and data["cases"]:
        plot(data, pred, played, shorted, block.path(f"{name}.png"))
    summary = [f"{c['corner']} gain {c['gain']}: {c['value_pa']:.4f} pA/rtHz (predicted "
               f"{pred.get(c['corner'], {}).get(c['gain'], float('nan')):.4f}; 95 % within {lo:+.2f}/{hi:+.2f} dB, "
               f"{c['segments']} segments x {c['bins']} bins), {c['cpu_s_per_period']:.2f} CPU s a period"
               for c in data["cases"].values()]
    summary += [paper_line(c) for c in data["cases"].values() if "paper" in c]
    summary += [f"{f['name']} {f['corner']}: {f['value']:.3f} {f['unit']}"
                + (f" over gains {', '.join(str(g) for g in f['gains'])}" if "gains" in f else "")
                for f in figs if f["name"] in (TRACKING, RISE, METHODS)]
    summary += [f"switches alone {c} gain {a['gain']}: {a['value_pa']:.4f} pA/rtHz against use case 1's "
                f"{pred_switches.get(c, float('nan')):.4f} ({a['periods']} periods)"
                + (f"; with the network's noise {data['switches_network'][c]['value_pa']:.4f}"
                   if c in data["switches_network"] else "")
                for c, a in data["switches_alone"].items()]
    summary += [f"loop {c['corner']} gain {c['gain']}" + (f" ({c['network']})" if "network" in c else "") + ": load "
                + ("none (out drives inn)" if c["load_ohm"] is None else f"{c['load_ohm'] / 1e3:g} kOhm")
                + f", open loop {c['dc_gain_db']:.1f} dB, GBW {c['gbw_hz'] / 1e6:.2f} MHz, PM {c['phase_margin_deg']:.1f} deg"
                for c in data["loop"].values()]
    summary += [f"time step: window {1e9 * t['window_step_s']:g} ns, switches alone {t['value_pa']:.4f} pA/rtHz"
                for t in data.get("time_step_study", [])]
    summary += [f"{f['name']} {f['corner']} ({f['network']}): measured {f['measured_pa']:.4f} pA/rtHz against use "
                f"case 1's {f['predicted_pa']:.4f} ({f['difference_db']:+.2f} dB; the record's 95 % within "
                f"{f['interval']['lo']:+.2f}/{f['interval']['hi']:+.2f} dB, {f['periods']} periods; "
                f"{TRACKING}'s +-{limit_db:g} dB)" for f in user_figs]
    summary += user_notes
    if user_corners != step_corners:
        summary.append("users' networks: " + (", ".join(user_corners) if user_corners else "not run")
                       + f" in the {form_name} form (the main job runs every corner of both views)")
    summary += nf_lines
    if not paper_runs(form, view):
        summary.append(f"the source's method (eq. 13) is not run on the {view} view in the {form_name} form: "
                       + ("its pairs of 1000-period records run on the schematic in the main job (about 1,470 "
                          "CPU s a case); on 130 periods it has no answer in one draw in nine. CI reads eq. 13 "
                          "on a known current injected at inp (planted check)"
                          if form_name != "long" else
                          "a pair of 1000-period records costs about 10,600 CPU s a case there (5.3 CPU s a "
                          "period); the main job runs it on the schematic"))
    summary += summary_extra
    if "input_wires" in data:
        summary += input_wires.summary(data["input_wires"])
    errors = problems + misses
    return StepResult(name, not errors, len(errors), {"problems": problems, "misses": misses, "form": form_name,
                                                      "figures": judged, "json": str(out_json), "summary": summary})


# ------------------------------------------------------------------ the source's method (eq. 13)

# The same-seed split of eq. 13 (what the records' difference holds, G Z_S i) must read the
# current read at the input, on the same bins, within this: both see one current, through the
# output (the closed-loop gain, Z_S) and at the node. A factor of 2 in either is 3 dB; the
# healthy op-amp reads -0.17 dB at gain 10 and -0.05 dB at gain 1 (tt, 1000-period study pairs,
# "Input current noise of a chopper amplifier", section "The source's own method (eq. 13)").
SPLIT_TOLERANCE_DB = 0.5


def eq13_band(rs: ns.Psd, shorted: ns.Psd, gain: float, band_hz: tuple, rs_noise: bool = False) -> tuple:
    """Eq. 13 bin by bin (chopflow.current_noise, R_S || C_S's whole impedance) on the output
    densities with R_S in and shorted, averaged over the band: (mean i^2 in A^2/Hz, the band's
    mask). G_TOT is the loop's closed-loop gain (eq. 14; no post gain in simulation)."""
    if rs.freq_hz.shape != shorted.freq_hz.shape or not np.allclose(rs.freq_hz, shorted.freq_hz):
        raise ValueError("the two output densities are not on the same bins")
    m = ns.band_mask(rs.freq_hz, *band_hz)
    if not m.any():
        raise ValueError(f"no bin in {band_hz[0]:g}-{band_hz[1]:g} Hz")
    i2 = cn.extract_current_noise_spectrum(rs.freq_hz[m], rs.density[m], shorted.density[m], RS_OHM, CS_F,
                                           gain, 1.0, rs_noise=rs_noise, temp_k=TEMP_K)
    return float(np.mean(i2)), m


def paper_reading(rs: Played, shorted: Played, form: CurrentForm) -> dict:
    """Eq. 13 on a record with R_S in and its twin with R_S shorted, the same draws (Kusuda,
    section V: e_OUT_RS and e_OUT; R_S's own noise is not played, so its 4kTR_S term is not
    subtracted). The same seeds also split what eq. 13 reads: the records' difference is the
    current's share alone (G Z_S i, read as a current: `difference_pa`), and the rest,
    2 Re S_iv / |Z_S|^2 (`correlated_pa2`), is the current's correlation with the op-amp's
    own voltage noise, which eq. 13's root-sum-square subtraction takes to be zero."""
    if replace(rs.rec, source="shorted") != shorted.rec or rs.current_a is None:
        raise ValueError(f"{shorted.rec.name} is not the twin of {rs.rec.name}")
    dt, gain = rs.grid_dt_s, rs.rec.gain
    seg = form.paper_segment_periods * benches.chop_period_s()
    a, b = ns.welch([rs.out_v], dt, seg), ns.welch([shorted.out_v], dt, seg)
    eq13, m = eq13_band(a, b, gain, form.paper_band_hz)
    if not eq13 > 0:
        raise ValueError(f"the output density with R_S in is not above the one with R_S shorted over "
                         f"{form.paper_band_hz[0]:g}-{form.paper_band_hz[1]:g} Hz: no answer")
    z2 = np.abs(cn.source_impedance(a.freq_hz[m], RS_OHM, CS_F)) ** 2
    d = ns.welch([rs.out_v - shorted.out_v], dt, seg)
    diff = float(np.mean(d.density[m] / (gain ** 2 * z2)))
    direct = float(np.mean(ns.welch([rs.current_a], dt, seg).density[m]))
    in_ref = [1e9 * math.sqrt(float(np.mean(x.density[m]))) / gain for x in (a, b)]
    return dict(eq13_pa=1e12 * math.sqrt(eq13), difference_pa=1e12 * math.sqrt(diff),
                direct_in_band_pa=1e12 * math.sqrt(direct), correlated_pa2=1e24 * (eq13 - diff),
                coherence=coherence(rs.out_v - shorted.out_v, shorted.out_v, dt, seg, m),
                output_rs_nv_rthz=in_ref[0], output_shorted_nv_rthz=in_ref[1],
                band_hz=list(form.paper_band_hz), segment_periods=form.paper_segment_periods,
                bins=int(m.sum()), segments=a.segments, shorted_cpu_s=shorted.cpu_s)


def coherence(x: np.ndarray, y: np.ndarray, dt_s: float, segment_s: float, band: np.ndarray) -> float:
    """The magnitude-squared coherence of two records (Welch, the bench's segments), averaged
    over the band's bins: about 1 / segments for two independent records."""
    from scipy.signal import coherence as sp_coherence
    n = int(round(segment_s / dt_s))
    _, c = sp_coherence(x, y, fs=1 / dt_s, window="hann", nperseg=n, noverlap=n // 2, detrend="constant")
    return float(np.mean(c[band]))


def split_problems(paper: dict) -> list:
    """The same-seed split against the direct reading on the same bins (SPLIT_TOLERANCE_DB)."""
    err = 20 * math.log10(paper["difference_pa"] / paper["direct_in_band_pa"])
    if abs(err) <= SPLIT_TOLERANCE_DB:
        return []
    return [f"eq. 13's same-seed split reads {paper['difference_pa']:.4f} pA/rtHz against the current at the "
            f"input {paper['direct_in_band_pa']:.4f} on the same bins ({err:+.2f} dB, "
            f"+-{SPLIT_TOLERANCE_DB} asked): the output and the input disagree on one current"]


def paper_line(case: dict) -> str:
    p = case["paper"]
    lo, hi = p.get("interval_95_db", (math.nan, math.nan))
    return (f"{case['corner']} gain {case['gain']}: eq. 13 {p['eq13_pa']:.4f} pA/rtHz against the direct "
            f"{case['value_pa']:.4f} ({20 * math.log10(p['eq13_pa'] / case['value_pa']):+.2f} dB; eq. 13 95 % "
            f"within {lo:+.2f}/{hi:+.2f} dB, {p['band_hz'][0] / 1e3:g}-{p['band_hz'][1] / 1e3:g} kHz, "
            f"{p['segments']} segments x {p['bins']} bins); same seeds: the records' difference "
            f"{p['difference_pa']:.4f} against the direct {p['direct_in_band_pa']:.4f} on those bins, "
            f"correlated term {p['correlated_pa2']:+.5f} pA^2/Hz")


def paper_interval_db(form: CurrentForm, periods: int, current_pa: float, amp_nv: float,
                      trials: int = 200, seed: int = 14) -> tuple:
    """Eq. 13's 95 % interval in dB on this form's pairs (periods long, its segment and band),
    for a current noise and an amplifier voltage noise (input-referred) as the case reads."""
    lo, hi, failed = paper_method_interval_db(current_pa, amp_nv, periods * benches.chop_period_s(),
                                              rs_noise=False, trials=trials, seed=seed, band_hz=form.paper_band_hz,
                                              segment_s=form.paper_segment_periods * benches.chop_period_s())
    return lo, hi


# ------------------------------------------------------------------ the source's method, by its statistics


# the output band and Welch segment of the study of eq. 13 with R_S's noise played (well
# below the 16 kHz corner, as the voltage-noise row reads its band, from its second 250 Hz bin:
# the first loses power to the mean removed in each segment, a bias eq. 13 magnifies by the
# ratio of R_S's noise to the current noise's)
PAPER_BAND_HZ = (500.0, 4000.0)
PAPER_SEGMENT_S = 4e-3


def through_source(x: np.ndarray, dt_s: float) -> np.ndarray:
    """A record of a current (in units of R_S times it) as the voltage R_S || C_S makes of it:
    filtered by Z_S / R_S (circularly, in the frequency domain)."""
    f = np.fft.rfftfreq(x.size, dt_s)
    return np.fft.irfft(np.fft.rfft(x) * cn.source_impedance(f, RS_OHM, CS_F) / RS_OHM, x.size)


def paper_method_interval_db(current_pa: float, amp_nv: float, record_s: float, rs_noise: bool = True,
                             trials: int = 200, seed: int = 13, band_hz: tuple = PAPER_BAND_HZ,
                             segment_s: float = PAPER_SEGMENT_S) -> tuple:
    """The 95 % interval, in dB, of eq. 13 (eq13_band: corrected, with Z_S) read from output
    densities with R_S in and shorted at the same seeds, on synthetic records referred to the
    input (gain 1): R_S's own noise (4kTR_S through Z_S, its own draw; off with rs_noise False,
    and then not subtracted), the current noise through Z_S (current_pa), the amplifier's
    voltage noise (amp_nv, white, the same draw in both records). Returns (lo, hi, the share
    of trials with no answer: the difference not above 4kTR_S)."""
    rng = np.random.default_rng(seed)
    dt = 1.0 / (4 * band_hz[1])
    n = int(round(record_s / dt))
    s_i = (current_pa * 1e-12) ** 2
    err, failed = [], 0
    for _ in range(trials):
        amp = ns.white_record(n, dt, rng) * amp_nv * 1e-9
        cur = through_source(ns.white_record(n, dt, rng) * current_pa * 1e-12 * RS_OHM, dt)
        res = through_source(ns.white_record(n, dt, rng) * math.sqrt(4 * K_BOLTZMANN * TEMP_K * RS_OHM), dt) \
            if rs_noise else 0.0
        i2, _ = eq13_band(ns.welch([amp + cur + res], dt, segment_s), ns.welch([amp], dt, segment_s), 1.0,
                          band_hz, rs_noise=rs_noise)
        if i2 <= 0:
            failed += 1
            continue
        err.append(10 * math.log10(i2 / s_i))
    if len(err) < 0.9 * trials:
        return -math.inf, math.inf, failed / trials
    lo, hi = np.percentile(err + [-math.inf] * failed, [2.5, 97.5])
    return float(lo), float(hi), failed / trials


# ------------------------------------------------------------------ the pairs study (command line)

def pairs_study(netlist: Path, root: Path, corner: str, gain: int, chunks: list, played: str,
                periods: int) -> list:
    """Eq. 13's pair (a record and its twin with R_S shorted) at several independent draws
    (chunks), playing all the noise or a part of it, on the long form's grid: what the study of
    the correlated term ran ("Input current noise of a chopper amplifier", section
    "The source's own method (eq. 13)"). One dict per chunk."""
    form = FORMS["long"]
    shutil.rmtree(root, ignore_errors=True)
    merged, _ = noise.merged_netlist(netlist, root)
    devices, _ = ns.find_devices(merged, CELL)
    sizings, problems = size(merged, devices, [corner], form, root, input_switch_keys(netlist))
    if problems:
        raise RuntimeError("; ".join(problems))
    recs = []
    for k in chunks:
        r = Record(corner, gain, k, form.paper_steps_per_period, periods, form.settle_periods, form.window_fine_s,
                   played)
        recs += [r, replace(r, source="shorted")]
    runs = noise.run_parallel([(root / r.name, lambda r=r: play(merged, devices, sizings[corner], r, root / r.name))
                               for r in recs])
    out = []
    for rs, sh in zip(runs[::2], runs[1::2]):
        if rs.problem or sh.problem:
            raise RuntimeError(rs.problem or sh.problem)
        out.append(dict(chunk=rs.rec.chunk, played=played, direct_pa=density([rs], form)["value_pa"],
                        **paper_reading(rs, sh, form)))
    return out


def main(argv=None) -> int:
    import argparse
    import json
    ap = argparse.ArgumentParser(prog="python -m blocks.chopper_opamp.current_noise_bench",
                                 description="eq. 13's pairs at independent draws (the study of the correlated term)")
    ap.add_argument("--netlist", type=Path, default=benches.HERE.parent.parent / "build" / CELL / "netlist" / "sim" /
                    f"{CELL}.spice", help="the schematic's simulation netlist (make -C blocks/chopper_opamp netlist)")
    ap.add_argument("--out", type=Path, required=True, help="a run folder of its own")
    ap.add_argument("--corner", default=benches.TYPICAL_CORNER, choices=benches.CORNERS)
    ap.add_argument("--gain", type=int, default=10, choices=GAINS)
    ap.add_argument("--chunks", type=int, nargs="+", required=True, help="draws (chunk 0 is the flow's)")
    ap.add_argument("--played", default="all", choices=PLAYED)
    ap.add_argument("--periods", type=int, default=FORMS["long"].paper_periods)
    a = ap.parse_args(argv)
    if not a.netlist.is_file():
        ap.error(f"{a.netlist} missing: run make -C blocks/chopper_opamp netlist")
    if a.periods < FORMS["long"].paper_segment_periods or any(k < 0 for k in a.chunks):
        ap.error("--periods must hold one eq. 13 segment and --chunks be >= 0")
    for r in pairs_study(a.netlist, a.out, a.corner, a.gain, a.chunks, a.played, a.periods):
        print(json.dumps(r))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
