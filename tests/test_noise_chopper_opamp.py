"""Chopped noise of the chopper op-amp (blocks/chopper_opamp/noise.py): what the flow's
noise steps wrote (build/chopper_opamp/noise_<view>.json), judged again here; the proof
gate at its edges; the bench conditions against the spec; and three runs of our own: the
played record doubled (the engine measures what it plays), zeroed (the numerical floor),
and the time step four times finer (the step is fine enough)."""
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
import yaml

from blocks.chopper_opamp import benches, noise
from chopflow import conditions, deck_check
from chopflow import noise_sources as ns
from tests import block_records
from tests.faults import noise_record
from tests.kit_guard import need_kit
from tests.planted import judge

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "chopper_opamp"
SPEC = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
ROW = next(r for r in SPEC["rows"] if r["name"] == noise.ROW)
# the chopped figure against ideal chopping computed from the sizing alone (no transient):
# the records' 2 sigma is ~1 dB in CI, the time step costs ~0.2 dB (test below); a factor
# of 2 in nV/rtHz is 6 dB, a factor of sqrt 2 3 dB
PREDICTION_TOLERANCE_DB = 2.0
# merged against as extracted, the rms difference of the chopped record's period means over
# their spread. Two netlists of one circuit take other time steps, and at the chopping edges
# that moves single periods (measured 0.073 with the flow's gear at xtrtol 1, 0.039 with the
# trapezoidal rule at 7, 0.100 at 1; the spine held 1e-3 sample by sample). Under 0.2 the
# two runs' numerical parts, each about 3 dB under the difference, move the band density
# by under 0.1 dB; a merge that changed the circuit fails the sizing checks above.
MERGED_PERIOD_MEAN_SHARE = 0.2


def _load(view):
    return block_records.load("chopper_opamp", f"noise_{view}")


data = block_records.per_view("chopper_opamp", "noise")


# ------------------------------------------------------------------ the flow's figures

def test_every_corner_of_the_row_is_measured_and_judged(data):
    # every corner of the table, but in CI's short form the extracted view at tt alone (the
    # table's short_form_skips names the other cells)
    assert set(ROW["corners"]) == set(SPEC["conditions"]["corners"])
    assert set(data["corners"]) == set(benches.step_corners(f"noise_{data['view']}", data["form"]))
    assert set(data["corners"]) <= set(ROW["corners"])
    assert data["view"] in ROW["views"]
    by = {(f["name"], f["corner"]): f for f in data["figures"]}
    for corner, c in data["corners"].items():
        f = by[(noise.ROW, corner)]
        assert f["unit"] == ROW["unit"] and f["value"] == pytest.approx(c["value_nv"])
        assert math.isfinite(f["value"]) and f["value"] > 0
        assert f["limit"] == ROW["limit"]
        assert f["pass"] is (f["value"] <= ROW["limit"])        # judged again, from the table
        assert by[(noise.UNCHOPPED, corner)]["value"] == pytest.approx(c["unchopped_nv"])


def test_chopped_figure_agrees_with_ideal_chopping(data):
    for corner, c in data["corners"].items():
        diff = 20 * math.log10(c["value_nv"] / c["predicted_chopped_nv"])
        assert abs(diff) <= PREDICTION_TOLERANCE_DB, (corner, data["view"], c["value_nv"], c["predicted_chopped_nv"])


def test_chopping_lowers_the_noise_at_1khz(data):
    for corner, c in data["corners"].items():
        assert c["value_nv"] < c["unchopped_nv"], (corner, c)
        assert c["unchopped_nv"] == max(c["unchopped_nv_by_phase"].values())   # the worse phase


