"""Use case 1 on our op-amp: its input current noise predicted from the schematic,
before layout, with chopflow.current_noise (Kusuda's analysis), at every corner and
closed-loop gain. What the simulator gives per corner:

- C_IN through the input chopper (bench_input_capacitance.spice, .ac, switches static);
- the input-chopper switches' gate-oxide capacitance (W L eps_ox / t_ox of the model),
  overdrive V_GS - V_TH and channel charge (.op);
- the voltage-noise density across the inputs in closed loop at each gain
  (bench_input_noise.spice, .noise, switches static, inp behind use case 2's R_S || C_S and
  use case 2's feedback network, current_noise_bench.feedback_cards), at the pins and behind
  the input chopper, with each device's share and the network's.

How the static-switch densities become the chopped amplifier's
("Input current noise of a chopper amplifier: the source, its errata, and how we use it",
section "How the prediction for our op-amp uses the module"):
the sampled voltage is the one behind the switches (the pins' noise low-passed by the
switch resistance and C_IN). Three shares of it are taken apart:
- the input switches' own noise: what an edge samples of it is Kusuda, "Analysis of input
  current noise and even-order harmonic folding in chopper op-amps", section II, eq. 5's kT/C
  noise only where every resistance in series with the switch is noisy or zero. A pin behind
  a noiseless (or any) resistance samples the share of the switch's noise that reaches the
  gates, which the .noise gives with the network in place: eq. 12 on that share
  (`switches_sampled`; eq. 5, `gin`, is printed beside it);
- the feedback network's own noise, which the bench plays noiseless (the figure is the
  op-amp's own current noise): `network_sampled`, what a user's noisy network of the same
  values adds in power (`total_noisy_network`);
- the 1/f noise of the devices inside the choppers (pair and load mirror) is moved by
  chopping to the odd harmonics of f_CHOP, so it enters section III, eq. 10 as a
  square-wave-modulated density and is left out of the RMS integral of eq. 12.

Writes build/chopper_opamp/current_noise_prediction.json and .png. These are
predictions printed beside the spec's current-noise row, never its measurement.
"""
from __future__ import annotations

import json
import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chopflow import current_noise as cn
from chopflow import ngspice
from chopflow.signoff.common import StepResult

from . import benches, current_noise_bench

HERE = Path(__file__).resolve().parent
GAINS = current_noise_bench.GAINS      # the spec's (use case 2)
# the feedback network use case 2 measures with (the same cards; noiseless in the bench, its
# share taken apart here)
RG_OHM = current_noise_bench.RG_OHM
TEMP_K = benches.COND.temperature_k   # the spec's temperature, at which the benches run
EPS0_F_M = 8.8541878128e-12
FOLD_AT_HZ = 10.0          # the source reads its current noise at 10 Hz (figure 9)
SPEC_ROW, SPEC_GAIN = "input_current_noise_pa_rthz_g10", 10
NOISE_F_START_HZ = 1.0
# the gate-side density has fallen 35 dB below its in-band level by 10 GHz
# (switch resistance with C_IN): the fold and the RMS integral are complete there
NOISE_F_STOP_HZ = 10e9
# phase 1: pair_g2 <- inp, pair_g1 <- inn (the input chopper in the schematic)
GATE_P, GATE_N = "xdut.pair_g2", "xdut.pair_g1"
INPUT_SWITCHES = ("mchop_in1", "mchop_in2", "mchop_in3", "mchop_in4")
# (on in phase 1, off in phase 1) at one input, for the channel charge: in1/in3 at inp, in2/in4 at inn
SWITCH_PAIRS = (("mchop_in1", "mchop_in3"), ("mchop_in2", "mchop_in4"))
# the devices between the input and output choppers, whose 1/f noise chopping moves
CHOPPED_DEVICES = {name.lower(): model for name, model in benches.CHOPPED_DEVICES.items()}
SWITCH_MODEL = "nfet_01v8"


