"""Chopped noise of the chopper op-amp, measured in transient with device noise played
from fixed-seed records (chopflow.noise_sources), on the schematic or the extracted view.

Bench: the closed loop at gain 10 (bench_closed_loop.spice), feedback resistors noiseless
(the row is the amplifier's own noise). Per corner:

1. sizing: `.noise` and per-device `.ac` with the switches held in phase 1, then phase 2;
2. chopped transient (the project's clock phases) in `chunks` records of independent
   seeds; the output's Welch density referred to the input by the closed-loop gain and
   averaged over 250 Hz - 4 kHz is `input_noise_nv_rthz_1khz`;
3. beside it, the unchopped figure: `.noise` with the switches static, read at 1 kHz,
   the worse phase;
4. the proof (schematic, tt): the same noisy netlist with the switches static in phase 1,
   the transient's Welch density against `.noise`, averaged per decade, 100 Hz - 100 kHz,
   within PROOF_LIMIT_DB.

Seeds depend on the record's kind, chunk and device key, not on the view or corner: the
schematic and the extracted view play the same noise into devices of the same key, so
their difference is the layout's, not the draw's.
"""
from __future__ import annotations

import contextvars
import json
import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from chopflow import ngspice
from chopflow import noise_sources as ns
from chopflow import progress
from chopflow.signoff.common import StepResult

from . import benches

CELL = benches.CELL
INSTANCE = "xdut"
GAIN = benches.CLOSED_LOOP_GAIN
PHASES = tuple(benches.STATIC_PHASES)            # ("p1", "p2")
# The row's density at 1 kHz, read where the chopped density is white: 250 Hz - 20 kHz. Ideal
# chopping from the sizing is flat over it within 0.02 dB at tt/ss/ff (the band reads +0.008 dB
# against 250 Hz - 4 kHz; sizing of the main job at 85c4689), and the long form's 28000-period
# record at tt reads -0.07 dB (tests/cases/noise/input_density_tt_28000p.json, held by
# tests/test_noise_chopper_opamp.py to a quarter of the records' 95 % width). Its 80 bins of
# 250 Hz against the 16 of 250 Hz - 4 kHz (to 85c4689) give a record a fifth as long the
# same interval.
BAND_HZ = (250.0, 20000.0)
# what the band was to 85c4689: the flatness test reads the wider band against it
NARROW_BAND_HZ = (250.0, 4000.0)
UNCHOPPED_AT_HZ = 1e3                            # the unchopped density is read at 1 kHz itself
PROOF_DECADES_HZ = ((100.0, 1e3), (1e3, 1e4), (1e4, 1e5))
PROOF_LIMIT_DB = 1.0
PROOF_CORNER, PROOF_PHASE = benches.TYPICAL_CORNER, "p1"
ROW = "input_noise_nv_rthz_1khz"
UNCHOPPED = "input_noise_unchopped_nv_rthz_1khz"
BASE_SEED = "chopper_opamp/noise"
RECORD_FILE = "noise_record.txt"                # in each run folder, beside the netlist copy
# the devices between the input and the output chopper (schematic card names): chopping
# moves their 1/f noise to the odd harmonics of f_CHOP (used by the prediction below)
CHOPPED_DEVICES = tuple(f"x{name.lower()}" for name in benches.CHOPPED_DEVICES)


@dataclass(frozen=True)
class NoiseForm:
    """Record lengths by count: chopping periods and steps per period, never seconds."""
    sweep: ns.Sweep
    steps_per_period: int          # chopped record: 25 -> 200 ns, Nyquist 12.5 f_CHOP
    # xtrtol of the chopped transient (XSPICE cuts trtol to 1 with an A device present; the
    # analog default is 7). With gear (analysis_noise_transient.spice) at 7 the redesign's
    # chopping edges left a floor of 2.7 nV/rtHz in the band with every source off and read
    # one record 0.8 dB high; at 1 the floor is 0.12 nV and the record reads within 0.01 dB
    # of a reference run ("Chopped noise in ngspice: how the project measures it", section 7),
    # for 1.6 times the CPU.
    chopped_xtrtol: int
    settle_periods: int            # dropped at the start of every record
    chunk_periods: int             # one record (one ngspice run)
    chunks: int                    # records of independent seeds per corner and view
    segment_periods: int           # Welch segment for the row's band
    proof_steps_per_period: int    # static record: 10 -> 500 ns, 0.07 dB of interpolation loss at 100 kHz
    proof_chunk_periods: int
    proof_chunks: int
    proof_segment_periods: int
    plot_segment_periods: int = 0  # long form: the PSD plots, 10 Hz up (0: no plot)
    # the one long record: at PLOT_CORNER on PLOT_VIEW chunk 0 runs this many periods (0: the
    # form's chunk_periods), long enough for the plot's segments; the row's cell there reads it too
    plot_chunk_periods: int = 0

    def record_periods(self, view: str, corner: str, chunk: int) -> int:
        if self.plot_chunk_periods and (view, corner, chunk) == (PLOT_VIEW, PLOT_CORNER, 0):
            return self.plot_chunk_periods
        return self.chunk_periods


