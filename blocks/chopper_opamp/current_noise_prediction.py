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
from chopflow.closed_loop import ClosedLoopNetwork
from chopflow.conditions import ZERO_CELSIUS_K
from chopflow.signoff.common import StepResult

from . import benches, current_noise_bench

HERE = Path(__file__).resolve().parent
GAINS = current_noise_bench.GAINS      # the spec's (use case 2)
# the feedback network use case 2 measures with (the same cards; noiseless in the bench, its
# share taken apart here)
RG_OHM = current_noise_bench.RG_OHM
TEMP_K = benches.COND.temperature_k   # the spec's temperature, at which the benches run
# the temperatures a user's prediction is made at: the kit's models are characterised
# over the industrial and automotive range, and kT enters every term
TEMP_RANGE_C = (-40.0, 125.0)
# the users' networks the prediction step predicts beside the benches' own, for the current-noise
# step's measurement on them (use case 1 proven on a set-up the gains' rows do not use)
USER_NETWORKS = current_noise_bench.USER_NETWORKS
# the noise figure's default band (a sensor's) and its spot frequency
NF_BAND_HZ = (1.0, 1e3)
NF_SPOT_HZ = 1e3
# below f_CHOP/2 the sampled current noise is flat (eq. 10 near f_in = 0) and the chopped
# voltage noise is the static thermal floor: the noise figure is asked for there
NF_BAND_MAX_HZ = benches.CHOP_HZ / 2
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


@dataclass(frozen=True)
class ViewDevices:
    """Where a view keeps the devices the prediction reads by name: each input switch (its
    card, without the leading x), the chopped devices' cards (an extracted view splits a
    device into its fingers), and the two nodes the gates' density is read between (the
    pair-gate side of the phase-1 switches at inp and inn)."""
    switches: dict            # schematic switch name -> the view's card name
    chopped: dict             # schematic device name -> (the view's card names, model)
    gate_p: str
    gate_n: str


SCHEMATIC_DEVICES = ViewDevices({s: s for s in INPUT_SWITCHES},
                                {d: ((d,), m) for d, m in CHOPPED_DEVICES.items()}, GATE_P, GATE_N)


def view_devices(netlist: Path, schematic_netlist: Path) -> ViewDevices:
    """The extracted view's cards for the schematic's devices, matched by their nets
    (NoiseDevice.net_key: an RC view's subnodes read as their net, so every finger of a device
    finds it). An input switch must be one card; the gates' nodes are the subnodes on the pair
    gates of the phase-1 switches (mchop_in1 at inp, mchop_in2 at inn), where they sample."""
    from chopflow import noise_sources as ns
    sch, _ = ns.find_devices(schematic_netlist, benches.CELL)
    view, _ = ns.find_devices(netlist, benches.CELL)
    by_key: dict = {}
    for d in view:
        by_key.setdefault(d.net_key, []).append(d)

    def cards(name: str) -> list:
        mine = [d for d in sch if f"x{name}" in d.members]
        if len(mine) != 1:
            raise PredictionError(f"the schematic has no single device x{name}")
        found = by_key.get(mine[0].net_key, [])
        if not found:
            raise PredictionError(f"{netlist}: no device on the nets of the schematic's x{name} ({mine[0].net_key})")
        return found

    switches, gates = {}, {}
    for sw in INPUT_SWITCHES:
        found = cards(sw)
        members = [m for d in found for m in d.members]
        if len(members) != 1:
            raise PredictionError(f"{netlist}: the input switch x{sw} is {len(members)} cards ({members}): the "
                                  "prediction reads one")
        switches[sw] = members[0][1:]
        gates[sw] = next((n for n in (found[0].plus, found[0].minus) if n.split(".", 1)[0].startswith("pair_g")), None)
    chopped = {d: (tuple(m[1:] for f in cards(d) for m in f.members), model) for d, model in CHOPPED_DEVICES.items()}
    if not (gates["mchop_in1"] and gates["mchop_in2"]):
        raise PredictionError(f"{netlist}: the phase-1 input switches have no terminal on the pair gates")
    return ViewDevices(switches, chopped, f"xdut.{gates['mchop_in1']}", f"xdut.{gates['mchop_in2']}")


