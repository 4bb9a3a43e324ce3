"""Use case 2: the input current noise of the chopper op-amp measured in ngspice, the way
Kusuda sets it up ("Analysis of input current noise and even-order harmonic folding in
chopper op-amps", section V, figure 7): the non-inverting loop at gains 1, 2, 5 and 10,
inp driven from the common mode through R_S = 100 kOhm in parallel with C_S = 100 pF, the
project's 200 kHz clock phases, the 10 pF load.

ngspice has no periodic noise analysis and makes no noise in a transient, so every noise
of the bench is played from fixed-seed records (chopflow/noise_sources.py): the op-amp's
devices as sized from `.noise`, and each bench resistor's thermal noise (4kT/R at the
spec's temperature) as a source of its own. Two things differ from the voltage-noise bench
(noise.py):

- the input switches' noise follows their conductance through the clock's falling edge
  (ns.ClockStates: the circuit sized with the clock held at levels through the edge), and
  stops when they are off. What an edge moves into the input is the switch's thermal noise
  sampled on C_IN (Kusuda, section II, eq. 5); played at its on-level while the switch
  opens, the current would charge the gate it has just left.
- the time step resolves R_on C_IN (about 3 ns): the sampled kT/C needs the switch's noise
  up to several times 1/(2 pi R_on C_IN) (docs/current_noise.md, use case 2).

The measurement: the charge through a zero-volt source in series with R_S || C_S (all the
current the input draws from its source network), differenced on a uniform grid, its
Welch density averaged over a band where the sampled current noise is white.
"""
from __future__ import annotations

import math
import shutil
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from chopflow import ngspice
from chopflow import noise_sources as ns
from chopflow.measure import read_traces

from . import benches, noise

CELL = benches.CELL
INSTANCE = "xdut"
COND = benches.COND
TEMP_K = COND.temperature_k
K_BOLTZMANN = 1.380649e-23
# use case 2's source and gains, the spec's conditions: R_S = 100 kOhm || C_S = 100 pF
GAINS = COND.current_noise_gains
RS_OHM = COND.source_rs_ohm
CS_F = COND.source_cs_f
# The feedback network: its thermal noise, seen across the inputs above the loop bandwidth
# and sampled by the input chopper, adds to the current noise (eq. 10). The prediction at tt
# (gain 10, sampled term, A/rtHz): R_G = 10 kOhm 0.129 pA, 1 kOhm 0.059, 300 Ohm 0.038,
# 100 Ohm 0.028, 30 Ohm 0.024 (the op-amp's own share): 100 Ohm keeps the network's share of
# the total under 4 % in power. No DC flows in it (out and inn sit at the common mode).
RG_OHM = 100.0
SENSE = "Vsense"               # in series with R_S || C_S
BASE_SEED = "chopper_opamp/current_noise"
PHASES = noise.PHASES
# the clock levels the switches are sized at through the falling edge: their conductance
# falls from full on at 1.8 V to nothing near 1.1 V (V_cm 0.5 V plus a threshold of about 0.6 V
# with the body effect); below the lowest level the switch is off
EDGE_LEVELS_V = (COND.vdd_v, 1.6, 1.5, 1.4, 1.35, 1.3, 1.25, 1.2, 1.15, 1.1, 1.0)
CLOCK_STATES = ns.ClockStates(PHASES, EDGE_LEVELS_V)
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


FORMS = {
    "short": CurrentForm(ns.Sweep(10, 1.0, 1e7), 1000, 0.25e-9, 10, 130, 1, 20, (10e3, 90e3)),
    "long": CurrentForm(ns.Sweep(20, 1.0, 1e7), 1000, 0.25e-9, 10, 400, 1, 20, (10e3, 90e3)),
}
# the windows about each falling edge: 20 ns before it (about seven R_on C_IN: the gate's
# voltage as the switch opens is the noise of the last few R_on C_IN), the 5 ns edge, 3 ns
# after (the switch is off 1.7 ns into the fall: no noise left to play)
WINDOW_PRE_S = 20e-9
WINDOW_POST_S = 3e-9


# ------------------------------------------------------------------ the bench's circuit

def source_network(kind: str) -> str:
    """inp's drive: `rs` R_S || C_S from the common mode (R_S noiseless here: its noise,
    when played, is a bench source of its own), with the sense source in series."""
    if kind == "rs":
        return (f"Vin src cm dc 0 ac 1\n{SENSE} src sn 0\n"
                f"Rs sn inp {RS_OHM:g} noisy=0\nCs sn inp {CS_F:g}")
    raise ValueError(f"source network {kind!r}: only 'rs'")


