"""Residual input offset of the chopper op-amp: fixed-seed mismatch Monte Carlo of the
chopped closed loop at gain 10, the input exactly at the common mode.

Per corner and view, seeds 1..N (N = the spec's `monte_carlo_runs`, or
`monte_carlo_runs_short` in CI) in the kit's mismatch section `<corner>_mm`. Per seed
(analysis_offset_mc.spice): the static offsets with the switches held in phase 1 and in
phase 2 (.op), then the chopped residual (.tran, the mean of v(out) - v(cm) over whole
chopping periods after settling). Each is referred to the input by the closed-loop gain
1 + RF/RG (the loop gain, 78 dB, makes the difference 0.01 %).

The row's figure is |mean| + 3 sigma of the chopped residuals. Beside it: their mean and
sigma, the systematic part (the nominal section, no mismatch drawn) and the static
offsets, which show what chopping removes and what it leaves.

The same Monte Carlo runs a second time with inp driven from the common mode through use
case 2's source, R_S || C_S (the spec's current_noise_source), for the row
residual_offset_uv_rs100k: the charge the inp-side switches move at every edge is a mean
current through R_S, which the ideal source hides. Same decks but for inp's drive, same
seeds (each seed draws the same mismatch in both), its own settle and window counts
(SOURCE_FORMS: R_S C_S is two chopping periods).
"""
from __future__ import annotations

import json
import math
import shutil
import textwrap
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from chopflow import ngspice, spec
from chopflow.measure import mean_over_periods, read_traces, tone_amplitude, whole_periods
from chopflow.signoff.common import StepResult, judged_step, view_netlist

from . import benches

ROW = "residual_offset_uv"
# the same Monte Carlo behind use case 2's source on inp (R_S || C_S): its own row
SOURCE_ROW = "residual_offset_uv_rs100k"
# the same records give the ripple under mismatch: the pair's offset, modulated to f_CHOP and
# integrated by the Miller capacitor, is most of it ("Hand analysis of the chopper op-amp",
# section 8)
RIPPLE_ROW = "output_ripple_mv"
GAIN = benches.CLOSED_LOOP_GAIN
PHASES = tuple(benches.STATIC_PHASES)          # ("p1", "p2")
SEEDS_PER_PROCESS = 5                          # a process loops its seeds; 0.2 s of model load each
# the solver's tolerances (analysis_offset_mc.spice says why): the static points at ngspice's
# defaults, where source stepping finds them all; the transient tighter, where the chopped
# mean no longer moves with the step
STATIC_OPTIONS = "reltol=1e-3 chgtol=1e-14"
TRANSIENT_OPTIONS = "reltol=1e-5 chgtol=1e-16"
# what ngspice writes when source stepping fails and it seeks the point by a short transient
PSEUDO_TRANSIENT_OP = "Transient op started"
# a static operating point whose output sits this far from the common mode is not an offset
# but a latched, non-physical solution (the pair's 3 sigma of 1.7 mV is 17 mV at the output):
# a problem of the run, never a value of the statistics
LATCHED_OUT_V = 0.1


@dataclass(frozen=True)
class OffsetForm:
    """Counts only: seeds (named by the spec condition), periods and steps per period."""
    runs_condition: str
    settle_periods: int            # the loop settles within one period (measured: < 0.05 uV after it)
    measure_periods: int
    # max step 20 ns: halving it moves a seed by < 0.003 uV at the deck's reltol 1e-5 and
    # chgtol 1e-16 (by up to 0.11 uV at the defaults; analysis_offset_mc.spice)
    steps_per_period: int


# The forms differ by their seeds, where the rows' interval comes from (the spread of 10 or 30
# seeds' |mean| + 3 sigma): a seed's offset is its noiseless output's mean over whole periods,
# which moves by under 0.01 uV from one settled period to the next, so 8 measured periods read
# what 36 did (the long form's 36, to 9ef0757, cost 4.5 times the CPU for nothing the rows see)
# (and settles as the short form does: the loop settles within one period)
FORMS = {"short": OffsetForm("monte_carlo_runs_short", 2, 8, 250),
         "long": OffsetForm("monte_carlo_runs", 2, 8, 250)}


