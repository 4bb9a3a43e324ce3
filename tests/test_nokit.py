"""With PDK naming a kit that is not installed (the made-up name `nokit`): kit tests skip
saying nokit, the main job exits non-zero saying nokit, and it deletes nothing that a
sign-off wrote before (the summary and the step records the spec check reads)."""
import hashlib
import os
import subprocess
import sys
from pathlib import Path

from tests.kit_guard import need_kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def _env():
    env = dict(os.environ, PDK="nokit")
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


def _signoff_records() -> dict:
    """Every block's summary and step records, and the planted-fault records the fault tests
    wrote so far (the spec check reads them all): path -> digest."""
    files = sorted(BUILD.glob("*/signoff.json")) + sorted(BUILD.glob("*/steps/*.json")) + \
        sorted(BUILD.glob("planted_faults/*.json"))
    return {str(f.relative_to(BUILD)): hashlib.sha256(f.read_bytes()).hexdigest() for f in files}


def test_main_job_exits_nonzero_saying_nokit_and_keeps_what_was_signed_off():
    """`make signoff` is the README's main-job command. It runs after the flow wrote its
    records (make test runs the short sign-off first), and must leave every one as it was."""
    need_kit()
    before = _signoff_records()
    assert any(k.endswith("signoff.json") for k in before) and any("/steps/" in k for k in before), \
        "no sign-off records under build/: the flow writes them first (make test runs it)"
    p = subprocess.run(["make", "-s", "signoff"], cwd=ROOT, env=_env(), capture_output=True, text=True)
    assert p.returncode != 0
    assert "nokit" in (p.stdout + p.stderr)
    assert _signoff_records() == before