def feedback_cards(gain: int) -> str:
    """R_G = RG_OHM, R_F = (gain - 1) R_G, noiseless as elements (their noise is played);
    gain 1 as the source measures it: R_G open, R_F shorted."""
    if gain == 1:
        return "Vshort_rf out inn 0"
    return f"Rf out inn {RG_OHM * (gain - 1):g} noisy=0\nRg inn cm {RG_OHM:g} noisy=0"


def bench_resistors(gain: int, network: str, rs_noise: bool) -> list:
    """(name, plus node, minus node, resistance) of every bench resistor whose noise plays."""
    out = []
    if gain != 1:
        out += [("rf", "out", "inn", RG_OHM * (gain - 1)), ("rg", "inn", "cm", RG_OHM)]
    if network == "rs" and rs_noise:
        out.append(("rs", "sn", "inp", RS_OHM))
    return out


def thermal_a2_hz(r_ohm: float) -> float:
    """A resistor's thermal noise current, one-sided, at the spec's temperature."""
    return 4 * K_BOLTZMANN * TEMP_K / r_ohm


# ------------------------------------------------------------------ sizing through the edges

def state_alters(names) -> dict:
    levels = CLOCK_STATES.levels()
    return {n: f"alter Vphi1 dc = {levels[n][0]:g}\nalter Vphi2 dc = {levels[n][1]:g}" for n in names}


def edge_states() -> list:
    """The clock states below the full level (the full levels are the phases p1, p2)."""
    return [n for n in CLOCK_STATES.names() if n not in PHASES]


def sizing_deck(netlist: Path, devices: list, corner: str, gain: int, form: CurrentForm, states) -> str:
    control = ns.sizing_control(devices, state_alters(states), INSTANCE, "out", "Vin", form.sweep)
    return benches.closed_loop_deck(netlist, corner, benches.static_clocks(PHASES[0]), feedback_cards(gain),
                                    control, input_cards=source_network("rs"))


def size(netlist: Path, devices: list, cases: list, form: CurrentForm, root: Path) -> tuple[dict, list]:
    """(corner, gain) -> Sizing over every clock state. Every device is sized in the two
    phases; the input switches also at the edge levels (a second run with their test
    sources alone). The other devices' noise does not depend on the clock's level (their
    bias does not): at an edge level each keeps its phase's density."""
    switches = played_devices(devices, "switches")
    netlist_text = Path(netlist).read_text()
    jobs = []
    for corner, gain in cases:
        for part, devs, states in (("phases", devices, list(PHASES)), ("edges", switches, edge_states())):
            run_dir = root / f"{corner}_g{gain}_sizing_{part}"
            shutil.rmtree(run_dir, ignore_errors=True)
            run_dir.mkdir(parents=True)
            copy = run_dir / f"{CELL}.sizing.spice"
            copy.write_text(ns.insert_into_subckt(netlist_text, CELL, ns.sizing_source_cards(devs)))
            jobs.append((sizing_deck(copy, devs, corner, gain, form, states), run_dir, "sizing"))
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
        s.meta = dict(corner=case[0], gain=case[1], cpu_s=results[2 * n].cpu_s + results[2 * n + 1].cpu_s)
        ns.write_table(s, results[2 * n].run_dir / "noise_sources", dict(corner=case[0], gain=case[1]))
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
    played: str = "all"            # "all", or "switches": only the input switches' noise
    rs_noise: bool = False
    # the windows' white noise drawn at this finer step and averaged down (the time-step
    # study: one draw at every window step); 0: drawn at the window's own step
    window_nest_s: float = 0.0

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
        return (f"{self.corner}_g{self.gain}_{self.played}_{self.chunk}_"
                f"{self.steps_per_period}_{1e12 * self.window_fine_s:.0f}ps")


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


def played_devices(devices: list, played: str) -> list:
    if played == "all":
        return devices
    if played == "switches":
        sw = [d for d in devices if set(d.members) & set(INPUT_SWITCHES)]
        if not sw:
            raise ns.NoiseSizingError("no input switch among the noise devices")
        return sw
    raise ValueError(f"played {played!r}: 'all' or 'switches'")


def clock_volts(t: np.ndarray) -> list:
    pulses = benches.clock_pulses(benches.chop_period_s())
    return [ns.spice_pulse(t, *pulses["phi1"]), ns.spice_pulse(t, *pulses["phi2"])]


