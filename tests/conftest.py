"""In CI the kit is installed: any skipped test fails the run."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

_skipped = []


def pytest_runtest_logreport(report):
    # an expected failure (pytest.xfail: a planted fault listed as not yet caught in
    # spec/unmet.yaml) is reported as such, never a skip
    if report.skipped and not hasattr(report, "wasxfail"):
        _skipped.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if os.environ.get("CI") and _skipped:
        print(f"\nCI: {len(_skipped)} tests skipped, which CI does not allow: {_skipped}")
        session.exitstatus = 1