def source_tau_s() -> float:
    """R_S C_S of use case 2's source (the spec's current_noise_source): 10 us."""
    return benches.COND.source_rs_ohm * benches.COND.source_cs_f


# Behind R_S || C_S inp walks to its offset with the time constant R_S C_S, two chopping
# periods, from the common mode where the operating point leaves it. Measured (tt, ss, ff
# schematic and tt extracted, seeds 1-10, 30-period records against their window means after
# 22 periods): the window's mean is off by 2.0-3.0 uV at the worst seed after the ideal
# source's 2 settle periods; after 10 periods with 8 measured by 0.04-0.06 uV, and after 12
# with 2 measured alike (0.036-0.055 uV, about a twentieth of the seeds' sigma). Once settled
# one whole period's mean differs from the next by under 0.01 uV: a longer window adds
# nothing, and 12 + 2 periods cost 14 where 10 + 8 cost 18. Both forms take the same counts;
# the long form differs by its seeds.
SOURCE_SETTLE_TAUS = 6
SOURCE_SETTLE_PERIODS = math.ceil(round(SOURCE_SETTLE_TAUS * source_tau_s() * benches.CHOP_HZ, 6))   # 12
SOURCE_MEASURE_PERIODS = 2
SOURCE_FORMS = {name: replace(form, settle_periods=SOURCE_SETTLE_PERIODS, measure_periods=SOURCE_MEASURE_PERIODS)
                for name, form in FORMS.items()}


@dataclass(frozen=True)
class InputDrive:
    """How the offset step drives inp, the row its figures go to and its counts per form.
    name: the key of its records in the step's JSON and the tag of its run folders
    (none for the ideal source: its folders and records keep the row's own names)."""
    name: str
    row: str
    network: str | None            # benches.source_network_cards' kind; None: the ideal source
    forms: dict

    @property
    def input_cards(self) -> str | None:
        return None if self.network is None else benches.source_network_cards(self.network)

    @property
    def tag(self) -> str:
        return "" if self.network is None else self.name


IDEAL = InputDrive("ideal", ROW, None, FORMS)
RS100K = InputDrive("rs100k", SOURCE_ROW, "rs", SOURCE_FORMS)
DRIVES = (IDEAL, RS100K)


def seeds_of(form: OffsetForm) -> list:
    """Seeds 1..N, N the spec's Monte Carlo count of the form."""
    return list(range(1, int(getattr(benches.COND, form.runs_condition)) + 1))


def corners_of() -> list:
    return list(benches.CORNERS)


def section(corner: str, mismatch: bool) -> str:
    return f"{corner}_mm" if mismatch else corner


def deck(netlist: Path, corner: str, mismatch: bool, seeds: list, form: OffsetForm,
         steps_per_period: int | None = None, input_cards: str | None = None) -> str:
    """input_cards: how inp is driven (benches.closed_loop_deck); None, the row's own bench,
    is the ideal source. A source impedance on inp turns the switches' charge on that side
    into offset too, which the ideal source hides: RS100K's cards, the row SOURCE_ROW."""
    steps = steps_per_period or form.steps_per_period
    dt = benches.chop_period_s() / steps
    frag = benches.analysis_fragment("offset_mc", dict(
        SEEDS=" ".join(str(s) for s in seeds), N_SEEDS=len(seeds),
        STATIC_P1=textwrap.indent(benches.static_phase_alters("p1"), "  "),
        STATIC_P2=textwrap.indent(benches.static_phase_alters("p2"), "  "),
        STATIC_OPTIONS=STATIC_OPTIONS, TRANSIENT_OPTIONS=TRANSIENT_OPTIONS,
        TSTEP_S=dt, TSTOP_S=(form.settle_periods + form.measure_periods) * benches.chop_period_s(), TMAX_S=dt))
    return benches.closed_loop_deck(netlist, section(corner, mismatch), benches.chopped_clocks(benches.chop_period_s()),
                                    benches.feedback(GAIN), frag, input_cards=input_cards)


