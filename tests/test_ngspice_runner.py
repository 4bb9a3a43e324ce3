"""Deck templates, figure parsing, port-order-safe instances, measurements."""
import numpy as np
import pytest

from chopflow import ngspice
from chopflow.measure import tone_amplitude, whole_periods
from tests.kit_guard import need_kit


def test_fill_template_refuses_missing_and_unused():
    assert ngspice.fill_template("a {{X}} b", {"X": 1}) == "a 1 b"
    with pytest.raises(ngspice.DeckError):
        ngspice.fill_template("a {{X}} {{Y}}", {"X": 1})
    with pytest.raises(ngspice.DeckError):
        ngspice.fill_template("a {{X}}", {"X": 1, "Z": 2})


def test_parse_figures_keeps_failed_measurements_apart():
    figs, bad = ngspice.parse_figures("FIGURE gbw_hz 5.2E+06\nFIGURE pm $&pm\nnoise\nFIGURE x nan\n")
    assert figs == {"gbw_hz": 5.2e6}
    assert bad == ["pm", "x"]


def test_instance_line_connects_by_name(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt amp out vss\n+ inp vdd\n.ends\n")
    line = ngspice.instance_line(net, "amp", "X1", dict(inp="a", vdd="b", vss="c", out="d"))
    assert line == "X1 d c a b amp"
    with pytest.raises(ngspice.DeckError):
        ngspice.instance_line(net, "amp", "X1", dict(inp="a", vdd="b", vss="c"))
    with pytest.raises(ngspice.DeckError):
        ngspice.instance_line(net, "amp", "X1", dict(inp="a", vdd="b", vss="c", out="d", extra="e"))


def test_run_many_refuses_shared_run_folder(tmp_path):
    with pytest.raises(ngspice.DeckError):
        ngspice.run_many([("x", tmp_path / "a", "n"), ("y", tmp_path / "a", "m")])


def test_tone_amplitude_of_a_known_tone():
    f = 200e3
    t = np.linspace(0, 10 / f, 20001)
    v = 0.5 + 2e-3 * np.sin(2 * np.pi * f * t + 0.3) + 1e-3 * np.sin(2 * np.pi * 3 * f * t)
    tu, vu = whole_periods(t, v, f, 2, 6)
    assert tone_amplitude(tu, vu, f) == pytest.approx(2e-3, rel=1e-3)
    assert np.mean(vu) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(ValueError):
        whole_periods(t, v, f, 8, 6)   # record too short


def test_ngspice_runs_a_deck_and_reports_figures(tmp_path):
    need_kit("ngspice")
    deck = "t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet i1 = -i(V1)\necho \"FIGURE i_a $&i1\"\n.endc\n.end\n"
    r = ngspice.run_deck(deck, tmp_path / "run")
    assert r.returncode == 0
    assert r.figures["i_a"] == pytest.approx(1e-3)
    assert (tmp_path / "run" / ".spiceinit").read_text().count("num_threads=1") == 1


def _trivial_deck(k: int) -> str:
    return f"* trivial {k}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"FIGURE i_a $&i(V1)\"\n.endc\n.end\n"


class _CountingSlots:
    """The simulators' slots with a count of the runs blocked at them: a run that finds no
    free slot says so before it waits (the try without blocking fails first), so the count
    holds only runs that really wait for a slot to be given back."""

    def __init__(self, slots: int, changed):
        import threading
        self._sem = threading.BoundedSemaphore(slots)
        self._changed = changed          # a Condition shared with the test's count
        self.blocked = 0

    def __enter__(self):
        if not self._sem.acquire(blocking=False):
            with self._changed:
                self.blocked += 1
                self._changed.notify_all()
            self._sem.acquire()
            with self._changed:
                self.blocked -= 1
        return self

    def __exit__(self, *exc):
        self._sem.release()
        return False


@pytest.mark.parametrize("slots, capped", [(2, True), (6, False)])
def test_simulators_never_outnumber_the_slots(monkeypatch, tmp_path, slots, capped):
    """Two pools side by side (two concurrent flow steps, three runs each) share the slots:
    with 2 slots no more than 2 simulators run at once; with 6 all six run side by side
    (the check can see an excess). No clock: each simulator is held until every one of the
    six runs has either started its simulator, is blocked waiting for a slot, or is over;
    then all go on. A run holding a slot can only give it back after that point, so the
    count of simulators running at that point is the most the slots let through."""
    import os
    import threading
    from concurrent.futures import ThreadPoolExecutor
    need_kit("ngspice")
    runs = 6
    changed = threading.Condition()
    slots_seen = _CountingSlots(slots, changed)
    monkeypatch.setattr(ngspice, "_SLOTS", slots_seen)
    monkeypatch.setattr(ngspice, "workers", lambda: 3)
    state = {"active": 0, "peak": 0, "over": 0, "released": False}
    real_wait4, real_run_deck = os.wait4, ngspice.run_deck

    def all_accounted() -> bool:
        return state["active"] + slots_seen.blocked + state["over"] == runs

    def counting_wait4(pid, options):
        with changed:
            state["active"] += 1
            state["peak"] = max(state["peak"], state["active"])
            changed.notify_all()
            # hold the simulator's slot until the other runs have piled up behind it
            changed.wait_for(lambda: state["released"] or all_accounted())
            state["released"] = True
            changed.notify_all()
        try:
            return real_wait4(pid, options)
        finally:
            with changed:
                state["active"] -= 1

    def counted_run_deck(*args, **kwargs):
        try:
            return real_run_deck(*args, **kwargs)
        finally:
            # a run that ends (or fails before its simulator starts) never holds the others
            with changed:
                state["over"] += 1
                changed.notify_all()
    monkeypatch.setattr(ngspice.os, "wait4", counting_wait4)
    monkeypatch.setattr(ngspice, "run_deck", counted_run_deck)

    def pool(p):
        return ngspice.run_many([(_trivial_deck(k), tmp_path / f"p{p}_{k}", "t") for k in range(3)])
    with ThreadPoolExecutor(max_workers=2) as outer:
        results = [r for rs in outer.map(pool, range(2)) for r in rs]
    assert len(results) == runs and state["over"] == runs, state
    assert all(r.returncode == 0 and "i_a" in r.figures for r in results)
    assert state["peak"] == (slots if capped else runs), state
    assert state["peak"] <= slots, state


def test_a_run_folder_holds_one_simulation_at_a_time(tmp_path):
    """A second deck started in a folder whose simulation still runs would truncate the first's
    output and delete files that are not its own: it is refused, and the folder is free again
    once the first ends."""
    busy = ngspice._claim(tmp_path / "run")
    with busy:
        with pytest.raises(ngspice.DeckError, match="share one run folder"):
            ngspice.run_deck("* nothing\n.end\n", tmp_path / "x" / ".." / "run")
    with ngspice._claim(tmp_path / "run"):
        pass
