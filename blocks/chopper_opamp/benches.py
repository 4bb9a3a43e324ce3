"""Benches of the chopper op-amp: deck parameters, the runs per corner, and the
figures computed from what ngspice printed and wrote."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


from chopflow import conditions, kit, ngspice, spec
from chopflow.measure import chopped_gain_and_ripple

HERE = Path(__file__).resolve().parent
CELL = "chopper_opamp"
# supply, chopping frequency, load, corners, temperature and input common mode: the
# spec's conditions, never a copy (tests/test_bench_conditions.py reads every deck)
COND = conditions.load()
CORNERS = COND.corners
TYPICAL_CORNER = COND.typical_corner
VDD_V = COND.vdd_v
# the spec's nominal input common mode (input_common_mode_v): the pfet pair's range, where
# the nfet input switches have 0.42-0.48 V of overdrive
# ("Hand analysis of the chopper op-amp", section 2.3; section 11 chooses the common mode)
VCM_V = COND.input_common_mode_v
CLOAD_F = COND.load_f
CHOP_HZ = COND.chop_hz
TEMP_C = COND.temperature_c
# the op-amp's bias input: an input of the block, not a condition of the subsystem
IBIAS_A = 10e-6
CLOSED_LOOP_GAIN = 10.0
RG_OHM = 10e3
VIN_V = 10e-3          # +-10 mV in, +-100 mV out: well inside the output swing
DEAD_TIME_S = 25e-9
EDGE_S = 5e-9
# where the open-loop bench reads its DC gain, the first point of its .ac sweep. The dominant
# pole lies at 2.6 Hz (tt): at 1 Hz the reading was 0.61 dB low (122.35 against the .dc
# slope's 122.95 dB). At 10 mHz the pole takes 7.5e-6; the 1 GH inductor's reactance on the
# output took 3.3e-4 at 1 mHz (0.003 dB) and, ten times larger, takes a hundredth of that
# here. A start on a decade keeps every point above 1 Hz where it was: GBW and phase margin
# do not move (all three corners, both views).
AC_START_HZ = 10e-3
DC_GAIN_READ_HZ = AC_START_HZ


@dataclass(frozen=True)
class Form:
    """Short form for CI, long form for sign-off: limits by count of points and periods."""
    ac_points_per_dec: int
    settle_periods: int
    measure_periods: int
    points_per_period: int


# The long form resolves finer (the .ac's points, the transient's step) and settles longer;
# its gain and ripple are means over whole periods of a settled transient that plays no
# noise, so 10 measured periods read what 40 did (40 to 9cfa614, when the extracted view's
# step took 729 CPU s of the main job)
FORMS = {"short": Form(20, 2, 4, 1000), "long": Form(100, 10, 10, 2500)}
# the devices between the input and the output chopper (schematic names, kit models): the
# choppers move their offset and 1/f noise to the odd harmonics of f_CHOP. The output chopper
# sits at the cascode drains and swaps which side of the mirror is diode-connected, so the
# cascodes, the mirror and its degeneration are inside it with the pair.
CHOPPED_DEVICES = {"Mpair1": "pfet_01v8", "Mpair2": "pfet_01v8", "Mpcasc1": "pfet_01v8", "Mpcasc2": "pfet_01v8",
                   "Mncasc1": "nfet_01v8", "Mncasc2": "nfet_01v8", "Mload1": "nfet_01v8", "Mload2": "nfet_01v8",
                   "Mdegen1": "nfet_01v8", "Mdegen2": "nfet_01v8"}
MEASURED_ROWS = ("supply_current_ua", "gbw_hz", "phase_margin_deg", "closed_loop_gain_error_pct")
# steps that need only what the earlier steps wrote, and nothing of each other: the flow runs
# them side by side, their simulations sharing the cores (chopflow.ngspice's slots), so that
# one step's last long record does not leave a core idle (noise_extracted's three records on
# two cores left one idle for a third of the step)
# The same for the layout's checks (each its own tool process, each on the GDS alone) and for
# what follows the extraction: the proof of the reduced RC view, LVS, the extracted view's
# benches and use case 1's prediction (which needs the schematic's netlist alone) ran one
# after another, one ngspice at a time, for about two minutes of CI's wall time.
# Use case 1's prediction needs the schematic's netlist alone: it runs beside the layout's
# checks, and ends before the current-noise steps start (they read it). The extracted view's
# open- and closed-loop benches and the RC proof join the long steps: in the long form they
# took 230 s and 73 s of wall beside the prediction's 22 (main job at 85c4689), holding the long
# steps back, and the proof ran on one core for a minute and a half while CI's other waited
# (at 97f7f9c). The proof gates the sign-off, not the benches: they simulate the reduced view
# whatever it finds. A group stands where its first step stood (chopflow.flow.step_units).
CONCURRENT_STEPS = (("drc_klayout", "drc_magic", "extract", "predict_current_noise"),
                    ("rc_proof", "sim_extracted", "noise_schematic", "noise_extracted", "offset_schematic",
                     "offset_extracted", "current_noise_schematic", "current_noise_extracted",
                     "input_conductance_schematic", "input_conductance_extracted"),)
# the clock levels use case 2's bench sizes the input switches at through the falling edge
# (current_noise_bench.py): their conductance falls from full on at the supply to nothing near
# 1.1 V (V_cm 0.5 V plus a threshold of about 0.6 V with the body effect); below the lowest
# level the switch is off. The steps that hold a clock at these levels:
EDGE_LEVELS_V = (VDD_V, 1.6, 1.5, 1.4, 1.35, 1.3, 1.25, 1.2, 1.15, 1.1, 1.0)
STEPS_SIZED_THROUGH_EDGES = ("current_noise_schematic", "current_noise_extracted")
# CI's short form runs these steps at fewer corners: their transient records cost the most,
# and the extracted view's two to three times the schematic's (noise_extracted at the typical
# corner; current_noise_extracted not at all: CI measures use case 2 on the schematic). The
# table's short_form_skips names the cells they leave; the main job measures them.
SHORT_FORM_CORNERS = {"noise_extracted": (TYPICAL_CORNER,), "current_noise_extracted": (),
                      "offset_extracted_rs100k": (), "input_conductance_extracted": (),
                      "current_noise_schematic_switches": (TYPICAL_CORNER,),
                      "current_noise_schematic_switches_network": (TYPICAL_CORNER,),
                      "current_noise_extracted_switches": (TYPICAL_CORNER,),
                      "current_noise_extracted_switches_network": (),
                      # use case 1 proven on the users' networks (current_noise_bench.USER_NETWORKS):
                      # one record each at tt on the schematic in CI, every corner of both views in
                      # the main job
                      "current_noise_schematic_user_networks": (TYPICAL_CORNER,),
                      "current_noise_extracted_user_networks": ()}


def step_corners(step: str, form_name: str) -> tuple:
    """The corners a simulating step runs in a form."""
    if form_name == "short" and step in SHORT_FORM_CORNERS:
        return SHORT_FORM_CORNERS[step]
    return tuple(CORNERS)


# where each simulating step leaves its decks under build/<block>/runs: the prefix of their
# folders (tests/test_bench_conditions.py checks that each holds every corner's decks)
STEP_RUN_FOLDERS = {"sim_schematic": "schematic_", "sim_extracted": "extracted_", "predict_current_noise": "predict_",
                    "noise_schematic": "noise_schematic/", "noise_extracted": "noise_extracted/",
                    "offset_schematic": "offset_schematic/", "offset_extracted": "offset_extracted/",
                    "current_noise_schematic": "current_noise_schematic/",
                    "current_noise_extracted": "current_noise_extracted/",
                    "input_conductance_schematic": "input_conductance_schematic/",
                    "input_conductance_extracted": "input_conductance_extracted/"}


def dut(netlist: Path) -> dict:
    conn = dict(inp="inp", inn="inn", out="out", ibias="ibias", phi1="phi1", phi2="phi2", vdd="vdd", vss="vss")
    # absolute: every deck runs in its own folder, where a relative include finds nothing
    netlist = Path(netlist).resolve()
    return dict(DUT=str(netlist), DUT_INSTANCE=ngspice.instance_line(netlist, CELL, "Xdut", conn))


# how the open-loop bench (bench_open_loop.spice) drives inn
INN_DRIVES = {
    # the flow's bench: the loop closed at DC (the operating point of a follower), open above
    # a few mHz (the 1 GH / 1 GF divider's resonance lies at 0.16 nHz)
    "dc_feedback": "* DC feedback through 1 GH / 1 GF: sets the operating point, open loop above a few mHz\n"
                   "Lfb out inn 1G\nCfb inn 0 1G",
    # inn held at the common mode by an ideal source: inp alone moves the output (.dc sweeps)
    "held": "Vinn inn cm 0",
}


def open_loop_bench(netlist: Path, corner: str, inn_drive: str, analysis: str) -> str:
    """The open-loop circuit (bench_open_loop.spice) with inn driven as INN_DRIVES[inn_drive]."""
    return ngspice.fill_template((HERE / "bench_open_loop.spice").read_text(), dict(
        INN_DRIVE=INN_DRIVES[inn_drive], ANALYSIS=analysis, **deck_conditions(corner), **dut(netlist)))


def open_loop_deck(netlist: Path, corner: str, form: Form) -> str:
    """The flow's open-loop bench: supply, DC gain, GBW and phase margin in each static phase."""
    return open_loop_bench(netlist, corner, "dc_feedback", analysis_fragment("open_loop", dict(
        VDD_V=VDD_V, AC_POINTS_PER_DEC=form.ac_points_per_dec, AC_START_HZ=f"{AC_START_HZ:g}",
        DC_GAIN_READ_HZ=f"{DC_GAIN_READ_HZ:g}")))