@dataclass(frozen=True)
class Batch:
    corner: str
    mismatch: bool
    seeds: tuple
    run_dir: Path


def batches(corners, seeds: list, root: Path, tag: str = "") -> list:
    """The runs of one drive: per corner the nominal run and the seeds in processes of
    SEEDS_PER_PROCESS; tag (the drive's) goes into the folder names after the corner."""
    out = []
    infix = f"_{tag}" if tag else ""
    for corner in corners:
        # the systematic part: the nominal section, one run (no draw: any seed gives it)
        out.append(Batch(corner, False, (seeds[0],), root / f"{corner}{infix}_nominal"))
        for k in range(0, len(seeds), SEEDS_PER_PROCESS):
            chunk = tuple(seeds[k:k + SEEDS_PER_PROCESS])
            out.append(Batch(corner, True, chunk, root / f"{corner}{infix}_mm_{chunk[0]}-{chunk[-1]}"))
    return out


def to_input_uv(out_v: float) -> float:
    return 1e6 * out_v / GAIN


def latched_phases(static_out_v: dict) -> list:
    """The phases whose static output (v(out) - v(cm), V) sits past LATCHED_OUT_V."""
    return [p for p, v in static_out_v.items() if abs(v) > LATCHED_OUT_V]


def read_batch(b: Batch, r: ngspice.RunResult, form: OffsetForm) -> tuple[dict, list]:
    """seed -> {chopped_uv, static_p1_uv, static_p2_uv}; problems as text."""
    values, problems = {}, []
    if r.returncode != 0 or r.unparsed or r.figures.get("seeds_done") != len(b.seeds):
        return values, [f"{b.run_dir}: ngspice exit {r.returncode}, unmeasured {r.unparsed} (see {r.log})"]
    if PSEUDO_TRANSIENT_OP in r.log.read_text(errors="replace"):
        # no fallback is trusted: one stopped on a stale state (analysis_offset_mc.spice)
        return values, [f"{b.run_dir}: source stepping failed and ngspice fell back to a pseudo-transient "
                        f"operating point (see {r.log})"]
    for s in b.seeds:
        raw = b.run_dir / f"seed_{s}.raw"
        static = {p: r.figures.get(f"static_{p}_out_v_{s}") for p in PHASES}
        if not raw.is_file() or None in static.values():
            problems.append(f"{b.run_dir}: seed {s} not measured")
            continue
        latched = latched_phases(static)
        if latched:
            problems.append(f"{b.run_dir}: seed {s} static {latched}: output {max(abs(static[p]) for p in latched):.3f} V "
                            f"from the common mode, a latched operating point")
            continue
        try:
            tr = read_traces(raw, ["v(out)", "v(cm)"])
        except Exception as e:          # whatever the reader raises on a garbled record: a problem, not a crash
            problems.append(f"{raw}: unreadable record ({type(e).__name__}: {e})")
            continue
        out_v = tr["v(out)"] - tr["v(cm)"]
        bad = np.count_nonzero(~(np.isfinite(out_v) & np.isfinite(tr["time"])))
        if bad:
            problems.append(f"{raw}: {bad} points not finite")
            continue
        try:
            chopped = mean_over_periods(tr["time"], out_v, benches.CHOP_HZ,
                                        form.settle_periods, form.measure_periods)
            tu, vu = whole_periods(tr["time"], out_v, benches.CHOP_HZ, form.settle_periods, form.measure_periods)
        except ValueError as e:
            problems.append(f"{raw}: {e}")
            continue
        values[s] = dict(chopped_uv=to_input_uv(chopped), ripple_mv=1e3 * tone_amplitude(tu, vu, benches.CHOP_HZ),
                         **{f"static_{p}_uv": to_input_uv(v) for p, v in static.items()})
    return values, problems