def noisy_netlist(netlist: Path, devices: list, sizing: ns.Sizing, rec: Record, run_dir: Path) -> tuple[Path, str]:
    """The records, the netlist copy that plays the devices' noise, and the bench cards that
    play the bench resistors' (returned, for the deck's top level)."""
    grid = rec.grid()
    a, b, w = CLOCK_STATES.weights(clock_volts(grid.times))
    names = CLOCK_STATES.names()
    by_key = sizing.by_key()
    devs = played_devices(devices, rec.played)
    cols = np.column_stack([ns.device_record_grid(by_key[d.key], a, b, w, names, grid,
                                                  ns.seed_for(BASE_SEED, rec.chunk, d.key)) for d in devs])
    cards = []
    for k, part in enumerate(ns.record_parts(len(devs))):
        record = run_dir / f"device_record_{k}.txt"
        scale = ns.write_record(record, rec.dt_s, cols[:, part], grid.times)
        cards += ns.filesource_cards([devs[i] for i in part], record, scale, k)
    copy = run_dir / f"{CELL}.noisy.spice"
    copy.write_text(ns.insert_into_subckt(Path(netlist).read_text(), CELL, cards))
    bench = [ns.breakpoint_card("Vbreak_windows", rec.windows)]
    resistors = bench_resistors(rec.gain, "rs", rec.rs_noise) if rec.played == "all" else []
    if resistors:
        bdev = [ns.NoiseDevice(n, "resistor", p, m, "", "", (n,)) for n, p, m, _ in resistors]
        bcols = np.column_stack([math.sqrt(thermal_a2_hz(r)) * grid.white(
            np.random.default_rng(ns.seed_for(BASE_SEED, "bench", rec.chunk, n))) for n, _, _, r in resistors])
        record = run_dir / "bench_record.txt"
        scale = ns.write_record(record, rec.dt_s, bcols, grid.times)
        bench += ns.filesource_cards(bdev, record, scale, 90)
    return copy, "\n".join(bench)


def transient_deck(copy: Path, rec: Record, bench_cards: str) -> str:
    tstop = (rec.settle_periods + rec.periods) * benches.chop_period_s()
    analysis = "\n".join([bench_cards, benches.analysis_fragment("current_noise_transient", dict(
        TSTEP_S=rec.dt_s, TSTOP_S=tstop, TMAX_S=rec.dt_s, SENSE=SENSE.lower()))])
    return benches.closed_loop_deck(copy, rec.corner, benches.chopped_clocks(benches.chop_period_s()),
                                    feedback_cards(rec.gain), analysis, input_cards=source_network("rs"))


@dataclass
class Played:
    rec: Record
    current_a: np.ndarray | None   # mean input current per grid interval, after settling
    grid_dt_s: float
    cpu_s: float
    problem: str = ""
    sense_current_a: np.ndarray | None = None   # the same, read through the sense source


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
    return Played(rec, input_current(raw, rec.settle_periods, rec.periods), grid, r.cpu_s,
                  sense_current_a=input_current(raw, rec.settle_periods, rec.periods, via="sense"))


def input_current(raw: Path, settle_periods: int, periods: int, via: str = "inp") -> np.ndarray:
    """The current the input draws from its source network, as its mean over each grid
    interval (its charge differenced on the grid: exact averages, whatever steps the
    simulator took).

    via "inp" (the measurement): the charge from v(inp) alone. The network's far end sits at
    the common mode, so the charge through it is C_S (v_cm - v_inp) plus the integral of
    (v_cm - v_inp) / R_S: a node voltage, smooth, where the sense source's current is a train
    of edge spikes. via "sense": the sense source's current integrated over the simulator's
    points (the cross-check: the same current, read the other way)."""
    if via == "sense":
        tr = read_traces(raw, [f"i({SENSE.lower()})"])
        t, i = tr["time"], tr[f"i({SENSE.lower()})"]
        q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    elif via == "inp":
        tr = read_traces(raw, ["v(inp)"])
        t, u = tr["time"], benches.VCM_V - tr["v(inp)"]
        q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (u[1:] + u[:-1]) / 2)]) / RS_OHM + CS_F * (u - u[0])
    else:
        raise ValueError(f"via {via!r}: 'inp' or 'sense'")
    period = benches.chop_period_s()
    tg = settle_periods * period + np.arange(periods * GRID_PER_PERIOD + 1) * period / GRID_PER_PERIOD
    if t[-1] < tg[-1] * (1 - 1e-12):
        raise ValueError(f"{raw}: record ends at {t[-1]:.4g} s, before {tg[-1]:.4g} s")
    return np.diff(np.interp(tg, t, q)) / (period / GRID_PER_PERIOD)