def deck_conditions(corner: str, temp_c: float | None = None) -> dict:
    """The placeholders every bench deck of this block fills from the spec's conditions:
    library and corner section, temperature, supply, bias, input common mode, load. temp_c:
    a user's temperature (use case 1's prediction at their set-up), the spec's unless given."""
    if corner.removesuffix("_mm") not in CORNERS:
        raise ValueError(f"corner {corner}: the spec's corners are {CORNERS} (and their _mm sections)")
    return dict(LIB=kit.ngspice_lib(), CORNER=corner, TEMP_C=TEMP_C if temp_c is None else float(temp_c),
                VDD_V=VDD_V, IBIAS_A=IBIAS_A, VCM_V=VCM_V, CLOAD_F=CLOAD_F)


def chop_period_s() -> float:
    """One chopping period: every chopped bench's clock and its periods counts."""
    return COND.chop_period_s


def clock_pulses(period_s: float) -> dict:
    """The non-overlapping phases of every chopped bench as SPICE PULSE arguments
    (v1, v2, td, tr, tf, pw, per): DEAD_TIME_S between them with both fully low, EDGE_S rise
    and fall, phase 1 high first so that no switch gate floats at the operating point.

    Both phases are high for half - DEAD_TIME_S - 2 EDGE_S flat (half - DEAD_TIME_S - EDGE_S
    at VDD/2) and both dead times are DEAD_TIME_S (DEAD_TIME_S + EDGE_S at VDD/2). They must
    be equal: the output holds its phase's level through the dead time after it, so a phase
    that lasts dt longer, counted from its own rising edge to the other's, leaks the first
    stage's static offset V_os as V_os dt/T into the chopped residual ("Hand analysis of the
    chopper op-amp", section 3.5). Hence phi1's flat low of half + DEAD_TIME_S: it spans both dead times and
    phase 2 with its edges (half - DEAD_TIME_S - EDGE_S had phase 1 5 ns longer than phase 2
    and its dead times 25 and 20 ns)."""
    half = period_s / 2
    return {"phi1": (VDD_V, 0.0, half - DEAD_TIME_S - EDGE_S, EDGE_S, EDGE_S, half + DEAD_TIME_S, period_s),
            "phi2": (0.0, VDD_V, half, EDGE_S, EDGE_S, half - DEAD_TIME_S - 2 * EDGE_S, period_s)}


