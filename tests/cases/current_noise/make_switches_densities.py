"""Makes switches_densities_tt_600p.json (README.md beside it): one record per played part at
tt, gain 10, on the schematic, with the bench's own sizing, records and transient, the long
form's step and window, PERIODS periods. Run from the repository root after a short sign-off:
    PYTHONPATH=. .venv/bin/python tests/cases/current_noise/make_switches_densities.py 600 RUN_DIR
(about 200 CPU s a record on the schematic; three ngspice side by side)."""
import json
import sys
from pathlib import Path

from blocks.chopper_opamp import current_noise_bench as cb, noise
from chopflow import noise_sources as ns

ROOT = Path(__file__).resolve().parents[3]
NETLIST = ROOT / "build" / "chopper_opamp" / "netlist" / "sim" / "chopper_opamp.spice"


def play_at_tt(recs: list, run_root: Path) -> list:
    """The records played on the schematic as the bench plays them (its merge, quiet wires and
    sizing at tt), side by side."""
    merged, _ = noise.merged_netlist(NETLIST, run_root)
    quiet, _ = noise.quiet_wires(merged, run_root, keep_nets=cb.INPUT_PATH_NETS)
    devices, _ = ns.find_devices(quiet, cb.CELL)
    sizings, problems = cb.size(quiet, devices, ["tt"], cb.FORMS["long"], run_root / "size",
                                cb.input_switch_keys(NETLIST))
    if problems:
        raise SystemExit("; ".join(problems))
    return noise.run_parallel([(run_root / r.name, lambda r=r: cb.play(quiet, devices, sizings["tt"], r, run_root / r.name))
                               for r in recs])


def main(periods: int, run_root: Path) -> None:
    form = cb.FORMS["long"]
    recs = [cb.Record("tt", 10, 0, form.steps_per_period, periods, form.settle_periods, form.window_fine_s, played)
            for played in ("switches", "switches_network", "all")]
    runs = play_at_tt(recs, run_root)
    out = {}
    for p in runs:
        if p.problem:
            raise SystemExit(p.problem)
        d = cb.density([p], form)
        out[p.rec.played] = dict(freq_hz=[float(x) for x in d["freq_hz"]], density=[float(x) for x in d["density_a2_hz"]],
                                 cpu_s=p.cpu_s, value_pa=d["value_pa"])
    (Path(__file__).parent / f"switches_densities_tt_{periods}p.json").write_text(json.dumps(out))


if __name__ == "__main__":
    main(int(sys.argv[1]), Path(sys.argv[2]))