def dynamic_max_uv(chopped_uv, static_mean_uv) -> float:
    """The largest |chopped - (p1 + p2)/2| over the seeds: what chopping adds beyond ideal
    cancellation of the static offsets, at its worst seed, whichever its sign."""
    return max(abs(c - s) for c, s in zip(chopped_uv, static_mean_uv))


def statistics(values) -> dict:
    """mean, sample sigma and the row's |mean| + 3 sigma, in the values' unit."""
    v = np.asarray(values, dtype=float)
    if v.size < 2:
        raise ValueError(f"{v.size} Monte Carlo values: sigma needs two or more")
    mean, sigma = float(np.mean(v)), float(np.std(v, ddof=1))
    return dict(mean=mean, sigma=sigma, value=abs(mean) + 3 * sigma, runs=int(v.size))


def statistic_interval(values, unit: str, trials: int = 2000, seed: int = 5) -> dict:
    """The 95 % interval of |mean| + 3 sigma over these seeds, as a draw of that many seeds
    would scatter it: the seeds resampled with replacement (a fixed-seed bootstrap), the 2.5
    and 97.5 percentiles less the figure itself."""
    # sorted: the seeds' order draws nothing
    v = np.sort(np.asarray(values, dtype=float))
    value = statistics(v)["value"]
    rng = np.random.default_rng(seed)
    draws = v[rng.integers(0, v.size, size=(trials, v.size))]
    stat = np.abs(draws.mean(axis=1)) + 3 * draws.std(axis=1, ddof=1)
    lo, hi = np.percentile(stat, [2.5, 97.5])
    return dict(lo=min(0.0, float(lo - value)), hi=max(0.0, float(hi - value)), unit=unit,
                how=f"|mean| + 3 sigma over {v.size} seeds, bootstrap of the seeds ({trials} draws)")


def _plan(netlist: Path, corners, seeds: list, form: OffsetForm, root: Path, steps_per_period: int | None,
          input_cards: str | None, tag: str) -> tuple[list, list]:
    """(batches, ngspice jobs) of one drive."""
    plan = batches(corners, seeds, root, tag)
    jobs = [(deck(netlist, b.corner, b.mismatch, list(b.seeds), form, steps_per_period, input_cards), b.run_dir, "offset")
            for b in plan]
    return plan, jobs


def _collect(plan: list, results: list, form: OffsetForm, corners, seeds: list, what: str) -> tuple[dict, list]:
    """{corner: its record} of one drive from its runs; problems as text (what: the drive
    and view, for them)."""
    problems = []
    per_corner = {c: dict(seeds={}, nominal=None, cpu_s=0.0) for c in corners}
    for b, r in zip(plan, results):
        values, probs = read_batch(b, r, form)
        problems += probs
        pc = per_corner[b.corner]
        pc["cpu_s"] += r.cpu_s
        if b.mismatch:
            pc["seeds"].update(values)
        elif values:
            pc["nominal"] = next(iter(values.values()))
    out = {}
    for corner, pc in per_corner.items():
        got = sorted(pc["seeds"])
        if got != seeds or pc["nominal"] is None:
            problems.append(f"{corner} {what}: {len(got)} of {len(seeds)} seeds, "
                            f"systematic {'missing' if pc['nominal'] is None else 'measured'}")
            continue
        col = {k: [pc["seeds"][s][k] for s in got] for k in ("chopped_uv", "static_p1_uv", "static_p2_uv", "ripple_mv")}
        static_mean = [(a + b) / 2 for a, b in zip(col["static_p1_uv"], col["static_p2_uv"])]
        out[corner] = dict(
            per_seed=dict(seed=got, **col), chopped=statistics(col["chopped_uv"]),
            static_p1=statistics(col["static_p1_uv"]), static_p2=statistics(col["static_p2_uv"]),
            # what ideal chopping would leave: the part common to both phases
            static_phase_mean=statistics(static_mean),
            # an amplitude: mean + 3 sigma (the statistics' |mean| + 3 sigma, mean >= 0)
            ripple=statistics(col["ripple_mv"]),
            dynamic_max_uv=dynamic_max_uv(col["chopped_uv"], static_mean),
            systematic=pc["nominal"], cpu_s=pc["cpu_s"])
    return out, problems