def density(played: list, form: CurrentForm, via: str = "inp") -> dict:
    """The input current noise: the Welch density of the input current averaged over the band."""
    dt = played[0].grid_dt_s
    currents = [p.current_a if via == "inp" else p.sense_current_a for p in played]
    psd = ns.welch(currents, dt, form.segment_periods * benches.chop_period_s())
    lo, hi = form.band_hz
    mean, bins = ns.band_average(psd.freq_hz, psd.density, lo, hi)
    return dict(value_pa=1e12 * math.sqrt(mean), bins=bins, segments=psd.segments,
                freq_hz=psd.freq_hz, density_a2_hz=psd.density)


# ------------------------------------------------------------------ the rows

ROW = "input_current_noise_pa_rthz_g{gain}"
TRACKING = "current_noise_tracking_db"
RISE = "current_noise_gain_rise_db"
PREDICTION_JSON = "current_noise_prediction.json"


def cases(view: str, form_name: str) -> list:
    """(corner, gain) per view and form. The main job: every gain at the typical corner and
    gain 10 at every corner, both views. CI: gains 1 and 10 at the typical corner and gain 10
    at the other corners on the schematic; gain 10 at the typical corner alone on the
    extracted view (benches.step_corners; the table's short_form_skips names the cells)."""
    tt = benches.TYPICAL_CORNER
    corners = benches.step_corners(f"current_noise_{view}", form_name)
    if form_name == "long":
        gains_tt = GAINS
    else:
        gains_tt = (1, 10) if view == "schematic" else (10,)
    return [(tt, g) for g in gains_tt] + [(c, 10) for c in corners if c != tt]


