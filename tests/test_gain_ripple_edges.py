"""The closed-loop gain and ripple measurements on synthetic records of known gain and tone.

ngspice itself writes the records (a behavioural output with no amplifier: v(out) =
cm + G v_in + offset + a tone at f_CHOP + its second harmonic), so they pass through the
same raw reader, period windows and judgement as the bench's (blocks/chopper_opamp
benches.figures, then chopflow.flow.judge_figures). A gain off by 1.9 % passes the
closed_loop_gain_error_pct row (2 %), one off by 2.1 % misses, on each side; the tone's
amplitude is read back exactly and judged against the ripple row at its edge."""
import pytest

from blocks.chopper_opamp import benches
from chopflow import flow, ngspice, spec
from chopflow.measure import read_trace, tone_amplitude, whole_periods
from tests.kit_guard import need_kit

ROWS = {r.name: r for r in spec.load_rows()}
GAIN_ROW, RIPPLE_ROW = ROWS["closed_loop_gain_error_pct"], ROWS["output_ripple_mv"]
OFFSET_OUT_V = 3e-3            # an output offset: the two records' difference cancels it
HARMONIC_V = 2e-3              # at 2 f_CHOP: whole periods keep it out of the f_CHOP tone
FORM = benches.FORMS["short"]


def synthetic_deck(gain: float, vin_v: float, tone_v: float) -> str:
    period = benches.chop_period_s()
    tstop = (FORM.settle_periods + FORM.measure_periods) * period
    # an uneven maximum step (period / 997): the measurement resamples, it may not assume
    # the simulator's points sit on the period grid
    step = period / 997
    cm = benches.VCM_V
    return "\n".join([
        "* synthetic closed-loop record: known gain, offset and tone, no amplifier",
        f"Vcm cm 0 {cm}",
        f"Bout out 0 V = {cm} + {gain!r} * {vin_v!r} + {OFFSET_OUT_V!r}"
        f" + {tone_v!r} * sin(2 * pi * {benches.CHOP_HZ!r} * time + 0.3)"
        f" + {HARMONIC_V!r} * cos(2 * pi * {2 * benches.CHOP_HZ!r} * time)",
        "Rout out 0 1k", ".control",
        f"tran {step!r} {tstop!r} 0 {step!r}", "write pos.raw v(out) v(cm)",
        ".endc", ".end"])


def synthetic_run(tmp_path, gain: float, tone_v: float, corner: str = "tt") -> ngspice.RunResult:
    """A closed_loop run folder as the bench leaves it: pos.raw (+VIN) and neg.raw (-VIN)."""
    run_dir = tmp_path / f"schematic_{corner}_closed_loop"
    for name, vin in (("pos", benches.VIN_V), ("neg", -benches.VIN_V)):
        r = ngspice.run_deck(synthetic_deck(gain, vin, tone_v), run_dir / name, "synthetic")
        assert r.returncode == 0, r.log
        (run_dir / name / "pos.raw").rename(run_dir / f"{name}.raw")
    return ngspice.RunResult("closed_loop", run_dir, 0)


def judged_gain(tmp_path, gain: float, tone_v: float = 0.0) -> tuple:
    figs, problems = benches.figures([synthetic_run(tmp_path, gain, tone_v)], "schematic", "short")
    assert not problems, problems
    judged, misses = flow.judge_figures("chopper_opamp", figs, "schematic")
    by_name = {f["name"]: f for f in judged}
    return by_name, misses


@pytest.fixture(scope="module", autouse=True)
def _ngspice():
    need_kit("ngspice")


@pytest.mark.parametrize("side", (-1, 1))
def test_gain_just_inside_passes_and_just_outside_misses(tmp_path, side):
    nominal = benches.CLOSED_LOOP_GAIN
    limit = GAIN_ROW.limit / 100
    inside, misses = judged_gain(tmp_path / "inside", nominal * (1 + side * 0.95 * limit))
    assert inside["closed_loop_gain"]["value"] == pytest.approx(nominal * (1 + side * 0.95 * limit), rel=1e-6)
    assert inside["closed_loop_gain_error_pct"]["value"] == pytest.approx(95 * limit, rel=1e-4)
    assert inside["closed_loop_gain_error_pct"]["pass"] is True and misses == []
    outside, misses = judged_gain(tmp_path / "outside", nominal * (1 + side * 1.05 * limit))
    assert outside["closed_loop_gain_error_pct"]["value"] == pytest.approx(105 * limit, rel=1e-4)
    assert outside["closed_loop_gain_error_pct"]["pass"] is False
    assert len(misses) == 1 and misses[0].startswith("closed_loop_gain_error_pct tt schematic"), misses


def test_the_gain_row_is_the_2_percent_the_issue_names():
    """The edges above are 1.9 % and 2.1 %: 0.95 and 1.05 of the 2 % limit."""
    assert GAIN_ROW.limit == 2 and GAIN_ROW.compare == "max"


def test_a_known_tone_is_read_back(tmp_path):
    """The nominal ripple figure is the f_CHOP tone's amplitude: the offset, the second
    harmonic and the signal do not leak into it."""
    tone_v = 5e-3
    figs, _ = judged_gain(tmp_path, benches.CLOSED_LOOP_GAIN, tone_v)
    assert figs["output_ripple_nominal_mv"]["value"] == pytest.approx(1e3 * tone_v, rel=1e-3)
    assert figs["closed_loop_gain"]["value"] == pytest.approx(benches.CLOSED_LOOP_GAIN, rel=1e-6)


@pytest.mark.parametrize("side", (-1, 1))
def test_ripple_row_edge_on_a_synthetic_tone(tmp_path, side):
    """The ripple measurement (tone_amplitude over whole periods, as offset.py reads each
    seed) against the ripple row 0.1 % either side of its limit."""
    tone_v = 1e-3 * RIPPLE_ROW.limit * (1 + side * 1e-3)
    run = synthetic_run(tmp_path, benches.CLOSED_LOOP_GAIN, tone_v)
    t, v = read_trace(run.run_dir / "pos.raw", "v(out)")
    tu, vu = whole_periods(t, v, benches.CHOP_HZ, FORM.settle_periods, FORM.measure_periods)
    ripple_mv = 1e3 * tone_amplitude(tu, vu, benches.CHOP_HZ)
    assert ripple_mv == pytest.approx(1e3 * tone_v, rel=2e-4)
    assert RIPPLE_ROW.passes(ripple_mv) is (side < 0)
