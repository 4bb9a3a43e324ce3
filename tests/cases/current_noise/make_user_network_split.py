"""Makes user_network_split_tt_400p.json: at tt on the schematic, the users' networks
(current_noise_bench.USER_NETWORKS), each played three ways on one record each of the same
length (chunk 1: a draw apart from the step's chunk-0 records): the input switches' noise
alone, every device but the switches, and all of it; beside each, use case 1's terms for the
same network from the prediction step's JSON (the switches' share sampled, shot and kT/C with
the rest sampled and folded, the total). It names which of use case 1's terms a user
network's difference lies in ("Input current noise of a chopper amplifier: the source, its
errata, and how we use it", section "Predicting your own set-up"). Run from the repository
root after a short sign-off (the prediction's JSON):
    PYTHONPATH=. .venv/bin/python tests/cases/current_noise/make_user_network_split.py 400 RUN_DIR
(about 0.3 CPU s a period a record on the schematic; six records)."""
import json
import math
import sys
from pathlib import Path

from blocks.chopper_opamp import current_noise_bench as cb
from tests.cases.current_noise.make_switches_densities import play_at_tt

ROOT = Path(__file__).resolve().parents[3]
PLAYED = ("switches", "others", "all")


def main(periods: int, run_root: Path) -> None:
    form = cb.FORMS["long"]
    pred = json.loads((ROOT / "build" / "chopper_opamp" / cb.PREDICTION_JSON).read_text())["corners"]["tt"]["networks"]
    recs = [cb.Record("tt", cb.user_gain(n), 1, form.steps_per_period, periods, form.settle_periods,
                      form.window_fine_s, played, network=n) for n in cb.USER_NETWORKS for played in PLAYED]
    runs = play_at_tt(recs, run_root)
    lo, hi, _ = cb.estimator_interval_db(form, periods=periods)
    out = dict(periods=periods, chunk=1, interval_95_db=[lo, hi], networks={})
    for p in runs:
        if p.problem:
            raise SystemExit(p.problem)
        t = pred[p.rec.network.label]
        predicted = {"switches": t["switches_sampled"], "others": math.sqrt(t["shot"] ** 2 + t["ktc"] ** 2 +
                                                                            t["sampled_fold"] ** 2),
                     "all": t["total"]}[p.rec.played] * 1e12
        measured = cb.density([p], form)["value_pa"]
        out["networks"].setdefault(p.rec.network.label, {})[p.rec.played] = dict(
            measured_pa=measured, predicted_pa=predicted, difference_db=20 * math.log10(measured / predicted),
            cpu_s=p.cpu_s)
    (Path(__file__).parent / f"user_network_split_tt_{periods}p.json").write_text(json.dumps(out, indent=1))


if __name__ == "__main__":
    main(int(sys.argv[1]), Path(sys.argv[2]))