def estimator_interval_db(form: CurrentForm, records: int = 1, trials: int = 400, seed: int = 11) -> tuple:
    """The 2.5 and 97.5 percentiles, in dB, of this estimator on synthetic records of a known
    current noise: a charge of independent Gaussian size at every chopping edge (two a
    period), read on the same grid, segments and band as the bench's records."""
    rng = np.random.default_rng(seed)
    period = benches.chop_period_s()
    grid = period / GRID_PER_PERIOD
    n_grid = form.periods * GRID_PER_PERIOD
    edges = np.arange(2 * form.periods) * (GRID_PER_PERIOD // 2)     # the grid interval of each edge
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


def rise_interval_db(form: CurrentForm, trials: int = 400) -> tuple:
    """The 95 % interval of the difference of two independent estimates (gain 1 and gain 10),
    in dB: from two independent draws of estimator_interval_db's distribution."""
    _, _, a = estimator_interval_db(form, trials=trials, seed=11)
    _, _, b = estimator_interval_db(form, trials=trials, seed=12)
    lo, hi = np.percentile(a - b, [2.5, 97.5])
    return float(lo), float(hi)


def tracking_db(measured_pa: dict, predicted_pa: dict) -> tuple[float, dict]:
    """The tracking row: the largest |20 log10(measured / predicted)| over the gains measured
    (each must have its prediction); and each gain's error."""
    if not measured_pa:
        raise ValueError("no gain measured")
    missing = [g for g in measured_pa if g not in predicted_pa]
    if missing:
        raise ValueError(f"no prediction at gains {missing}")
    err = {g: 20 * math.log10(measured_pa[g] / predicted_pa[g]) for g in measured_pa}
    return max(abs(e) for e in err.values()), err


def gain_rise_db(g1_pa: float, g10_pa: float, interval_db: tuple) -> float:
    """The rise row: 20 log10(gain 1 / gain 10) less the upper end of the 95 % interval of
    that difference (a rise inside the estimator's own scatter shows nothing)."""
    return 20 * math.log10(g1_pa / g10_pa) - interval_db[1]


def predictions(build: Path) -> dict:
    """corner -> gain -> predicted total (pA/rtHz) from the prediction step's JSON."""
    path = build / PREDICTION_JSON
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run predict_current_noise first")
    import json
    data = json.loads(path.read_text())
    if data.get("rg_ohm") != RG_OHM:
        raise ValueError(f"{path}: predicted with R_G {data.get('rg_ohm')} Ohm, the bench's is {RG_OHM} Ohm")
    return {c: {int(g): 1e12 * t["total"] for g, t in v["gains"].items()} for c, v in data["corners"].items()}


def measure(netlist: Path, view: str, form_name: str, root: Path) -> tuple[dict, list]:
    form = FORMS[form_name]
    shutil.rmtree(root, ignore_errors=True)
    merged, merges = noise.merged_netlist(netlist, root)
    quiet, quieted = noise.quiet_wires(merged, root)
    devices, noiseless = ns.find_devices(quiet, CELL)
    todo = cases(view, form_name)
    sizings, problems = size(quiet, devices, todo, form, root)
    recs = [Record(c, g, k, form.steps_per_period, form.periods, form.settle_periods, form.window_fine_s)
            for c, g in todo if (c, g) in sizings for k in range(form.chunks)]
    played = noise.run_parallel([lambda r=r: play(quiet, devices, sizings[(r.corner, r.gain)], r, root / r.name)
                                 for r in recs])
    problems += [p.problem for p in played if p.problem]
    out = dict(view=view, form=form_name, form_counts={k: v for k, v in asdict(form).items() if k != "sweep"},
               rg_ohm=RG_OHM, rs_ohm=RS_OHM, cs_f=CS_F, quiet_wires=quieted, cases={})
    for c, g in todo:
        mine = [p for p in played if not p.problem and (p.rec.corner, p.rec.gain) == (c, g)]
        if len(mine) != form.chunks:
            problems.append(f"{c} gain {g}: {len(mine)} of {form.chunks} records")
            continue
        d = density(mine, form)
        out["cases"][f"{c}_g{g}"] = dict(corner=c, gain=g, value_pa=d["value_pa"], bins=d["bins"],
                                         sense_value_pa=density(mine, form, via="sense")["value_pa"],
                                         segments=d["segments"], cpu_s=[p.cpu_s for p in mine],
                                         cpu_s_per_period=sum(p.cpu_s for p in mine) / sum(
                                             p.rec.periods + p.rec.settle_periods for p in mine))
    return out, problems


def figures(data: dict, pred: dict, form: CurrentForm) -> tuple[list, list]:
    view = data["view"]
    figs, problems = [], []
    for case in data["cases"].values():
        figs.append(dict(name=ROW.format(gain=case["gain"]), corner=case["corner"], view=view,
                         value=case["value_pa"], unit="pA/rtHz"))
    tt = benches.TYPICAL_CORNER
    at_tt = {c["gain"]: c["value_pa"] for c in data["cases"].values() if c["corner"] == tt}
    if at_tt:
        try:
            worst, err = tracking_db(at_tt, pred.get(tt, {}))
            figs.append(dict(name=TRACKING, corner=tt, view=view, value=worst, unit="dB",
                             per_gain_db={str(g): e for g, e in err.items()}))
        except ValueError as e:
            problems.append(f"{TRACKING}: {e}")
    if 1 in at_tt and 10 in at_tt:
        interval = rise_interval_db(form)
        figs.append(dict(name=RISE, corner=tt, view=view, value=gain_rise_db(at_tt[1], at_tt[10], interval),
                         unit="dB", rise_db=20 * math.log10(at_tt[1] / at_tt[10]), interval_db=list(interval)))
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
    except (FileNotFoundError, ValueError, KeyError) as e:
        return StepResult(name, False, 1, {"problems": [str(e)]})
    form = FORMS[form_name]
    data, problems = measure(netlist, view, form_name, block.path("runs", name))
    figs, fig_problems = figures(data, pred, form)
    problems += fig_problems
    lo, hi, _ = estimator_interval_db(form)
    data["interval_95_db"] = [lo, hi]
    done = {(f["corner"], f["name"]) for f in figs}
    for c, g in cases(view, form_name):
        if (c, ROW.format(gain=g)) not in done:
            problems.append(f"{ROW.format(gain=g)} {c} {view}: not measured")
    judged, misses = judge(figs, view)
    data["predicted_pa"] = pred
    data["seconds"] = time.monotonic() - t0
    out_json.write_text(json.dumps(dict(data, figures=judged), indent=1))
    summary = [f"{c['corner']} gain {c['gain']}: {c['value_pa']:.4f} pA/rtHz (predicted "
               f"{pred.get(c['corner'], {}).get(c['gain'], float('nan')):.4f}; 95 % within {lo:+.2f}/{hi:+.2f} dB, "
               f"{c['segments']} segments x {c['bins']} bins), {c['cpu_s_per_period']:.2f} CPU s a period"
               for c in data["cases"].values()]
    summary += [f"{f['name']}: {f['value']:.3f} {f['unit']}" for f in figs if f["name"] in (TRACKING, RISE)]
    errors = problems + misses
    return StepResult(name, not errors, len(errors), {"problems": problems, "misses": misses, "form": form_name,
                                                      "figures": judged, "json": str(out_json), "summary": summary})