def chopped_clocks(period_s: float) -> str:
    return "\n".join(f"V{name} {name} 0 pulse(" + " ".join(f"{v:.9g}" for v in args) + ")"
                      for name, args in clock_pulses(period_s).items())


# the switches held in one phase: (phi1, phi2) levels
STATIC_PHASES = {"p1": (VDD_V, 0.0), "p2": (0.0, VDD_V)}


def static_clocks(phase: str) -> str:
    phi1, phi2 = STATIC_PHASES[phase]
    return f"Vphi1 phi1 0 {phi1:g}\nVphi2 phi2 0 {phi2:g}"


def static_phase_alters(phase: str) -> str:
    """.control lines that move the static clocks to `phase`."""
    phi1, phi2 = STATIC_PHASES[phase]
    return f"alter Vphi1 dc = {phi1:g}\nalter Vphi2 dc = {phi2:g}"


def feedback(gain: float, noisy: bool = True) -> str:
    """R_G = RG_OHM, R_F = (gain - 1) R_G; noisy=False for benches that measure the
    amplifier's own noise (the network's noise is the bench's, not the block's)."""
    flag = "" if noisy else " noisy=0"
    return f"Rf out inn {RG_OHM * (gain - 1):g}{flag}\nRg inn cm {RG_OHM:g}{flag}"


