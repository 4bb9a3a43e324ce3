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


import pytest  # noqa: E402

from tests import planted  # noqa: E402


def pytest_configure(config):
    config.addinivalue_line("markers", "planted_fault: a test that plants a fault of spec.yaml's planted_faults "
                                       "and records its verdict (tests/planted.py); make signoff runs them")


def pytest_runtest_setup(item):
    planted.running(item)


@pytest.fixture(scope="session")
def healthy_offset_tt(tmp_path_factory):
    """The offset bench's short Monte Carlo of the block's own netlist at tt, schematic,
    run once for every test that compares against the healthy amplifier."""
    from blocks.chopper_opamp import offset
    from tests.kit_guard import need_kit
    need_kit("ngspice")
    net = ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"
    assert net.is_file(), "netlist missing: the flow's netlist step writes it"
    data, problems = offset.measure(net, "schematic", "short", tmp_path_factory.mktemp("offset_tt"), corners=["tt"])
    assert not problems, problems
    return data
