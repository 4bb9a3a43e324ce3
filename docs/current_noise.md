# Input current noise of a chopper amplifier: the source, its errata, and how we use it

Source: Yoshinori Kusuda, *Analysis of input current noise and even-order harmonic
folding in chopper op-amps* (in Chinese; the project's reference documents list it).
Module: `chopflow/current_noise.py` (SI units, one-sided densities, the equation number in
every docstring). Every equation and table entry was checked for units and against the
source's own numbers; where the printed text is wrong the module follows the physics and
this page says so.

## Conventions the source leaves implicit

- **C_IN.** Eq. 3 (I = 2 C_IN f_CHOP V for a DC differential input V) holds when C_IN is
  the capacitance from *each* input to the pair's common node under a differential drive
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
eq. 5. This is why our
prediction leaves the switches' own noise out of the sampled density (below): eq. 5
already counts it.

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
  redesign (issue 8, pfet pair 240/1.5 um): 1607 / 1608 / 1606 fF (tt/ss/ff) against the AC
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
  (R_G = 10 kOhm; gain 1 as the source: R_G open, R_F shorted), `.noise` with the switches
  static, averaged over the two phases. The voltage that an edge samples is the one on
  the gates, behind the switches: the pins' noise low-passed by the switch resistance and
  C_IN. At gain >= 2 the pins carry the feedback resistors' noise flat to GHz (nothing
  loads them), so an RMS integral at the pins has no natural bandwidth (the JSON keeps it,
  to 10 GHz, for comparison); behind the switches the density has fallen tenfold at 1 GHz
  and sixtyfold at 10 GHz (tt, gain 10). From the gate density two device shares are taken apart:
  - the input switches' own noise, which is eq. 5's kT/C noise: counted once, there;
  - the 1/f noise of the devices between the choppers (pair, load mirror): chopping
    moves it to the odd harmonics of f_CHOP. It enters eq. 10 as the square-wave-modulated
    density, sum over odd k of (2/(pi k))^2 S(|f - k f_CHOP|)
    (`square_wave_modulated_psd`), and is left out of the RMS integral for eq. 12, whose
    flat-density assumption it would break (its modulated power sits at f_CHOP, which the
    edge sampling aliases to f_CHOP, not to low frequency).
- **Terms**: eq. 1, 2, 5 from the above; eq. 12 with the RMS integral of the rest of the
  gate density (1 Hz to 10 GHz); eq. 10 evaluated at 10 Hz (the source's figure 9
  frequency) on the chopped density. `total` is the RSS with eq. 10; `total_eq12` the
  source's figure-6 form. Temperature 300.15 K (ngspice's 27 C).

These are predictions, printed beside the spec's current-noise row by the spec check;
the row's measurement is use case 2.
