"""The code only the main job reaches, run in CI on records cut to a few periods.

The long form of the use-case-2 step draws the plot, runs eq. 13's twins with R_S shorted
(Kusuda, "Analysis of input current noise and even-order harmonic folding in chopper op-amps",
section V, eq. 13), the time-step study, the switches-alone records at every corner, the users'
networks (on both views) and the noise figure's pair; the
long form of the chopped-noise step draws its plot; and CI's short form never runs the
use-case-2 step on the RC view. A crash there (a name reused for a string, say, that only the long form's plot
meets) would otherwise first show after two hours of the main job. These tests run those
steps' own `run` with the long form's code, its FORMS entry replaced by one of a few periods
(every count cut, no path of the code left out), at the typical corner, in a build folder of
their own (the flow's build is read, never written).

What is judged here is that the steps run through and write every section the long form
writes: the figures of a few-period record are not the row's, and the steps' own interval
checks say so (the short records' misses are expected and named)."""
import json
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from blocks.chopper_opamp import benches, current_noise_bench as cb, noise, noise_plot, steps
from chopflow import flow, ngspice
from chopflow import noise_sources as ns
from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "chopper_opamp"
TT = benches.TYPICAL_CORNER

# the long form cut short: one segment of four periods a record (bins at 50 and 100 kHz in the
# band), eq. 13's band moved onto those bins (its own band has none in a four-period segment),
# two window steps for the study; the sweep and every other count as the long form has them
CUT_PERIODS = 4
CUT_CURRENT_FORM = replace(cb.FORMS["long"], settle_periods=1, periods=CUT_PERIODS, segment_periods=CUT_PERIODS,
                           study_window_steps_s=(0.5e-9, 0.25e-9), study_periods=CUT_PERIODS,
                           paper_periods=CUT_PERIODS, paper_segment_periods=CUT_PERIODS,
                           paper_band_hz=cb.BAND_HZ, switches_periods=CUT_PERIODS, switches_network_periods=CUT_PERIODS,
                           plot_segment_periods=CUT_PERIODS, noise_figure_periods=CUT_PERIODS,
                           noise_figure_segment_periods=CUT_PERIODS,
                           sweep=ns.Sweep(3, 1.0, 1e7))
# the chopped-noise step's long form cut to a 1 ms chopped record, a 10 ms static one (the
# proof's lowest decade, 100 Hz, in its bins), the plot's own record of 2 ms at tt on the
# schematic with a plot segment of 1.5 ms (the RC view's 1 ms records then plot on the row's
# segment, as the long form's do)
CUT_NOISE_FORM = replace(noise.FORMS["long"], chunk_periods=200, chunks=1, segment_periods=100,
                         proof_chunk_periods=2000, proof_chunks=1, proof_segment_periods=2000,
                         plot_segment_periods=300, plot_chunk_periods=400, sweep=ns.Sweep(10, 1.0, 1e7))
# the full level, one through the edge and the lowest, where the switches are off
CUT_EDGE_LEVELS_V = (benches.EDGE_LEVELS_V[0], 1.3, benches.EDGE_LEVELS_V[-1])
# what a few-period record is expected to miss: the switches-alone record's interval
# (switches_interval_problems) and figures the records are too short to hold (the users'
# networks' tracking and the noise figure among them)
EXPECTED_SHORT_RECORD_PROBLEMS = ("lengthen it", "switches alone", "eq. 13", f"beyond {cb.TRACKING}'s",
                                  "the noise figure measured")


def _tt_only(step, form_name):
    return (TT,)


@pytest.fixture
def cut_build(tmp_path, monkeypatch):
    """A build folder of its own holding the flow's netlists and use case 1's prediction, and
    the long form cut short at the typical corner."""
    need_kit("ngspice")
    needed = [BUILD / "netlist" / "sim" / "chopper_opamp.spice", BUILD / cb.PREDICTION_JSON,
              BUILD / "extract" / "rc" / "chopper_opamp.rc_reduced.spice"]
    missing = [str(p) for p in needed if not p.is_file()]
    assert not missing, f"the flow's build lacks {missing}: run the short sign-off first"
    block = flow.Block("chopper_opamp", build_root=tmp_path / "build")
    for p in needed:
        dest = block.path(p.relative_to(BUILD))
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(p, dest)
    monkeypatch.setitem(cb.FORMS, "long", CUT_CURRENT_FORM)
    monkeypatch.setitem(noise.FORMS, "long", CUT_NOISE_FORM)
    monkeypatch.setattr(benches, "step_corners", _tt_only)
    return block