@dataclass(frozen=True)
class PredictForm:
    ac_points_per_dec: int
    noise_points_per_dec: int


FORMS = {"short": PredictForm(10, 20), "long": PredictForm(50, 100)}


def _dev(name: str, model: str) -> str:
    return f"m.xdut.x{name}.msky130_fd_pr__{model}"


def _switch_op_lines() -> str:
    lines = []
    for sw in INPUT_SWITCHES:
        d = _dev(sw, SWITCH_MODEL)
        for par in ("vgs", "vth", "qd", "qs", "w", "l", "nf", "m"):
            lines.append(f'  let {sw}_{par} = @{d}[{par}]')
            lines.append(f'  echo "FIGURE {sw}_{par}_p$&phase $&{sw}_{par}"')
    return "\n".join(lines)


def capacitance_deck(netlist: Path, corner: str, form: PredictForm) -> str:
    return ngspice.fill_template((HERE / "bench_input_capacitance.spice").read_text(), dict(
        **benches.deck_conditions(corner), AC_POINTS_PER_DEC=form.ac_points_per_dec,
        FCHOP_HZ=benches.CHOP_HZ, FCHOP_LO_HZ=benches.CHOP_HZ / 10, FCHOP_HI_HZ=benches.CHOP_HZ * 10,
        SWITCH_OP_LINES=_switch_op_lines(), SWITCH_MODEL_INSTANCE=_dev(INPUT_SWITCHES[0], SWITCH_MODEL),
        **benches.dut(netlist)))


def feedback_cards(gain: int) -> str:
    """The measuring bench's network (current_noise_bench.feedback_cards) with its noise on:
    .noise then gives its share, which the prediction takes apart (the bench plays it
    noiseless). The same element values and nodes."""
    cards = current_noise_bench.feedback_cards(gain)
    return cards.replace(" noisy=0", "")


def network_resistors(gain: int) -> list[str]:
    """The network's resistors by card name (lower case), as .noise names their shares."""
    return [line.split()[0].lower() for line in feedback_cards(gain).splitlines() if line[:1].lower() == "r"]


def contribution_vectors(gain: int) -> list[str]:
    sw = [f"onoise.{_dev(s, SWITCH_MODEL)}" for s in INPUT_SWITCHES]
    fl = [f"onoise.{_dev(d, m)}.1overf" for d, m in CHOPPED_DEVICES.items()]
    net = [f"onoise_{r}" for r in network_resistors(gain)]
    return sw + fl + net


def noise_deck(netlist: Path, corner: str, gain: int, form: PredictForm) -> str:
    return benches.closed_loop_deck(netlist, corner, benches.static_clocks("p1"), feedback_cards(gain),
                                    benches.analysis_fragment("input_noise", dict(
                                        GAIN=gain, VDD_V=benches.VDD_V, NOISE_POINTS_PER_DEC=form.noise_points_per_dec,
                                        F_START_HZ=NOISE_F_START_HZ, F_STOP_HZ=NOISE_F_STOP_HZ, GATE_P=GATE_P,
                                        GATE_N=GATE_N, CONTRIBUTIONS=" ".join(contribution_vectors(gain)))),
                                    input_cards=current_noise_bench.source_network("rs"))


def jobs(netlist: Path, run_root: Path, form_name: str, corners=benches.CORNERS) -> list:
    form = FORMS[form_name]
    out = []
    for corner in corners:
        out.append((capacitance_deck(netlist, corner, form), run_root / f"predict_{corner}_cin", "cin"))
        for g in GAINS:
            out.append((noise_deck(netlist, corner, g, form), run_root / f"predict_{corner}_noise_g{g}", "noise"))
    return out


# ---------------------------------------------------------------- reading the runs

class PredictionError(RuntimeError):
    pass


