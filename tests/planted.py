"""A planted fault's verdict: what its test found goes into build/planted_faults/<name>.json
for the spec check (chopflow.unmet keeps faults_not_caught exact against those records), and
the test passes, fails or is an expected failure by the same rule the check applies."""
import pytest

from chopflow import unmet
from chopflow.spec import BUILD, SPEC, UNMET

_current = {}


def running(item) -> None:
    """conftest: the test about to run, so that judge() can see its marker."""
    _current["item"] = item


def judge(name: str, caught: bool, story: str, *, build=BUILD, spec_path=SPEC, unmet_path=UNMET) -> None:
    """caught: the fault's gate told the faulted block from the healthy one. A fault listed
    in faults_not_caught is an expected failure while not caught, and fails the test once
    caught (take it off the list); any other fault must be caught."""
    item = _current.get("item")
    assert item is not None and item.get_closest_marker("planted_fault"), \
        "a test that judges a planted fault carries @pytest.mark.planted_fault (make signoff selects them by it)"
    unmet.record_fault(name, caught, story, build, spec_path)
    if name in unmet.load(unmet_path).faults_not_caught:
        assert not caught, f"{name} is caught now: take it off faults_not_caught. {story}"
        pytest.xfail(f"{name} not yet caught: {story}")
    assert caught, f"{name} not caught: {story}"