# The row's interval, what the sign-off needs of it: every cell of the row sits 4.6 dB or more
# under its limit (11.7 nV/rtHz at the most, main job at 32e2819, against 20), the
# cross-check with ideal chopping allows 2 dB, and a doubled noise record moves the figure
# 5.8 dB on the same seeds: a record whose 95 % interval lies within about +-1 dB of the
# density serves all three. The plots down to 10 Hz need 100 ms segments: one long record,
# at the typical corner on the schematic (the cheapest view, 4.5-5.3 CPU s a simulated ms
# against the RC view's 23 (short form at 9ef0757); the RC view's plot starts at the row's
# segment, 250 Hz).
PLOT_CORNER, PLOT_VIEW = benches.TYPICAL_CORNER, "schematic"
# the half-width of the 95 % interval every record of the row must hold (tests hold the forms to it)
ROW_INTERVAL_DB = 1.0
FORMS = {
    # CI: 1 x 1600 periods = 8 ms chopped a corner (95 % of estimates within -0.79/+0.71 dB
    # of the density, tests/test_noise_chopper_opamp.py), 0.3 s static for the proof
    "short": NoiseForm(ns.Sweep(10, 1.0, 1e7), 25, 1, 20, 1600, 1, 800, 10, 60000, 1, 5000),
    # sign-off: 1 x 2400 periods = 12 ms chopped a corner and view (-0.65/+0.59 dB), the plot's
    # cell 1 x 20000 (100 ms: the one segment of 10 Hz the plot needs; -0.21/+0.19 dB), 2 x 0.3 s
    # static for the proof, the sizing at 10 points a decade (as CI's, whose proof and
    # cross-checks pass on it). At 2 x 28000 everywhere and 20 points a decade (to 9ef0757) the
    # RC view's six records alone took about 19,000 CPU s of the main job, for intervals the
    # rows do not need
    "long": NoiseForm(ns.Sweep(10, 1.0, 1e7), 25, 1, 20, 2400, 1, 800, 10, 60000, 2, 5000, 20000,
                      plot_chunk_periods=20000),
}


# ------------------------------------------------------------------ decks

def sizing_deck(netlist: Path, devices: list, corner: str, form: NoiseForm) -> str:
    phases = {p: benches.static_phase_alters(p) for p in PHASES}
    control = ns.sizing_control(devices, phases, INSTANCE, "out", "Vin", form.sweep)
    return benches.closed_loop_deck(netlist, corner, benches.static_clocks(PHASES[0]),
                                    benches.feedback(GAIN, noisy=False), control)


def transient_deck(netlist: Path, corner: str, clocks: str, dt_s: float, tstop_s: float,
                   xtrtol: int = 7, tmax_s: float | None = None) -> str:
    return benches.closed_loop_deck(netlist, corner, clocks, benches.feedback(GAIN, noisy=False),
                                    benches.analysis_fragment("noise_transient", dict(
                                        TSTEP_S=dt_s, TSTOP_S=tstop_s, TMAX_S=tmax_s or dt_s, XTRTOL=xtrtol)))


# ------------------------------------------------------------------ records

@dataclass(frozen=True)
class Record:
    """One transient: chopped, or static in one phase; chunk selects the seeds."""
    kind: str                      # "chopped" or "static_<phase>"
    corner: str
    chunk: int
    steps_per_period: int
    periods: int                   # measured, after settle_periods
    settle_periods: int
    xtrtol: int                    # the flow's xtrtol for this record's transient

    @property
    def dt_s(self) -> float:
        return benches.chop_period_s() / self.steps_per_period

    @property
    def samples(self) -> int:
        return (self.settle_periods + self.periods) * self.steps_per_period + 1

    @property
    def name(self) -> str:
        return f"{self.corner}_{self.kind}_{self.chunk}"