def _need(r: ngspice.RunResult, names: list[str]) -> dict:
    if r.returncode != 0 or r.unparsed:
        raise PredictionError(f"{r.run_dir}: ngspice exit {r.returncode}, unmeasured {r.unparsed} (see {r.log})")
    missing = [n for n in names if n not in r.figures]
    if missing:
        raise PredictionError(f"{r.run_dir}: no {missing} (see {r.log})")
    return r.figures


def _showmod(r: ngspice.RunResult, par: str) -> float:
    text = r.log.read_text()
    block = text.split("SHOWMOD_BEGIN", 1)[-1].split("SHOWMOD_END", 1)[0]
    m = re.search(rf"^\s*{par}\s+(\S+)\s*$", block, re.M)
    if not m:
        raise PredictionError(f"{r.run_dir}: showmod printed no {par} (see {r.log})")
    return float(m.group(1))


def switches_and_cin(r: ngspice.RunResult) -> dict:
    """C_IN (mean of the two static phases) and the switch figures, in SI units."""
    need = [f"cin{s}_f_p{p}" for s in ("", "_lo", "_hi") for p in (1, 2)]
    need += [f"{sw}_{par}_p{p}" for sw in INPUT_SWITCHES for par in ("vgs", "vth", "qd", "qs", "w", "l", "nf", "m")
             for p in (1, 2)]
    f = _need(r, need)
    toxe_m, epsrox = _showmod(r, "toxe"), _showmod(r, "epsrox")
    cox_f_m2 = epsrox * EPS0_F_M / toxe_m
    # in phase p the 'on' switch of each pair is the first in phase 1, the second in phase 2
    vov, qch, cgate = [], [], []
    for p in (1, 2):
        for on_off in SWITCH_PAIRS:
            on, off = on_off if p == 1 else on_off[::-1]
            vov.append(f[f"{on}_vgs_p{p}"] - f[f"{on}_vth_p{p}"])
            # qd + qs is the intrinsic (channel) charge; the off switch at the same node
            # voltages gives its zero, so overlap charge does not enter
            qch.append((f[f"{off}_qd_p{p}"] + f[f"{off}_qs_p{p}"]) - (f[f"{on}_qd_p{p}"] + f[f"{on}_qs_p{p}"]))
            w, l, m = f[f"{on}_w_p{p}"], f[f"{on}_l_p{p}"], f[f"{on}_m_p{p}"]
            cgate.append(w * l * m * cox_f_m2)
    cgate_sw_f = float(np.mean(cgate))
    q_channel_c = float(np.mean(qch))
    if q_channel_c <= 0:
        raise PredictionError(f"{r.run_dir}: input switches carry no channel charge ({q_channel_c:g} C)")
    cin = [f["cin_f_p1"], f["cin_f_p2"]]
    return dict(cin_f=float(np.mean(cin)), cin_f_phase=cin,
                cin_f_at_fchop_over_10=float(np.mean([f["cin_lo_f_p1"], f["cin_lo_f_p2"]])),
                cin_f_at_fchop_times_10=float(np.mean([f["cin_hi_f_p1"], f["cin_hi_f_p2"]])),
                cgate_sw_f=cgate_sw_f, toxe_m=toxe_m, epsrox=epsrox,
                vgs_minus_vth_sw_v=float(np.mean(vov)), q_channel_sw_c=q_channel_c,
                # the channel charge as (W L C_ox) V_ov: eq. 1's product, valid also where
                # V_GS - V_TH is near zero or negative (moderate/weak inversion)
                vov_sw_v=q_channel_c / cgate_sw_f)


def _read_wrdata(path: Path, columns: int) -> tuple[np.ndarray, np.ndarray]:
    """wrdata writes (scale, value) pairs per vector: returns freq and a (n, columns) array."""
    if not path.is_file():
        raise PredictionError(f"{path} missing")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 2 * columns:
        raise PredictionError(f"{path}: {d.shape[1]} columns, expected {2 * columns}")
    f = d[:, 0]
    for c in range(1, columns):
        if not np.allclose(d[:, 2 * c], f):
            raise PredictionError(f"{path}: column {2 * c} is not the same frequency axis")
    return f, d[:, 1::2]