def _only_short_record_problems(problems: list) -> list:
    return [p for p in problems if not any(k in p for k in EXPECTED_SHORT_RECORD_PROBLEMS)]


def _png(path: Path) -> None:
    assert path.is_file() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", f"{path}: no PNG written"


def test_the_use_case_2_step_runs_its_long_form_on_the_schematic(cut_build):
    """Every gain at tt with eq. 13's twins, the time-step study, the switches alone and with
    the network's noise, the loop check and the plot."""
    block = cut_build
    result = steps.STEPS["current_noise_schematic"](block, "long")
    problems = result.details["problems"]
    assert not _only_short_record_problems(problems), problems
    data = json.loads(block.path("current_noise_schematic.json").read_text())
    assert data["form"] == "long" and data["form_counts"]["periods"] == CUT_PERIODS
    assert sorted(c["gain"] for c in data["cases"].values()) == sorted(cb.GAINS)
    assert all("paper" in c for c in data["cases"].values()), ("eq. 13's twins did not run", problems)
    # the record the planted checks replay in the long form (tests/test_current_noise_planted.py's
    # flow_record) is one the step ran: at f64d94f they looked for it at the rows'
    # coarse step where eq. 13's pairs run at their own, and the main job's planted checks failed
    f = cb.FORMS["long"]
    rec = cb.Record(TT, 10, 0, cb.row_steps_per_period(f, "schematic"), cb.record_periods(f, "schematic"),
                    f.settle_periods, f.window_fine_s)
    assert (block.path("runs", "current_noise_schematic") / rec.name / "chopper_opamp.noisy.spice").is_file(), rec.name
    assert [t["window_step_s"] for t in data["time_step_study"]] == list(CUT_CURRENT_FORM.study_window_steps_s)
    assert set(data["switches_alone"]) == {TT} and set(data["switches_network"]) == {TT}
    assert {(c["corner"], c["gain"]) for c in data["loop"].values()} == {(TT, g) for g in cb.GAINS}
    names = {f["name"] for f in data["figures"]}
    assert {cb.TRACKING, cb.RISE, cb.METHODS} <= names, names
    _png(block.path("current_noise_schematic.png"))
    _users_ran(block, data, "schematic")
    # the noise figure's pair, R_S noiseless and noisy, and the prediction's figure beside it
    nf = data["noise_figure"]
    assert {"measured_db", "predicted_db", "interval_95_db", "difference_db"} <= set(nf), nf
    assert nf["periods"] == CUT_PERIODS and nf["label"] == cb.NOISE_FIGURE_NETWORK.label
    runs = block.path("runs", "current_noise_schematic")
    for rec in cb.noise_figure_records(cb.FORMS["long"]):
        assert (runs / rec.name / "chopper_opamp.noisy.spice").is_file(), rec.name


def _users_ran(block, data: dict, view: str) -> None:
    """The users' networks at tt: each record's run, its case and its report row."""
    labels = [n.label for n in cb.USER_NETWORKS]
    assert set(data["user_networks"]) == {f"{TT}_{label}" for label in labels}, data["user_networks"]
    rows = {(f["name"], f["corner"]): f for f in data["figures"]}
    for label in labels:
        f = rows[cb.USER_ROWS[label], TT]
        assert f["view"] == view and f["limit"] is None and f["pass"] is None
        assert f["value"] == abs(f["difference_db"]) and f["measured_pa"] > 0 and f["predicted_pa"] > 0
    runs = block.path("runs", f"current_noise_{view}")
    for rec in cb.user_network_records(cb.FORMS["long"], [TT]):
        assert (runs / rec.name / "chopper_opamp.noisy.spice").is_file(), rec.name