def ideal_input(vin_v: float = 0.0) -> str:
    """inp driven by an ideal source from the common mode (every bench but use case 2's)."""
    return f"Vin inp cm dc {vin_v} ac 1"


# use case 2's source network (the spec's current_noise_source), the kinds source_network_cards knows
SOURCE_NETWORKS = ("rs", "shorted")


def source_network_cards(kind: str) -> str:
    """inp's drive through use case 2's source (the spec's current_noise_source): `rs`
    R_S || C_S from the common mode (R_S noiseless as an element: a bench that plays its
    noise adds it as a source of its own); `shorted` R_S (and C_S across it) shorted, inp at
    the common mode. `Vin`, the source the .ac and .noise analyses name, sits between the
    common mode and the network."""
    if kind == "rs":
        return f"Vin sn cm dc 0 ac 1\nRs sn inp {COND.source_rs_ohm:g} noisy=0\nCs sn inp {COND.source_cs_f:g}"
    if kind == "shorted":
        return "Vin sn cm dc 0 ac 1\nVshort_rs sn inp 0"
    raise ValueError(f"source network {kind!r}: one of {SOURCE_NETWORKS}")


def closed_loop_deck(netlist: Path, corner: str, clocks: str, feedback_cards: str, analysis: str,
                     vin_v: float = 0.0, input_cards: str | None = None, temp_c: float | None = None) -> str:
    """The closed-loop circuit (bench_closed_loop.spice) with its variable parts filled;
    inp from an ideal source at vin_v unless input_cards drive it (they keep `Vin`, the
    source the .ac and .noise analyses name); at the spec's temperature unless temp_c."""
    if input_cards is not None and vin_v != 0.0:
        raise ValueError("give vin_v or input_cards, not both")
    return ngspice.fill_template((HERE / "bench_closed_loop.spice").read_text(), dict(
        CLOCKS=clocks, FEEDBACK=feedback_cards, INPUT=input_cards or ideal_input(vin_v), ANALYSIS=analysis,
        **deck_conditions(corner, temp_c), **dut(netlist)))


def operating_point_deck(netlist: Path, corner: str, phase: str, control: str) -> str:
    """The closed loop at gain 10, input at the common mode, switches held in `phase`:
    the operating point the hand analysis reads (chopflow.operating_point)."""
    return closed_loop_deck(netlist, corner, static_clocks(phase), feedback(CLOSED_LOOP_GAIN), control)


def analysis_fragment(name: str, values: dict) -> str:
    """An analysis fragment (analysis_<name>.spice) filled."""
    return ngspice.fill_template((HERE / f"analysis_{name}.spice").read_text(), values)


def gain_ripple_deck(netlist: Path, corner: str, form: Form) -> str:
    period = chop_period_s()
    tstop = (form.settle_periods + form.measure_periods) * period
    tstep = period / form.points_per_period
    return closed_loop_deck(netlist, corner, chopped_clocks(period), feedback(CLOSED_LOOP_GAIN), analysis_fragment(
        "gain_ripple", dict(TSTEP_S=tstep, TSTOP_S=tstop, TMAX_S=tstep, VIN_V=VIN_V,
                            RAW_POS="pos.raw", RAW_NEG="neg.raw")), vin_v=VIN_V)