@dataclass
class Densities:
    """One-sided power densities, V^2/Hz, on freq_hz; mean of the two static phases."""
    freq_hz: np.ndarray
    pins: np.ndarray          # between inp and inn
    gates: np.ndarray         # between the pair gates, all devices and the network
    switches: np.ndarray      # the input switches' share of `gates`
    chopped_flicker: np.ndarray  # the chopped devices' 1/f share of `gates`
    network: np.ndarray       # the feedback network's share of `gates` (zero at gain 1)
    gates_rms_ngspice_v: float = float("nan")   # ngspice's integral of `gates`, RMS of the phases

    @property
    def rest(self) -> np.ndarray:
        """`gates` less the switches, the chopped 1/f and the network: what is sampled
        unmodulated of the op-amp's other devices."""
        r = self.gates - self.switches - self.chopped_flicker - self.network
        # contributions are uncorrelated device by device, so this stays positive; a
        # negative value means the bench did not measure what it claims
        if np.any(r < -1e-6 * self.gates):
            i = int(np.argmin(r / self.gates))
            raise PredictionError(f"shares exceed the total at {self.freq_hz[i]:g} Hz")
        return np.maximum(r, 0.0)


def densities(r: ngspice.RunResult, gain: int) -> Densities:
    fig = _need(r, ["densities_written_p1", "densities_written_p2", "gates_rms_v_p1", "gates_rms_v_p2"])
    n_sw, n_fl, n_net = len(INPUT_SWITCHES), len(CHOPPED_DEVICES), len(network_resistors(gain))
    per_phase = []
    for p in (1, 2):
        fp, pins = _read_wrdata(r.run_dir / f"pins_p{p}", 1)
        fg, g = _read_wrdata(r.run_dir / f"gates_p{p}", 1 + n_sw + n_fl + n_net)
        if not np.allclose(fp, fg):
            raise PredictionError(f"{r.run_dir}: pins and gates sweeps differ")
        shares = g[:, 1:] ** 2
        per_phase.append((fg, pins[:, 0] ** 2, g[:, 0] ** 2, np.sum(shares[:, :n_sw], axis=1),
                          np.sum(shares[:, n_sw:n_sw + n_fl], axis=1), np.sum(shares[:, n_sw + n_fl:], axis=1)))
    f = per_phase[0][0]
    if not np.allclose(per_phase[1][0], f):
        raise PredictionError(f"{r.run_dir}: the two phases have different sweeps")
    mean = [0.5 * (per_phase[0][i] + per_phase[1][i]) for i in range(1, 6)]
    rms = math.sqrt(0.5 * (fig["gates_rms_v_p1"] ** 2 + fig["gates_rms_v_p2"] ** 2))
    return Densities(f, *mean, gates_rms_ngspice_v=rms)


