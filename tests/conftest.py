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


# The files whose simulations take longest (in this order), run first: with each file whole in
# one process (--dist loadfile) the processes then end on short files, not one of them on a
# long file started last while the other waits. Measured on eight processes at 22d89a9 (the
# slowest tests' durations); a file not named keeps its place after these.
SLOW_FIRST = ("test_long_form_paths.py", "test_current_noise_planted.py", "test_noise_chopper_opamp.py",
              "test_current_noise_bench.py", "test_lvs_damage.py", "test_crosscheck_chopper_opamp.py",
              "test_fast_library.py", "test_device_table.py", "test_planted_faults.py", "test_phase_asymmetry.py",
              "test_offset_source_impedance.py", "test_offset_chopper_opamp.py")


def pytest_collection_modifyitems(session, config, items):
    rank = {name: i for i, name in enumerate(SLOW_FIRST)}
    # sorted() is stable: every file's own order of tests stays
    items[:] = sorted(items, key=lambda it: rank.get(Path(str(it.fspath)).name, len(SLOW_FIRST)))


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
