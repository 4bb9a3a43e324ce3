"""Progress lines of a step's simulations (chopflow.progress) through ngspice.run_many and
noise.run_parallel, and the sign-off's closing table of wall and CPU time per step."""
import json
import os
import re
import subprocess
import sys
import threading
from types import SimpleNamespace

import pytest

from blocks.chopper_opamp import noise
from chopflow import flow, ngspice, progress
from chopflow.signoff.common import StepResult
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


def _burn(cpu_s: float) -> list:
    """A child Python that spins until it has used cpu_s of CPU."""
    return [sys.executable, "-c", f"import time\nt = time.process_time()\nwhile time.process_time() - t < {cpu_s}: pass"]


def test_signoff_ends_with_each_steps_wall_and_cpu_and_a_total(tmp_path, monkeypatch, capsys):
    """Fake steps through the real signoff: one starts a child that is no simulator (the other
    children's CPU), one runs two simulations through run_many whose simulator is a child that
    burns CPU (measured by os.wait4 as run_deck measures ngspice), and two run side by side as
    one unit. No kit needed."""
    block = flow.Block("chopper_opamp", build_root=tmp_path)
    simulated = []

    def burning_run(deck_text, run_dir, name, raw):
        proc = subprocess.Popen(_burn(0.2))
        _, status, usage = os.wait4(proc.pid, 0)
        assert os.waitstatus_to_exitcode(status) == 0
        simulated.append(usage.ru_utime + usage.ru_stime)
        return ngspice.RunResult(name, run_dir, 0, {}, [], cpu_s=simulated[-1])

    def child_step(block, form):
        subprocess.run(_burn(0.3), check=True)
        return StepResult("netlist", True, 0, {})

    def simulating_step(block, form):
        ngspice.run_many([("* no deck", tmp_path / "runs" / f"r{k}", "bench") for k in range(2)])
        return StepResult("sim_schematic", True, 0, {})

    def quiet_step(name):
        return lambda block, form: StepResult(name, True, 0, {})

    monkeypatch.setattr(ngspice, "_run_in", burning_run)
    units = [("netlist",), ("sim_schematic",), ("layout", "drc_klayout")]
    monkeypatch.setattr(flow, "step_units", lambda b: units)
    for name, func in [("netlist", child_step), ("sim_schematic", simulating_step),
                       ("layout", quiet_step("layout")), ("drc_klayout", quiet_step("drc_klayout"))]:
        monkeypatch.setitem(flow.STEP_FUNCS, name, func)
    assert flow.signoff(block, "short") == 0
    out = capsys.readouterr().out.splitlines()
    assert sum(ln.startswith("[chopper_opamp] sim_schematic: bench ") for ln in out) == 2
    start = out.index(next(ln for ln in out if ln.startswith("[chopper_opamp] time per step")))
    table = out[start + 1:]
    rows = {}
    for ln in table[:4]:
        m = re.match(r"^  (\S+)\s+wall\s+([\d.]+) s  simulator CPU\s+([\d.]+) s(?:  other CPU\s+(-?[\d.]+) s)?$", ln)
        assert m, ln
        rows[m[1]] = (float(m[2]), float(m[3]), m[4] and float(m[4]))
    assert list(rows) == ["netlist", "sim_schematic", "layout", "drc_klayout"]
    assert len(simulated) == 2
    assert rows["sim_schematic"][1] == pytest.approx(sum(simulated), abs=0.06)
    assert abs(rows["sim_schematic"][2]) <= 0.06          # its children were all simulators
    assert rows["netlist"][1] == 0 and rows["netlist"][2] >= 0.25
    assert rows["layout"][2] is None and rows["drc_klayout"][2] is None
    assert re.match(r"^\s+the 2 steps above ran side by side: other CPU -?[\d.]+ s for them together, "
                    r"not split per step$", table[4]), table[4]
    total = re.match(r"^\[chopper_opamp\] total: wall ([\d.]+) s; CPU ([\d.]+) s = simulators ([\d.]+) s "
                     r"\+ other children ([\d.]+) s \+ this Python process ([\d.]+) s$", table[5])
    assert total, table[5]
    assert len(table) == 6
    wall, cpu, sims, others, own = map(float, total.groups())
    assert sims == pytest.approx(sum(simulated), abs=0.06) and others >= 0.25
    assert cpu == pytest.approx(sims + others + own, abs=0.15)
    # the units run one after another: the whole is at least its single-step units (rounding aside)
    assert wall >= rows["netlist"][0] + rows["sim_schematic"][0] - 0.1
    step_json = json.loads(block.path("steps", "sim_schematic.json").read_text())
    assert step_json["details"]["simulator_cpu_s"] == pytest.approx(sum(simulated), abs=0.006)