def measure(netlist: Path, view: str, form_name: str, root: Path, corners=None,
            steps_per_period: int | None = None, drive: InputDrive = IDEAL) -> tuple[dict, list]:
    """Every value of this bench for one view and one drive of inp (DRIVES: the ideal
    source by default), at its counts in the form; problems as text."""
    form = drive.forms[form_name]
    corners = list(corners or corners_of())
    seeds = seeds_of(form)
    shutil.rmtree(root, ignore_errors=True)
    plan, jobs = _plan(netlist, corners, seeds, form, root, steps_per_period, drive.input_cards, drive.tag)
    results = ngspice.run_many(jobs)
    data = dict(view=view, form=form_name, form_counts=asdict(form), seeds=seeds,
                steps_per_period=steps_per_period or form.steps_per_period, netlist=str(netlist), corners={})
    data["corners"], problems = _collect(plan, results, form, corners, seeds, view)
    return data, problems


def measure_drives(netlist: Path, view: str, form_name: str, root: Path, corners_by_drive: dict) -> tuple[dict, list]:
    """The step's measurement: every drive of DRIVES at its corners (corners_by_drive: drive
    name -> corners), all runs in one pool. The ideal source's records stand at the top of
    the result as measure() gives them; each other drive's under its name, with its row,
    cards and counts."""
    shutil.rmtree(root, ignore_errors=True)
    planned = {}
    for d in DRIVES:
        form = d.forms[form_name]
        corners = list(corners_by_drive[d.name])
        seeds = seeds_of(form)
        plan, jobs = _plan(netlist, corners, seeds, form, root, None, d.input_cards, d.tag)
        planned[d.name] = (d, form, corners, seeds, plan, jobs)
    # the longest runs first, so that no core idles at the end: the Monte Carlo batches of
    # the longest records (the source network's), then the shorter ones, then the single
    # nominal runs; the order changes no run
    def cost(job):
        d_name, i = job
        form, b = planned[d_name][1], planned[d_name][4][i]
        return (not b.mismatch, -(form.settle_periods + form.measure_periods), d_name, i)
    order = sorted(((d_name, i) for d_name, p in planned.items() for i in range(len(p[4]))), key=cost)
    results = ngspice.run_many([planned[d_name][5][i] for d_name, i in order])
    by_job = dict(zip(order, results))
    problems, data = [], None
    for d_name, (d, form, corners, seeds, plan, _) in planned.items():
        got, probs = _collect(plan, [by_job[(d_name, i)] for i in range(len(plan))], form, corners, seeds,
                              view if d is IDEAL else f"{view} {d.name}")
        problems += probs
        if d is IDEAL:
            data = dict(view=view, form=form_name, form_counts=asdict(form), seeds=seeds,
                        steps_per_period=form.steps_per_period, netlist=str(netlist), corners=got)
        else:
            data[d.name] = dict(row=d.row, input_cards=d.input_cards, source_tau_s=source_tau_s(),
                                form_counts=asdict(form), seeds=seeds, steps_per_period=form.steps_per_period,
                                corners=got)
    return data, problems


