"""Kit-dependent tests skip with the word nokit when the kit is missing."""
import shutil

import pytest

from chopflow import kit


def need_kit(*tools: str) -> None:
    try:
        kit.require_kit()
    except kit.NoKitError as e:
        pytest.skip(str(e))
    for t in tools:
        if shutil.which(t) is None:
            pytest.skip(f"nokit: {t} not on PATH")
