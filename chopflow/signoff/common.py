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
    returncode: Optional[int]  # None on timeout or missing executable
    stdout: str
    stderr: str
    seconds: float
    log: Path
    timed_out: bool = False


def run_tool(cmd: Sequence[str], run_dir: Path, log_name: str, *,
             timeout: float = 600, cwd: Optional[Path] = None) -> ToolRun:
    """Run a tool, logging stdout/stderr to run_dir/<log_name>.log.

    Exit codes are recorded but callers must never judge on them alone.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / f"{log_name}.log"
    t0 = time.monotonic()
    rc: Optional[int]
    timed_out = False
    try:
        p = subprocess.run([str(c) for c in cmd], cwd=str(cwd or run_dir),
                           env=kit.tool_env(), stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, errors="replace",
                           timeout=timeout)
        rc, out, err = p.returncode, p.stdout, p.stderr
    except subprocess.TimeoutExpired as e:
        rc, timed_out = None, True
        out = _s(e.stdout)
        err = _s(e.stderr) + f"\n[chopflow] timeout after {timeout} s\n"
    except FileNotFoundError as e:
        rc, out, err = None, "", f"[chopflow] {e}\n"
    dt = time.monotonic() - t0
    log.write_text(f"$ {' '.join(map(str, cmd))}\n# rc={rc} t={dt:.2f}s\n"
                   f"---- stdout ----\n{out}\n---- stderr ----\n{err}\n")
    return ToolRun(rc, out, err, dt, log, timed_out)


def _s(b) -> str:
    if b is None:
        return ""
    return b.decode(errors="replace") if isinstance(b, bytes) else b
