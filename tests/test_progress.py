"""Progress lines of a step's simulations (chopflow.progress) through ngspice.run_many and
noise.run_parallel."""
import re
import threading
from types import SimpleNamespace

import pytest

from blocks.chopper_opamp import noise
from chopflow import ngspice, progress
from tests.kit_guard import need_kit

LINE = re.compile(r"^(?P<label>.+?): (?P<noun>\S+) (?P<k>\d+)/(?P<n>\d+) done \((?P<name>[^)]*)\), "
                  r"simulator CPU (?P<cpu>[\d.]+) s so far, about (?P<left>[\d.]+) CPU s left by estimate "
                  r"\(~(?P<wall>[\d.]+) s of wall at (?P<slots>\d+) slots?\)$")


def _divider_deck(stop_s: str) -> str:
    return ("* divider behind an RC\nV1 a 0 sin(0 1 100k)\nR1 a b 1k\nC1 b 0 1n\nR2 b 0 1k\n"
            f".control\ntran 1n {stop_s}\nlet vmax = maximum(v(b))\necho \"FIGURE vb_max $&vmax\"\n.endc\n.end\n")


def _progress_lines(out: str, label: str) -> list:
    lines = [ln for ln in out.splitlines() if ln.startswith(f"{label}: ")]
    parsed = [LINE.match(ln) for ln in lines]
    assert all(parsed), lines
    return parsed


def test_run_many_prints_a_line_per_finished_run_the_slow_one_last(tmp_path, monkeypatch, capsys):
    """Three real decks, the first planted slow (200 us of transient at 1 ns against 10 us):
    with three slots all start together and the slow one ends last, so the counts follow the
    order the runs end in, not the order they were given."""
    need_kit("ngspice")
    monkeypatch.setattr(ngspice, "workers", lambda: 3)
    monkeypatch.setattr(ngspice, "_SLOTS", threading.BoundedSemaphore(3))
    jobs = [(_divider_deck("200u"), tmp_path / "slow", "divider"),
            (_divider_deck("10u"), tmp_path / "fast_1", "divider"),
            (_divider_deck("10u"), tmp_path / "fast_2", "divider")]
    with progress.step("[test] divider") as tally:
        results = ngspice.run_many(jobs)
    assert all(r.returncode == 0 and "vb_max" in r.figures for r in results)
    lines = _progress_lines(capsys.readouterr().out, "[test] divider")
    assert len(lines) == 3
    assert [(m["noun"], int(m["k"]), int(m["n"])) for m in lines] == [("divider", k, 3) for k in (1, 2, 3)]
    assert lines[-1]["name"] == "slow"
    assert sorted(m["name"] for m in lines) == ["fast_1", "fast_2", "slow"]
    cpu = [float(m["cpu"]) for m in lines]
    assert cpu == sorted(cpu)
    total = sum(r.cpu_s for r in results)
    assert cpu[-1] == pytest.approx(total, abs=0.006)
    # equal weights: the CPU a run so far times the runs not done
    for m in lines[:2]:
        k = int(m["k"])
        assert float(m["left"]) == pytest.approx(float(m["cpu"]) / k * (3 - k), abs=0.02)
    assert float(lines[-1]["left"]) == 0
    assert tally.simulator_cpu_s == pytest.approx(total)


def test_run_many_outside_a_step_prints_nothing(tmp_path, capsys):
    need_kit("ngspice")
    results = ngspice.run_many([(_divider_deck("10u"), tmp_path / f"r{k}", "divider") for k in range(2)])
    assert all(r.returncode == 0 for r in results)
    assert capsys.readouterr().out == ""


def test_run_parallel_weighs_the_estimate_and_counts_each_record(tmp_path, monkeypatch, capsys):
    """Calls that report 10 CPU s a unit of weight (weights 1, 2, 3): after each line the CPU so
    far is 10 times the weight done and the estimate of what is left 10 times the weight not
    done, whatever order the calls end in; the wall estimate spreads it over the slots the
    calls left can fill."""
    monkeypatch.setattr(ngspice, "workers", lambda: 2)
    weights = {"a": 1, "b": 2, "c": 3}
    jobs = [(tmp_path / name, lambda w=w: SimpleNamespace(cpu_s=10.0 * w)) for name, w in weights.items()]
    with progress.step("[test] records"):
        out = noise.run_parallel(jobs, weights=list(weights.values()))
    assert [o.cpu_s for o in out] == [10.0, 20.0, 30.0]
    lines = _progress_lines(capsys.readouterr().out, "[test] records")
    assert [(m["noun"], int(m["k"]), int(m["n"])) for m in lines] == [("records", k, 3) for k in (1, 2, 3)]
    assert sorted(m["name"] for m in lines) == ["a", "b", "c"]
    weight_done = 0
    for m in lines:
        weight_done += weights[m["name"]]
        left = 10.0 * (6 - weight_done)
        slots = max(1, min(2, 3 - int(m["k"])))
        assert float(m["cpu"]) == pytest.approx(10.0 * weight_done)
        assert float(m["left"]) == pytest.approx(left)
        assert (float(m["wall"]), int(m["slots"])) == (pytest.approx(left / slots), slots)
    assert float(lines[-1]["left"]) == 0


def test_run_parallel_with_a_call_reporting_no_cpu_gives_no_estimate(tmp_path, capsys):
    with progress.step("[test] no cpu"):
        noise.run_parallel([(tmp_path / "a", lambda: None)])
    out = capsys.readouterr().out.splitlines()
    assert out == ["[test] no cpu: records 1/1 done (a), no CPU figure (a run reported none), no estimate"]


def test_garbled_batches_are_refused():
    with pytest.raises(ValueError, match="positive count of simulations"):
        progress.Batch(0, "records", 1)
    with pytest.raises(ValueError, match="positive and finite"):
        progress.Batch(2, "records", 1, weights=[1.0, -2.0])
    with pytest.raises(ValueError, match="2 weights for 3"):
        progress.Batch(3, "records", 1, weights=[1.0, 2.0])
    batch = progress.Batch(1, "records", 1)
    batch.finished(0, "a", 1.0)
    with pytest.raises(ValueError, match="reported twice"):
        batch.finished(0, "a", 1.0)


def test_run_parallel_refuses_a_negative_weight_before_any_call(tmp_path):
    ran = []
    with pytest.raises(ValueError, match="positive and finite"):
        noise.run_parallel([(tmp_path / "a", lambda: ran.append(1)), (tmp_path / "b", lambda: ran.append(2))],
                           weights=[1.0, -1.0])
    assert not ran
