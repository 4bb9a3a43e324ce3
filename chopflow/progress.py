"""Progress of a flow step's simulations as they end, and the simulator CPU each step used.

chopflow.flow.run_step opens a step (step()); ngspice.run_deck adds every simulator's own
CPU (os.wait4) to the step open in its context, and ngspice.run_many and
blocks/chopper_opamp/noise.run_parallel print one line per finished simulation of a batch:

    [chopper_opamp] noise_extracted: records 3/8 done (tt_chopped_0), simulator CPU 1234 s so far,
    about 2345 CPU s left by estimate (~390 s of wall at 6 slots)

Outside any step (tests, a module run by hand) nothing is printed and no CPU is tallied:
such runs keep the output they had, and there is no step record to put the CPU in.
"""
from __future__ import annotations

import contextvars
import math
import threading
from contextlib import contextmanager

# one lock for every line: the steps of a concurrent unit print from several threads
_PRINT_LOCK = threading.Lock()


class StepTally:
    """The simulator CPU of one step: the sum of its ngspice runs' own CPU (os.wait4), those
    of run_many's and run_parallel's pools included (they run in copies of the step's
    context; a pool that copied no context would count nowhere)."""

    def __init__(self, label: str):
        self.label = label
        self._lock = threading.Lock()
        self._simulator_cpu_s = 0.0

    def add(self, cpu_s: float) -> None:
        with self._lock:
            self._simulator_cpu_s += cpu_s

    @property
    def simulator_cpu_s(self) -> float:
        with self._lock:
            return self._simulator_cpu_s


_STEP: contextvars.ContextVar[StepTally | None] = contextvars.ContextVar("chopflow_step", default=None)


@contextmanager
def step(label: str):
    """The step whose simulations follow, in this thread and in the pools it starts (they
    run in copies of this context)."""
    tally = StepTally(label)
    token = _STEP.set(tally)
    try:
        yield tally
    finally:
        _STEP.reset(token)


def current_step() -> StepTally | None:
    return _STEP.get()


def add_simulator_cpu(cpu_s: float) -> None:
    tally = _STEP.get()
    if tally is not None:
        tally.add(cpu_s)


def _seconds(x: float) -> str:
    # tiny test decks take hundredths of a second; the flow's records thousands
    return f"{x:.2f}" if abs(x) < 10 else f"{x:.0f}"


class Batch:
    """One call of run_many or run_parallel inside a step: prints `<noun> k/N` as each of its
    N simulations ends, the simulator CPU of the batch so far, and an estimate of the CPU
    left: the CPU per unit of weight so far times the weight not yet done (runs still going
    counted in full). weights: one per simulation, e.g. its simulated periods; without them
    every simulation weighs 1. slots: the simulators that may run at once, for the wall
    estimate (CPU left over the slots the remaining runs can fill)."""

    def __init__(self, total: int, noun: str, slots: int, weights=None, label: str | None = None):
        if not isinstance(total, int) or total <= 0:
            raise ValueError(f"a progress batch needs a positive count of simulations, got {total!r}")
        if not isinstance(slots, int) or slots <= 0:
            raise ValueError(f"a progress batch needs a positive count of slots, got {slots!r}")
        if weights is None:
            weights = [1.0] * total
        weights = [float(w) for w in weights]
        if len(weights) != total:
            raise ValueError(f"{len(weights)} weights for {total} simulations")
        bad = [w for w in weights if not math.isfinite(w) or w <= 0]
        if bad:
            raise ValueError(f"progress weights must be positive and finite, got {bad[:3]}")
        self.total, self.noun, self.slots, self.label = total, noun, slots, label
        self.weights = weights
        self.done = 0
        self.cpu_s = 0.0
        self._weight_done = 0.0
        self._cpu_known = True
        self._finished: set = set()
        self._lock = threading.Lock()

    @classmethod
    def in_current_step(cls, total: int, noun: str, slots: int, weights=None) -> "Batch":
        """A batch labelled with the step open in the calling thread (silent outside any)."""
        tally = _STEP.get()
        return cls(total, noun, slots, weights, tally.label if tally else None)

    def finished(self, index: int, name: str, cpu_s: float | None) -> None:
        """Simulation `index` (its place in the batch's jobs) has ended; cpu_s None when its
        call reported no CPU (the estimate then stops: it would be built on a part only)."""
        with self._lock:
            if not 0 <= index < self.total or index in self._finished:
                raise ValueError(f"simulation {index} of a batch of {self.total} reported twice or out of range")
            self._finished.add(index)
            self.done += 1
            self._weight_done += self.weights[index]
            if cpu_s is None or not math.isfinite(cpu_s):
                self._cpu_known = False
            else:
                self.cpu_s += cpu_s
            # printed under the batch's lock too: its lines come in the order of their counts
            if self.label is not None:
                with _PRINT_LOCK:
                    print(self._line(name), flush=True)

    def left_cpu_s(self) -> float | None:
        """The estimate of the CPU the batch still needs (None without a CPU figure for every
        run so far)."""
        if not self._cpu_known:
            return None
        if self.done == self.total:
            return 0.0
        return self.cpu_s / self._weight_done * (sum(self.weights) - self._weight_done)

    def _line(self, name: str) -> str:
        head = f"{self.label}: {self.noun} {self.done}/{self.total} done ({name})"
        left = self.left_cpu_s()
        if left is None:
            return f"{head}, no CPU figure (a run reported none), no estimate"
        slots = min(self.slots, self.total - self.done) or 1
        return (f"{head}, simulator CPU {_seconds(self.cpu_s)} s so far, about {_seconds(left)} CPU s "
                f"left by estimate (~{_seconds(left / slots)} s of wall at {slots} slot{'s' * (slots > 1)})")