def sampled_fold(d: Densities, cin_f: float, fchop_hz: float, at_hz: float = FOLD_AT_HZ) -> float:
    """Eq. 10 on the chopped amplifier's density at the fold points |f_in - 2 n f_CHOP|:
    the unmodulated rest plus the square-wave-modulated 1/f of the chopped devices."""
    n_max = int(d.freq_hz[-1] // (2 * fchop_hz)) + 1
    points = np.unique(np.abs(at_hz - 2 * fchop_hz * np.arange(-n_max, n_max + 1)))
    points = points[points <= d.freq_hz[-1]]
    rest = np.interp(points, d.freq_hz, d.rest)
    modulated = cn.square_wave_modulated_psd(d.freq_hz, d.chopped_flicker, fchop_hz, points)
    return cn.sampled_noise_fold(cin_f, fchop_hz, points, np.sqrt(rest + modulated), at_hz)


def predict_corner(cin_run: ngspice.RunResult, noise_runs: dict) -> dict:
    sw = switches_and_cin(cin_run)
    fchop = benches.CHOP_HZ
    out = dict(inputs=dict(sw, fchop_hz=fchop, temp_k=TEMP_K, rg_ohm=RG_OHM, fold_at_hz=FOLD_AT_HZ,
                           noise_band_hz=[NOISE_F_START_HZ, NOISE_F_STOP_HZ]), gains={})
    shot = cn.shot_noise(fchop, sw["cgate_sw_f"], sw["vov_sw_v"])
    ktc = cn.ktc_noise(sw["cgate_sw_f"], fchop, TEMP_K)
    gin = cn.gin_thermal_noise(sw["cin_f"], fchop, TEMP_K)
    for gain in GAINS:
        d = densities(noise_runs[gain], gain)
        e_rms_rest = cn.rms_integral(d.freq_hz, np.sqrt(d.rest))
        e_rms_switches = cn.rms_integral(d.freq_hz, np.sqrt(d.switches))
        e_rms_network = cn.rms_integral(d.freq_hz, np.sqrt(d.network)) if np.any(d.network > 0) else 0.0
        sampled = cn.sampled_noise_wideband(sw["cin_f"], fchop, e_rms_rest)
        fold = sampled_fold(d, sw["cin_f"], fchop)
        switches_sampled = cn.sampled_noise_wideband(sw["cin_f"], fchop, e_rms_switches)
        network_sampled = 2 * sw["cin_f"] * math.sqrt(fchop) * e_rms_network
        total = cn.rss(shot, ktc, switches_sampled, fold)
        out["gains"][str(gain)] = dict(
            en_rms_pins_v=cn.rms_integral(d.freq_hz, np.sqrt(d.pins)),
            en_rms_gates_v=cn.rms_integral(d.freq_hz, np.sqrt(d.gates)),
            en_rms_gates_ngspice_v=d.gates_rms_ngspice_v,
            en_rms_v=e_rms_rest, en_rms_switches_v=e_rms_switches, en_rms_network_v=e_rms_network,
            en_pins_v_rthz_at_fchop=float(np.sqrt(np.interp(fchop, d.freq_hz, d.pins))),
            shot=shot, ktc=ktc, gin=gin, switches_sampled=switches_sampled, sampled=sampled, sampled_fold=fold,
            network_sampled=network_sampled, total=total,
            total_eq12=cn.rss(shot, ktc, switches_sampled, sampled),
            total_noisy_network=cn.rss(total, network_sampled))
    return out


def predict(results: list, view: str = "schematic") -> tuple[dict, list]:
    """The prediction per corner from the runs of jobs(); problems as text (a corner with
    a problem is left out, and the step fails)."""
    by_corner: dict = {}
    for r in results:
        _, corner, *rest = r.run_dir.name.split("_")
        by_corner.setdefault(corner, {})["cin" if rest == ["cin"] else int(rest[-1][1:])] = r
    data = {"view": view, "units": "A/rtHz for noise terms, SI otherwise", "gains": list(GAINS), "rg_ohm": RG_OHM,
            "corners": {}}
    problems = []
    for corner, runs in by_corner.items():
        try:
            data["corners"][corner] = predict_corner(runs["cin"], {g: runs[g] for g in GAINS})
        except (PredictionError, ValueError, KeyError) as e:
            problems.append(f"{corner}: {type(e).__name__}: {e}")
    return data, problems


# ---------------------------------------------------------------- report

TERMS = ("shot", "ktc", "gin", "switches_sampled", "sampled", "sampled_fold", "network_sampled", "total",
         "total_eq12", "total_noisy_network")
LABELS = {"shot": "shot, eq. 1", "ktc": "kTC, eq. 2", "gin": "G_IN thermal, eq. 5 (pins held)",
          "switches_sampled": "switches' share sampled (eq. 12)",
          "sampled": "sampled, eq. 12", "sampled_fold": "sampled, eq. 10 (fold)",
          "network_sampled": "network's share sampled (a noisy network)",
          "total": "total (eq. 10)", "total_eq12": "total (eq. 12)",
          "total_noisy_network": "total with the network noisy"}


def plot(data: dict, png: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corners = list(data["corners"])
    fig, axes = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 4), sharey=True, squeeze=False)
    for ax, corner in zip(axes[0], corners):
        g = data["corners"][corner]["gains"]
        gains = [int(k) for k in g]
        for t in TERMS:
            style = "--" if t in ("total_eq12", "total_noisy_network") else "-"
            ax.semilogy(gains, [g[str(k)][t] * 1e12 for k in gains], style, marker="o", label=LABELS[t])
        ax.set_title(f"{corner}, {data['view']}")
        ax.set_xlabel("closed-loop gain")
        ax.set_xticks(gains)
        ax.grid(True, which="both", alpha=0.3)
    axes[0][0].set_ylabel("input current noise, pA/rtHz (predicted)")
    axes[0][-1].legend(fontsize=7)
    fig.suptitle("chopper_opamp: predicted input current noise at 10 Hz (cf. source figure 6)")
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def summary_lines(data: dict) -> list[str]:
    lines = []
    for corner, c in data["corners"].items():
        i = c["inputs"]
        lines.append(f"{corner}: C_IN {i['cin_f'] * 1e15:.1f} fF, (WLCox)_SW {i['cgate_sw_f'] * 1e15:.2f} fF, "
                     f"V_GS-V_TH {i['vgs_minus_vth_sw_v'] * 1e3:.1f} mV, V_ov from channel charge "
                     f"{i['vov_sw_v'] * 1e3:.1f} mV")
        for gain, t in c["gains"].items():
            lines.append(f"  gain {gain:>2}: e_rms {t['en_rms_v'] * 1e6:7.1f} uV  " + "  ".join(
                f"{k} {t[k] * 1e12:.4f}" for k in TERMS) + " pA/rtHz")
    return lines


