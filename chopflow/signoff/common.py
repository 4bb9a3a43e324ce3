"""Shared result type and tool runner for the sign-off wrappers."""
from __future__ import annotations

import json
import subprocess
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Optional, Sequence

from chopflow import kit


@dataclass
class StepResult:
    name: str
    passed: bool
    error_count: int
    details: dict = field(default_factory=dict)
    report: Optional[str] = None

    def to_json(self, **kw) -> str:
        return json.dumps(asdict(self), default=str, **kw)


def view_netlist(block, name: str, view: str, *outputs: Path):
    """The start every simulating step shares: the view's netlist (the schematic's or the
    extracted one), its old outputs removed (never an old figure beside a failed run), and a
    failed result when the netlist is missing. Returns (netlist, None) or (None, result)."""
    netlist = block.sim_netlist if view == "schematic" else block.extracted_netlist
    for f in outputs:
        f.unlink(missing_ok=True)
    if not netlist.is_file():
        return None, StepResult(name, False, 1, {"problems": [f"{netlist} missing"]})
    return netlist, None


def judged_step(name: str, view: str, form_name: str, data: dict, figures: list, problems: list, judge,
                out_json: Path, started_s: float, summary, plot=None, out_png: Path | None = None) -> StepResult:
    """The end every simulating step shares: its figures judged by the flow's judge, its JSON
    written (with the judged figures and its seconds), its plot drawn where it measured
    anything, and the result failing on a problem or a miss. summary: data -> lines."""
    judged, misses = judge(figures, view)
    data["seconds"] = time.monotonic() - started_s
    out_json.write_text(json.dumps(dict(data, figures=judged), indent=1))
    details = {"problems": problems, "misses": misses, "form": form_name, "figures": judged, "json": str(out_json)}
    if plot is not None and data.get("corners"):
        plot(out_png, data)
        details["plot"] = str(out_png)
    details["summary"] = summary(data)
    errors = problems + misses
    return StepResult(name, not errors, len(errors), details)


@dataclass
class ToolRun:
    returncode: Optional[int]  # None when the executable could not be started
    stdout: str
    stderr: str
    seconds: float  # recorded for the report; no verdict depends on it
    log: Path
    not_started: Optional[str] = None  # why the executable could not be started

    @property
    def started(self) -> bool:
        return self.not_started is None


def run_tool(cmd: Sequence[str], run_dir: Path, log_name: str, *,
             cwd: Optional[Path] = None) -> ToolRun:
    """Run a tool to its end, logging stdout/stderr to run_dir/<log_name>.log.

    No clock cuts a tool short: a hung tool is caught by CI's own limit on the job.
    Exit codes are recorded but callers must never judge on them alone; a tool that
    could not be started (missing executable) is a failure of every caller.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / f"{log_name}.log"
    t0 = time.monotonic()
    rc: Optional[int]
    not_started = None
    try:
        p = subprocess.run([str(c) for c in cmd], cwd=str(cwd or run_dir),
                           env=kit.tool_env(), stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, errors="replace")
        rc, out, err = p.returncode, p.stdout, p.stderr
    except OSError as e:  # FileNotFoundError, PermissionError: the tool never ran
        not_started = f"{cmd[0]} could not be started: {e}"
        rc, out, err = None, "", f"[chopflow] {not_started}\n"
    dt = time.monotonic() - t0
    log.write_text(f"$ {' '.join(map(str, cmd))}\n# rc={rc} t={dt:.2f}s\n"
                   f"---- stdout ----\n{out}\n---- stderr ----\n{err}\n")
    return ToolRun(rc, out, err, dt, log, not_started)