def _switch_op_lines(devices: ViewDevices = SCHEMATIC_DEVICES) -> str:
    lines = []
    for sw in INPUT_SWITCHES:
        d = _dev(devices.switches[sw], SWITCH_MODEL)
        for par in ("vgs", "vth", "qd", "qs", "w", "l", "nf", "m"):
            lines.append(f'  let {sw}_{par} = @{d}[{par}]')
            lines.append(f'  echo "FIGURE {sw}_{par}_p$&phase $&{sw}_{par}"')
    return "\n".join(lines)


def capacitance_deck(netlist: Path, corner: str, form: PredictForm, temp_c: float | None = None,
                     devices: ViewDevices = SCHEMATIC_DEVICES) -> str:
    return ngspice.fill_template((HERE / "bench_input_capacitance.spice").read_text(), dict(
        **benches.deck_conditions(corner, temp_c), AC_POINTS_PER_DEC=form.ac_points_per_dec,
        FCHOP_HZ=benches.CHOP_HZ, FCHOP_LO_HZ=benches.CHOP_HZ / 10, FCHOP_HI_HZ=benches.CHOP_HZ * 10,
        SWITCH_OP_LINES=_switch_op_lines(devices),
        SWITCH_MODEL_INSTANCE=_dev(devices.switches[INPUT_SWITCHES[0]], SWITCH_MODEL),
        **benches.dut(netlist)))


def bench_network(gain: int) -> ClosedLoopNetwork:
    """Use case 2's circuit at a gain, as a user's network: the spec's R_S || C_S and the
    closed-loop benches' R_G (current_noise_bench.feedback_cards and source_network give
    the same cards: tests/test_predict_noise.py holds them equal)."""
    if gain not in GAINS:
        raise ValueError(f"gain {gain!r}: one of use case 2's {GAINS}")
    if gain == 1:
        return ClosedLoopNetwork(current_noise_bench.RS_OHM, current_noise_bench.CS_F, 1, None, 0.0)
    return ClosedLoopNetwork(current_noise_bench.RS_OHM, current_noise_bench.CS_F, gain, RG_OHM, RG_OHM * (gain - 1))


def _network(network) -> ClosedLoopNetwork:
    return network if isinstance(network, ClosedLoopNetwork) else bench_network(network)


def feedback_cards(network) -> str:
    """The network (a gain: the measuring bench's, current_noise_bench.feedback_cards) with its
    noise on: .noise then gives its share, which the prediction takes apart (the bench plays it
    noiseless). The same element values and nodes."""
    return _network(network).feedback_cards(noisy=True)


def network_resistors(network) -> list[str]:
    """The network's resistors by card name (lower case), as .noise names their shares."""
    return [line.split()[0].lower() for line in feedback_cards(network).splitlines() if line[:1].lower() == "r"]


def contribution_vectors(network, devices: ViewDevices = SCHEMATIC_DEVICES) -> list[str]:
    sw = [f"onoise.{_dev(devices.switches[s], SWITCH_MODEL)}" for s in INPUT_SWITCHES]
    return sw + output_contribution_vectors(network, devices)


def output_contribution_vectors(network, devices: ViewDevices = SCHEMATIC_DEVICES) -> list[str]:
    """The shares the output's density is taken apart by: the chopped devices' 1/f, the network."""
    fl = [f"onoise.{_dev(c, m)}.1overf" for names, m in devices.chopped.values() for c in names]
    return fl + [f"onoise_{r}" for r in network_resistors(network)]