def jobs(netlist: Path, view: str, run_root: Path, form_name: str, corners=CORNERS) -> list:
    form = FORMS[form_name]
    out = []
    for corner in corners:
        out.append((open_loop_deck(netlist, corner, form), run_root / f"{view}_{corner}_open_loop", "open_loop"))
        out.append((gain_ripple_deck(netlist, corner, form), run_root / f"{view}_{corner}_closed_loop", "closed_loop"))
    return out


# the open-loop .op/.ac and the chopped gain bench play no noise: one answer a corner
EXACT = {"exact": "a deterministic analysis (.op, .ac, or a transient that plays no noise): one answer"}


def _figure(name, corner, view, value, unit):
    return dict(name=name, corner=corner, view=view, value=value, unit=unit, interval=dict(EXACT))


# open-loop figures measured in each static phase: reported name -> (deck figure, scale, unit)
PHASE_FIGURES = {"supply_current_ua": ("supply_current_a", 1e6, "uA"), "gbw_hz": ("gbw_hz", 1.0, "Hz"),
                 "phase_margin_deg": ("phase_margin_deg", 1.0, "deg"), "dc_gain_db": ("dc_gain_db", 1.0, "dB")}


def worse(name: str) -> str:
    """'max' or 'min': which phase's value the block reports, the worse for its row (the
    larger supply, the smaller GBW and phase margin); dc_gain_db, no row, is a min."""
    row = next((r for r in spec.load_rows() if r.name == name), None)
    if row is None or row.compare == "report":
        return "min"
    return row.compare


def worst_phase(name: str, by_phase: dict) -> float:
    """The reported value of a figure measured in each phase ({'p1': v, 'p2': v})."""
    pick = max if worse(name) == "max" else min
    return pick(by_phase.values())


def open_loop_figures(f: dict, corner: str, view: str) -> list:
    """Each phase's value (<name>_p1, <name>_p2, reported beside the row, never judged) and
    the worse of the two under the row's name."""
    figs = []
    for name, (key, scale, unit) in PHASE_FIGURES.items():
        by_phase = {p: scale * f[f"{key}_{p}"] for p in STATIC_PHASES}
        figs += [_figure(f"{name}_{p}", corner, view, v, unit) for p, v in by_phase.items()]
        figs.append(_figure(name, corner, view, worst_phase(name, by_phase), unit))
    return figs


def figures(results: list, view: str, form_name: str) -> tuple[list, list]:
    """Figures per corner; a missing or failed measurement is reported as a problem
    and leaves the figure out (the spec check then calls it a miss)."""
    form = FORMS[form_name]
    figs, problems = [], []
    for r in results:
        corner = r.run_dir.name.split("_")[1]
        if r.returncode != 0 or r.unparsed:
            problems.append(f"{r.run_dir}: ngspice exit {r.returncode}, unmeasured {r.unparsed} (see {r.log})")
        if r.name == "open_loop":
            need = [f"{key}_{p}" for key, _, _ in PHASE_FIGURES.values() for p in STATIC_PHASES]
            missing = [k for k in need if k not in r.figures]
            if missing:
                problems.append(f"{r.run_dir}: no {missing}")
                continue
            figs += open_loop_figures(r.figures, corner, view)
        else:
            pos, neg = r.run_dir / "pos.raw", r.run_dir / "neg.raw"
            if not (pos.is_file() and neg.is_file()):
                problems.append(f"{r.run_dir}: transient records missing")
                continue
            gain, ripple_v = chopped_gain_and_ripple(pos, neg, VIN_V, CHOP_HZ, form.settle_periods, form.measure_periods)
            figs.append(_figure("closed_loop_gain", corner, view, gain, "V/V"))
            figs.append(_figure("closed_loop_gain_error_pct", corner, view,
                                100 * abs(gain - CLOSED_LOOP_GAIN) / CLOSED_LOOP_GAIN, "%"))
            # without mismatch: the row (offset.py) takes the ripple over the Monte Carlo seeds
            figs.append(_figure("output_ripple_nominal_mv", corner, view, 1e3 * ripple_v, "mV"))
    return figs, problems