def test_records_are_the_forms_counts(data):
    form = noise.FORMS[data["form"]]
    for corner, c in data["corners"].items():
        periods = [form.record_periods(data["view"], corner, k) for k in range(form.chunks)]
        assert c["chunks"] == form.chunks
        assert c["record_s"] == pytest.approx(sum(periods) / benches.CHOP_HZ)
        assert c["dt_s"] == pytest.approx(1 / (benches.CHOP_HZ * form.steps_per_period))
        assert c["segments"] == sum(1 + (n - form.segment_periods) // (form.segment_periods // 2) for n in periods)
        assert c["bins"] == len(noise.band_bins(form)) == 80     # 250 Hz - 20 kHz in 250 Hz bins


def test_proof_within_one_db_per_decade():
    p = _load("schematic")["proof"]
    assert [(d["lo_hz"], d["hi_hz"]) for d in p["decades"]] == [(1e2, 1e3), (1e3, 1e4), (1e4, 1e5)]
    for d in p["decades"]:
        assert abs(d["diff_db"]) <= noise.PROOF_LIMIT_DB, d
        assert d["bins"] >= 20, d
    assert p["passed"] is True
    assert _load("extracted")["proof"] is None      # the proof is the schematic's, at tt


@pytest.mark.parametrize("diffs, ok", [
    ([0.0, 0.999, -0.999], True), ([0.0, 1.0, -1.0], True),
    ([0.0, 1.001, 0.0], False), ([0.0, -1.001, 0.0], False), ([], False)])
def test_proof_gate_at_its_edges(diffs, ok):
    assert noise.proof_passes(diffs) is ok


@pytest.mark.parametrize("level_db, ok", [(0.5, True), (-0.5, True), (1.5, False), (-1.5, False)])
def test_proof_fails_a_transient_off_by_more_than_a_db(level_db, ok):
    """The proof as the step computes it, on a synthetic static record whose density sits
    level_db above a flat .noise reference: +-0.5 dB passes, +-1.5 dB fails (fixed seed;
    the record's own scatter is about +-0.3 dB in the lowest decade)."""
    form = noise.FORMS["short"]
    rec = noise.proof_record(0, form)
    ref = 4e-12                                  # V^2/Hz
    f = np.logspace(0, 7, 71)
    sizing = ns.Sizing([], f, {p: np.ones_like(f) for p in noise.PHASES},
                       {p: np.full_like(f, ref) for p in noise.PHASES})
    rng = np.random.default_rng(5)
    x = math.sqrt(ref * 10 ** (level_db / 10)) * ns.white_record(rec.periods * rec.steps_per_period, rec.dt_s, rng)
    p = noise.proof([noise.Played(rec, x, 0.0)], sizing, form)
    assert p["passed"] is ok, p["decades"]
    assert all(abs(d["diff_db"] - level_db) < 0.35 for d in p["decades"]), p["decades"]


# ------------------------------------------------------------------ statistics of the forms

@pytest.mark.parametrize("form_name, periods, limit_db", [
    ("short", "chunk_periods", noise.ROW_INTERVAL_DB), ("long", "chunk_periods", noise.ROW_INTERVAL_DB),
    ("long", "plot_chunk_periods", 0.5)])
def test_record_length_gives_the_stated_accuracy(form_name, periods, limit_db):
    """The row's estimator (Welch, the form's segments and band) on white noise of known
    density: 95 % of 400 fixed-seed trials fall within the interval the row needs
    (noise.ROW_INTERVAL_DB) on every form's records, and within +-0.5 dB on the long record
    the plot reads."""
    form = noise.FORMS[form_name]
    lo, hi = ns.band_interval_db(form.chunks, getattr(form, periods) / benches.CHOP_HZ,
                                 form.segment_periods / benches.CHOP_HZ, *noise.BAND_HZ)
    assert -limit_db <= lo < 0 < hi <= limit_db, (lo, hi)


# what stands here fails since the long form's records were cut to what the row needs (a listed
# miss, kept as it was asked)
NOISE_FORM_MISSES = {
    "long_half_db": "the long form's records held +-0.5 dB (2 x 28000 periods, 250 Hz - 4 kHz: -0.30/+0.21); "
                    "since 85c4689 they are 2400 periods over 250 Hz - 20 kHz (-0.65/+0.59 dB), inside the "
                    "+-1 dB the row needs (ROW_INTERVAL_DB)",
}


@pytest.mark.xfail(strict=True, reason=NOISE_FORM_MISSES["long_half_db"])
def test_the_long_forms_records_hold_half_a_db():
    form = noise.FORMS["long"]
    lo, hi = ns.band_interval_db(form.chunks, form.chunk_periods / benches.CHOP_HZ,
                                 form.segment_periods / benches.CHOP_HZ, *noise.BAND_HZ)
    assert -0.5 <= lo < 0 < hi <= 0.5, (lo, hi)


def test_the_row_interval_is_what_the_margin_and_the_cross_check_allow():
    """Within a quarter of the smallest margin the main job measured (4.6 dB, 32e2819) and
    half the ideal-chopping cross-check's tolerance."""
    assert noise.ROW_INTERVAL_DB <= min(4.6 / 4, PREDICTION_TOLERANCE_DB / 2)


def test_interval_sees_a_record_too_short():
    """The check above can fail: a record of one Welch segment (a third of the short form's)
    misses +-1 dB."""
    form = noise.FORMS["short"]
    lo, hi = ns.band_interval_db(1, form.segment_periods / benches.CHOP_HZ,
                                 form.segment_periods / benches.CHOP_HZ, *noise.BAND_HZ)
    assert lo < -noise.ROW_INTERVAL_DB and hi > noise.ROW_INTERVAL_DB


def test_flow_reports_the_interval_of_its_records(data):
    form = noise.FORMS[data["form"]]
    for corner, c in data["corners"].items():
        # the records are one chunk each (both forms): one length a cell
        assert form.chunks == 1
        want = ns.band_interval_db(1, form.record_periods(data["view"], corner, 0) / benches.CHOP_HZ,
                                   form.segment_periods / benches.CHOP_HZ, *noise.BAND_HZ)
        assert tuple(c["interval_95_db"]) == pytest.approx(want)
        assert len(c["chunk_values_nv"]) == form.chunks


# ------------------------------------------------------------------ conditions

def test_noise_decks_carry_the_specs_conditions(tmp_path):
    cond = SPEC["conditions"]
    net = tmp_path / "chopper_opamp.spice"
    net.write_text(".subckt chopper_opamp inp inn ibias phi1 phi2 out vdd vss\nXM1 out inp vss vss "
                   "sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n")
    devices, _ = ns.find_devices(net, "chopper_opamp")
    form = noise.FORMS["short"]
    rec = noise.chopped_record("ss", 0, form)
    decks = [noise.sizing_deck(net, devices, "ss", form),
             noise.transient_deck(net, "ss", noise.clocks_for(rec), rec.dt_s, 1e-3)]
    for deck in decks:
        # supply, load, clock period and levels, corner section, temperature: chopflow.deck_check
        assert deck_check.problems(deck, conditions.load()) == []
        assert re.search(r"^\.lib \S+ ss$", deck, re.M)
        rf = float(re.search(r"^Rf out inn (\S+) noisy=0$", deck, re.M).group(1))
        rg = float(re.search(r"^Rg inn cm (\S+) noisy=0$", deck, re.M).group(1))
        assert 1 + rf / rg == noise.GAIN == 10
    pulses = re.findall(r"^Vphi[12] phi[12] 0 pulse\((.*)\)$", decks[1], re.M)
    assert len(pulses) == 2
    # each phase swings from 0 to the supply (deck_check allows either level alone)
    assert all(max(float(x) for x in p.split()[:2]) == cond["vdd_v"] for p in pulses)
    assert benches.chop_period_s() == pytest.approx(1 / cond["chop_hz"])
    assert tuple(benches.CORNERS) == tuple(cond["corners"])


def test_phase_schedule_is_the_decks_clock():
    """The records switch the switches' noise with the clock the deck plays: phase 1
    high first, then the dead time, then phase 2, at the spec's chopping period."""
    rec = noise.Record("chopped", "tt", 0, 100, 2, 0, 1)
    idx, names = noise.phase_of_samples(rec)
    assert names == ["p1", "p2"]
    t = np.arange(rec.samples) * rec.dt_s
    half = benches.chop_period_s() / 2
    assert idx[0] == 0 and idx[np.searchsorted(t, half * 1.5)] == 1
    dead = (idx == -1).sum() / rec.samples
    assert 0 < dead < 4 * (benches.DEAD_TIME_S + benches.EDGE_S) / benches.chop_period_s()


# ------------------------------------------------------------------ runs of our own

@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    need_kit("ngspice")
    net = BUILD / "netlist" / "sim" / "chopper_opamp.spice"
    assert net.is_file(), f"{net} missing: the flow's netlist step writes it"
    root = tmp_path_factory.mktemp("noise_runs")
    devices, _ = ns.find_devices(net, noise.CELL)
    sizings, problems = noise.size_corners(net, devices, ["tt"], noise.FORMS["short"], root)
    assert not problems, problems
    return net, devices, sizings["tt"], root


def _band_db(played, sizing, form):
    assert not played.problem, played.problem
    return 20 * math.log10(noise.measure_chopped([played], sizing, form)["value_nv"])


@pytest.mark.planted_fault
def test_noise_doubled_moves_the_figure_6db_and_noise_off_leaves_a_floor(schematic_tt):
    """The planted fault is a copy of the played record with every device's column
    doubled (the same draw, twice the current): the measured input noise moves by 6.02 dB
    (+-1 dB, as the specification's planted fault asks; measured within a few hundredths). A
    copy with every column zeroed plays no device noise: the chopped bench's own numerical
    floor stays 20 dB under the figure."""
    net, devices, sizing, root = schematic_tt
    form = noise.FORMS["short"]
    # one Welch segment: the three runs play the same draw, so their ratios need no averaging
    rec = noise.chopped_record("tt", 0, form, periods=1000)
    healthy_dir = root / "record_x1"
    shutil.rmtree(healthy_dir, ignore_errors=True)
    healthy_dir.mkdir(parents=True)
    healthy = noise.noisy_netlist(net, devices, sizing, rec, healthy_dir)
    copies = [healthy] + [noise_record.scaled_copy(healthy, root / f"record_x{f:g}", f) for f in (2.0, 0.0)]
    runs = noise.run_parallel([(c.parent, lambda c=c: noise.play_netlist(c, rec, c.parent)) for c in copies])
    one, two, off = (_band_db(p, sizing, form) for p in runs)
    assert off <= one - 20, (one, off)
    judge("noise_sources_doubled", abs((two - one) - 20 * math.log10(2)) <= 1.0,
          f"input noise {one:.2f} dB -> {two:.2f} dB with the record doubled ({two - one:+.2f} dB, "
          f"6.02 +- 1 required); zeroed {off:.2f} dB")


def test_time_step_four_times_finer_moves_the_figure_little(schematic_tt):
    """The same record played with the flow's step (TMAX = record step, the form's xtrtol)
    and with a quarter of it at xtrtol 1: the band density moves by less than 0.5 dB
    (measured 0.25 dB on one ss record of the redesign; at xtrtol 7 the flow's step read
    1-2 dB high, numerical events at the chopping edges)."""
    net, devices, sizing, root = schematic_tt
    form = noise.FORMS["short"]
    rec = noise.chopped_record("tt", 0, form, periods=400)
    runs = noise.run_parallel([
        (root / "step_flow", lambda: noise.play(net, devices, sizing, rec, root / "step_flow")),
        (root / "step_fine", lambda: noise.play(net, devices, sizing, rec, root / "step_fine", xtrtol=1,
                                                 steps_per_sample=4))])
    seg = 200 / benches.CHOP_HZ
    bands = []
    for p in runs:
        assert not p.problem, p.problem
        psd = ns.welch([p.out_v], p.rec.dt_s, seg)
        bands.append(ns.band_average(psd.freq_hz, psd.density, *noise.BAND_HZ)[0])
    assert abs(10 * math.log10(bands[0] / bands[1])) <= 0.5, bands


def test_sizing_table_is_written(schematic_tt):
    _, devices, _, root = schematic_tt
    rows = json.loads((root / "tt_sizing" / "noise_sources.json").read_text())["rows"]
    assert {(r["device"], r["phase"]) for r in rows} == {(d.name, p) for d in devices for p in noise.PHASES}
    for key in ("white_a2_hz", "flicker_k_a2", "flicker_exponent", "corner"):
        assert all(key in r for r in rows)
    pair = [r for r in rows if r["device"] == "xmpair1"]
    assert all(r["white_a2_hz"] > 0 and r["flicker_k_a2"] > 0 and 0.5 < r["flicker_exponent"] < 1.5 for r in pair)
    # a switch is silent in the phase it is off
    sw = {r["phase"]: r for r in rows if r["device"] == "xmchop_in1"}
    assert sw["p1"]["white_a2_hz"] > 0 and sw["p2"]["negligible"] is True


def test_merged_extracted_netlist_is_the_same_circuit(tmp_path):
    """The noise benches simulate the extracted view with identical parallel fingers as
    one instance with m: sizing (.op, .ac, .noise) and a chopped transient of the same
    record agree with the netlist as extracted, which has three times the instances."""
    need_kit("ngspice")
    ext = BUILD / "extract" / "pex" / "chopper_opamp.pex.spice"
    assert ext.is_file(), f"{ext} missing: the flow's extract step writes it"
    merged, merges = noise.merged_netlist(ext, tmp_path / "merged")
    assert sum(len(v) for v in merges.values()) >= 10
    rec = noise.chopped_record("tt", 0, noise.FORMS["short"], periods=200)

    def size_and_play(net, name):
        devices, _ = ns.find_devices(net, noise.CELL)
        sizings, problems = noise.size_corners(net, devices, ["tt"], noise.FORMS["short"], tmp_path / name)
        assert not problems, problems
        return devices, sizings["tt"], noise.play(net, devices, sizings["tt"], rec, tmp_path / name / "run")

    (d0, s0, p0), (d1, s1, p1) = noise.run_parallel([(tmp_path / "as_extracted", lambda: size_and_play(ext, "as_extracted")),
                                                     (tmp_path / "merged", lambda: size_and_play(merged, "merged"))])
    # the merge's gain is fewer device evaluations: counted as MOS instance cards, never timed
    def mos_cards(net):
        return sum(1 for ln in Path(net).read_text().splitlines() if ln[:1] in "xXmM" and "fet_01v8" in ln)
    merged_away = sum(len(v) for v in merges.values())     # each value: the cards merged away
    assert len(d1) == len(d0) and mos_cards(merged) == mos_cards(ext) - merged_away < 0.7 * mos_cards(ext)
    for p in noise.PHASES:
        assert np.allclose(s1.output_density[p], s0.output_density[p], rtol=1e-6, atol=0)
        # round-off of two matrices of different size: 2.6e-9 at 10 MHz on the redesign (1e-10
        # on the spine); a finger lost or doubled in the merge moves the gain by percents
        assert np.allclose(s1.gain[p], s0.gain[p], rtol=1e-8, atol=0)
    by_key = s1.by_key()
    for sd in s0.devices:
        for p, ps in sd.phases.items():
            assert by_key[sd.device.key].phases[p].white_a2_hz == pytest.approx(ps.white_a2_hz, rel=1e-6, abs=1e-40)
    assert not p0.problem and not p1.problem
    # the same record through both: the transient steps differ (another matrix), so single
    # samples differ at the chopping spikes; the baseband the figure is made of, the mean of
    # each chopping period, must agree
    means = [p.out_v.reshape(-1, rec.steps_per_period).mean(axis=1) for p in (p0, p1)]
    diff = np.std(means[1] - means[0]) / np.std(means[0])
    print(f"period means, merged against as extracted: rms difference {diff:.3f} of their spread")
    assert diff < MERGED_PERIOD_MEAN_SHARE, diff


# ------------------------------------------------------------------ the row's band, held to the long record

LONG_DENSITY = json.loads((Path(__file__).parent / "cases" / "noise" / "input_density_tt_28000p.json").read_text())
# a band may move the figure by at most this fraction of the 95 % width of the records the
# row reads (a quarter of the width is about one standard deviation of the estimate)
BAND_SHIFT_FRACTION = 0.25


def _long_band_db(lo_hz, hi_hz):
    f, d = np.array(LONG_DENSITY["freq_hz"]), np.array(LONG_DENSITY["input_density_v2_hz"])
    mean, bins = ns.band_average(f, d, lo_hz, hi_hz)
    assert bins > 0
    return 10 * math.log10(mean)


def _record_width_db(form_name):
    form = noise.FORMS[form_name]
    lo, hi = ns.band_interval_db(1, form.chunk_periods / benches.CHOP_HZ, form.segment_periods / benches.CHOP_HZ,
                                 *noise.BAND_HZ)
    return hi - lo


@pytest.mark.parametrize("form_name", ["short", "long"])
def test_the_wide_band_reads_the_long_record_as_the_narrow_one_does(form_name):
    """On the long form's 28000-period record at tt the row's band (250 Hz - 20 kHz) reads
    within a quarter of the 95 % width of each form's records of what 250 Hz - 4 kHz (the
    band to 85c4689) reads, and so does each half of the band."""
    narrow = _long_band_db(*noise.NARROW_BAND_HZ)
    limit = BAND_SHIFT_FRACTION * _record_width_db(form_name)
    lo, hi = noise.BAND_HZ
    for band in ((lo, hi), (lo, (lo + hi) / 2), ((lo + hi) / 2, hi)):
        moved = _long_band_db(*band) - narrow
        assert abs(moved) <= limit, (band, moved, limit)


def test_the_fixture_is_a_record_as_long_as_the_long_forms_plot_record_at_least():
    # the flatness was shown on the long form's 28000-period record (85c4689); the plot's
    # record is 20000 since (one 100 ms segment)
    assert LONG_DENSITY["periods"] >= noise.FORMS["long"].plot_chunk_periods
    f = np.array(LONG_DENSITY["freq_hz"])
    assert np.allclose(np.diff(f), benches.CHOP_HZ / noise.FORMS["long"].segment_periods)
    assert f[0] <= noise.BAND_HZ[0] and f[-1] >= noise.BAND_HZ[1]
