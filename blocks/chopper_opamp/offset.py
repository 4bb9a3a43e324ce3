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
"""
from __future__ import annotations

import json
import shutil
import textwrap
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from chopflow import ngspice, spec
from chopflow.measure import mean_over_periods, read_traces, tone_amplitude, whole_periods
from chopflow.signoff.common import StepResult

from . import benches

ROW = "residual_offset_uv"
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


FORMS = {"short": OffsetForm("monte_carlo_runs_short", 2, 8, 250),
         "long": OffsetForm("monte_carlo_runs", 4, 36, 250)}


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
    into offset too, which the ideal source hides (spec/unmet.yaml, input_chopper_switch_4x)."""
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


def batches(corners, seeds: list, root: Path) -> list:
    out = []
    for corner in corners:
        # the systematic part: the nominal section, one run (no draw: any seed gives it)
        out.append(Batch(corner, False, (seeds[0],), root / f"{corner}_nominal"))
        for k in range(0, len(seeds), SEEDS_PER_PROCESS):
            chunk = tuple(seeds[k:k + SEEDS_PER_PROCESS])
            out.append(Batch(corner, True, chunk, root / f"{corner}_mm_{chunk[0]}-{chunk[-1]}"))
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
        tr = read_traces(raw, ["v(out)", "v(cm)"])
        out_v = tr["v(out)"] - tr["v(cm)"]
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


def measure(netlist: Path, view: str, form_name: str, root: Path, corners=None,
            steps_per_period: int | None = None, input_cards: str | None = None,
            settle_periods: int | None = None) -> tuple[dict, list]:
    """Every value of this bench for one view; problems as text. input_cards as in deck();
    settle_periods in place of the form's, for a source network slower than the loop
    (R_S C_S = 10 us is two chopping periods: the form's two settle periods leave it
    unsettled)."""
    form = FORMS[form_name]
    if settle_periods is not None:
        form = replace(form, settle_periods=settle_periods)
    corners = list(corners or corners_of())
    seeds = seeds_of(form)
    shutil.rmtree(root, ignore_errors=True)
    plan = batches(corners, seeds, root)
    results = ngspice.run_many([(deck(netlist, b.corner, b.mismatch, list(b.seeds), form, steps_per_period, input_cards),
                                 b.run_dir, "offset") for b in plan])
    data = dict(view=view, form=form_name, form_counts=asdict(form), seeds=seeds,
                steps_per_period=steps_per_period or form.steps_per_period, netlist=str(netlist), corners={})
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
    for corner, pc in per_corner.items():
        got = sorted(pc["seeds"])
        if got != seeds or pc["nominal"] is None:
            problems.append(f"{corner} {view}: {len(got)} of {len(seeds)} seeds, "
                            f"systematic {'missing' if pc['nominal'] is None else 'measured'}")
            continue
        col = {k: [pc["seeds"][s][k] for s in got] for k in ("chopped_uv", "static_p1_uv", "static_p2_uv", "ripple_mv")}
        static_mean = [(a + b) / 2 for a, b in zip(col["static_p1_uv"], col["static_p2_uv"])]
        data["corners"][corner] = dict(
            per_seed=dict(seed=got, **col), chopped=statistics(col["chopped_uv"]),
            static_p1=statistics(col["static_p1_uv"]), static_p2=statistics(col["static_p2_uv"]),
            # what ideal chopping would leave: the part common to both phases
            static_phase_mean=statistics(static_mean),
            # an amplitude: mean + 3 sigma (the statistics' |mean| + 3 sigma, mean >= 0)
            ripple=statistics(col["ripple_mv"]),
            dynamic_max_uv=dynamic_max_uv(col["chopped_uv"], static_mean),
            systematic=pc["nominal"], cpu_s=pc["cpu_s"])
    return data, problems


def figures(data: dict) -> list:
    """The row's figure per corner, and beside it (unjudged) what the datasheet shows."""
    view, figs = data["view"], []

    def fig(name, corner, value):
        figs.append(dict(name=name, corner=corner, view=view, value=value, unit="uV"))
    for corner, c in data["corners"].items():
        fig(ROW, corner, c["chopped"]["value"])
        fig("residual_offset_mean_uv", corner, c["chopped"]["mean"])
        fig("residual_offset_sigma_uv", corner, c["chopped"]["sigma"])
        fig("residual_offset_systematic_uv", corner, c["systematic"]["chopped_uv"])
        figs.append(dict(name=RIPPLE_ROW, corner=corner, view=view, value=c["ripple"]["value"], unit="mV"))
        figs.append(dict(name="output_ripple_systematic_mv", corner=corner, view=view,
                         value=c["systematic"]["ripple_mv"], unit="mV"))
        for p in PHASES:
            fig(f"static_offset_{p}_mean_uv", corner, c[f"static_{p}"]["mean"])
            fig(f"static_offset_{p}_sigma_uv", corner, c[f"static_{p}"]["sigma"])
            fig(f"static_offset_{p}_systematic_uv", corner, c["systematic"][f"static_{p}_uv"])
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
    return lines


def run(block, view: str, form_name: str, judge) -> StepResult:
    """The flow step offset_<view>: measure, judge (judge(figures, view) -> (judged, misses)),
    write build/<block>/offset_<view>.json (every seed's values) and the histogram."""
    t0 = time.monotonic()
    name = f"offset_{view}"
    netlist = block.sim_netlist if view == "schematic" else block.extracted_netlist
    out_json, out_png = block.path(f"{name}.json"), block.path(f"offset_hist_{view}.png")
    out_json.unlink(missing_ok=True)
    out_png.unlink(missing_ok=True)
    if not netlist.is_file():
        return StepResult(name, False, 1, {"problems": [f"{netlist} missing"]})
    data, problems = measure(netlist, view, form_name, block.path("runs", name))
    figs = figures(data)
    measured = {f["corner"] for f in figs if f["name"] == ROW}
    problems += [f"{ROW} {c} {view}: not measured" for c in corners_of() if c not in measured]
    judged, misses = judge(figs, view)
    data["seconds"] = time.monotonic() - t0
    out_json.write_text(json.dumps(dict(data, figures=judged), indent=1))
    if data["corners"]:
        plot(out_png, data)
    errors = problems + misses
    return StepResult(name, not errors, len(errors),
                      {"problems": problems, "misses": misses, "form": form_name, "figures": judged,
                       "json": str(out_json), "plot": str(out_png), "summary": summary_lines(data)})


def plot(path: Path, data: dict) -> None:
    """Per corner: the chopped residuals (top) and the static offsets of both phases
    (bottom, a hundred times wider), every seed, with the row's limit."""
    # a Figure of its own, no pyplot state: the flow may run this step beside another
    from matplotlib.figure import Figure
    limit = next(r.limit for r in spec.load_rows() if r.name == ROW)
    corners = list(data["corners"])
    fig = Figure(figsize=(4.2 * len(corners), 6.5))
    axes = fig.subplots(2, len(corners), squeeze=False)
    for k, corner in enumerate(corners):
        c = data["corners"][corner]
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