def figures(data: dict) -> list:
    """The row's figure per corner, and beside it (unjudged) what the datasheet shows."""
    view, figs = data["view"], []

    def fig(name, corner, value, interval=None):
        figs.append(dict(name=name, corner=corner, view=view, value=value, unit="uV",
                         **({"interval": interval} if interval else {})))
    for corner, c in data["corners"].items():
        fig(ROW, corner, c["chopped"]["value"], statistic_interval(c["per_seed"]["chopped_uv"], "uV"))
        fig("residual_offset_mean_uv", corner, c["chopped"]["mean"])
        fig("residual_offset_sigma_uv", corner, c["chopped"]["sigma"])
        fig("residual_offset_systematic_uv", corner, c["systematic"]["chopped_uv"])
        figs.append(dict(name=RIPPLE_ROW, corner=corner, view=view, value=c["ripple"]["value"], unit="mV",
                         interval=statistic_interval(c["per_seed"]["ripple_mv"], "mV")))
        figs.append(dict(name="output_ripple_systematic_mv", corner=corner, view=view,
                         value=c["systematic"]["ripple_mv"], unit="mV"))
        for p in PHASES:
            fig(f"static_offset_{p}_mean_uv", corner, c[f"static_{p}"]["mean"])
            fig(f"static_offset_{p}_sigma_uv", corner, c[f"static_{p}"]["sigma"])
            fig(f"static_offset_{p}_systematic_uv", corner, c["systematic"][f"static_{p}_uv"])
    # the drives behind a source network: their row's figure, and beside it their mean,
    # sigma and systematic part (the ripple and static rows' bench is the ideal source's)
    for d in DRIVES:
        if d is IDEAL or d.name not in data:
            continue
        for corner, c in data[d.name]["corners"].items():
            fig(d.row, corner, c["chopped"]["value"], statistic_interval(c["per_seed"]["chopped_uv"], "uV"))
            fig(f"residual_offset_{d.name}_mean_uv", corner, c["chopped"]["mean"])
            fig(f"residual_offset_{d.name}_sigma_uv", corner, c["chopped"]["sigma"])
            fig(f"residual_offset_{d.name}_systematic_uv", corner, c["systematic"]["chopped_uv"])
    return figs


def summary_lines(data: dict) -> list:
    lines = []
    for corner, c in data["corners"].items():
        ch, sy = c["chopped"], c["systematic"]
        lines.append(
            f"{corner} {data['view']}: residual {ch['value']:.2f} uV (mean {ch['mean']:+.2f}, sigma "
            f"{ch['sigma']:.2f}, {ch['runs']} seeds), systematic {sy['chopped_uv']:+.2f}; static p1 "
            f"{c['static_p1']['mean']:+.1f} +- {c['static_p1']['sigma']:.1f}, p2 "
            f"{c['static_p2']['mean']:+.1f} +- {c['static_p2']['sigma']:.1f} uV; "
            f"chopped - (p1+p2)/2 at most {c['dynamic_max_uv']:.2f} uV; ripple {c['ripple']['value']:.2f} mV "
            f"(mean {c['ripple']['mean']:.2f}, systematic {sy['ripple_mv']:.3f}); {c['cpu_s']:.1f} CPU s")
    for d in DRIVES:
        if d is IDEAL or d.name not in data:
            continue
        rec = data[d.name]
        for corner, c in rec["corners"].items():
            ch, sy = c["chopped"], c["systematic"]
            ideal = data["corners"].get(corner)
            beside = f"; ideal source {ideal['chopped']['value']:.2f} uV (mean {ideal['chopped']['mean']:+.2f})" \
                if ideal else ""
            lines.append(
                f"{corner} {data['view']}, {d.name} on inp: "
                f"residual {ch['value']:.2f} uV (mean {ch['mean']:+.2f}, sigma {ch['sigma']:.2f}, "
                f"{ch['runs']} seeds), systematic {sy['chopped_uv']:+.2f}{beside}; "
                f"{rec['form_counts']['settle_periods']} + {rec['form_counts']['measure_periods']} periods, "
                f"{c['cpu_s']:.1f} CPU s")
    return lines


