"""The main job's last lines: each block's step times (the table its sign-off kept in
build/<block>/signoff.json), the planted faults' and the spec check's wall time, and the
total. A block whose sign-off left no table fails: a report that cannot be read is no report.

    python -m chopflow.times --blocks chopper_opamp --seconds faults=612 spec=3 total=2710
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

BUILD = Path(__file__).resolve().parent.parent / "build"


def lines(blocks: list, seconds: dict, build: Path = BUILD) -> list:
    out = []
    for b in blocks:
        path = build / b / "signoff.json"
        try:
            table = json.loads(path.read_text())["time_table"]
        except (OSError, ValueError, KeyError) as e:
            raise SystemExit(f"times: {path}: no step time table ({type(e).__name__}: {e})")
        if not isinstance(table, list) or not table or not all(isinstance(x, str) for x in table):
            raise SystemExit(f"times: {path}: the step time table is not a list of lines")
        out += table
    for name, s in seconds.items():
        out.append(f"[main job] {name}: wall {s:.0f} s")
    return out


def _seconds(items: list) -> dict:
    out = {}
    for item in items:
        name, _, value = item.partition("=")
        try:
            s = float(value)
        except ValueError:
            raise SystemExit(f"times: {item!r}: want name=seconds") from None
        if not name or not s >= 0:
            raise SystemExit(f"times: {item!r}: want name=seconds, seconds >= 0")
        out[name] = s
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chopflow.times")
    ap.add_argument("--blocks", nargs="+", required=True)
    ap.add_argument("--seconds", nargs="*", default=[], help="name=seconds, e.g. faults=612 total=2710")
    ap.add_argument("--build", type=Path, default=BUILD)
    a = ap.parse_args(argv)
    print("\n".join(["", "MAIN JOB TIMES"] + lines(a.blocks, _seconds(a.seconds), a.build)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
