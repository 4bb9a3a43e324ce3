"""Makes input_density_tt_28000p.json (README.md beside it) from a long-form build's chopped
record: the input-referred Welch density of v(out) (the row's segments) up to 60 kHz.
    PYTHONPATH=. .venv/bin/python tests/cases/noise/make_input_density.py \\
        build/chopper_opamp/runs/noise_schematic tt 28000 OUT.json"""
import json
import math
import sys
from pathlib import Path

import numpy as np

from blocks.chopper_opamp import benches, noise
from chopflow import noise_sources as ns


def main(runs: Path, corner: str, periods: int, out: Path) -> None:
    form = noise.FORMS["long"]
    devices, _ = ns.find_devices(runs / "chopper_opamp.merged.spice", noise.CELL)
    s = ns.read_sizing(runs / f"{corner}_sizing", devices, noise.PHASES, noise.INSTANCE)
    dt = benches.chop_period_s() / form.steps_per_period
    v = ns.uniform(runs / f"{corner}_chopped_0" / "out.raw", "v(out)", dt, form.settle_periods * benches.chop_period_s())
    v = v[: periods * form.steps_per_period]
    psd = ns.welch([v], dt, form.segment_periods * benches.chop_period_s())
    m = (psd.freq_hz > 0) & (psd.freq_hz <= 60e3)
    density = psd.density[m] / noise.gain2(s, psd.freq_hz[m])
    out.write_text(json.dumps(dict(freq_hz=[float(x) for x in psd.freq_hz[m]],
                                   input_density_v2_hz=[float(x) for x in density],
                                   segments=psd.segments, periods=periods)))
    print(f"{psd.segments} segments; 250 Hz - 4 kHz: {1e9 * math.sqrt(np.mean(density[psd.freq_hz[m] <= 4e3])):.3f} nV/rtHz")


if __name__ == "__main__":
    main(Path(sys.argv[1]), sys.argv[2], int(sys.argv[3]), Path(sys.argv[4]))