def phase_of_samples(rec: Record) -> tuple[np.ndarray, list]:
    """Per sample, the index of the phase the switches are in (-1 in the dead time)."""
    t = np.arange(rec.samples) * rec.dt_s
    if rec.kind == "chopped":
        pulses = benches.clock_pulses(benches.chop_period_s())
        volts = [ns.spice_pulse(t, *pulses["phi1"]), ns.spice_pulse(t, *pulses["phi2"])]
        return ns.phase_index(volts, benches.VDD_V / 2), list(PHASES)
    phase = rec.kind.split("_", 1)[1]
    return np.zeros(rec.samples, dtype=int), [phase]


def clocks_for(rec: Record) -> str:
    if rec.kind == "chopped":
        return benches.chopped_clocks(benches.chop_period_s())
    return benches.static_clocks(rec.kind.split("_", 1)[1])


def noisy_netlist(netlist: Path, devices: list, sizing: ns.Sizing, rec: Record, run_dir: Path) -> Path:
    """Write the record (RECORD_FILE in run_dir) and the netlist copy that plays it;
    returns the copy's path."""
    idx, names = phase_of_samples(rec)
    by_key = sizing.by_key()
    cols = np.column_stack([ns.device_record(by_key[d.key], idx, names, rec.dt_s,
                                             ns.seed_for(BASE_SEED, rec.kind, rec.chunk, d.key))
                            for d in devices])
    cards = []
    for k, part in enumerate(ns.record_parts(len(devices))):
        record = run_dir / (RECORD_FILE if k == 0 else RECORD_FILE.replace(".txt", f"_{k}.txt"))
        amplscale = ns.write_record(record, rec.dt_s, cols[:, part])
        cards += ns.filesource_cards([devices[i] for i in part], record, amplscale, k)
    copy = run_dir / f"{CELL}.noisy.spice"
    copy.write_text(ns.insert_into_subckt(Path(netlist).read_text(), CELL, cards))
    return copy


@dataclass
class Played:
    rec: Record
    out_v: np.ndarray | None       # v(out) on the record's grid after settling
    cpu_s: float
    problem: str = ""