def test_the_use_case_2_step_runs_its_long_form_on_the_rc_view(cut_build, monkeypatch):
    """The RC view's path: its input-path wires played, the quiet wires bounded, and the plot
    (gains 1 and 10, the ends of the range, to keep the RC view's records few)."""
    monkeypatch.setattr(cb, "GAINS", (1, 10))
    # two clock levels through the falling edge instead of the bench's nine: the RC view's
    # sizing, one transfer function a device and state, is most of this test's cost
    monkeypatch.setattr(cb, "CLOCK_STATES", ns.ClockStates(cb.PHASES, CUT_EDGE_LEVELS_V))
    block = cut_build
    result = steps.STEPS["current_noise_extracted"](block, "long")
    problems = result.details["problems"]
    assert not _only_short_record_problems(problems), problems
    data = json.loads(block.path("current_noise_extracted.json").read_text())
    assert data["view"] == "extracted" and sorted(c["gain"] for c in data["cases"].values()) == [1, 10]
    assert data["quiet_wires"] > 0
    assert "bound_db" in data["input_wires"], data["input_wires"]
    assert set(data["switches_alone"]) == {TT} and set(data["switches_network"]) == {TT}
    assert "time_step_study" not in data and not any("paper" in c for c in data["cases"].values())
    _png(block.path("current_noise_extracted.png"))
    _users_ran(block, data, "extracted")
    assert "noise_figure" not in data


def test_the_chopped_noise_step_draws_its_long_form_plot(cut_build):
    """The chopped-noise step's measurement in the long form's shape (the proof's static record
    beside the chopped one) and the plot the long form draws from it."""
    block = cut_build
    data, problems = noise.measure(block.sim_netlist, "schematic", "long", block.path("runs", "noise_schematic"),
                                   block.sim_netlist, (TT,))
    played, sizings = data.pop("_played"), data.pop("_sizings")
    assert TT in data["corners"] and data["proof"] is not None, problems
    png = block.path("noise_psd_schematic.png")
    noise_plot.plot(png, "schematic", played, sizings, noise.FORMS["long"])
    _png(png)


@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("form", ["short", "long", "cut"])
def test_every_record_of_the_use_case_2_step_has_a_run_folder_of_its_own(view, form, monkeypatch):
    """A record's name is its run folder: the cut form's 250 ps study record and the
    switches-alone record at tt shared one (the long form's too: 300 periods each), and a CI
    run crashed when the second's ngspice output had been deleted by the first."""
    if form == "cut":
        monkeypatch.setitem(cb.FORMS, "long", CUT_CURRENT_FORM)
    name = "long" if form == "cut" else form
    recs = sum(cb.planned_records(cb.FORMS[name], name, view, set(benches.CORNERS)), [])
    names = [r.name for r in recs]
    assert len(set(names)) == len(names), sorted(n for n in names if names.count(n) > 1)
    # CI's short form runs the step on the schematic alone
    assert bool(recs) == (form != "short" or view == "schematic")


def test_two_records_in_one_run_folder_are_refused_before_any_runs(tmp_path):
    ran = []
    with pytest.raises(ngspice.DeckError, match="share one run folder"):
        noise.run_parallel([(tmp_path / "a", lambda: ran.append(1)), (tmp_path / "b" / ".." / "a", lambda: ran.append(2))])
    assert not ran


def test_the_plot_reads_the_long_record_and_falls_back_to_the_rows_segment_elsewhere():
    """The long form's plot: 100 ms segments where the record holds them (the plot's own cell),
    the row's segment on the other view's shorter records, and a record shorter than both is
    refused by name."""
    from types import SimpleNamespace
    form = noise.FORMS["long"]
    rec = lambda n: SimpleNamespace(rec=SimpleNamespace(periods=n))  # noqa: E731
    period = benches.chop_period_s()
    assert noise_plot.segment_s(form, [rec(form.plot_chunk_periods)]) == pytest.approx(form.plot_segment_periods * period)
    assert noise_plot.segment_s(form, [rec(form.chunk_periods)]) == pytest.approx(form.segment_periods * period)
    assert form.record_periods(noise.PLOT_VIEW, noise.PLOT_CORNER, 0) == form.plot_chunk_periods
    assert form.record_periods("extracted", noise.PLOT_CORNER, 0) == form.chunk_periods
    with pytest.raises(ValueError, match="hold neither"):
        noise_plot.segment_s(form, [rec(form.segment_periods - 1)])
