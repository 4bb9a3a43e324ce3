# Input current noise of a chopper amplifier: the source, its errata, and how we use it

Source: Yoshinori Kusuda, *Analysis of input current noise and even-order harmonic
folding in chopper op-amps* (in Chinese; the project's reference documents list it).
Module: `chopflow/current_noise.py` (SI units, one-sided densities, the equation number in
every docstring). Every equation and table entry was checked for units and against the
source's own numbers; where the printed text is wrong the module follows the physics and
this page says so.

## Conventions the source leaves implicit

- **C_IN.** Kusuda, "Analysis of input current noise and even-order harmonic folding in
  chopper op-amps", section II, eq. 3 (I = 2 C_IN f_CHOP V for a DC differential input V)
  holds when C_IN is the capacitance from *each* input to the pair's common node under a
  differential drive
  (the half-circuit capacitance, C_gs of one input device plus what hangs on its gate).
  That is twice the pin-to-pin differential capacitance. Derivation: with +-V/2 on the
  inputs, each chopping edge moves each gate by V, so each input supplies C_IN V per
  edge; there are 2 f_CHOP edges a second. Our AC bench measures it this way
  (`bench_input_capacitance.spice`: +-v/2 drive, C_IN = Im(I_inp)/(omega v/2)).
- **Densities** are one-sided. In eq. 10 the sum over all n, positive and negative, reads
  the one-sided density as an even function of frequency, e_n(|f|).
- **Edges.** The input chopper switches twice per period; every edge carries the charge
  C_IN v_d, v_d being the differential input then, with the same sign at every edge (the
  gate that was on the inverting input is moved to the non-inverting one).

## Errata (printed form, corrected form used by the module)

| where | printed | corrected | why |
|---|---|---|---|
| eq. 5 | i_n_GIN = sqrt(4kT G_IN_ave) = sqrt(8 kT f_CHOP) | sqrt(8 kT **C_IN** f_CHOP) | sqrt(8kTf) has units sqrt(W), not A/rtHz; substituting eq. 4, G = 2 C_IN f_CHOP, gives the corrected form. With Table 1 it gives 0.257 pA/rtHz, the source's "about 0.26" (figure 6). |
| Table 1, row 3 | symbol R_FB, "gate-oxide capacitance of the CHOP1 switches", 30 fF | symbol (W L C_ox)_SW | R_FB is a resistor's name; the value, unit and description are those of the switch gate capacitance of eq. 1 and 2. |
| eq. 9 | i(f_in) = 2 C_IN f_CHOP e_n(f_en - 2 f_CHOP) | 2 C_IN f_CHOP e_n(f_in + 2 f_CHOP) | The left side is a function of f_in, the right of f_en; the density at f_en between f_CHOP and 3 f_CHOP lands at f_in = f_en - 2 f_CHOP, so as a function of f_in the density is read at f_in + 2 f_CHOP. |
| eq. 10 | sum_n e_n^2(**f_en** - 2n f_CHOP) | sum_n e_n^2(**f_in** - 2n f_CHOP) | Same mix of variables: the folded sum is evaluated at the output frequency f_in (the sum over +-n makes the sign immaterial). |
| eq. 12 | f_e_BW in sqrt(f_e_BW) | f_en_BW | Subscript misprint; eq. 11 and the text call it f_en_BW. |
| section IV | V_in_RMSINT | e_n_RMSINT | Same quantity as eq. 12's e_n_RMSINT (integrated RMS noise across the inputs). |
| eq. 13 | sqrt((e_OUT_RS^2 - e_OUT^2) - 4kTR_S) / (G_TOT R_S) | sqrt((e_OUT_RS^2 - e_OUT^2)/G_TOT^2 - 4kTR_S) / R_S | The two densities are measured at the post-gain output; 4kTR_S is R_S's own noise at the input. It must be referred to the same point: multiplied by G_TOT^2 (or the difference divided by it). As printed, with G_TOT = 1000, the resistor's noise is subtracted a million times too weakly: at the source's gain-10 point (0.28 pA/rtHz, 100 kOhm) the printed form would report about 0.49 pA/rtHz, the resistor's 40.7 nV/rtHz counted as current noise. |
| section V, VI | R_6 open (gain 1); a capacitor in parallel with R_6 | R_G | Figure 7's gain-setting resistor is R_G (eq. 14 uses R_F/R_G); R_6 is a misread R_G. |
| section V vs VII | gain 1, 10 Hz: measured 0.78 pA/rtHz (figure 8 text) | 0.77 pA/rtHz (abstract, figure 9 text, section VII) | Two readings of one measurement; the module's worked case quotes 0.77 beside its total. |

Checked and correct as printed: eq. 1 (sqrt(2 q I) with I = 2 f_CHOP (WLC_ox)_SW V_ov:
C^2/s = A^2/Hz), eq. 2 (kT C f: C^2/s), eq. 3, 4 (S), eq. 6, 7, eq. 8, eq. 14, the 16 kHz
corner of R_S C_S (1/(2 pi 100 kOhm 100 pF) = 15.9 kHz), and the "7 %" that the sampled
term adds to the gain-10 total (the module computes 6.8 %). Table 1's constants
(k = 1.38e-23 J/K, q = 1.60e-19 C) are rounded; the module uses the exact SI values
(a 0.05 % difference).

## Eq. 11: an approximation, not a misprint

For a flat density e_n up to f_en_BW, eq. 10 near f_in = 0 has exactly
1 + 2 floor(f_en_BW / (2 f_CHOP)) terms, and its mean over the Nyquist band
|f_in| < f_CHOP is f_en_BW / f_CHOP (for f_en_BW >= f_CHOP). Eq. 11's 1 + f_en_BW/f_CHOP is
the upper envelope of the first (equal to it when f_en_BW is an even multiple of f_CHOP).
So eq. 11 and eq. 12 agree with eq. 10 when f_en_BW >> f_CHOP (e.g. 200 f_CHOP: within
0.5 %), and not when f_en_BW is a few f_CHOP or less: at 5.5 f_CHOP eq. 10 gives sqrt(5),
eq. 11 sqrt(6.5) (+14 %); at 0.5 f_CHOP eq. 10 gives 1, eq. 12 sqrt(0.5) (-29 %). The module
keeps eq. 11 as printed; `tests/test_current_noise.py` shows both cases.

## Short derivations where the module departs from, or fills in, the text

**Eq. 10 from sampling.** The input current is a train of charges q_k = C_IN v_d(t_k) at
the edges t_k = k / f_s, f_s = 2 f_CHOP. An impulse train carrying a stationary sequence
q_k has the two-sided density f_s S_q(f), and sampling aliases the voltage's two-sided
density: S_q(f) = C_IN^2 f_s sum_n S_v(f - n f_s). Together, two-sided,
S_i(f) = C_IN^2 f_s^2 sum_n S_v(f - n f_s); doubling both sides for one-sided densities
(e_n^2 = 2 S_v, read as an even function) gives
i_n(f) = 2 C_IN f_CHOP sqrt(sum_n e_n^2(f - 2n f_CHOP)), eq. 10 with f = f_in.
Check with a flat e_n up to B >> f_CHOP: about B/f_CHOP terms, so
i_n^2 = 4 C_IN^2 f_CHOP e_n^2 B, eq. 12. The test builds such a train from a synthetic
record, takes its Welch density, and compares.

**Eq. 5 as sampled kT/C.** The charge an input gives at an edge is C_IN times the gate's
voltage at the end of the phase less its voltage at the start (carried over from the other
input); each holds an independent kT/C_IN sample of the switch's thermal noise, so each
edge carries a charge of variance 2 kT C_IN, independent from edge to edge. At 2 f_CHOP
edges the one-sided density is 2 * 2 f_CHOP * 2 kT C_IN = 8 kT C_IN f_CHOP, the corrected
eq. 5.

A sample holds the whole kT/C only when every resistance in series with the capacitor is
noisy, or the switch is the only one: the pins held (the source's set-up). A switch R_on in
series with a noiseless resistance R leaves kT/C x R_on / (R_on + R) on the capacitor (the
white density 4kT R_on through the RC of R_on + R integrates to that). So eq. 5 is an upper
bound, reached where the pins are held, and the prediction does not use it for the total: it
samples the switches' share of the gate density as the circuit around them shapes it
(eq. 12 on that share, `switches_sampled`; below, "What the edges sample of the switches'
noise"). With a noisy network the network's own share restores the rest: switches and
network together give eq. 5 again at the pin behind it.

**Eq. 13.** With f well below 1/(2 pi R_S C_S): e_OUT_RS^2 = G_TOT^2 (e_in^2 + 4kTR_S +
(i_n R_S)^2), e_OUT^2 = G_TOT^2 e_in^2 (uncorrelated terms), hence the corrected form.
`current_noise_density_to_output` is the forward model the tests round-trip.

## How the prediction for our op-amp uses the module

`make -C blocks/chopper_opamp predict_current_noise` (and the main job) at tt, ss, ff, on the
schematic, before layout (`blocks/chopper_opamp/current_noise_prediction.py`):

- **C_IN**: `bench_input_capacitance.spice`, switches static in each phase, differential
  AC drive with the DC point held by a 1 GH / 1 GF loop, read at f_CHOP. It is flat within
  1.5 % from f_CHOP/10 to 10 f_CHOP (the JSON keeps both ends); below a few kHz the
  open-loop Miller effect raises it, which the chopping edges (ns steps) never see.
  Cross-check (`tests/test_crosscheck_input_capacitance.py`, `input_charge.py`): a chopped
  transient with a differential sinusoid at 2 f_CHOP whose peaks, then troughs, then zero
  crossings fall on the edges (eq. 6) gives C_IN = (I(0) - I(180)) / (4 f_CHOP dV). On the
  spine: 92.7 fF at tt against the AC 94.6 fF (-2 %; ss -3 %, ff -2 %), the zero-crossing
  run drawing 8 % of it (its switches opened about 30 ns before the nominal edge). On the
  redesign (pfet pair 240/1.5 um): 1607 / 1608 / 1606 fF (tt/ss/ff) against the AC
  1620 / 1622 / 1619 fF (-0.8 %), the zero-crossing run 8 %. The difference is physical: the
  AC figure also counts the pin-side capacitance of the switches, which is never swapped
  and so draws no net charge. The test holds the two within 5 %.
- **(W L C_ox)_SW**: drawn W L of the input switch times eps_ox/t_ox of its model
  (`showmod`). **Overdrive**: the model's V_GS - V_TH is written, but at the spine's 0.9 V
  input the switches sat in moderate inversion (a few mV at tt, negative at ss), where
  C_ox V_ov is not the channel charge (at the redesign's 0.5 V: 416-483 mV, and the charge
  gives 443-497 mV). Eq. 1 needs the charge (I_q = 2 f_CHOP Q_ch), so
  the prediction takes Q_ch from the operating point (intrinsic charge qd + qs of the on
  switch, less the same of the off switch at the same node voltages) and uses
  V_ov = Q_ch / (W L C_ox).
- **The sampled density**: `bench_input_noise.spice`, closed loop at gains 1, 2, 5, 10
  on use case 2's circuit: inp behind R_S || C_S, the feedback network R_G = 10 kOhm,
  R_F = (G - 1) R_G (gain 1 as the source: R_G open, R_F shorted), here with its noise on so
  that `.noise` gives its share; `.noise` with the switches static, averaged over the two
  phases. The voltage that an edge samples is the one on
  the gates, behind the switches: the pins' noise low-passed by the switch resistance and
  C_IN. At gain >= 2 the pins carry the feedback resistors' noise flat to GHz (nothing
  loads them), so an RMS integral at the pins has no natural bandwidth (the JSON keeps it,
  to 10 GHz, for comparison); behind the switches the density falls off above the switches'
  corner. From the gate density three shares are taken apart:
  - the input switches' own noise: sampled by eq. 12 on its own (`switches_sampled`), which
    is eq. 5's kT/C where the pins are held and less where a pin sits behind a resistance
    (gain 10: 0.0545 pA/rtHz against eq. 5's 0.1037, below);
  - the feedback network's noise: the bench plays the network noiseless, so the figure is
    the op-amp's own; its share sampled, `network_sampled`, is what a user's noisy network
    of the same values adds in power (`total_noisy_network`; below, "What a user's network
    adds");
  - the 1/f noise of the devices between the choppers (pair, load mirror): chopping
    moves it to the odd harmonics of f_CHOP. It enters eq. 10 as the square-wave-modulated
    density, sum over odd k of (2/(pi k))^2 S(|f - k f_CHOP|)
    (`square_wave_modulated_psd`), and is left out of the RMS integral for eq. 12, whose
    flat-density assumption it would break (its modulated power sits at f_CHOP, which the
    edge sampling aliases to f_CHOP, not to low frequency).
- **Terms**: eq. 1, 2, 5 from the above (eq. 5, `gin`, printed, not in the total); the
  switches' share by eq. 12 (`switches_sampled`); eq. 12 with the RMS integral of the rest of
  the gate density (1 Hz to 10 GHz); eq. 10 evaluated at 10 Hz (the source's figure 9
  frequency) on the chopped density. `total` = RSS(eq. 1, eq. 2, `switches_sampled`, eq. 10);
  `total_eq12` the same with eq. 12 for eq. 10 (the source's figure-6 form). Temperature
  300.15 K (ngspice's 27 C).

These are predictions, printed beside the spec's current-noise row by the spec check;
the row's measurement is use case 2.

## Predicting your own set-up

One command predicts the op-amp's input current noise for your source, feedback network,
gain, corners, view and temperatures, with what a sensor designer chooses an amplifier by:

    python -m chopflow.predict_noise --block chopper_opamp --source "1Meg || 50p" --rg 20k --gain 10 \
        --corner tt ss ff --temp 27 125 --view schematic [--band 1 1k] [--rf R] [--form long] [--json]
    make predict-noise SOURCE="1Meg || 50p" RG=20k GAIN=10 CORNERS="tt ss ff" TEMPS="27 125"

- **Source** (`--source`): R_S, C_S or R_S || C_S from the common mode to inp. In `R || C` the
  first term is R_S and the second C_S; a term with its unit says what it is (`50pF`,
  `1MegOhm`); a term alone is R_S. The source needs a resistor: the bias current needs a DC
  path and the noise figure a source that makes noise.
- **Network**: R_G (`--rg`) from inn to the common mode and R_F = (gain - 1) R_G, or R_F given
  (`--rf`, one gain). Gain 1 is a follower (out shorted to inn, no R_G). Several gains
  (`--gain 1 2 5 10`) are networks on the same R_G.
- **Corners, temperatures, view**: the spec's corners; -40 to 125 C (the `.temp` of every
  deck and kT of every term); `schematic` (before layout) or `extracted`, once
  `make -C blocks/chopper_opamp extract` has built it. The extracted view's prediction runs on
  the C-only extraction (the layout's parasitic capacitances on nets: C_IN as laid out, 1749
  against 1620 fF at tt), its devices found by their nets (an input switch one card, a
  chopped device its fingers). The RC view's wires are left out of it: a wire's noise read
  at one of its subnodes is not the voltage across C_IN that an edge samples (read so, the
  eq. 10 term came out three times the schematic's). The input paths' 216 Ohm of wiring,
  noisy as the current-noise step plays it on the RC view, joins the switches' own in the
  kT/C an edge samples (played noiseless it would lower the switches' term by 0.53-0.73 dB:
  section "Figures", `input_wires.py`); the C-only view has neither, so its switches' term
  is the switches' alone. The bias current is read on the RC view, as the flow's
  `input_bias_current_pa` row is.
- **Form**: `long` (50 points a decade in `.ac`, 100 in `.noise`, the main job's) by default;
  `short` is CI's (10 and 20). The two differ by about 2 % in the totals.

Each input is checked once, with the project's SI rules, before anything runs; a refusal
names its argument on one line, prints nothing else, and exits 2 (negative or zero values, a
gain below 1, a source with no resistor, an unknown corner, a view not built, a temperature
outside -40 to 125 C, a band outside 1 Hz to f_CHOP/2: `tests/test_predict_noise.py` holds
each). A simulation that fails prints its problems and no figure, and exits 1.

**One function, one answer.** The command calls the prediction step's own function
(`current_noise_prediction.network_terms`, through `predict_corner`) on the same decks: given
the benches' network (`--source "100000 || 1e-10" --rg 10000 --gain 1 2 5 10`) it prints the
flow's figures digit for digit at every gain and corner (`tests/test_predict_noise.py` runs
it against the short sign-off's JSON and compares every value, and holds the decks equal
character for character). `python -m chopflow.current_noise terms` is the source's figure-6
case, eq. 5's full kT/C with both pins held: it says so in its help and output. Given
network (a)'s own inputs below (C_IN, the switches' charge, the rest's RMS integral), it reads
0.1534 pA/rtHz against the op-amp's own 0.1219, 2.0 dB more: eq. 5's 0.1037 where the
switches' share behind 1 MOhm and 180 kOhm is 0.0452.

What each line means, for network (a), R_S = 1 MOhm || C_S = 50 pF, R_G = 20 kOhm, gain 10
(R_F = 180 kOhm), at tt, 27 C, schematic, long form (the run is named under the table):

    input current noise, pA/rtHz at 10 Hz (flat below f_CHOP/2):
        0.0087  shot noise of the switches' channel charge (eq. 1)
        0.0029  kT/C of the switch gates (eq. 2)
        0.0452  the input switches' noise sampled at the gates (eq. 12)
        0.1128  the op-amp's other noise sampled and folded (eq. 10)
        0.1219  the op-amp's own total
        0.0940  your network's noise sampled at the gates
        0.1539  total with your network noisy
        0.1037  (eq. 5, sqrt(4kT G_IN): a case with both pins held, not your circuit's; not in the totals)
    the source's own current noise sqrt(4kT/R_S): 0.1287 pA/rtHz
    input voltage noise at 1000 Hz: 11.64 nV/rtHz (op-amp), 20.83 with your network noisy
    noise figure at the source, 1-1000 Hz: 2.83 dB (op-amp), 3.98 dB (network noisy); at 1000 Hz: 2.83 / 3.98 dB
    input bias current into inp +235.2 pA (inn -231.1): DC error at inp -235.18 uV across R_S

- The first four lines are the terms of "How the prediction for our op-amp uses the module"
  above, computed on your network's `.noise` (the switches' share behind your R_S and R_F,
  the rest of the gate density behind them). `the op-amp's own total` is the figure use
  case 2 measures (network noiseless); `total with your network noisy` adds what your
  resistors' own noise reaches the gates with (section "What a user's network adds").
- `the source's own current noise`: the sensor's thermal current, the reference the op-amp's
  current noise is read against (here the op-amp's own is 0.5 dB under it).
- `input voltage noise`: from the same `.noise`, the output referred to the source's
  open-circuit voltage through the whole loop, less the network's share and less the chopped
  devices' 1/f, which chopping moves to the odd harmonics of f_CHOP (their square-wave-modulated
  density put back, as in eq. 10 above). The network's share is added for the second figure
  (R_G || R_F = 18 kOhm makes 17.3 nV/rtHz of its own).
- `noise figure at the source`: 10 log10((S_src + S_amp) / S_src) over the band (integrated)
  and at the spot frequency, S_src = 4kT Re Z_S and S_amp = i_n^2 |Z_S|^2 + e_n^2 |1 + G_IN Z_S|^2
  (`chopflow.current_noise.noise_figure_db`). The input current divides between Z_S and the
  input's own dynamic conductance G_IN (eq. 4) as the sensor's signal does, so its term keeps
  |Z_S|; the voltage across the pins draws G_IN e_n through Z_S, in phase with e_n. For R || C,
  |Z_S|^2 / Re Z_S = R_S at every frequency, so the current term does not depend on the band:
  behind 1 MOhm the current noise sets the noise figure (i_n^2 R_S / 4kT = 0.90 of the
  source's power, e_n 0.02).
- `input bias current`: the deterministic method's short form (`input_conductance.py`: the
  pin's mean current at zero differential voltage, eight chopped transients a corner) at the
  corner, temperature and view asked; the DC error at inp is -I_B R_S (the current into inp
  flows out of the source).

Network (a) at three corners and two temperatures (the command above; per corner the op-amp's
own total and with the network noisy, pA/rtHz; e_n at 1 kHz; the noise figure over 1 Hz-1 kHz,
op-amp alone / network noisy; the bias current into inp and its DC error across 1 MOhm):

| temp | corner | own total | network noisy | e_n 1 kHz, nV/rtHz | NF, dB | I_B, pA | DC error, uV |
|---|---|---|---|---|---|---|---|
| 27 C | tt | 0.1219 | 0.1539 | 11.64 | 2.83 / 3.98 | +235.2 | -235.2 |
| 27 C | ss | 0.1192 | 0.1510 | 12.02 | 2.74 / 3.89 | +194.0 | -194.0 |
| 27 C | ff | 0.1243 | 0.1565 | 11.33 | 2.91 / 4.06 | +278.4 | -278.4 |
| 125 C | tt | 0.1341 | 0.1684 | 14.63 | 2.66 / 3.74 | +697.7 | -697.7 |
| 125 C | ss | 0.1344 | 0.1674 | 15.17 | 2.68 / 3.72 | +702.2 | -702.2 |
| 125 C | ff | 0.1356 | 0.1707 | 14.18 | 2.70 / 3.80 | +700.4 | -700.4 |

The benches' network (R_S = 100 kOhm || 100 pF, R_G = 10 kOhm) at -40, 27 and 125 C: the
op-amp's own total at each gain, pA/rtHz (with the network noisy at gain 10), the source's
sqrt(4kT/R_S), e_n at 1 kHz at gain 10, C_IN and the bias current into inp:

| temp | corner | gain 1 | gain 2 | gain 5 | gain 10 (noisy network) | sqrt(4kT/R_S) | e_n 1 kHz, nV/rtHz | C_IN, fF | I_B, pA |
|---|---|---|---|---|---|---|---|---|---|
| -40 C | tt | 0.1332 | 0.1000 | 0.0926 | 0.0915 (0.1213) | 0.3588 | 9.50 | 1729.1 | +196.1 |
| -40 C | ss | 0.1339 | 0.0982 | 0.0892 | 0.0876 (0.1169) | 0.3588 | 9.83 | 1728.3 | +155.4 |
| -40 C | ff | 0.1329 | 0.1020 | 0.0960 | 0.0953 (0.1254) | 0.3588 | 9.23 | 1730.1 | +242.2 |
| 27 C | tt | 0.1522 | 0.1145 | 0.1085 | 0.1082 (0.1393) | 0.4071 | 11.50 | 1620.3 | +235.2 |
| 27 C | ss | 0.1529 | 0.1135 | 0.1065 | 0.1060 (0.1363) | 0.4071 | 11.88 | 1621.9 | +194.0 |
| 27 C | ff | 0.1517 | 0.1157 | 0.1105 | 0.1104 (0.1422) | 0.4071 | 11.19 | 1619.4 | +278.4 |
| 125 C | tt | 0.1908 | 0.1304 | 0.1194 | 0.1187 (0.1515) | 0.4689 | 14.58 | 1529.8 | +697.7 |
| 125 C | ss | 0.1933 | 0.1316 | 0.1200 | 0.1191 (0.1500) | 0.4689 | 15.14 | 1539.3 | +702.2 |
| 125 C | ff | 0.1895 | 0.1305 | 0.1204 | 0.1199 (0.1540) | 0.4689 | 14.12 | 1525.8 | +700.4 |

From -40 to 125 C the totals rise 30 % (gain 10) to 43 % (gain 1) where sqrt(T) rises 31 %,
and C_IN falls 12 %; why the gain-1 total rises more than sqrt(T) is not studied here. The
bias current into inp triples from 27 to 125 C (at tt +698 pA into inp, -588 pA into inn);
its cause at temperature is not studied here either. These figures are predictions from the
schematic; the measurement tracks them at 27 C (use case 2, and the two user networks below);
no bench measures at -40 or 125 C.

Run: the commands above at 5680a83, long form (the command's default), schematic view, 27 and
125 C for network (a); for the benches' network `--source "100k || 100p" --rg 10k --gain 1 2 5 10
--corner tt ss ff --temp -40 27 125`.

### Proven on networks the benches do not use

The current-noise step measures the op-amp's own current noise (the bench's engine, its
played records, the network noiseless, the same estimator over 20-100 kHz) on two users'
networks, `current_noise_bench.USER_NETWORKS`, and compares each with the prediction step's
figure for the same network (`current_noise_prediction.USER_NETWORKS`, the same objects):
(a) R_S = 1 MOhm || 50 pF, R_G = 20 kOhm, gain 10; (b) R_S = 10 kOhm, no C_S, R_G = 2 kOhm,
gain 5. They are report rows (`current_noise_tracking_1meg_50p_g10_db`,
`current_noise_tracking_10k_g5_db`); the step fails where either lies beyond
`current_noise_tracking_db`'s 3 dB, and says so where it lies outside its record's own 95 %
interval. CI measures them at tt on the schematic (one record each, 130 periods); the main
job at tt, ss and ff on both views (160 periods). The loop check holds each network's load
(R_F + R_G: 200 kOhm and 10 kOhm) against `gbw_hz` and `phase_margin_deg` as it holds the
gains': at 10 kOhm the open loop reads 3.45-3.51 MHz and 85-87 deg (schematic, tt/ss/ff).

| network | where | measured, pA/rtHz | predicted | difference | record's 95 % |
|---|---|---|---|---|---|
| (a) 1 MOhm \|\| 50 pF, gain 10 | CI, tt, schematic, 130 periods (`.ci/run` at 5680a83) | 0.1166 | 0.1220 | -0.39 dB | -1.07/+1.05 dB |
| (b) 10 kOhm, gain 5 | the same | 0.0827 | 0.0939 | **-1.10 dB** | -1.07/+1.05 dB |
| (a) | the main job's record, tt, schematic, 160 periods (its bench functions run alone at 5680a83) | 0.1208 | 0.1219 | -0.08 dB | -0.89/+0.96 dB |
| (b) | the same | 0.0818 | 0.0939 | **-1.20 dB** | -0.89/+0.96 dB |

Both track within the specification's 3 dB; (b) reads outside its record's interval, low, in
both forms (bold), and the step says so. The main job's figures at ss and ff and on the RC
view are in its build (`build/chopper_opamp/current_noise_<view>.json`, `user_networks` and the
two rows); they are not copied here from a run this document was not written after.

**Which term (b)'s difference lies in.** Network (b) reads under its prediction, outside its
record's interval; (a) does not. Each network played three ways at tt on the schematic (400
periods, chunk 1: a draw apart from the step's records; `tests/cases/current_noise/
make_user_network_split.py`, its output `user_network_split_tt_400p.json` beside it, 95 %
within -0.75/+0.62 dB):

| network | played | measured, pA/rtHz | predicted (term) | difference |
|---|---|---|---|---|
| (a) 1 MOhm \|\| 50 pF, gain 10 | the input switches alone | 0.0455 | 0.0452 (switches' share sampled, eq. 12) | +0.06 dB |
| (a) | all but the switches | 0.1113 | 0.1133 (eq. 1, 2 and eq. 10 on the rest) | -0.16 dB |
| (a) | all | 0.1209 | 0.1220 (the op-amp's own total) | -0.08 dB |
| (b) 10 kOhm, gain 5 | the input switches alone | 0.0460 | 0.0472 | -0.24 dB |
| (b) | all but the switches | 0.0616 | 0.0811 | **-2.39 dB** |
| (b) | all | 0.0757 | 0.0939 | -1.86 dB |

(Run at 5680a83 on the short sign-off's prediction, schematic.)

The switches' term agrees on both networks; (b)'s difference is in the eq. 10 term, the
op-amp's other noise at the gates sampled and folded. Behind (a), C_S holds inp at high
frequencies, and the gate density `.noise` gives with the switches held on is the voltage an
edge leaves across C_IN. Behind (b) nothing holds inp above 1/(2 pi R_S C_pin): our reading
(not shown here) is that the pin then follows part of the gates' wideband noise through the
on switch, so that part moves no charge through R_S at the edge, and the static density
counts it. The module does not model this: for a source with no capacitor, or one whose
impedance stays high above f_CHOP, the eq. 10 term is an upper bound (2.4 dB over the
measured share at tt for (b), 1.9 dB in the total on this draw), and the tracking holds
within the specification's 3 dB on both networks.

**The noise figure, cross-checked** (main job, tt, schematic): network (a)'s two records of
1000 periods at the same seeds, R_S noiseless and R_S noisy (its 4kT/R_S played from a seed
of its own), read the noise figure at the output over the bins of 19-101 kHz (2 kHz bins,
100-period segments: the rows' 10 kHz bins let R_S's much larger density below 20 kHz leak
in through the Hann window and read 0.6-1.6 dB low): S_total of the noisy record over S_source
of the two records' difference. At tt on the schematic the pair reads 5.80 dB against the
prediction's 5.47 dB, +0.32 dB (the main job's pair, its bench functions run alone at 5680a83,
1000 periods each, 678 CPU s a record on a loaded machine). Taken apart at the output, R_S's
share reads 0.46 dB above 4kT Re Z_S times the closed-loop gain's square and the op-amp's 0.9
dB above its prediction (11.8 nV/rtHz of e_n and 0.122 pA/rtHz of i_n over the band); the
first is the draw of R_S's record (its 95 % about +-0.4 dB), the second is not traced here. The
limit is 0.5 dB; the pair's own 95 % interval at 1000 periods is about +-0.6 dB (the step
prints it), so the check is as wide as its record's scatter: 4000 periods would give about
+-0.33 dB, or R_S's share could be taken from its known played record rather than from the
difference (+-0.31 dB at 1000 periods on synthetic pairs); neither is done here.

## Use case 2: the current noise measured on our op-amp

`blocks/chopper_opamp/current_noise_bench.py`, flow steps `current_noise_schematic` and
`current_noise_extracted`. The bench is the shared closed-loop bench (`bench_closed_loop.spice`)
with its input drive filled in: inp from the common mode through R_S = 100 kOhm in parallel
with C_S = 100 pF (the spec's `current_noise_source`), the loop at gains 1, 2, 5 and 10 (gain 1
as Kusuda's figure 7: R_G open, R_F shorted), the project's clock phases, the 10 pF load.
Every noise of the op-amp is played from fixed-seed records (`chopflow/noise_sources.py`,
"Chopped noise in ngspice: how the project measures it"), its devices as sized from `.noise`
once per corner (a device's density does not depend on the loop's gain: the operating point
is the same at every gain). The feedback network and R_S play no noise: the figure is the
op-amp's own current noise. R_S's noise would only add to the current the bench reads (below,
why eq. 13's way around it does not serve in simulation); the network's is the user's, and
use case 1 gives what it adds (below, "What a user's network adds").

### The feedback network

The closed-loop benches' own network: R_G = 10 kOhm, R_F = (G - 1) R_G (`benches.feedback`,
noiseless), so the output sees 20, 50 and 100 kOhm at gains 2, 5 and 10, as a user's
network would load it, and inn sees R_F || R_G (5, 8 and 9 kOhm). Before 652920f the bench used
R_G = 100 Ohm to keep the network's own noise small; that put 200 Ohm on the output at gain 2
and 1 kOhm at gain 10, and the open loop so loaded kept a third to a thirteenth of its GBW
(tt, schematic: 123.0 dB / 4.17 MHz / 79.8 deg unloaded; 1 kOhm 78.5 dB / 1.20 MHz; 200 Ohm
64.6 dB / 0.32 MHz): gains 2, 5 and 10 then measured a crippled amplifier, read alike, and the
rise row compared the unloaded follower with a loaded amplifier.

Every run checks each gain's loop (`loop_check`): the flow's open-loop bench with the network
as its load on the output to the common mode (none at gain 1: the output drives inn), its DC
gain, GBW and phase margin in the worse phase, judged against the specification's `gbw_hz`
and `phase_margin_deg` limits; a gain that misses fails the step. CI's short form on the
schematic, run not recorded (read before a3ff1dc was committed, on code no commit is known to
hold; the main job's long form at 652920f gives the loop at tt under "Figures"):

| gain | load on the output | open-loop gain | GBW | phase margin |
|---|---|---|---|---|
| 1 | none (inn) | 123.0 dB | 4.26 MHz (ss 4.22, ff 4.30) | 79.3 deg (ss 78.1, ff 80.2) |
| 2 | 20 kOhm | 103.6 dB | 3.85 MHz (ss 3.81, ff 3.88) | 83.3 deg (ss 82.2, ff 84.2) |
| 5 | 50 kOhm | 110.3 dB | 4.09 MHz (ss 4.04, ff 4.13) | 81.0 deg (ss 79.9, ff 81.9) |
| 10 | 100 kOhm | 114.5 dB | 4.17 MHz (ss 4.13, ff 4.22) | 80.2 deg (ss 79.0, ff 81.1) |

Against 2 MHz and 55 deg every gain keeps 90 % of the unloaded GBW and more than 23 deg of
margin. No DC flows in the network (out and inn sit at the common mode).

### What the edges sample of the switches' noise

With the network at 10 kOhm the prediction as it stood (eq. 5 for the switches) read 0.140
pA/rtHz at gain 10 against a measured 0.104, a 2.6 dB miss, and the measurement hardly moved
from the 100 Ohm network's. Played apart on the bench (tt, gain 10, R_G = 10 kOhm noiseless,
130-period records, the short form's length, run by hand on parts of the noise with 652920f's
bench code; the command is not recorded). The first three rows play sets that 652920f's code
has (`PLAYED`: all, switches, others). The tail-alone and pair-alone rows played sets that no
commit holds: the code that made them is not kept, and they cannot be made again from the
repository. In the predicted column 0.108 is the gain-10 total under "Figures" (the main job's
long form at 652920f); the shares beside it: run not recorded.

| played | measured | predicted |
|---|---|---|
| everything | 0.1039 pA/rtHz | 0.108 (the total below) |
| the input switches alone | 0.0548 | eq. 5: 0.1037; the switches' share at the gates by eq. 12: 0.0546 |
| every device but the switches | 0.0857 | eq. 12 on the rest: 0.093 |
| the tail source alone | 0.0465 | 0.059 (its 41 uV at the gates) |
| the pair alone | 0.0561 | 0.064 (its 44 uV) |

So the sampled term of the other devices was right within the records' scatter (-0.7 dB), and
eq. 5 was what the network threw off: behind a noiseless 9 kOhm, inn's switch samples
kT/C x R_on / (R_on + R) of its noise, not kT/C (above, "Eq. 5 as sampled kT/C"), and inp's
switch, whose gate swaps to inn's side, shares C_IN with it. The static `.noise` already
shows what reaches the gates: the input switches' share of the gate density is 37.7 uV RMS
at gain 10 with R_G = 10 kOhm, and eq. 12 on it gives 0.0546 pA/rtHz against the 0.0548
measured; with R_G = 100 Ohm it was 66 uV, 0.0956 against the 0.100 measured then (and eq. 5's
0.1037: the pins nearly held). The prediction now samples that share (`switches_sampled`)
where it used eq. 5; eq. 5 stays printed (`gin`) as the bound for held pins.

Each run measures the switches alone at gain 10 (to 85c4689 a 300-period record over 20-100 kHz,
95 % within -0.72/+0.68 dB; since then 280 periods over 20-170 kHz, where the switches' edge
charge is white (section "The measurement"), -0.58/+0.56 dB; the main job at every corner, CI's
short form at tt alone, `benches.SHORT_FORM_CORNERS`) and holds them to `switches_sampled` within
1.5 dB (`switches_alone_problems`): the main job's long form at 652920f (the schematic's run under
"Figures") read 0.0525 / 0.0552 / 0.0499 against 0.0545 / 0.0575 / 0.0516 (tt/ss/ff: -0.32,
-0.35, -0.29 dB), and CI's short form at a3ff1dc read the same 0.0525 at tt.

### What a user's network adds

The figure is the op-amp's own current noise; a user's resistors make noise of their own,
which reaches the gates and is sampled like the rest. The prediction runs its `.noise` with
the network noisy and gives its share apart:

    i_user^2 = i_total^2 + (2 C_IN sqrt(f_CHOP) e_net,RMS)^2

with e_net,RMS the RMS integral of the network's share of the gate density
(`network_sampled` = 2 C_IN sqrt(f_CHOP) e_net,RMS; `total_noisy_network` the sum). For a
resistive network at one pin, in series with that pin's switch, the switch's and the
network's shares together are the whole kT/C of that side, so a noisy network brings the
switches' term back to eq. 5: at gain 10 (tt) `switches_sampled` 0.0545 and `network_sampled`
0.0878 give 0.103 pA/rtHz together, eq. 5's 0.1037, and the user's total is 0.140 against the
op-amp's own 0.108. At gain 1 there is no network (0.152 either way). Another
network is predicted with one command (section "Predicting your own set-up"): the same three
shares come out.

### What the switches' noise needs that the voltage-noise bench did not

What an edge moves into the input is the switch's thermal noise sampled on C_IN (eq. 5):
its bandwidth is 1/(2 pi R_on C_IN), about 53 MHz here (R_on 1.86 kOhm from the sizing, 1.62 pF).
Two things follow.

- **The noise must follow the switch as it opens.** The voltage-noise engine plays each device
  at its phase's density until the clock crosses half the supply. For a switch that is wrong
  twice over: during the 5 ns fall its conductance (and its noise, 4kT g) collapses long before
  mid-supply, and a Norton current still played into a switch that has opened charges the gate
  it has just left. The bench sizes the input switches at eleven clock levels through the fall
  (1.8 V down to 1.0 V: 8.9, 5.6, 3.6, 1.7, 0.94, 0.45, 0.18, 0.07, 0.02, 0.006, 0 x 1e-24 A^2/Hz
  at tt) and interpolates each sample's density in the clock's voltage (`ns.ClockStates`).
- **The step must resolve R_on C_IN where the switch opens.** Each record has a 20 ns step (5 ns
  to 85c4689; on 1500-period records at tt with the windows' draw the same, 20 ns reads gain 10
  -0.07 dB and gain 1 -0.01 dB against 5 ns, for two thirds of the CPU:
  `tests/cases/current_noise/coarse_step_tt_1500p.json`) and,
  around each falling edge (20 ns before it, the 5 ns edge, 3 ns after), a 0.25 ns step
  (`ns.EdgeWindows`; a PWL source with a corner at every window sample makes the simulator
  step on them, as a filesource sets no breakpoint). The white noise on this grid has
  variance S/(2 h) per sample with h half the span to its neighbours, so any span's integral
  has its white-noise variance.

The time-step study (the long form's, tt, gain 10, the switches' noise alone, 300 periods to
85c4689 and 100 since, one draw nested at the finest step so that only the step differs; the
main job's run of 652920f on the 10 kOhm network):

| window step | 2 ns | 1 ns | 0.5 ns | 0.25 ns (the flow's) | 0.125 ns |
|---|---|---|---|---|---|
| current noise, pA/rtHz | 0.0634 | 0.0565 | 0.0573 | 0.0572 | 0.0569 |
| against 0.125 ns | +0.94 dB | -0.06 dB | +0.06 dB | +0.04 dB | - |
| CPU s a period | 0.23 | 0.24 | 0.27 | 0.40 | 0.63 |

With the noise following the conductance and the windows, every window step from 1 ns down
has converged within 0.1 dB (2 ns reads 0.9 dB high; on the 100 Ohm network every step had
converged within 0.2 dB, 0.0942 to 0.0923 pA/rtHz); the flow keeps 0.25 ns. (The samples sit at the middle of each fine
step: on the clock's corners, the grid repeated every period and the clock's own breakpoints
drifted by rounding into a pair attoseconds apart, and the long form's transient stopped after
392 periods.) Before either (the voltage-noise engine's
gating, a uniform step, the current read through a zero-volt source) the same term read
0.132, 0.106, 0.095 and 0.096 pA/rtHz at 5, 2.5, 1 and 0.5 ns, for 0.4-4.6 CPU s a period.
CI holds the flow's window step against half of it within 0.5 dB
(`tests/test_current_noise_planted.py`).

### The measurement

The current the input draws through R_S || C_S: its far end sits at the common mode, so its
charge is C_S (v_cm - v_inp) plus the integral of R_S's current (v_cm - v_inp)/R_S, read from
v(inp) (a state of the circuit, smooth), differenced on a grid of 50 points a period. A
zero-volt source in series with the network read the same current 0.7 dB high at tt and ss and
1.8 dB high at ff, and left a floor of 0.012 pA/rtHz with every record zeroed, against 2e-5
from v(inp): its current is a train of spikes at the edges, and integrating it over the
simulator's points misses their shape. The Welch density (Hann, 50 % overlap, 20-period
segments, 10 kHz bins) is averaged over 20-100 kHz (`BAND_HZ`, nine bins), where the sampled
current is flat. On 1000-period records at every gain (tt,
schematic, 652920f's bench code, one draw; `tests/cases/current_noise/long_densities_tt_1000p.json`
holds them):

| band | gain 1 | gain 2 | gain 5 | gain 10 |
|---|---|---|---|---|
| 5-20 kHz (100-period segments) | 0.1386 | 0.1038 | 0.0971 | 0.0967 |
| 10-90 kHz (the band before) | 0.1472 | 0.1101 | 0.1029 | 0.1022 |
| 20-90 kHz | 0.1492 | 0.1120 | 0.1047 | 0.1038 |
| 90-130 kHz | 0.1618 | 0.1156 | 0.1061 | 0.1052 |
| 20-130 kHz | 0.1547 | 0.1132 | 0.1049 | 0.1040 |

- **Below 20 kHz** the 10 kHz bin reads about 25 % low in power (Hann and the mean removed
  in each segment), and below the source's 16 kHz corner the input's own dynamic conductance
  shunts part of its current: the current noise splits between R_S and 1/G_IN, so the current
  through R_S || C_S is the source's over 1 + G_IN R_S (5-20 kHz reads 0.5 dB under 20-90 kHz
  at every gain). Above the corner C_S carries all of it.
- **Above about 100 kHz** the density rises toward f_CHOP (90-130 kHz +0.7 dB at gain 1, +0.1
  at gain 10; +1 to +1.5 dB near 170 kHz): 20-130 kHz would move gain 1 by +0.3 dB, the whole
  half-width of the long form's interval.

What the band's edges do, held to those records by the tests (the band's flatness on the long
records): less its top or its bottom bin, the band reads every gain within a quarter of the
long form's 95 % width (0.19 dB; the edge bins move it by at most 0.11 dB); one bin more at
either end moves gain 1 by -0.11 dB (10-100 kHz) or +0.15 dB (20-110 kHz), also under that
quarter. So the flatness test alone would allow one more bin either side: the band is not
widened because each such bin carries a bias of known sign (the 10 kHz bin 25 % low in power,
the 110 kHz bin on the rise toward f_CHOP) for one bin in ten more, about 5 % off the record's
length for the same interval. The test that a bin more moves gain 1 by more than the quarter
fails on the records and stays in as a listed miss. So a wider band buys no useful shortening
of the records here; CI affords every gain by sizing once per corner
(three sizings where there were four) and by what the network saved: the records run at 0.36
CPU s a period on the schematic, against 0.72-0.79 with the 100 Ohm network.

**The switches' records read a wider band.** With only the switches' noise played (alone, or
with the network's: gain 10, the two cross-checks and the time-step study) the current is a
charge at each edge and nothing else, white up to near f_CHOP. On one 600-period record of each
at tt on the schematic (`tests/cases/current_noise/switches_densities_tt_600p.json`, made at
228b58a) 20-170 kHz reads +0.11 dB (switches alone) and +0.15 dB (with the network) against
20-100 kHz, within a quarter of that record's 95 % width. Sixteen bins where nine were: 160
periods gave the switches-alone records -0.71/+0.72 dB, which 300 gave over 20-100 kHz; they
run 280 now (-0.58/+0.56 dB: the RC view reads them about 1 dB above use case 1's
term, its wires and larger C_IN, so the check's 1.5 dB leaves them half a dB)
(`SWITCHES_BAND_HZ`; the tests hold the flatness, the interval, and that twenty periods fewer
would miss it). The band stops three bins short of f_CHOP: on the RC view the input current
holds a line at f_CHOP (the two phases' edges draw unequal charge), which the Hann window
spreads 16-23 dB over the 190-210 kHz bins (main job at 9cfa614, whose band reached 190 kHz
and read the RC view's switches 7 dB high).

**Statistics.** A fixed-seed Monte Carlo of this estimator on synthetic records of known
current noise (a Gaussian charge at every edge, 400 trials; `estimator_interval_db`): the CI
form (130 periods, 12 segments x 9 bins) reads within -1.07/+1.05 dB of the density 95 % of the
time, the switches-alone records (280 periods over 20-170 kHz) within -0.58/+0.56 dB, the sign-off
form within -0.89/+0.96 dB on 160 periods (the RC view; 400 to 85c4689, -0.75/+0.62) and
-0.39/+0.39 dB on 1000 (the schematic, whose records serve eq. 13 too). What each needs: the
README's section "The main job's budget". The rise row subtracts the upper end of the
difference of two such estimates.

### The source's own method (eq. 13)

Kusuda reads the current noise from two output densities, e_OUT_RS with R_S in and e_OUT with
R_S shorted (section V, eq. 13 and 14). In the main job every schematic record has such a twin:
the same netlist copy, the same record files (the seeds do not depend on the source network),
R_S and C_S replaced by a short (`source_network("shorted")`). The R_S-in record is the one the
direct reading uses, so one simulation serves both methods.

- **R_S is noiseless.** With R_S's noise played, the output with R_S in holds R_S's 40.7 nV/rtHz
  against the current noise's 8.8 nV/rtHz at gain 10 (i R_S): eq. 13 subtracts two densities
  whose difference is a twentieth of either. A fixed-seed Monte Carlo of eq. 13 on synthetic
  output records (`paper_method_interval_db`: R_S's noise, the current noise, and the op-amp's
  11.2 nV/rtHz drawn alike in both records; 500 Hz - 4 kHz, 4 ms segments) reads gain 10 within
  -5.0/+2.6 dB from 1 s of record; from 25 ms it has no answer in a third of the draws. About
  6 s of record at the step eq. 5 needs is about 10^6 CPU s a case. So R_S plays no noise, and
  eq. 13's 4kTR_S term is not subtracted (`rs_noise=False`).
- **The form.** Eq. 13 bin by bin, with R_S || C_S's impedance where the printed form has R_S
  (`chopflow.current_noise.extract_current_noise_spectrum`: i^2 = ((S_RS - S)/G_TOT^2 - 4kT Re
  Z_S)/|Z_S|^2; with C_S = 0 it is eq. 13 squared), G_TOT = 1 + R_F/R_G (eq. 14, no post gain),
  averaged over 2-40 kHz of Welch densities with 100-period (0.5 ms, 2 kHz) segments: 20 bins,
  19 segments on a 1000-period record. Dividing by |Z_S| rather than R_S lets the band reach
  past the 16 kHz corner (the printed form reads 3 dB low there, the source's figure 8's
  roll-off), so the record holds more bins: by the same Monte Carlo with R_S noiseless, 1000
  periods read gain 10 (0.097 pA/rtHz, 11.5 nV/rtHz) within -2.9/+1.8 dB over 2-40 kHz against
  -3.1/+1.9 over 1-12 kHz with 1 ms segments (200 trials each).
- **The same seeds split what eq. 13 reads.** With one draw in both records, their difference
  is the current's share alone, G Z_S i; eq. 13's difference of densities holds that and
  2 Re(S_iv)/|Z_S|^2 beside it, the current's correlation with the op-amp's own input voltage
  noise, which eq. 13's root-sum-square subtraction takes to be zero (Kusuda, section V: the
  current noise comes mainly from noise folded from higher frequencies, and so is taken to be
  uncorrelated with the voltage noise). The step reads both (`paper_reading`: `difference_pa`, `correlated_pa2`) and checks
  that the difference reads the direct current on the same bins within 0.5 dB
  (`SPLIT_TOLERANCE_DB`): the output and the input see one current.
- **Where it runs.** The main job, on the schematic, every case (every gain at tt, gain 10 at
  ss and ff), 1000-period records: a pair costs about 1,470 CPU s (0.73 CPU s a period). Not on
  the RC view (5.3 CPU s a period: about 10,600 CPU s a pair), not in CI (on 130 periods eq. 13
  has no answer in one draw in nine; the row's cells stand in `short_form_skips`). CI
  runs eq. 13 on the planted known current (below), which its short records read well. The
  voltage-noise row's gain-10 record is not this circuit (R_G = 10 kOhm, its network
  noiseless, a 200 ns step with no edge windows, the switches' noise gated at mid-supply), so
  no record of it serves as eq. 13's shorted twin.

**Eq. 13 against the direct reading** (`current_noise_methods_db`, limit 1.5 dB; main job,
long form, schematic, 1000-period records on the 10 kOhm network, the run of 652920f named under
Figures):

| case | direct (20-100 kHz) | eq. 13 (2-40 kHz) | eq. 13 - direct | records' difference / direct, same bins | correlated term |
|---|---|---|---|---|---|
| gain 1, tt | 0.1508 | 0.1753 | +1.31 dB | 0.1373 / 0.1380 (-0.04 dB) | +0.0119 pA^2/Hz |
| gain 2, tt | 0.1122 | 0.1338 | +1.53 dB | 0.1060 / 0.1064 (-0.03 dB) | +0.0067 |
| gain 5, tt | 0.1047 | 0.1293 | +1.84 dB | 0.1003 / 0.1006 (-0.03 dB) | +0.0067 |
| gain 10, tt | 0.1039 | 0.1290 | +1.88 dB | 0.0996 / 0.1001 (-0.04 dB) | +0.0067 |
| gain 10, ss | 0.1017 | 0.1265 | +1.90 dB | 0.0974 / 0.0980 (-0.05 dB) | +0.0065 |
| gain 10, ff | 0.1063 | 0.1309 | +1.81 dB | 0.1013 / 0.1019 (-0.05 dB) | +0.0069 |

The row misses at every corner (tt 1.88 dB, ss 1.90, ff 1.81), and stands in the unmet list.
On the 100 Ohm network before (13c6c58) it read 1.53-1.74 dB; the correlated term grew with the
op-amp's own sampled noise behind inn's 9 kOhm. Every case above plays the same draws (chunk
0's seeds), so their agreement is not six proofs. The study of the correlated term below ran on
the 100 Ohm network and was not run again on this one. Four more draws at tt, gain 10 (chunks 1-4, 1000 periods each: `python -m
blocks.chopper_opamp.current_noise_bench --out DIR --chunks 1 2 3 4` at 879f34b) read eq. 13
+2.10, +1.31, +3.14 and +1.57 dB over the direct, the correlated term +0.0052, +0.0047, +0.0090
and +0.0041 pA^2/Hz, the coherence of the current's share with the output's voltage noise
0.10-0.18 (two independent records: about 1/19, 0.05): five draws of five positive, mean
+0.0057 with a standard error of 0.0009. Against the current's own 0.0080-0.0098 pA^2/Hz on
those bins that is +2 dB, the miss eq. 13 makes in expectation; its own 95 % interval, -2.9/+1.7 dB, makes one
draw's figure scatter about it. The records' difference reads 0.05-0.26 dB under the direct on
the same bins in every draw (not traced; inside the split's 0.5 dB).

Where the correlation comes from (tt, gain 10, 1000 periods, chunk 0's draw, the same command
with `--chunks 0 --played switches` and `--played others` at 879f34b): with only the input
switches' noise played, eq. 13 reads 0.098 against the direct 0.091 pA/rtHz on the same bins,
the correlated term is +0.0018 pA^2/Hz and the coherence 0.12: a switch's thermal noise is both
the voltage in series with the input while it conducts and the charge sampled on C_IN when
it opens (eq. 5). With every source but the switches, the direct current is only 0.016 pA/rtHz,
and coherent with the output noise (0.30 over 2-40 kHz, against the 0.05 two independent
records would show): the chopper's C_IN is charged to the inputs' noise voltage and swapped at
each edge, a current of about 1.8 uS times the input-referred 8.7 nV/rtHz (eq. 3's 2 C_IN f_CHOP
is 0.65 uS; the factor was not traced); its correlated term is +0.0012 pA^2/Hz. The two shares
and their cross terms make the +0.0054 of the whole. So for our amplifier eq. 13 reads the current noise a user behind
100 kOhm sees at the output (the current and its correlation together, about 0.12 pA/rtHz at
gain 10), and the direct reading the current itself (0.098); both lie well inside the gain-10
row's 0.3 pA/rtHz. The prediction (use case 1) has no correlation term: it tracks the direct
reading.

### Figures

pA/rtHz over 20-100 kHz; the prediction is use case 1's on the schematic with the same circuit
and network (noiseless in the bench: the op-amp's own current noise). Main job: `make signoff`
on a clean clone of 32e2819, six cores (taskset), a CI run on the other two part of the time:
the schematic's 1000-period records (one record serving the direct reading and eq. 13; 95 %
within -0.39/+0.39 dB), the RC view's 400-period records (the input paths' wires played; 95 %
within -0.75/+0.62 dB); the two current-noise steps took 7,463 and 7,393 s of shared wall
time. CI: the short form on the schematic (130-period records, 95 % within -1.07/+1.05 dB), the
clean-clone CI run of 32e2819 (the same figures as at a3ff1dc and 2777fb1). The clean-clone CI
run of 0f6e743 (`CI=true`, empty HOME, two cores by taskset) read the same figures, passed, and
took 1,586 s (signoff-short about 1,050 s, pytest 507 s in two processes).

| | predicted | schematic (long) | RC view (long) | schematic (CI) | loop with the network (tt): GBW, phase margin |
|---|---|---|---|---|---|
| gain 1, tt | 0.1522 | 0.1508 (-0.08 dB) | 0.1465 (-0.33 dB) | 0.1526 | 4.25 MHz, 79.4 deg (RC view 4.15, 74.9) |
| gain 2, tt | 0.1145 | 0.1122 (-0.18 dB) | 0.1093 (-0.40 dB) | 0.1170 | 3.84 MHz, 83.3 deg (3.78, 79.6) |
| gain 5, tt | 0.1085 | 0.1047 (-0.31 dB) | 0.0990 (-0.80 dB) | 0.1084 | 4.08 MHz, 81.1 deg (4.00, 76.9) |
| gain 10, tt | 0.1082 | 0.1039 (-0.35 dB) | 0.0968 (-0.97 dB) | 0.1070 | 4.17 MHz, 80.2 deg (4.07, 75.9) |
| gain 10, ss | 0.1060 | 0.1017 | 0.0960 | 0.1040 | 4.12 MHz, 79.1 deg (4.03, 74.6) |
| gain 10, ff | 0.1104 | 0.1063 | 0.0977 | 0.1098 | 4.21 MHz, 81.1 deg (4.12, 76.9) |
| `current_noise_tracking_db` (<= 3), gains 1, 2, 5, 10 | | 0.35 dB | 0.97 dB | 0.17 dB | |
| `current_noise_gain_rise_db` (> 0) | | 2.67 dB | 2.75 dB | 1.79 dB | |
| `current_noise_methods_db` (<= 1.5) | | tt 1.88, ss 1.90, ff 1.81 dB: misses (above) | not run | not run | |
| switches alone, gain 10, tt / ss / ff (against `switches_sampled` 0.0545 / 0.0575 / 0.0516) | | 0.0525 / 0.0552 / 0.0499 | 0.0609 / 0.0631 / 0.0592 | 0.0525 (tt) | |
| switches with the network's noise, tt / ss / ff (sqrt(4kT G_IN): schematic 0.1019, RC view 0.1064) | | 0.0966 / 0.0972 / 0.0963 | 0.0974 / 0.0976 / 0.0965 | 0.0966 (tt) | |

The schematic's long figures are those the steps run at 652920f read (the same seeds and
records). The RC view's all-noise figures read 0.6-0.9 dB under those of the run at 72c8f55
(0.1577 / 0.1212 / 0.1091 / 0.1060 at gains 1 / 2 / 5 / 10, tt, a step run from Python), its
switches alone 0.2-0.3 dB over; what moved them between 72c8f55 and 32e2819 (the RC view's
played and quiet wires were reworked at a3ff1dc) was not traced in the run that made these
figures. Both readings pass every row they are judged by.

(The prediction's figures here are the long form's `.noise` sweep, within 0.001 pA/rtHz of the
short form's.) The gain-10 row (limit 0.3 pA/rtHz) passes with 64-68 % margin at every corner and
view. The current noise rises as the gain falls, as Kusuda's figure 9 has it, and gains 2, 5 and
10 now read apart as the prediction says (0.112 / 0.105 / 0.104 on the schematic): at gain 1 the
op-amp's own wideband noise reaches inn unattenuated (the sampled term 0.118 pA/rtHz), at gain 10
through the network (0.093), and the switches' term falls from 0.096 to 0.055 as inn's resistance
rises from none to 9 kOhm.

The RC view reads 0.3-1.0 dB under the prediction and its switches alone 0.7 dB over the
schematic's: the input paths' 216 Ohm of wiring plays its noise in series with each switch
(0.53-0.73 dB of the switches' term, `input_wires.py`; on the copy the bench plays, the wires
left quiet leave out 0.000 dB against the 0.137 dB allowed, a tenth of the long form's
interval). The switches with the network's noise read 0.0974 / 0.0976 / 0.0965 against the RC
view's sqrt(4kT G_IN), 0.1064 (G_IN 0.6836 / 0.6844 / 0.6833 uS: -0.77 / -0.75 / -0.85 dB), and
on the schematic 0.0966 / 0.0972 / 0.0963 against 0.1019 (G_IN 0.6269 / 0.6267 / 0.6267 uS:
-0.46 / -0.41 / -0.49 dB); limit 1 dB, every corner and view (main job at 32e2819,
`tests/test_input_conductance.py` run on its build).

The plots: the step's `current_noise_<view>.png` (the current noise against gain beside the
prediction, as Kusuda's figure 9, section V; the input current's density against frequency;
eq. 13's two output densities) is drawn by the main job alone, and the prediction step's
`current_noise_prediction.png` (the terms and their total against gain, as Kusuda's figure 6,
section IV) by every run of that step. The main job at 32e2819 drew both views' gain plots
(`build/chopper_opamp/current_noise_schematic.png`, `current_noise_extracted.png`); no plot is
kept in the repository and no figure here rests on one.

CPU: 0.36-0.43 CPU s a period on the schematic (about 50 s a CI record of 140 periods, about 400 s
a long record), 2.4-3.0 s on the RC view (about 1,200 s a long record); on the 100 Ohm network the
schematic took 0.72-0.79 and the RC view 5.2-5.3. The time-step study's switches-alone records
took 0.23-0.63.

**Long records and the breakpoint source.** A 1000-period record stopped after 782-785 periods
("timestep too small" on a clock source) until the breakpoint source's repeat moved off the
period's boundary: ngspice's pulse corner of phase 1's rise (td + tr + pw + k per) and the PWL's
repeated corner at k per drifted by rounding into a pair about 1e-21 s apart. The PWL now
repeats from its first window sample (`ns.breakpoint_card`); every 1000-period record since ran
through, and the time-step study's five figures are unchanged to four digits.

### Bench checks (CI, `tests/test_current_noise_planted.py`)

Not faults a row catches by a miss: copies, or parts played, that the bench must read as the
physics says (`kind: bench_check` in the specification's `planted_faults`; a failed one is a
broken bench and stands in the unmet list's faults group with its kind). Each replays the flow's
own tt sizing table and its gain-10 record (same seeds, same length):

| check | patch | result (tt, schematic) | asked |
|---|---|---|---|
| records zeroed | every device record x 0 (a 40-period record) | 8.9e-7 pA/rtHz, 101.6 dB under the figure | >= 20 dB, and above zero (exactly zero: the bench read no current) |
| switches alone | the step's own record of the input switches' noise alone (300 periods) | 0.0525 against `switches_sampled` 0.0545 pA/rtHz (-0.33 dB) | +-1.5 dB |
| pair twice as wide | the pair's W 240 -> 480 um in a copy of the schematic, predicted on the copy | C_IN x 1.86; predicted +3.29 dB (0.1083 -> 0.1583), measured +2.51 dB (0.1070 -> 0.1428) | +-1.5 dB |
| known current, direct | 3 pA/rtHz white played across R_S || C_S | read back 2.9276 against the 2.9292 played in the band (-0.00 dB) | +-1 dB |
| known current, eq. 13 | the same copy and its twin with R_S shorted | 2.2161 against the 2.1584 played in 2-40 kHz over the record's one 100-period segment (+0.23 dB) | +-1 dB |

(The short form's records at tt and gain 10, the clean-clone CI run of a3ff1dc. The pair's copy
reads 0.78 dB under its prediction, where it read 0.22 dB under on the 100 Ohm network with eq. 5
for the switches: not traced, inside the 1.5 dB. At ten times the row's limit the injected current swamps
the op-amp's own noise and its correlation, so one segment of eq. 13 reads it.)

### Which C_IN eq. 5 takes

C_IN is 1.62 pF driven differentially, 0.83 pF with the other input grounded, 0.04 pF seen in
the gain-10 loop at low frequency (tt, schematic; the three: run not recorded). At the edges the
loop is far too slow to bootstrap anything.
With the 100 Ohm network of the runs before 652920f (the pins nearly held) the switches alone
read 0.0925 pA/rtHz (the time-step study at its 0.25 ns step, 300 periods: the main job's long
form at 900c521, unchanged at 13c6c58) and 0.1000 (130 periods: CI's short form at 900c521),
-1.0 and -0.3 dB from eq. 5 with 1.62 pF (0.1037), +1.9 and +2.6 dB from 0.83 pF (0.074), 15 dB
above 0.04 pF: the differential figure. The static `.noise` of the switches' share at the gates
gave 0.0956 there (run not recorded; -0.7 dB from eq. 5): the network's 90 Ohm at inn and the
pair's common node, held only partly near the switches' 53 MHz, take the rest. The prediction
keeps the differential C_IN for eq. 4 and eq. 12, and no longer needs eq. 5 to know where the
common node sits: the switches' share at the gates carries it (above, "What the edges sample of
the switches' noise"). The deterministic method reads G_IN = 0.627 uS, 2 f_CHOP x 1.57 pF (tt,
schematic: CI's short form at a3ff1dc, and the main job's long form at 33d5343 within 1e-4 uS;
below).

### The input's dynamic conductance and bias current

`blocks/chopper_opamp/input_conductance.py` (steps `input_conductance_schematic` and
`_extracted`): a deterministic method beside the noise records. Kusuda, section II, eq. 3-4
and section III, eq. 6: the mean current a pin draws is G_IN times the pins' differential
voltage at the switching instants. The chopped closed loop at gain 10 on use case 2's network
(R_F = 90 kOhm, R_G = 10 kOhm), inp from an ideal source at the common mode plus a 2 mV sine at
2 f_CHOP at eight phases against the clock; each pin's mean current over whole periods (0 V
ammeters into charge integrators, the leak added back) against v(inp) - v(inn) read in the
middle of each dead time. A straight line through the eight: inp's slope is G_IN (report row
`dynamic_input_conductance_us`), each pin's intercept its bias current (the larger magnitude is
`input_bias_current_pa`, at most 100 pA). 2 mV keeps the line straight (the intercept moves
with the square of the amplitude: -0.9, -6.8, -22, -80 pA at 2, 5, 10, 20 mV against 1 mV, run
not recorded); a
fit whose residual exceeds a tenth of the currents' spread, or whose second harmonic over the
phases would move the intercept by more than a twentieth of the row's limit, is refused.

Short form (8 measured periods after 2, 250 points a period): the schematic at every corner and
the RC view at tt from the clean-clone CI run of a3ff1dc; the RC view at ss and ff, and the CPU
column, run not recorded (a short-form run made before a3ff1dc was committed; since 33d5343 CI
does not run the RC view, the main job alone does, and its long form below reads these figures
within 1e-4 uS and 0.1 pA):

| | G_IN (uS) | bias inp (pA) | bias inn (pA) | CPU s a corner (run not recorded) |
|---|---|---|---|---|
| schematic tt / ss / ff | 0.6269 / 0.6267 / 0.6267 | +235.2 / +194.0 / +278.4 | -231.1 / -190.0 / -274.3 | 12-13 |
| RC view tt / ss / ff | 0.6836 / 0.6844 / 0.6833 | +244.3 / +207.2 / +285.7 | -240.2 / -203.1 / -281.6 | 85-97 |

The long form (20 measured periods after 4, 500 points a period; the main job's step run from
Python on a clone of 33d5343) reads the same at every corner of both views within 1e-4 uS on
G_IN and 0.1 pA on the bias, for 34-44 CPU s a corner on the schematic and 259-340 on the RC
view. inn's line mirrors inp's (its slope -G_IN within
1e-4).

- **G_IN and eq. 4.** 2 f_CHOP C_IN with the prediction's 1.620 pF (tt; run not recorded) is
  0.6481 uS: the schematic reads 3.3 % under it, the RC view 5.5 % over (the table's tt; its
  wiring capacitance). Read where the
  outgoing clock starts to fall instead of mid dead time, the line's residual drops from 6 %
  to 0.2-0.6 % and G_IN reads 0.650 uS (0.4 % from eq. 4; run not recorded): between the two
  instants inn moves
  with the edge's own charge. The JSON keeps both readings; the row reads mid dead time.
- **G_IN does not depend on inn's network** (0.6281 uS with 100 Ohm / 900 Ohm, run not
  recorded; 0.6269 with the gain-10 network, the table's): the mean charge an edge moves is
  C_IN v_d either way. Its noise does: the
  switches alone read 0.0525 pA/rtHz behind the noiseless 9 kOhm (tt: the main job's long form at
  652920f, CI's short form at a3ff1dc), 5.8 dB under sqrt(4kT G_IN) =
  0.102; with the network's noise played too (every dissipation the edges' charge meets) the
  fluctuation-dissipation relation holds (the cross-check, `tests/test_input_conductance.py`,
  within 1 dB at every corner and view both steps run).
- **The bias current is the network's.** With inn behind 90 Ohm instead of 9 kOhm the pins draw
  +16.8 / -12.8 pA (tt, schematic; run not recorded): most of the 235 pA is the switches'
  channel charge and
  clock feedthrough reset through the network's resistance at every edge. Cross-check: the
  offset step's nominal runs read -29.40 uV behind R_S || C_S and -7.17 uV from the ideal source
  (tt, schematic; run not recorded), a shift of 222 pA through R_S; the bench reads
  235 pA (CI's short form at a3ff1dc; +5.8 %, within 20 %).
  The row misses by 2-2.9 times at every corner and view (the table above) and stands in the
  unmet list; the
  input stage is not designed for it yet (charge-balanced switches, a replica that cancels the
  current, or narrower switches: with W = 0.42 um the pins draw about +43 / -54 pA, at the cost
  of 2.4 times the switches' on-resistance; run not recorded).

### The residual offset behind a 100 kOhm source

`residual_offset_uv_rs100k`: the residual offset row's Monte Carlo with inp behind use case 2's
R_S || C_S (`offset.py`, drive `rs100k`: the same decks but for inp's drive, the same seeds,
settled 12 periods, six R_S C_S, and read over 2; the ideal source's 2 settle periods would
leave it 2-3 uV off). Short form, ten seeds: the schematic at every corner (both drives) and the
RC view at tt from the clean-clone CI run of a3ff1dc; the RC view at ss and ff, run not recorded
(a short-form run made before a3ff1dc was committed); the last two rows the main job's long form
at 33d5343, 30 seeds:

| | tt | ss | ff |
|---|---|---|---|
| schematic: mean / sigma / \|mean\| + 3 sigma | -30.03 / 0.94 / 32.85 uV | -25.60 / 0.86 / 28.19 | -34.63 / 1.01 / 37.65 |
| RC view | -31.85 / 1.14 / 35.26 | -28.08 / 1.05 / 31.23 | -36.14 / 1.23 / 39.82 |
| the ideal source's row, schematic | 7.89 | 7.51 | 8.27 |
| main job (30 seeds, long form, 33d5343), schematic | -29.65 / 1.03 / 32.73 | -25.26 / 0.90 / 27.96 | -34.20 / 1.14 / 37.63 |
| main job (30 seeds, long form, 33d5343), RC view | -32.14 / 1.45 / 36.50 | -28.40 / 1.35 / 32.46 | -36.41 / 1.55 / 41.07 |

Seed by seed the source moves the offset by -22.8 uV (tt, schematic, sigma 0.75;
run not recorded): the bias
current of about 0.23 nA through R_S; the static offsets do not move. The row misses and
stands in the unmet list with the bias row, which sets it. About 16 CPU s a corner on the
schematic, 120-145 on the RC view (ten seeds; run not recorded); the main job's 30 seeds (its
long form at 33d5343) took 49-59 and 409-532 CPU s
a corner, its whole offset step (both drives) 6 minutes on two cores (schematic) and 10 on eight
(RC view).

With `input_chopper_switch_4x` (Mchop_in1 four times wider, `tests/test_offset_source_impedance.py`,
tt, schematic, the short form's ten seeds, against the flow's healthy figures): -3.31 uV mean,
0.78 sigma, 5.64 uV; the
fault moves every seed by +26.2 to +27.2 uV, toward zero (run not recorded: the figures the
test keeps, and CI holds each run of it to them within 1.5 uV). The wider switch lowers this offset,
so no row catches it by a miss; the fault stays on the list.