def play(netlist: Path, devices: list, sizing: ns.Sizing, rec: Record, run_dir: Path,
         xtrtol: int | None = None, steps_per_sample: int = 1) -> Played:
    """Record, netlist copy, transient, and v(out) on a uniform grid. The record file is
    removed after the run (its seed and the sizing table make it again). steps_per_sample
    and xtrtol (default: the record's) tighten the time step for the accuracy check; the
    played noise is the same."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    copy = noisy_netlist(netlist, devices, sizing, rec, run_dir)
    try:
        return play_netlist(copy, rec, run_dir, xtrtol, steps_per_sample)
    finally:
        for f in run_dir.glob(RECORD_FILE.replace(".txt", "*.txt")):
            f.unlink()


def play_netlist(copy: Path, rec: Record, run_dir: Path, xtrtol: int | None = None,
                 steps_per_sample: int = 1) -> Played:
    """The transient of a netlist copy that already plays rec's record (noisy_netlist's,
    or a copy of it edited elsewhere), run in run_dir: v(out) on a uniform grid."""
    tstop = (rec.samples - 1) * rec.dt_s
    r = ngspice.run_deck(transient_deck(copy, rec.corner, clocks_for(rec), rec.dt_s, tstop,
                                        rec.xtrtol if xtrtol is None else xtrtol, rec.dt_s / steps_per_sample),
                         run_dir, "transient", raw="out.raw")
    raw = run_dir / "out.raw"
    if r.returncode != 0 or not raw.is_file():
        return Played(rec, None, r.cpu_s, f"{run_dir}: ngspice exit {r.returncode}, no out.raw (see {r.log})")
    v = ns.uniform(raw, "v(out)", rec.dt_s, rec.settle_periods * benches.chop_period_s())
    expected = rec.periods * rec.steps_per_period
    if v.size < expected:
        return Played(rec, None, r.cpu_s, f"{run_dir}: {v.size} samples after settling, {expected} expected")
    return Played(rec, v[:expected], r.cpu_s)


def run_parallel(jobs: list, batch: str = "records", weights=None) -> list:
    """jobs: (run_dir, call), every run_dir distinct (one folder per record). Each call makes a
    record in Python, then waits on its ngspice: threads overlap the two, and there are never
    more ngspice processes than cores. Inside a flow step each finished call prints a
    progress line (chopflow.progress) with its result's cpu_s: batch names the calls on it,
    weights their relative cost for the estimate of what is left (default: equal)."""
    dirs = [Path(d).resolve() for d, _ in jobs]
    shared = sorted({str(d) for d in dirs if dirs.count(d) > 1})
    if shared:
        raise ngspice.DeckError(f"two records would share one run folder: {shared}")
    if not jobs:
        return []
    tracker = progress.Batch.in_current_step(len(jobs), batch, ngspice.workers(), weights)

    def one(k: int, job: tuple, context: contextvars.Context):
        # run in the caller's context: the step it belongs to gets the simulator's CPU
        out = context.run(job[1])
        tracker.finished(k, Path(job[0]).name, getattr(out, "cpu_s", None))
        return out

    # one context copy per job: a copy can be entered by one thread at a time
    contexts = [contextvars.copy_context() for _ in jobs]
    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        return list(pool.map(one, range(len(jobs)), jobs, contexts))


# ------------------------------------------------------------------ figures

def gain2(sizing: ns.Sizing, f: np.ndarray) -> np.ndarray:
    """|v(out)/v(in)|^2 on f, mean of the static phases."""
    return np.mean([ns.interp_loglog(f, sizing.freq_hz, sizing.gain[p] ** 2) for p in PHASES], axis=0)


def band_bins(form: NoiseForm) -> np.ndarray:
    df = benches.CHOP_HZ / form.segment_periods
    lo, hi = BAND_HZ
    return np.arange(math.ceil(lo / df - 1e-9), math.floor(hi / df + 1e-9) + 1) * df


def unchopped_input_density(sizing: ns.Sizing, phase: str, f: np.ndarray) -> np.ndarray:
    return ns.interp_loglog(f, sizing.freq_hz, sizing.output_density[phase] / sizing.gain[phase] ** 2)


def unchopped_nv_by_phase(sizing: ns.Sizing, wire_in_nv_by_phase: dict | None = None) -> dict:
    """Each static phase's input-referred density at UNCHOPPED_AT_HZ, nV/rtHz; with the
    quieted wires' own density of that phase added in power where given. .noise needs no
    averaging: its 1/f-dominated density is read at 1 kHz itself."""
    out = {p: 1e9 * math.sqrt(float(unchopped_input_density(sizing, p, np.array([UNCHOPPED_AT_HZ]))[0]))
           for p in PHASES}
    if wire_in_nv_by_phase is not None:
        out = {p: math.sqrt(v ** 2 + wire_in_nv_by_phase[p] ** 2) for p, v in out.items()}
    return out


def worse_phase_nv(by_phase: dict) -> float:
    """The unchopped row's figure: the larger of the phases' densities (the worse phase)."""
    return max(by_phase.values())


def wire_input_nv(total_v2_hz: float, quiet_v2_hz: float, gain: float) -> float:
    """The wires' input-referred density, nV/rtHz: the noisy-wire total less the quiet copy's
    output density, over the closed-loop gain. A total under the quiet copy's by rounding
    alone (the caller refuses more) is no wire noise, never a negative power."""
    return 1e9 * math.sqrt(max(total_v2_hz - quiet_v2_hz, 0.0)) / gain


def predicted_chopped_input_density(sizing: ns.Sizing, chopped_keys: set, f: np.ndarray) -> np.ndarray:
    """Ideal chopping from the sizing alone (no transient): the chopped devices' densities
    modulated to the odd harmonics (their 1/f read there), every other device as in the
    static phases, each through its own static transfer, mean of the phases."""
    out = np.zeros_like(f)
    for sd in sizing.devices:
        for p in PHASES:
            h2 = ns.interp_loglog(f, sizing.freq_hz, np.maximum(sd.transfer[p], 1e-300) ** 2)
            if sd.device.key in chopped_keys:
                dens = ns.chopped_density(sd, p, f, benches.CHOP_HZ)
            else:
                dens = sd.phases[p].density(f)
            out += h2 * dens / len(PHASES)
    return out / gain2(sizing, f)


def chopped_keys(view_devices: list, schematic_netlist: Path) -> set:
    """The view's keys of CHOPPED_DEVICES, found through the schematic's cards by nets (an
    extracted view has no schematic names; the RC view may hold one device as several
    finger clusters, each its own key under the schematic device's net_key)."""
    sch, _ = ns.find_devices(schematic_netlist, CELL)
    nets = {d.net_key for d in sch if set(d.members) & set(CHOPPED_DEVICES)}
    if len(nets) != len(CHOPPED_DEVICES):
        raise ns.NoiseSizingError(f"schematic has {len(nets)} of the chopped devices {CHOPPED_DEVICES}")
    missing = nets - {d.net_key for d in view_devices}
    if missing:
        raise ns.NoiseSizingError(f"chopped devices {sorted(missing)} not found in this view")
    return {d.key for d in view_devices if d.net_key in nets}


def measure_chopped(played: list, sizing: ns.Sizing, form: NoiseForm) -> dict:
    """The row's figure from the chopped records: density at the output, referred to the input."""
    dt = played[0].rec.dt_s
    seg = form.segment_periods * benches.chop_period_s()
    psd = ns.welch([p.out_v for p in played], dt, seg)
    lo, hi = BAND_HZ
    m = ns.band_mask(psd.freq_hz, lo, hi)
    g2 = gain2(sizing, psd.freq_hz[m])
    s_in = psd.density[m] / g2
    per_chunk = [ns.welch([p.out_v], dt, seg).density[m] / g2 for p in played]
    interval = ns.band_interval_db(len(played), played[0].out_v.size * dt, seg, lo, hi)
    return dict(value_nv=1e9 * math.sqrt(float(np.mean(s_in))), bins=int(m.sum()), segments=psd.segments,
                segment_s=seg, record_s=sum(p.out_v.size for p in played) * dt, chunks=len(played),
                chunk_values_nv=[1e9 * math.sqrt(float(np.mean(c))) for c in per_chunk],
                interval_95_db=interval, dt_s=dt)


def proof(played: list, sizing: ns.Sizing, form: NoiseForm) -> dict:
    """Static transient against .noise of the same bench, decade by decade."""
    dt = played[0].rec.dt_s
    psd = ns.welch([p.out_v for p in played], dt, form.proof_segment_periods * benches.chop_period_s())
    rows = []
    for lo, hi in PROOF_DECADES_HZ:
        tran, bins = ns.band_average(psd.freq_hz, psd.density, lo, hi)
        m = ns.band_mask(psd.freq_hz, lo, hi)
        ref = float(np.mean(ns.interp_loglog(psd.freq_hz[m], sizing.freq_hz,
                                             sizing.output_density[PROOF_PHASE])))
        rows.append(dict(lo_hz=lo, hi_hz=hi, bins=bins, transient_v2_hz=tran, noise_v2_hz=ref,
                         diff_db=10 * math.log10(tran / ref)))
    return dict(decades=rows, segments=psd.segments, segment_s=psd.segment_s, dt_s=dt,
                record_s=sum(p.out_v.size for p in played) * dt, limit_db=PROOF_LIMIT_DB,
                passed=proof_passes([r["diff_db"] for r in rows]))


def proof_passes(diffs_db: list) -> bool:
    """The gate of the proof: every decade within PROOF_LIMIT_DB, either side."""
    return bool(diffs_db) and all(abs(d) <= PROOF_LIMIT_DB for d in diffs_db)


# ------------------------------------------------------------------ the step

def merged_netlist(netlist: Path, root: Path) -> tuple[Path, dict]:
    """The netlist the noise benches simulate: identical parallel fingers as one instance
    with m (ns.merge_parallel_instances: the same circuit, a third of the extracted view's
    device evaluations). The block's netlist itself is not touched."""
    text, merges = ns.merge_parallel_instances(Path(netlist).read_text(), CELL)
    root.mkdir(parents=True, exist_ok=True)
    out = root / f"{CELL}.merged.spice"
    out.write_text(text)
    return out, merges


def quiet_wires(netlist: Path, root: Path, keep_nets=()) -> tuple[Path, int]:
    """A copy whose plain resistors inside the block (the RC view's wires) make no noise:
    played one source each, the reduced RC view's 6,000 resistors would need 6,000 transfer
    runs per phase. Their noise is measured instead (wire_noise) and added to the row in
    power: it is white, and chopping leaves white noise white. A wire whose two ends both
    lie on keep_nets (a subnode `inp.t0` lies on net inp) keeps its noise, to be played like
    a device (the current-noise bench's input paths). Returns the copy and how many resistors
    it quieted (0: the netlist is returned as it is)."""
    keep = {n.lower() for n in keep_nets}
    text = Path(netlist).read_text()
    lines, inside, n = [], False, 0
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == CELL:
            inside = True
        elif tok and tok[0].lower().startswith(".ends"):
            inside = False
        elif inside and tok and tok[0][0] in "rR" and "noisy" not in line.lower() \
                and not (len(tok) > 2 and {x.split(".", 1)[0].lower() for x in tok[1:3]} <= keep):
            line, n = line.rstrip() + " noisy=0", n + 1
        lines.append(line)
    if n == 0:
        return Path(netlist), 0
    out = root / f"{CELL}.quiet_wires.spice"
    out.write_text("\n".join(lines) + "\n")
    return out, n


def wire_noise_deck(netlist: Path, corner: str, form: NoiseForm) -> str:
    """.noise in each static phase on the netlist with its wires noisy: the total output
    density, to set against the quiet copy's (the sizing run's)."""
    lines = [".control", "option sparse"]          # no .noise under KLU (ns.sizing_control)
    for p in PHASES:
        lines += [benches.static_phase_alters(p), f"noise v(out) Vin {form.sweep.spice()} 1",
                  "setplot previous", f"wrdata wire_total_{p} onoise_spectrum", "destroy all"]
    lines += ['echo "FIGURE wire_noise_done 1"', ".endc"]
    return benches.closed_loop_deck(netlist, corner, benches.static_clocks(PHASES[0]),
                                    benches.feedback(GAIN, noisy=False), "\n".join(lines))


def wire_noise(netlist: Path, sizings: dict, form: NoiseForm, root: Path) -> tuple[dict, list]:
    """corner -> {wire_in_nv_by_phase, wire_share_by_phase}: the wires' input-referred
    density at UNCHOPPED_AT_HZ (the noisy-wire total less the quiet copy's, over the
    closed-loop gain) and their share of the output density, per phase."""
    jobs = []
    for corner in sizings:
        run_dir = root / f"{corner}_wire_noise"
        shutil.rmtree(run_dir, ignore_errors=True)
        jobs.append((wire_noise_deck(netlist, corner, form), run_dir, "wire_noise"))
    out, problems = {}, []
    for (corner, s), r in zip(sizings.items(), ngspice.run_many(jobs)):
        if r.returncode != 0 or "wire_noise_done" not in r.figures:
            problems.append(f"{corner}: wire noise run failed (exit {r.returncode}, see {r.log})")
            continue
        wire_in, share = {}, {}
        for p in PHASES:
            f, onoise = np.loadtxt(r.run_dir / f"wire_total_{p}", ndmin=2).T
            at = float(np.interp(np.log(UNCHOPPED_AT_HZ), np.log(f), onoise ** 2))
            quiet = float(np.interp(np.log(UNCHOPPED_AT_HZ), np.log(s.freq_hz), s.output_density[p]))
            g = float(np.interp(np.log(UNCHOPPED_AT_HZ), np.log(s.freq_hz), s.gain[p]))
            if at < quiet * (1 - 1e-9):
                problems.append(f"{corner} {p}: output noise with the wires noisy ({at:.4g} V2/Hz) below "
                                f"the quiet copy's ({quiet:.4g})")
                continue
            wire_in[p] = wire_input_nv(at, quiet, g)
            share[p] = (at - quiet) / at
        out[corner] = dict(wire_in_nv_by_phase=wire_in, wire_share_by_phase=share)
    return out, problems


def size_corners(netlist: Path, devices: list, corners, form: NoiseForm, root: Path) -> tuple[dict, list]:
    copy_text = ns.insert_into_subckt(Path(netlist).read_text(), CELL, ns.sizing_source_cards(devices))
    jobs = []
    for corner in corners:
        run_dir = root / f"{corner}_sizing"
        shutil.rmtree(run_dir, ignore_errors=True)
        run_dir.mkdir(parents=True)
        copy = run_dir / f"{CELL}.sizing.spice"
        copy.write_text(copy_text)
        jobs.append((sizing_deck(copy, devices, corner, form), run_dir, "sizing"))
    sizings, problems = {}, []
    for corner, r in zip(corners, ngspice.run_many(jobs)):
        if r.returncode != 0 or any(f"sized_{p}" not in r.figures for p in PHASES):
            problems.append(f"{corner}: sizing run failed (exit {r.returncode}, see {r.log})")
            continue
        try:
            s = ns.read_sizing(r.run_dir, devices, PHASES, INSTANCE)
        except (ns.NoiseSizingError, ValueError, KeyError) as e:
            problems.append(f"{corner}: {type(e).__name__}: {e}")
            continue
        s.meta = dict(corner=corner, cpu_s=r.cpu_s)
        ns.write_table(s, r.run_dir / "noise_sources", dict(corner=corner))
        sizings[corner] = s
    return sizings, problems


def chopped_record(corner: str, chunk: int, form: NoiseForm, periods: int | None = None) -> Record:
    """A chopped record of the form (periods: the form's chunk unless given)."""
    return Record("chopped", corner, chunk, form.steps_per_period, periods or form.chunk_periods,
                  form.settle_periods, form.chopped_xtrtol)


# no switching edge in a static record: the analog default stands (the proof holds 0.1 dB)
PROOF_XTRTOL = 7


def proof_record(chunk: int, form: NoiseForm) -> Record:
    """A static record of the proof."""
    return Record(f"static_{PROOF_PHASE}", PROOF_CORNER, chunk, form.proof_steps_per_period,
                  form.proof_chunk_periods, form.settle_periods, PROOF_XTRTOL)


def record_cost(rec: Record) -> int:
    """A record's relative cost, a rough guess: its samples, a chopped record's three times
    over. The pool's order and the progress estimate of what is left use it."""
    return rec.samples * (3 if rec.kind == "chopped" else 1)


def records(view: str, corners, form: NoiseForm) -> list:
    recs = [chopped_record(c, k, form, form.record_periods(view, c, k)) for c in corners for k in range(form.chunks)]
    if view == "schematic" and PROOF_CORNER in corners:
        recs += [proof_record(k, form) for k in range(form.proof_chunks)]
    # longest first: the pool then ends with the short runs
    return sorted(recs, key=lambda r: -record_cost(r))


def measure(netlist: Path, view: str, form_name: str, root: Path, schematic_netlist: Path,
            corners=benches.CORNERS) -> tuple[dict, list]:
    """Every figure of this module for one view; problems as text."""
    form = FORMS[form_name]
    shutil.rmtree(root, ignore_errors=True)
    noisy_wires, merges = merged_netlist(netlist, root)
    netlist, quieted = quiet_wires(noisy_wires, root)
    devices, noiseless = ns.find_devices(netlist, CELL)
    keys = chopped_keys(devices, schematic_netlist)
    sizings, problems = size_corners(netlist, devices, corners, form, root)
    wires, wire_problems = (wire_noise(noisy_wires, sizings, form, root) if quieted else ({}, []))
    problems += wire_problems
    recs = [r for r in records(view, corners, form) if r.corner in sizings]
    played = run_parallel([(root / r.name, lambda r=r: play(netlist, devices, sizings[r.corner], r, root / r.name))
                           for r in recs], weights=[record_cost(r) for r in recs])
    problems += [p.problem for p in played if p.problem]
    ok = [p for p in played if not p.problem]
    out = dict(view=view, form=form_name, form_counts=asdict(form), devices=[asdict(d) for d in devices],
               noiseless=noiseless, merged_instances=merges, corners={}, proof=None, quiet_wires=quieted)
    for corner, s in sizings.items():
        chopped = [p for p in ok if p.rec.corner == corner and p.rec.kind == "chopped"]
        if len(chopped) != form.chunks:
            problems.append(f"{corner}: {len(chopped)} of {form.chunks} chopped records")
            continue
        c = measure_chopped(chopped, s, form)
        f = band_bins(form)
        unchopped = unchopped_nv_by_phase(s)
        if quieted:
            w = wires.get(corner)
            if w is None or len(w["wire_in_nv_by_phase"]) != len(PHASES):
                problems.append(f"{corner}: wire noise not measured")
                continue
            # the wires' white density, the mean of the two phases in power, added in power
            wire_nv = math.sqrt(sum(v ** 2 for v in w["wire_in_nv_by_phase"].values()) / len(PHASES))
            c.update(devices_value_nv=c["value_nv"], wire_nv=wire_nv, **w,
                     value_nv=math.sqrt(c["value_nv"] ** 2 + wire_nv ** 2))
            unchopped = unchopped_nv_by_phase(s, w["wire_in_nv_by_phase"])
        predicted = 1e9 * math.sqrt(float(np.mean(predicted_chopped_input_density(s, keys, f))))
        c.update(unchopped_nv_by_phase=unchopped, unchopped_nv=worse_phase_nv(unchopped),
                 predicted_chopped_nv=predicted, sizing_cpu_s=s.meta["cpu_s"],
                 transient_cpu_s=[p.cpu_s for p in chopped],
                 cpu_s_per_simulated_ms=sum(p.cpu_s for p in chopped) / (1e3 * sum(
                     (p.rec.samples - 1) * p.rec.dt_s for p in chopped)))
        out["corners"][corner] = c
    static = [p for p in ok if p.rec.kind.startswith("static")]
    if view == "schematic" and PROOF_CORNER in corners:
        if PROOF_CORNER in sizings and len(static) == form.proof_chunks:
            out["proof"] = proof(static, sizings[PROOF_CORNER], form)
            out["proof"]["transient_cpu_s"] = [p.cpu_s for p in static]
            if not out["proof"]["passed"]:
                problems.append("proof: static transient and .noise differ by more than "
                                f"{PROOF_LIMIT_DB} dB in a decade: {out['proof']['decades']}")
        else:
            problems.append("proof: static records missing")
    out["_played"] = ok
    out["_sizings"] = sizings
    return out, problems


def figures(data: dict) -> list:
    view = data["view"]
    figs = []
    for corner, c in data["corners"].items():
        lo, hi = c["interval_95_db"]
        figs.append(dict(name=ROW, corner=corner, view=view, value=c["value_nv"], unit="nV/rtHz",
                         interval=dict(lo=lo, hi=hi, unit="dB", how="the estimator on white noise of the record's "
                                       "length, segments and band (noise_sources.band_interval_db)")))
        figs.append(dict(name=UNCHOPPED, corner=corner, view=view, value=c["unchopped_nv"], unit="nV/rtHz",
                         interval={"exact": ".noise with the switches static: one answer"}))
    return figs


def summary_lines(data: dict) -> list:
    lines = []
    for corner, c in data["corners"].items():
        lo, hi = c["interval_95_db"]
        lines.append(f"{corner} {data['view']}: chopped {c['value_nv']:.2f} nV/rtHz (95 % within {lo:+.2f}/{hi:+.2f} dB, "
                     f"{c['segments']} segments x {c['bins']} bins, {1e3 * c['record_s']:.0f} ms), unchopped "
                     f"{c['unchopped_nv']:.2f}, predicted chopped {c['predicted_chopped_nv']:.2f}; "
                     + (f"wires {c['wire_nv']:.2f} nV/rtHz added in power (share of the output "
                        f"{', '.join(f'{p} {100 * v:.2f} %' for p, v in c['wire_share_by_phase'].items())}); "
                        if 'wire_nv' in c else "")
                     + f"{c['cpu_s_per_simulated_ms']:.2f} CPU s per simulated ms")
    p = data.get("proof")
    if p:
        lines.append("proof (tt, static phase 1, transient - .noise): " + ", ".join(
            f"{r['lo_hz']:g}-{r['hi_hz']:g} Hz {r['diff_db']:+.2f} dB" for r in p["decades"])
            + f" ({p['segments']} segments, {p['record_s']:.2f} s)")
    return lines


def run(block, view: str, form_name: str, judge, plot) -> StepResult:
    """The flow step noise_<view>: measure, judge (judge(figures, view) -> (judged, misses)),
    write build/<block>/noise_<view>.json (and the plot in the long form: plot(png, view,
    played, sizings, form), noise_plot.plot, handed in by steps.py so that this module does
    not import the plot's, which imports this one)."""
    t0 = time.monotonic()
    netlist = block.sim_netlist if view == "schematic" else block.extracted_netlist
    out_json = block.path(f"noise_{view}.json")
    out_json.unlink(missing_ok=True)
    if not netlist.is_file():
        return StepResult(f"noise_{view}", False, 1, {"problems": [f"{netlist} missing"]})
    corners = benches.step_corners(f"noise_{view}", form_name)
    data, problems = measure(netlist, view, form_name, block.path("runs", f"noise_{view}"), block.sim_netlist,
                             corners)
    played, sizings = data.pop("_played"), data.pop("_sizings")
    figs = figures(data)
    measured = {f["corner"] for f in figs if f["name"] == ROW}
    problems += [f"{ROW} {c} {view}: not measured" for c in corners if c not in measured]
    judged, misses = judge(figs, view)
    data["seconds"] = time.monotonic() - t0
    out_json.write_text(json.dumps(dict(data, figures=judged), indent=1))
    if FORMS[form_name].plot_segment_periods and not problems:
        plot(block.path(f"noise_psd_{view}.png"), view, played, sizings, FORMS[form_name])
    errors = problems + misses
    return StepResult(f"noise_{view}", not errors, len(errors),
                      {"problems": problems, "misses": misses, "form": form_name, "figures": judged,
                       "json": str(out_json), "summary": summary_lines(data)})