def run(block, view: str, form_name: str, judge) -> StepResult:
    """The flow step offset_<view>: measure both drives of inp, judge (judge(figures, view)
    -> (judged, misses)), write build/<block>/offset_<view>.json (every seed's values of
    both) and the histograms."""
    t0 = time.monotonic()
    name = f"offset_{view}"
    out_json, out_png = block.path(f"{name}.json"), block.path(f"offset_hist_{view}.png")
    netlist, failed = view_netlist(block, name, view, out_json, out_png)
    if failed:
        return failed
    # the corners of each drive in this form: the step's, and the source network's by the
    # name offset_<view>_<drive> (benches.step_corners: all of them unless the short form
    # leaves some, which the table's short_form_skips then names)
    corners_by_drive = {d.name: benches.step_corners(name if d is IDEAL else f"{name}_{d.name}", form_name)
                        for d in DRIVES}
    data, problems = measure_drives(netlist, view, form_name, block.path("runs", name), corners_by_drive)
    figs = figures(data)
    measured = {(f["name"], f["corner"]) for f in figs}
    problems += [f"{d.row} {c} {view}: not measured" for d in DRIVES for c in corners_by_drive[d.name]
                 if (d.row, c) not in measured]
    return judged_step(name, view, form_name, data, figs, problems, judge, out_json, t0, summary_lines,
                       plot, out_png)


def plot(path: Path, data: dict) -> None:
    """Per corner: the chopped residuals (top), the static offsets of both phases (middle,
    a hundred times wider), every seed, with the row's limit; and the chopped residuals
    behind each source network with its row's limit (bottom; blank where not measured)."""
    # a Figure of its own, no pyplot state: the flow may run this step beside another
    from matplotlib.figure import Figure
    limits = {r.name: r.limit for r in spec.load_rows()}
    limit = limits[ROW]
    sources = [d for d in DRIVES if d is not IDEAL and d.name in data]
    corners = list(dict.fromkeys(list(data["corners"]) + [c for d in sources for c in data[d.name]["corners"]]))
    fig = Figure(figsize=(4.2 * len(corners), 3.25 * (2 + len(sources))))
    axes = fig.subplots(2 + len(sources), len(corners), squeeze=False)
    for row_k, d in enumerate(sources, start=2):
        for k, corner in enumerate(corners):
            ax = axes[row_k][k]
            c = data[d.name]["corners"].get(corner)
            if c is None:
                ax.set_axis_off()
                continue
            ax.hist(c["per_seed"]["chopped_uv"], bins=12, color="tab:purple")
            for x in (-limits[d.row], limits[d.row]):
                ax.axvline(x, color="tab:red", ls="--")
            ax.axvline(c["systematic"]["chopped_uv"], color="k", ls=":", label="systematic")
            ax.set_title(f"{corner} {data['view']}: chopped, {d.name} on inp\n|mean|+3 sigma "
                         f"{c['chopped']['value']:.1f} uV (limit {limits[d.row]:g})", fontsize=9)
            ax.set_xlabel("residual input offset (uV)")
            ax.legend(fontsize=7)
    for k, corner in enumerate(corners):
        c = data["corners"].get(corner)
        if c is None:
            axes[0][k].set_axis_off()
            axes[1][k].set_axis_off()
            continue
        ax = axes[0][k]
        ax.hist(c["per_seed"]["chopped_uv"], bins=12, color="tab:blue")
        for x in (-limit, limit):
            ax.axvline(x, color="tab:red", ls="--")
        ax.axvline(c["systematic"]["chopped_uv"], color="k", ls=":", label="systematic")
        ch = c["chopped"]
        ax.set_title(f"{corner} {data['view']}: chopped\n|mean|+3 sigma {ch['value']:.1f} uV "
                     f"(limit {limit:g})", fontsize=9)
        ax.set_xlabel("residual input offset (uV)")
        ax.legend(fontsize=7)
        ax = axes[1][k]
        for p, color in zip(PHASES, ("tab:green", "tab:orange")):
            ax.hist(c["per_seed"][f"static_{p}_uv"], bins=12, alpha=0.6, color=color, label=f"static {p}")
        ax.set_xlabel("static input offset (uV)")
        ax.legend(fontsize=7)
    fig.suptitle(f"residual offset, {len(data['seeds'])} seeds (1-{data['seeds'][-1]}), "
                 f"{data['form']} form", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