def spec_predictions(data: dict) -> list[dict]:
    """The spec row's cells this prediction stands beside (printed, never judged)."""
    return [dict(name=SPEC_ROW, corner=corner, view=data["view"], unit="pA/rtHz",
                 value=c["gains"][str(SPEC_GAIN)]["total"] * 1e12,
                 what=f"predicted from the schematic (use case 1, eq. 1, 2, and eq. 12 and 10 on the switches' and the other devices' shares) at gain {SPEC_GAIN}, "
                      f"{FOLD_AT_HZ:g} Hz")
            for corner, c in data["corners"].items()]


def run(netlist: Path, build: Path, form_name: str) -> StepResult:
    """The step: simulate, predict, write JSON and plot. Fails on any missing value."""
    outputs = [build / n for n in ("current_noise_prediction.json", "current_noise_prediction.png",
                                   "predictions.json")]
    for f in outputs:   # never leave an old prediction beside a failed run
        f.unlink(missing_ok=True)
    job_list = jobs(netlist, build / "runs", form_name)
    for _, run_dir, _ in job_list:   # nor old records in the run folders
        shutil.rmtree(run_dir, ignore_errors=True)
    data, problems = predict(ngspice.run_many(job_list))
    data["form"] = form_name
    missing = [c for c in benches.CORNERS if c not in data["corners"]]
    problems += [f"{c}: no prediction" for c in missing if not any(p.startswith(c) for p in problems)]
    outputs[0].write_text(json.dumps(data, indent=1))
    if data["corners"]:
        plot(data, outputs[1])
        outputs[2].write_text(json.dumps({"block": "chopper_opamp", "predictions": spec_predictions(data)}, indent=1))
    return StepResult("predict_current_noise", not problems, len(problems),
                      {"problems": problems, "json": str(outputs[0]), "summary": summary_lines(data)})
