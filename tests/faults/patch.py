"""Deliberate test bug helpers, tests only: a diff applied to a copy of a schematic or netlist, never the product.

A planted fault as a unified diff applied by patch(1) to a copy of a schematic or a
netlist. The diffs live in tests/cases/faults/; a diff that no longer applies exactly
(its context moved or changed, a hunk already applied) fails loudly rather than leaving
a healthy copy to be judged as the faulted one."""
from __future__ import annotations

import difflib
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

PATCH = shutil.which("patch") or "/usr/bin/patch"
CASES = Path(__file__).resolve().parent.parent / "cases" / "faults"


class PatchError(RuntimeError):
    pass


def _hunk_lines(diff: str) -> tuple[Counter, Counter]:
    """The lines a unified diff removes and adds (file headers excluded)."""
    removed, added = Counter(), Counter()
    for line in diff.splitlines():
        if re.match(r"^(---|\+\+\+) ", line):
            continue
        if line.startswith("-"):
            removed[line[1:]] += 1
        elif line.startswith("+"):
            added[line[1:]] += 1
    return removed, added


def apply(name: str, source, dest_dir, cases: Path = CASES) -> Path:
    """Copy `source` into dest_dir (same file name) and apply <cases>/<name>.patch to the
    copy, with no fuzz; returns the copy. Refused unless patch(1) succeeds and the copy
    differs from the source by exactly the lines the diff removes and adds."""
    diff_file = Path(cases) / f"{name}.patch"
    source, dest_dir = Path(source), Path(dest_dir)
    dest_dir.mkdir(parents=True, exist_ok=True)
    copy = dest_dir / source.name
    shutil.copyfile(source, copy)
    r = subprocess.run([PATCH, "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "--reject-file=-", "-i", str(diff_file), str(copy)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise PatchError(f"{diff_file.name} does not apply to {source}: {r.stdout}{r.stderr}")
    want = _hunk_lines(diff_file.read_text())
    got = _hunk_lines("\n".join(difflib.unified_diff(source.read_text().splitlines(),
                                                     copy.read_text().splitlines(), lineterm="")))
    if got != want or not sum(want[1].values()) + sum(want[0].values()):
        raise PatchError(f"{diff_file.name} changed {source.name} otherwise than it says: "
                         f"removed {dict(got[0])}, added {dict(got[1])}")
    return copy
