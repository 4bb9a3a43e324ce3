"""The conditions every bench runs at, read from the specification table's `conditions`
(spec/spec.yaml): supply, chopping frequency, load, corners, temperature, input common
mode and Monte Carlo counts. No bench keeps a copy of these numbers: it takes them from
here, and tests/test_bench_conditions.py reads every deck the flow wrote and checks it
against them (chopflow.deck_check)."""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from chopflow import spec

ZERO_CELSIUS_K = 273.15


@dataclass(frozen=True)
class Conditions:
    vdd_v: float
    chop_hz: float
    load_f: float
    corners: tuple
    # the corner of the benches that run at one corner only (the noise proof, the
    # cross-checks, the plots): the first of `corners`, the typical process
    typical_corner: str
    temperature_c: float
    input_common_mode_v: float          # the nominal of the table's range
    monte_carlo_runs: int
    monte_carlo_runs_short: int
    source_rs_ohm: float                # use case 2: R_S || C_S from the common mode into inp
    source_cs_f: float
    current_noise_gains: tuple

    @property
    def chop_period_s(self) -> float:
        return 1.0 / self.chop_hz

    @property
    def temperature_k(self) -> float:
        return self.temperature_c + ZERO_CELSIUS_K

    def mismatch_sections(self) -> tuple:
        """The kit's mismatch section of each corner (`tt_mm`, ...): the Monte Carlo benches'."""
        return tuple(f"{c}_mm" for c in self.corners)


def from_table(cond: dict) -> Conditions:
    corners = tuple(str(c) for c in cond["corners"])
    if not corners or len(set(corners)) != len(corners):
        raise spec.SpecError(f"spec corners {list(corners)}: one or more, each once")
    typical = cond.get("typical_corner", corners[0])
    if typical not in corners:
        raise spec.SpecError(f"typical_corner {typical} is not one of the corners {list(corners)}")
    cm = cond["input_common_mode_v"]
    src = cond["current_noise_source"]
    gains = tuple(int(g) for g in src["gains"])
    if not gains or len(set(gains)) != len(gains) or min(gains) < 1 or 10 not in gains or 1 not in gains:
        raise spec.SpecError(f"current_noise_source gains {list(gains)}: distinct, >= 1, with 1 and 10")
    if float(src["rs_ohm"]) <= 0 or float(src["cs_f"]) <= 0:
        raise spec.SpecError("current_noise_source: rs_ohm and cs_f must be positive")
    return Conditions(vdd_v=float(cond["vdd_v"]), chop_hz=float(cond["chop_hz"]), load_f=float(cond["load_f"]),
                      corners=corners, typical_corner=typical, temperature_c=float(cond["temperature_c"]),
                      input_common_mode_v=float(cm["nominal"]),
                      monte_carlo_runs=int(cond["monte_carlo_runs"]),
                      monte_carlo_runs_short=int(cond["monte_carlo_runs_short"]),
                      source_rs_ohm=float(src["rs_ohm"]), source_cs_f=float(src["cs_f"]),
                      current_noise_gains=tuple(sorted(gains)))


@lru_cache(maxsize=None)
def _load(path: str) -> Conditions:
    return from_table(spec.load_conditions(Path(path)))


def load(path: Path = spec.SPEC) -> Conditions:
    """The table's conditions (read once per path)."""
    return _load(str(Path(path).resolve()))
