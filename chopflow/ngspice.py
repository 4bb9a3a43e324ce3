"""Run ngspice decks, one run folder and one thread per run, and read the
figures a deck prints as `FIGURE <name> <value>` lines from its .control block."""
from __future__ import annotations

import contextvars
import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from chopflow import progress

# hsa: without it nf>1 devices simulate differently ("ngspice 45 with sky130A: facts measured on this kind of machine", section "Models and set-up")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
_FIGURE = re.compile(r"^FIGURE\s+(\S+)\s+(\S+)\s*$", re.M)
_PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class DeckError(RuntimeError):
    pass


def cards(text: str) -> list[str]:
    """A netlist's cards: '+' continuation lines joined, comments and blank lines dropped."""
    out: list[str] = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def fill_template(text: str, values: dict) -> str:
    """Replace {{NAME}} placeholders; a missing or unused value is an error, never a silent default."""
    names = set(_PLACEHOLDER.findall(text))
    missing = names - set(values)
    if missing:
        raise DeckError(f"deck template needs values for {sorted(missing)}")
    unused = set(values) - names
    if unused:
        raise DeckError(f"deck template has no placeholder for {sorted(unused)}")
    return _PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


@dataclass
class RunResult:
    name: str
    run_dir: Path
    returncode: int
    figures: dict = field(default_factory=dict)
    unparsed: list = field(default_factory=list)
    cpu_s: float = float("nan")

    @property
    def log(self) -> Path:
        return self.run_dir / "ngspice.log"


def parse_figures(text: str) -> tuple[dict, list]:
    """Figures whose value is not a finite number (a failed .meas) are returned as unparsed."""
    figures, unparsed = {}, []
    for name, value in _FIGURE.findall(text):
        try:
            v = float(value)
        except ValueError:
            unparsed.append(name)
            continue
        if math.isfinite(v):
            figures[name] = v
        else:
            unparsed.append(name)
    return figures, unparsed


def run_deck(deck_text: str, run_dir: Path, name: str = "bench", raw: str | None = None) -> RunResult:
    """raw: a deck without .control, run as `ngspice -b -r raw` (long transients write
    only what `.save` names, "ngspice 45 with sky130A: facts measured on this kind of machine", section "Transient noise")."""
    run_dir = Path(run_dir)
    with _claim(run_dir):
        result = _run_in(deck_text, run_dir, name, raw)
    progress.add_simulator_cpu(result.cpu_s)
    return result


_ACTIVE: set = set()
_ACTIVE_LOCK = threading.Lock()


class _claim:
    """A run folder holds one simulation at a time: a second started in it while the first runs
    would truncate the first's output and deck and read or delete files that are not its own."""

    def __init__(self, run_dir: Path):
        self.key = run_dir.resolve()

    def __enter__(self):
        with _ACTIVE_LOCK:
            if self.key in _ACTIVE:
                raise DeckError(f"two simulations would share one run folder at once: {self.key}")
            _ACTIVE.add(self.key)

    def __exit__(self, *exc):
        with _ACTIVE_LOCK:
            _ACTIVE.discard(self.key)
        return False


def _run_in(deck_text: str, run_dir: Path, name: str, raw: str | None) -> RunResult:
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / f"{name}.spice"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    cmd = ["ngspice", "-b"] + (["-r", raw] if raw else []) + [deck.name]
    log = run_dir / "ngspice.log"
    out_file, err_file = run_dir / "ngspice.stdout", run_dir / "ngspice.stderr"
    with _slots(), out_file.open("w") as out, err_file.open("w") as err:
        proc = subprocess.Popen(cmd, cwd=run_dir, env=env, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
        # wait4: this child's own CPU time, whatever else runs beside it
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    stdout, stderr = out_file.read_text(errors="replace"), err_file.read_text(errors="replace")
    log.write_text(stdout + "\n" + stderr)
    out_file.unlink()
    err_file.unlink()
    figures, unparsed = parse_figures(stdout)
    return RunResult(name, run_dir, proc.returncode, figures, unparsed, cpu_s=usage.ru_utime + usage.ru_stime)


def workers() -> int:
    """The cores this process may run on (taskset and CI limits included)."""
    return max(1, len(os.sched_getaffinity(0)))


_SLOTS: threading.BoundedSemaphore | None = None
_SLOTS_LOCK = threading.Lock()


def _slots() -> threading.BoundedSemaphore:
    """One slot per core for every ngspice this Python process starts: pools of several
    steps run side by side (chopflow.flow's concurrent steps) never start more
    simulators than there are cores."""
    global _SLOTS
    with _SLOTS_LOCK:
        if _SLOTS is None:
            _SLOTS = threading.BoundedSemaphore(workers())
        return _SLOTS


def run_many(jobs: list[tuple], batch: str | None = None, weights=None) -> list[RunResult]:
    """jobs: (deck_text, run_dir, name[, raw]); every run_dir must be distinct (one folder per worker).
    Inside a flow step each finished run prints a progress line (chopflow.progress): batch
    names the runs on it (default: the jobs' name where they share one, else "simulations"),
    weights the runs' relative cost for the estimate of what is left (default: equal)."""
    dirs = [Path(j[1]).resolve() for j in jobs]
    if len(set(dirs)) != len(dirs):
        raise DeckError("two simulations would share one run folder")
    if not jobs:
        return []
    names = {j[2] if len(j) > 2 else "bench" for j in jobs}
    noun = batch or (names.pop() if len(names) == 1 else "simulations")
    tracker = progress.Batch.in_current_step(len(jobs), noun, workers(), weights)

    def one(k: int, job: tuple, context: contextvars.Context) -> RunResult:
        # run in the caller's context: the step it belongs to gets the simulator's CPU
        r = context.run(run_deck, *job)
        tracker.finished(k, Path(job[1]).name, r.cpu_s)
        return r

    # one context copy per job: a copy can be entered by one thread at a time
    contexts = [contextvars.copy_context() for _ in jobs]
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(one, range(len(jobs)), jobs, contexts))


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell` in a netlist, following '+' continuation lines."""
    lines = Path(netlist).read_text().splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            ports = tok[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            return [p for p in ports if "=" not in p]
    raise DeckError(f"no .subckt {cell} in {netlist}")


def instance_line(netlist: Path, cell: str, inst: str, connections: dict) -> str:
    """An X card that connects by port name, whatever order the netlister chose."""
    ports = subckt_ports(netlist, cell)
    lower = {k.lower(): v for k, v in connections.items()}
    missing = [p for p in ports if p.lower() not in lower]
    if missing:
        raise DeckError(f"{netlist}: ports {missing} of {cell} have no bench connection")
    extra = set(lower) - {p.lower() for p in ports}
    if extra:
        raise DeckError(f"{netlist}: {cell} has no ports {sorted(extra)}")
    return f"{inst} " + " ".join(lower[p.lower()] for p in ports) + f" {cell}"