def noise_deck(netlist: Path, corner: str, network, form: PredictForm, temp_c: float | None = None,
               devices: ViewDevices = SCHEMATIC_DEVICES) -> str:
    """The closed loop's .noise on a network (a ClosedLoopNetwork, or a gain for the bench's),
    R_S noiseless (the source's own noise is the noise figure's reference, never the op-amp's)."""
    net = _network(network)
    return benches.closed_loop_deck(netlist, corner, benches.static_clocks("p1"), feedback_cards(net),
                                    benches.analysis_fragment("input_noise", dict(
                                        GAIN=f"{net.gain:g}", VDD_V=benches.VDD_V,
                                        NOISE_POINTS_PER_DEC=form.noise_points_per_dec,
                                        F_START_HZ=NOISE_F_START_HZ, F_STOP_HZ=NOISE_F_STOP_HZ,
                                        GATE_P=devices.gate_p, GATE_N=devices.gate_n,
                                        CONTRIBUTIONS=" ".join(contribution_vectors(net, devices)),
                                        OUT_CONTRIBUTIONS=" ".join(output_contribution_vectors(net, devices)))),
                                    input_cards=net.source_cards(noisy=False), temp_c=temp_c)


def noise_run_name(corner: str, network) -> str:
    """The run folder of a network's .noise: the bench's gains by gain (noise_g10), a user's by
    its label."""
    if isinstance(network, ClosedLoopNetwork):
        return f"predict_{corner}_noise_net_{network.label}"
    return f"predict_{corner}_noise_g{network}"


