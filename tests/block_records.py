"""What the flow's steps wrote under build/<block>/, read by the tests that judge it again."""
import json
from pathlib import Path

from tests.kit_guard import need_kit

BUILD = Path(__file__).resolve().parent.parent / "build"


def load(block: str, name: str) -> dict:
    """build/<block>/<name>.json, which the flow step <name> writes (make test runs it)."""
    need_kit()
    path = BUILD / block / f"{name}.json"
    assert path.is_file(), f"{path} missing: the flow's {name} step writes it (make test runs it)"
    return json.loads(path.read_text())


def per_view(block: str, step: str):
    """A module fixture `data`: the records of <step>_schematic and <step>_extracted in turn."""
    import pytest

    @pytest.fixture(scope="module", params=["schematic", "extracted"])
    def data(request):
        return load(block, f"{step}_{request.param}")
    return data
