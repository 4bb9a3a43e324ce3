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