def jobs(netlist: Path, run_root: Path, form_name: str, corners=benches.CORNERS, networks=None,
         temp_c: float | None = None, devices: ViewDevices = SCHEMATIC_DEVICES) -> list:
    """The C_IN deck and a .noise deck a network, per corner. networks: the bench's gains (ints)
    and users' ClosedLoopNetworks; default the bench's gains and USER_NETWORKS."""
    form = FORMS[form_name]
    networks = tuple(GAINS) + tuple(USER_NETWORKS) if networks is None else tuple(networks)
    out = []
    for corner in corners:
        out.append((capacitance_deck(netlist, corner, form, temp_c, devices), run_root / f"predict_{corner}_cin",
                    "cin"))
        for n in networks:
            out.append((noise_deck(netlist, corner, n, form, temp_c, devices), run_root / noise_run_name(corner, n),
                        "noise"))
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
    # the output referred to the source (inoise, V^2/Hz), |H|^2 from Vin to out, and the
    # chopped devices' 1/f and the network's shares at the output (V^2/Hz), on freq_hz
    source_referred: np.ndarray | None = None
    gain2: np.ndarray | None = None
    out_flicker: np.ndarray | None = None
    out_network: np.ndarray | None = None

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

    def input_voltage_v2(self, fchop_hz: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """(frequencies up to 3/4 f_CHOP, the op-amp's own input voltage noise referred to the
        source there (V^2/Hz), the network's share referred the same way). The op-amp's once
        chopping has moved the chopped devices' 1/f to the odd harmonics of f_CHOP (their
        source-referred share taken out, its square-wave-modulated density put back), and the
        network's share referred the same way."""
        if self.source_referred is None:
            raise PredictionError("no output density: the .noise deck wrote no out_p1/out_p2")
        fl = self.out_flicker / self.gain2
        net = self.out_network / self.gain2
        rest = self.source_referred - fl - net
        if np.any(rest < -1e-6 * self.source_referred):
            i = int(np.argmin(rest / self.source_referred))
            raise PredictionError(f"the output's shares exceed its total at {self.freq_hz[i]:g} Hz")
        # asked below f_CHOP/2 (a user's noise figure) and to 3/4 f_CHOP (the bench's noise-figure
        # check reads its bins to 125 kHz): the grid up to its first point at or above 3/4 f_CHOP,
        # where no fold point |f - k f_CHOP| comes within f_CHOP/4 of zero
        n = int(np.searchsorted(self.freq_hz, 0.75 * fchop_hz)) + 1
        f = self.freq_hz[:n]
        moved = cn.square_wave_modulated_psd(self.freq_hz, fl, fchop_hz, f)
        return f, np.maximum(rest[:n], 0.0) + moved, net[:n]


def densities(r: ngspice.RunResult, network, devices: ViewDevices = SCHEMATIC_DEVICES) -> Densities:
    fig = _need(r, ["densities_written_p1", "densities_written_p2", "gates_rms_v_p1", "gates_rms_v_p2"])
    n_sw, n_net = len(INPUT_SWITCHES), len(network_resistors(network))
    n_fl = sum(len(names) for names, _ in devices.chopped.values())
    per_phase = []
    for p in (1, 2):
        fp, pins = _read_wrdata(r.run_dir / f"pins_p{p}", 1)
        fg, g = _read_wrdata(r.run_dir / f"gates_p{p}", 1 + n_sw + n_fl + n_net)
        fo, o = _read_wrdata(r.run_dir / f"out_p{p}", 2 + n_fl + n_net)
        if not (np.allclose(fp, fg) and np.allclose(fp, fo)):
            raise PredictionError(f"{r.run_dir}: the pins', gates' and output's sweeps differ")
        shares = g[:, 1:] ** 2
        out_shares = o[:, 2:] ** 2
        onoise2, inoise2 = o[:, 0] ** 2, o[:, 1] ** 2
        if not np.all(inoise2 > 0):
            raise PredictionError(f"{r.run_dir}: the source-referred output density is not positive everywhere")
        per_phase.append((fg, pins[:, 0] ** 2, g[:, 0] ** 2, np.sum(shares[:, :n_sw], axis=1),
                          np.sum(shares[:, n_sw:n_sw + n_fl], axis=1), np.sum(shares[:, n_sw + n_fl:], axis=1),
                          inoise2, onoise2 / inoise2, np.sum(out_shares[:, :n_fl], axis=1),
                          np.sum(out_shares[:, n_fl:], axis=1)))
    f = per_phase[0][0]
    if not np.allclose(per_phase[1][0], f):
        raise PredictionError(f"{r.run_dir}: the two phases have different sweeps")
    mean = [0.5 * (per_phase[0][i] + per_phase[1][i]) for i in range(1, 10)]
    rms = math.sqrt(0.5 * (fig["gates_rms_v_p1"] ** 2 + fig["gates_rms_v_p2"] ** 2))
    return Densities(f, *mean[:5], gates_rms_ngspice_v=rms, source_referred=mean[5], gain2=mean[6],
                     out_flicker=mean[7], out_network=mean[8])


def sampled_fold(d: Densities, cin_f: float, fchop_hz: float, at_hz: float = FOLD_AT_HZ) -> float:
    """Eq. 10 on the chopped amplifier's density at the fold points |f_in - 2 n f_CHOP|:
    the unmodulated rest plus the square-wave-modulated 1/f of the chopped devices."""
    n_max = int(d.freq_hz[-1] // (2 * fchop_hz)) + 1
    points = np.unique(np.abs(at_hz - 2 * fchop_hz * np.arange(-n_max, n_max + 1)))
    points = points[points <= d.freq_hz[-1]]
    rest = np.interp(points, d.freq_hz, d.rest)
    modulated = cn.square_wave_modulated_psd(d.freq_hz, d.chopped_flicker, fchop_hz, points)
    return cn.sampled_noise_fold(cin_f, fchop_hz, points, np.sqrt(rest + modulated), at_hz)


def network_terms(sw: dict, d: Densities, network: ClosedLoopNetwork, temp_k: float) -> dict:
    """Use case 1 on one network at one corner: every term (A/rtHz), the op-amp's own total
    and with the network noisy, and what a source designer reads beside them: the source's
    own current noise, the op-amp's input voltage noise (the same .noise run), the noise
    figure. The flow's prediction step and `python -m chopflow.predict_noise` both call this."""
    fchop = benches.CHOP_HZ
    shot = cn.shot_noise(fchop, sw["cgate_sw_f"], sw["vov_sw_v"])
    ktc = cn.ktc_noise(sw["cgate_sw_f"], fchop, temp_k)
    gin = cn.gin_thermal_noise(sw["cin_f"], fchop, temp_k)
    e_rms_rest = cn.rms_integral(d.freq_hz, np.sqrt(d.rest))
    e_rms_switches = cn.rms_integral(d.freq_hz, np.sqrt(d.switches))
    e_rms_network = cn.rms_integral(d.freq_hz, np.sqrt(d.network)) if np.any(d.network > 0) else 0.0
    sampled = cn.sampled_noise_wideband(sw["cin_f"], fchop, e_rms_rest)
    fold = sampled_fold(d, sw["cin_f"], fchop)
    switches_sampled = cn.sampled_noise_wideband(sw["cin_f"], fchop, e_rms_switches)
    network_sampled = 2 * sw["cin_f"] * math.sqrt(fchop) * e_rms_network
    total = cn.rss(shot, ktc, switches_sampled, fold)
    total_noisy_network = cn.rss(total, network_sampled)
    out = dict(
        en_rms_pins_v=cn.rms_integral(d.freq_hz, np.sqrt(d.pins)),
        en_rms_gates_v=cn.rms_integral(d.freq_hz, np.sqrt(d.gates)),
        en_rms_gates_ngspice_v=d.gates_rms_ngspice_v,
        en_rms_v=e_rms_rest, en_rms_switches_v=e_rms_switches, en_rms_network_v=e_rms_network,
        en_pins_v_rthz_at_fchop=float(np.sqrt(np.interp(fchop, d.freq_hz, d.pins))),
        shot=shot, ktc=ktc, gin=gin, switches_sampled=switches_sampled, sampled=sampled, sampled_fold=fold,
        network_sampled=network_sampled, total=total,
        total_eq12=cn.rss(shot, ktc, switches_sampled, sampled),
        total_noisy_network=total_noisy_network)
    if d.source_referred is None:
        return out
    f_en, en_v2, en_net_v2 = d.input_voltage_v2(fchop)
    gin_s = cn.dynamic_conductance(sw["cin_f"], fchop)
    out.update(temp_k=temp_k, gin_s=gin_s, en_freq_hz=f_en.tolist(), en_v2_hz=en_v2.tolist(),
               en_network_v2_hz=en_net_v2.tolist(),
               en_v_rthz_at_spot=float(math.sqrt(np.interp(NF_SPOT_HZ, f_en, en_v2))),
               en_noisy_network_v_rthz_at_spot=float(math.sqrt(np.interp(NF_SPOT_HZ, f_en, en_v2 + en_net_v2))))
    if network.rs_ohm is not None:
        out["source_current_noise"] = math.sqrt(4 * cn.K_BOLTZMANN * temp_k / network.rs_ohm)
    return out


def noise_figures(t: dict, network: ClosedLoopNetwork, band_hz=NF_BAND_HZ, spot_hz=NF_SPOT_HZ) -> dict:
    """The noise figure at the source (dB) over band_hz and at spot_hz, for the op-amp alone
    (its own current noise `total` and input voltage noise, the network noiseless) and with the
    user's network noisy (`total_noisy_network`, the network's voltage share added), from
    network_terms' figures. A source without R_S has no noise of its own: an error."""
    network.need_resistive_source("a source without resistance makes no noise: no noise figure")
    f = np.asarray(t["en_freq_hz"])
    zs = network.source_impedance(f)
    en, en_net = np.asarray(t["en_v2_hz"]), np.asarray(t["en_network_v2_hz"])
    out = {}
    for key, i_n, e2 in (("op_amp", t["total"], en), ("noisy_network", t["total_noisy_network"], en + en_net)):
        band = cn.noise_figure_db(f, e2, i_n ** 2, zs, t["temp_k"], band_hz, t["gin_s"])
        zs_spot = network.source_impedance(np.array([spot_hz]))
        e2_spot = np.interp([spot_hz], f, e2)
        spot = cn.noise_figure_db(np.array([spot_hz]), e2_spot, i_n ** 2, zs_spot, t["temp_k"], None, t["gin_s"])
        out[key] = dict(band_db=band, spot_db=spot)
    return dict(band_hz=list(band_hz), spot_hz=spot_hz, **out)


def predict_corner(cin_run: ngspice.RunResult, noise_runs: dict, networks: dict | None = None,
                   temp_k: float = TEMP_K, devices: ViewDevices = SCHEMATIC_DEVICES) -> dict:
    """noise_runs: a gain (the bench's network) or a user network's label -> its .noise run;
    networks: label -> ClosedLoopNetwork for the labels (default USER_NETWORKS')."""
    sw = switches_and_cin(cin_run)
    fchop = benches.CHOP_HZ
    networks = {n.label: n for n in USER_NETWORKS} if networks is None else networks
    out = dict(inputs=dict(sw, fchop_hz=fchop, temp_k=temp_k, rg_ohm=RG_OHM, fold_at_hz=FOLD_AT_HZ,
                           noise_band_hz=[NOISE_F_START_HZ, NOISE_F_STOP_HZ]), gains={}, networks={})
    for key, run in noise_runs.items():
        if isinstance(key, str):
            net = networks.get(key)
            if net is None:
                raise PredictionError(f"a .noise run of network {key!r}, which no network given has")
            t = network_terms(sw, densities(run, net, devices), net, temp_k)
            if net.rs_ohm is not None:
                t["noise_figure"] = noise_figures(t, net)
            out["networks"][key] = dict(t, network=network_record(net))
        else:
            out["gains"][str(key)] = network_terms(sw, densities(run, key, devices), bench_network(key), temp_k)
    out["gains"] = {str(g): out["gains"][str(g)] for g in GAINS if str(g) in out["gains"]}
    return out


def network_record(net: ClosedLoopNetwork) -> dict:
    return dict(label=net.label, rs_ohm=net.rs_ohm, cs_f=net.cs_f, gain=net.gain, rg_ohm=net.rg_ohm,
                rf_ohm=net.rf_ohm)


def split_run_name(name: str) -> tuple[str, object]:
    """(corner, 'cin' | gain | network label) from a run folder's name (jobs())."""
    parts = name.split("_")
    if len(parts) < 3 or parts[0] != "predict":
        raise PredictionError(f"{name}: not a prediction run folder")
    corner, rest = parts[1], parts[2:]
    if rest == ["cin"]:
        return corner, "cin"
    if len(rest) == 2 and rest[0] == "noise" and re.fullmatch(r"g\d+", rest[1]):
        return corner, int(rest[1][1:])
    if len(rest) >= 3 and rest[:2] == ["noise", "net"]:
        return corner, "_".join(rest[2:])
    raise PredictionError(f"{name}: not a prediction run folder")


def predict(results: list, view: str = "schematic", networks: dict | None = None, temp_k: float = TEMP_K,
            gains=GAINS, devices: ViewDevices = SCHEMATIC_DEVICES) -> tuple[dict, list]:
    """The prediction per corner from the runs of jobs(); problems as text (a corner with
    a problem is left out, and the step fails). networks: label -> ClosedLoopNetwork of the
    user networks run (default USER_NETWORKS); gains: the bench's gains run."""
    networks = {n.label: n for n in USER_NETWORKS} if networks is None else networks
    by_corner: dict = {}
    problems = []
    for r in results:
        try:
            corner, key = split_run_name(r.run_dir.name)
        except PredictionError as e:
            problems.append(str(e))
            continue
        by_corner.setdefault(corner, {})[key] = r
    data = {"view": view, "units": "A/rtHz for noise terms, SI otherwise", "gains": list(gains), "rg_ohm": RG_OHM,
            "temp_k": temp_k, "networks": {k: network_record(n) for k, n in networks.items()}, "corners": {}}
    for corner, runs in by_corner.items():
        try:
            noise_runs = {g: runs[g] for g in gains}
            noise_runs.update({k: runs[k] for k in networks})
            data["corners"][corner] = predict_corner(runs["cin"], noise_runs, networks, temp_k, devices)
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
        for label, t in c.get("networks", {}).items():
            lines.append(f"  network {label}:")
            lines += summary_network_lines(t, "    ")
    return lines


def summary_network_lines(t: dict, indent: str = "  ") -> list[str]:
    """A user network's prediction in a few lines (pA/rtHz, nV/rtHz, dB)."""
    lines = [indent + "  ".join(f"{k} {t[k] * 1e12:.4f}" for k in TERMS) + " pA/rtHz"]
    if "en_v_rthz_at_spot" in t:
        lines.append(f"{indent}input voltage noise at {NF_SPOT_HZ:g} Hz {t['en_v_rthz_at_spot'] * 1e9:.2f} nV/rtHz"
                     + (f", source's own current noise {t['source_current_noise'] * 1e12:.4f} pA/rtHz"
                        if "source_current_noise" in t else ""))
    if "noise_figure" in t:
        nf = t["noise_figure"]
        lines.append(f"{indent}noise figure {nf['band_hz'][0]:g}-{nf['band_hz'][1]:g} Hz {nf['op_amp']['band_db']:.2f} dB "
                     f"(network noisy {nf['noisy_network']['band_db']:.2f}), at {nf['spot_hz']:g} Hz "
                     f"{nf['op_amp']['spot_db']:.2f} dB")
    return lines


# ---------------------------------------------------------------- a user's set-up

def check_temperature(temp_c) -> float:
    """A temperature the prediction is made at, C: TEMP_RANGE_C, else an error naming --temp."""
    try:
        t = float(temp_c)
    except (TypeError, ValueError):
        raise ValueError(f"--temp: {temp_c!r} is not a number (degrees C)") from None
    lo, hi = TEMP_RANGE_C
    if not (math.isfinite(t) and lo <= t <= hi):
        raise ValueError(f"--temp: {temp_c!r} C lies outside {lo:g} to {hi:g} C, the range the prediction "
                         "is made over")
    return t


def check_band(band_hz) -> tuple[float, float]:
    """The noise figure's band: NOISE_F_START_HZ <= lo < hi <= NF_BAND_MAX_HZ, else an error naming --band."""
    if len(band_hz) != 2:
        raise ValueError(f"--band: give two frequencies, low and high, got {list(band_hz)}")
    lo, hi = (float(b) for b in band_hz)
    if not (math.isfinite(lo) and math.isfinite(hi) and NOISE_F_START_HZ <= lo < hi <= NF_BAND_MAX_HZ):
        raise ValueError(f"--band: {lo:g} to {hi:g} Hz: the band must lie within {NOISE_F_START_HZ:g} Hz (where "
                         f"the .noise starts) and f_CHOP/2 = {NF_BAND_MAX_HZ:g} Hz (below it the sampled current "
                         "noise is flat), low below high")
    return lo, hi


def view_netlist(block, view: str) -> Path:
    """The netlist a view is simulated on; a view not built yet is an error saying how to build it."""
    if view == "schematic":
        net, make = block.sim_netlist, "netlist"
    elif view == "extracted":
        # the C-only extraction (the layout's parasitic capacitances on nets): C_IN as laid out.
        # The RC view's wires are left out: a wire's noise read at a subnode is not the voltage
        # across C_IN that an edge samples, and the input paths' wires lower the switches' term
        # by 0.5-0.7 dB (current_noise_bench.INPUT_PATH_NETS, input_wires.py), which the
        # current-noise step's RC view measures
        net, make = block.pex_netlist, "extract"
    else:
        raise ValueError(f"--view: {view!r}: schematic or extracted")
    if not net.is_file():
        raise ValueError(f"--view: {view}: {net} is not built yet: run `make -C blocks/{block.name} {make}` first"
                         + (" (the layout extracted, a few minutes)" if view == "extracted" else ""))
    return net


def predict_setup(block, networks: list, corners, temps_c, view: str, run_root: Path, form_name: str = "long",
                  band_hz=NF_BAND_HZ, bias: bool = True) -> tuple[dict, list]:
    """Use case 1 for a user's set-ups: every network at every corner and temperature, on a
    view, with network_terms (the prediction step's own function) and the noise figure; with
    bias, the input bias current of the deterministic method (input_conductance, short form)
    at each corner and temperature on the same view, and its DC error across R_S. Inputs are
    checked before anything runs. Returns (data, problems); data holds nothing of a corner
    with a problem."""
    from . import input_conductance as ic
    bad = [c for c in corners if c not in benches.CORNERS]
    if bad or not corners:
        raise ValueError(f"--corner: {bad or 'none given'}: the spec's corners are {list(benches.CORNERS)}")
    temps = [check_temperature(t) for t in temps_c]
    if not temps:
        raise ValueError("--temp: give at least one temperature")
    band = check_band(band_hz)
    if form_name not in FORMS:
        raise ValueError(f"--form: {form_name!r}: one of {sorted(FORMS)}")
    labels = [n.label for n in networks]
    if len(set(labels)) != len(labels) or not networks:
        raise ValueError(f"--gain: the networks {labels} must be distinct, at least one")
    for n in networks:
        n.need_resistive_source("the input bias current needs a DC path, and the source's own noise a resistance")
    netlist = view_netlist(block, view)
    devices = SCHEMATIC_DEVICES if view == "schematic" else view_devices(netlist, view_netlist(block, "schematic"))
    # the bias current on the view the flow's input_bias_current_pa row reads (the RC view:
    # the wires move the switches' charge, and the row is what a user compares with)
    bias_netlist = netlist if view == "schematic" else block.extracted_netlist
    if bias and not bias_netlist.is_file():
        raise ValueError(f"--view: {view}: {bias_netlist} is not built yet: run `make -C blocks/{block.name} extract`")
    run_root = Path(run_root)
    shutil.rmtree(run_root, ignore_errors=True)
    job_list, where = [], []
    for t in temps:
        root = run_root / f"temp_{t:g}C"
        noise_jobs = jobs(netlist, root, form_name, corners, networks, t, devices)
        job_list += noise_jobs
        where += [(t, "predict")] * len(noise_jobs)
        if bias:
            bias_jobs = ic.jobs(bias_netlist, root / "input_bias", corners, ic.FORMS["short"], temp_c=t)
            job_list += bias_jobs
            where += [(t, "bias")] * len(bias_jobs)
    results = ngspice.run_many(job_list)
    by_network = {n.label: n for n in networks}
    data = dict(block=block.name, view=view, form=form_name, band_hz=list(band), netlist=str(netlist), devices=dict(
        switches=devices.switches, chopped={k: list(v[0]) for k, v in devices.chopped.items()}, gates=[devices.gate_p, devices.gate_n]), networks=
                {k: network_record(n) for k, n in by_network.items()}, temps={})
    problems = []
    for t in temps:
        temp_k = t + ZERO_CELSIUS_K     # as conditions.temperature_k: the flow's kT, digit for digit
        mine = [r for r, w in zip(results, where) if w == (t, "predict")]
        pred, probs = predict(mine, view, by_network, temp_k, gains=(), devices=devices)
        problems += [f"{t:g} C {p}" for p in probs]
        bias_fits = {}
        if bias:
            fits, _, probs = ic.results_by_corner([r for r, w in zip(results, where) if w == (t, "bias")],
                                                  ic.FORMS["short"])
            problems += [f"{t:g} C input bias: {p}" for p in probs]
            bias_fits = {c: ic.corner_record(f, 0.0)["bias_pa"] for c, f in fits.items()}
        corners_out = {}
        for corner in corners:
            c = pred["corners"].get(corner)
            if c is None or (bias and corner not in bias_fits):
                problems.append(f"{t:g} C {corner}: no prediction")
                continue
            for label, entry in c["networks"].items():
                entry["noise_figure"] = noise_figures(entry, by_network[label], band)
                if bias:
                    inp_a = bias_fits[corner]["inp"] * 1e-12
                    entry["input_bias"] = dict(inp_a=inp_a, inn_a=bias_fits[corner]["inn"] * 1e-12,
                                               dc_error_v=-inp_a * by_network[label].rs_ohm,
                                               how="the deterministic method (input_conductance, short form): "
                                                   "the pin's mean current at zero differential voltage",
                                               netlist=str(bias_netlist))
            corners_out[corner] = c
        data["temps"][f"{t:g}"] = dict(temp_c=t, temp_k=temp_k, corners=corners_out)
    return data, problems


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
