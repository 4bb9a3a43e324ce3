"""A synthetic table of one block, amp, with its figures and a repository of its own
(tmp/root: a top Makefile running amp, the block's Makefile and bench), for the spec
check's tests on small tables."""
from __future__ import annotations

import json

import yaml


def write_amp_case(tmp_path, table: dict, unmet: dict, figures: list) -> None:
    """spec.yaml (table), unmet.yaml (unmet), build/amp/signoff.json (figures) and root/."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(table))
    (tmp_path / "unmet.yaml").write_text(yaml.safe_dump(unmet))
    (tmp_path / "build" / "amp").mkdir(parents=True)
    (tmp_path / "build" / "amp" / "signoff.json").write_text(json.dumps({"block": "amp", "figures": figures}))
    (tmp_path / "root" / "blocks" / "amp").mkdir(parents=True)
    (tmp_path / "root" / "Makefile").write_text("BLOCKS := amp\n")
    (tmp_path / "root" / "blocks" / "amp" / "Makefile").write_text("signoff: ; true\n")
    (tmp_path / "root" / "blocks" / "amp" / "bench.spice").write_text("* bench\n.end\n")
