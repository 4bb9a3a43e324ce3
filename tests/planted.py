"""A planted fault's verdict: what its test found goes into build/planted_faults/<name>.json
for the spec check (chopflow.unmet keeps faults_not_caught exact against those records), and
the test passes, fails or is an expected failure by the same rule the check applies. A bench
check (the inventory's kind bench_check: a patch or a part played on a copy that a bench
must read back) goes the same way; its verdict is whether the bench read it back, and a
failed one is a broken bench, not a caught fault."""
import pytest

from chopflow import unmet
from chopflow.spec import BUILD, SPEC, UNMET

_current = {}


def running(item) -> None:
    """conftest: the test about to run, so that judge() can see its marker."""
    _current["item"] = item


def judge(name: str, caught: bool, story: str, *, build=BUILD, spec_path=SPEC, unmet_path=UNMET) -> None:
    """caught: the fault's gate told the faulted block from the healthy one (a bench check:
    the bench read the copy back as the physics says). One listed in faults_not_caught is an
    expected failure while not caught, and fails the test once caught (take it off the
    list); any other must be caught."""
    item = _current.get("item")
    assert item is not None and item.get_closest_marker("planted_fault"), \
        "a test that judges a planted fault carries @pytest.mark.planted_fault (make signoff selects them by it)"
    unmet.record_fault(name, caught, story, build, spec_path)
    bench_check = unmet.load_inventory(spec_path).faults[name].kind == "bench_check"
    what = f"bench check {name}" if bench_check else name
    if name in unmet.load(unmet_path).faults_not_caught:
        assert not caught, f"{what} is {'read back' if bench_check else 'caught'} now: take it off " \
                           f"faults_not_caught. {story}"
        pytest.xfail(f"{what} not yet {'read back (a broken bench)' if bench_check else 'caught'}: {story}")
    assert caught, f"{what} {'failed: a broken bench' if bench_check else 'not caught'}: {story}"
