"""Makes coarse_step_tt_1500p.json (README.md beside it): at tt on the schematic, all the
op-amp's noise played, one record per gain and coarse step (steps a period), the windows'
0.25 ns step and their draw the same in each (ns.RecordGrid.unit_white draws the windows
from a stream of their own). Run from the repository root after a short sign-off:
    PYTHONPATH=. .venv/bin/python tests/cases/current_noise/make_coarse_step_pairs.py 1500 1000,250 10,1 RUN_DIR
(about 540 CPU s a 1000-step record of 1500 periods on the schematic, 340 at 250)."""
import json
import sys
from pathlib import Path

from blocks.chopper_opamp import current_noise_bench as cb
from tests.cases.current_noise.make_switches_densities import play_at_tt


def main(periods: int, steps: list, gains: list, run_root: Path) -> None:
    form = cb.FORMS["long"]
    recs = [cb.Record("tt", g, 0, s, periods, form.settle_periods, form.window_fine_s, "all")
            for g in gains for s in steps]
    runs = play_at_tt(recs, run_root)
    out = []
    for p in runs:
        if p.problem:
            raise SystemExit(p.problem)
        d = cb.density([p], form)
        out.append(dict(gain=p.rec.gain, steps=p.rec.steps_per_period, value_pa=d["value_pa"], cpu_s=p.cpu_s,
                        freq_hz=[float(x) for x in d["freq_hz"]], density=[float(x) for x in d["density_a2_hz"]]))
    (Path(__file__).parent / f"coarse_step_tt_{periods}p.json").write_text(json.dumps(out))


if __name__ == "__main__":
    main(int(sys.argv[1]), [int(x) for x in sys.argv[2].split(",")], [int(x) for x in sys.argv[3].split(",")],
         Path(sys.argv[4]))
