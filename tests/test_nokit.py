"""With PDK naming a kit that is not installed: kit tests skip saying nokit, the main job
exits non-zero saying nokit."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _env():
    env = dict(os.environ, PDK="sky130_not_installed")
    env.pop("CI", None)   # the inner run must be allowed to skip
    return env


def test_kit_tests_skip_with_nokit():
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rs", "-p", "no:cacheprovider",
                        "tests/test_chopper_opamp_signoff.py", "tests/test_layout_primitives.py"],
                       cwd=ROOT, env=_env(), capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "skipped" in out and "nokit" in out, out
    summary = [l for l in out.splitlines() if " in " in l and "skipped" in l][-1]
    assert "failed" not in summary and "error" not in summary and "passed" not in summary, summary


def test_main_job_exits_nonzero_saying_nokit():
    """`make signoff` is the README's main-job command."""
    p = subprocess.run(["make", "-s", "signoff"], cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert p.returncode != 0
    assert "nokit" in (p.stdout + p.stderr)
