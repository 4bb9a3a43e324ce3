"""Deliberate test bug helpers, tests only: a played noise record scaled in a copy, never in the product.

A planted fault in the played device noise: a copy of a noise record (the filesource
file chopflow.noise_sources writes, time then one column a device) with every device's
column scaled, and a copy of the netlist that plays it pointing at the new record. The
noise engine itself plays only what the sizing says."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from chopflow import noise_sources as ns

_FILE = re.compile(r'(\.model\s+%s\s+filesource\s*\(\s*file=")([^"]+)(")' % re.escape(ns.RECORD_MODEL), re.I)


def record_of(netlist) -> Path:
    """The record file the netlist's one noise filesource plays."""
    hits = _FILE.findall(Path(netlist).read_text())
    if len(hits) != 1:
        raise ValueError(f"{netlist}: {len(hits)} noise filesources, one expected")
    return Path(hits[0][1])


def read(record) -> np.ndarray:
    return np.loadtxt(record, ndmin=2)


def scaled_copy(netlist, dest_dir, factor: float) -> Path:
    """Write into dest_dir the netlist's record with every device column times factor
    (the time column kept), and the netlist copy that plays it; returns the copy. Refused
    unless the written record reads back as factor times the original, within its four
    decimals, and the copy differs from the netlist in the record's path alone."""
    netlist, dest_dir = Path(netlist), Path(dest_dir)
    dest_dir.mkdir(parents=True, exist_ok=True)
    src = record_of(netlist)
    rec = dest_dir / src.name
    data = read(src)
    m = data.shape[1] - 1
    fmt = "%.10e" + " %.4f" * m
    np.savetxt(rec, np.column_stack([data[:, 0], factor * data[:, 1:]]), fmt=fmt)
    back = read(rec)
    if back.shape != data.shape or not np.array_equal(back[:, 0], data[:, 0]) \
            or not np.allclose(back[:, 1:], factor * data[:, 1:], rtol=0, atol=0.6e-4):
        raise ValueError(f"{rec} does not read back as {factor} x {src}")
    copy = dest_dir / netlist.name
    text = netlist.read_text()
    copy.write_text(_FILE.sub(lambda g: g.group(1) + str(rec.resolve()) + g.group(3), text))
    if copy.read_text().replace(str(rec.resolve()), str(src)) != text or record_of(copy) != rec.resolve():
        raise ValueError(f"{copy} differs from {netlist} elsewhere than the record's path")
    return copy


# ------------------------------------------------------------------ use case 2's records

def scaled_columns_copy(record, dest, factors) -> Path:
    """A copy of a record (time then one column a source) with column k times factors[k],
    the time column kept; refused unless it reads back so within the record's four decimals."""
    record, dest = Path(record), Path(dest)
    data = read(record)
    f = np.asarray(factors, float)
    if f.shape != (data.shape[1] - 1,):
        raise ValueError(f"{record}: {data.shape[1] - 1} columns, {f.size} factors")
    dest.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(dest, np.column_stack([data[:, 0], data[:, 1:] * f]), fmt="%.12e" + " %.4f" * f.size)
    back = read(dest)
    if not np.array_equal(back[:, 0], data[:, 0]) or not np.allclose(back[:, 1:], data[:, 1:] * f, rtol=0, atol=0.6e-4):
        raise ValueError(f"{dest} does not read back as {record} scaled by {f}")
    return dest


def repoint(text: str, old: Path, new: Path) -> str:
    """Cards that play `new` where they played `old`; refused unless `old` appears exactly once."""
    old_s, new_s = str(Path(old).resolve()), str(Path(new).resolve())
    if text.count(old_s) != 1:
        raise ValueError(f"{old_s} appears {text.count(old_s)} times, once expected")
    return text.replace(old_s, new_s)
