# Chopped noise in ngspice: how the project measures it

Sections 1-6 were written on the spine amplifier (the first design: NMOS pair, 5T first
stage, PMOS second stage) and keep its numbers; section 7 gives what changed with the redesign
(b122255): the integrator, the band, the forms and the figures.

ngspice has no periodic noise analysis and makes no device noise in `.tran`
("ngspice 45 with sky130A: facts measured on this kind of machine", section "Transient noise"). The chopper's input noise is a property of a
time-varying circuit, so `.noise` alone cannot give it. The project's one way to get it:
each device's noise is **sized from `.noise`**, **played into a chopped transient** as a
current source from a fixed-seed record, and the engine is **proven against `.noise`**
where both apply (switches held static). Code: `chopflow/noise_sources.py` (shared),
`blocks/chopper_opamp/noise.py` (the op-amp's benches), tests in
`tests/test_noise_sources.py` and `tests/test_noise_chopper_opamp.py`.

## 1. Sizing

Bench: the closed loop at gain 10 (`bench_closed_loop.spice`), feedback resistors
`noisy=0` (the row is the amplifier's own noise, not the bench's), switches held in phase 1,
then in phase 2. For every device k, in each phase:

- `.noise v(out)` with a points-per-summary argument gives its contribution C_k(f) at the
  output, and separately the 1/f part of it;
- an `.ac` run with a unit AC current between its drain and source (a zero current source
  put into a copy of the netlist, its AC magnitude set to 1 for that run alone, the input's
  to 0) gives the transfer |H_k(f)| to the output;
- its noise current density is S_k(f) = C_k(f) / |H_k(f)|^2: the white part from everything
  but the 1/f component, the 1/f part fitted as K / f^alpha (log-log line). The fit must
  follow the sized density within 0.5 dB over the whole sweep (1 Hz - 10 MHz) or the step
  fails; on the op-amp it does within 0.005 dB.

Nothing here is a hand formula: the transfer divides out whatever the circuit does, and a
resistor behind an RC comes out at 4kT/R within 0.1 % (`test_sizing_finds_a_resistors_4kt_over_r`).
A device whose contribution stays under 1e-6 of the output noise at every frequency of a
phase is silent in that phase (an off switch); 1/f under 1e-3 of the white density at 1 Hz
is left out (a switch carries no DC current). Parallel fingers with the same model, gate,
bulk and drain/source pair (either order) are one noise source with the summed density,
which is exact, so the extracted view (one card per finger) has as many sources as the
schematic, with the same keys. The table (device, members, nodes, phase, white A^2/Hz,
1/f density at 1 Hz and exponent, fit error, share of the output at 1 kHz) is written to
`build/chopper_opamp/runs/noise_<view>/<corner>_sizing/noise_sources.{csv,json}`.

Sized at tt, schematic (A^2/Hz; both phases equal where not said):

| device | white | 1/f at 1 Hz | exponent | 1/f corner |
|---|---|---|---|---|
| input pair (each) | 5.15e-24 | 5.12e-19 | 0.84 | 0.89 MHz |
| mirror load (each) | 1.85e-24 | 1.42e-19 | 1.00 | 77 kHz |
| input switch, on (off: silent) | 9.99e-25 | - | - | - |
| output switch, on (off: silent) | 5.2e-24 | - | - | - |
| tail | 7.67e-24 | 1.67e-18 | 0.84 | |
| second stage / its sink | 3.04e-23 / 6.74e-23 | 6.9e-18 / 1.9e-17 | 1.00 / 0.84 | |

## 2. Records and playback

Per device, two Gaussian records at the transient's step (numpy, seeds from the record's
kind and chunk and the device's key, so the same for both views and every corner): a white
one and a 1/f^alpha one (shaped in the frequency domain from 1/T to the Nyquist frequency,
no DC). At every sample each is scaled by the square root of the density of the phase the
clock is in (computed from the same PULSE parameters the deck plays; in the dead time, the
smaller of the two, as every switch is off). One record per device serves both phases, so
the 1/f of a device that is on in both phases stays continuous across the edges. The
records go into one multi-column file; an XSPICE `filesource` inside a copy of the block's
subcircuit drives `%id(drain source)` for every device (the block's netlist is not edited).
`test_filesource_plays_each_column_into_its_device` checks sign, scale and column order.

The filesource interpolates linearly between samples (a sinc^4 response): at the static
proof's 500 ns step that is -0.07 dB at 100 kHz. The chopped bench uses 200 ns
(25 steps a period, Nyquist 12.5 f_CHOP), so white noise folded from the odd harmonics is
represented up to the 11th.

Transient: `.tran` with TMAX = the record step, `ngspice -b -r`, only v(out) saved.
XSPICE cuts `trtol` to 1 when an A device is present. The spine amplifier ran its chopped
records at `xtrtol=7` (the analog default, half the run time, 0.24 dB against a quarter of
the step at `xtrtol=1`). On the redesign that setting left numerical events at the
chopping edges in the band: 10 ms records read 1-2 dB above the long form and above ideal
chopping, and with every source off the band held 5.7 nV/rtHz (tt, schematic); halving the
maximum step did not remove them (the floor moved erratically between 0.6 and 6 nV with the
step). The chopped records now run at `xtrtol=1` (`NoiseForm.chopped_xtrtol`): one ss record
read 12.5 nV/rtHz against 12.9 at a quarter of the step and 12.9 at an eighth of it with
`xtrtol=7`, for 1.4 times the CPU. The static proof records keep `xtrtol=7`.
`test_time_step_four_times_finer_moves_the_figure_little` holds the flow's step within 0.5 dB
of a four times finer one, and the noise-off test keeps the floor 20 dB under the figure.

The noise benches simulate the netlist with identical parallel fingers written as one
instance with `m` (`merge_parallel_instances`; a finger with drain and source swapped, its
areas with them, is the same device). The extracted view goes from 54 to 23 transistor
instances and runs about 2.4 times faster; sizing and a chopped transient of the same record agree
with the netlist as extracted to 1e-10 and 1e-11 V (`test_merged_extracted_netlist_is_the_same_circuit`).

## 3. The proof against .noise

The same noisy netlist with the switches static in phase 1, at tt on the schematic; the
Welch density of v(out) (Hann, 50 % overlap, 25 ms segments, mean removed) against
ngspice's `.noise` of the same bench, each averaged over the Welch bins of a decade. The
gate is 1 dB per decade, either side (`noise.proof_passes`, with its edge cases in the
tests). CI (0.3 s record, 23 segments, 23 / 226 / 2251 bins a decade), and in brackets the
sign-off form (4 x 0.3 s, 92 segments):

| decade | transient - .noise |
|---|---|
| 100 Hz - 1 kHz | +0.52 dB (+0.17 dB) |
| 1 - 10 kHz | -0.16 dB (-0.06 dB) |
| 10 - 100 kHz | -0.06 dB (-0.04 dB) |

The first decade's 95 % interval for a 1/f density and this record is -0.50/+0.62 dB; the
long form (four records) halves it. The long form also plots both densities, 10 Hz - 1 MHz
(`build/chopper_opamp/noise_psd_schematic.png`, left).

## 4. The input voltage-noise row

`input_noise_nv_rthz_1khz`: the chopped closed loop at gain 10 with the project's clock
(200 kHz, 25 ns dead time, 5 ns edges, phase 1 first; since 5150a9b both phases equally
long, "Hand analysis of the chopper op-amp", section 3.5), records of `chunks` independent seeds,
each after 20 settling periods; the Welch density of v(out) with 4 ms segments (250 Hz bins)
divided by |closed-loop gain|^2 (from the sizing's `.ac`, mean of the two static phases)
and averaged over the 7 bins from 500 Hz to 2 kHz.

Statistics: 95 % of such estimates of a white density fall within
-0.84/+0.82 dB for the CI records (7 x 10 ms = 70 ms, 28 segments x 7 bins) and within
-0.41/+0.37 dB for the long form (2 x 140 ms); `ns.band_interval_db` computes this by a
fixed-seed Monte Carlo of the same estimator, and the tests hold it to +-1 dB and +-0.5 dB.
Fifty milliseconds would not do (-1.12/+0.89 dB).

Beside it, `input_noise_unchopped_nv_rthz_1khz`: `.noise` of the same bench with the
switches static, same band and referral, the worse phase (the proof ties `.noise` to the
transient).

Cross-check (`test_chopped_figure_agrees_with_ideal_chopping`, 2 dB): ideal chopping computed
from the sizing alone, no transient: the devices between the choppers (pair and mirror) have
their density modulated by the square wave, sum over odd n of (2/(pi n))^2 (S(|f - n f_c|) +
S(f + n f_c)), so their white noise passes and their 1/f is read at the odd harmonics; every
other device is taken as in the static phases (mean of the two); each goes through its own
static transfer. A copy of the played record with every device's column doubled (the planted
fault: the engine plays only what the sizing says) moves the figure by 5.78 dB on the redesign
(6.02 expected, +-1 asked; doubling the filesource's amplitude scale instead gives 5.76 dB, so
the 0.24 dB is the bench's, not the copy's), and a zeroed copy leaves the bench's own numerical
floor 40 dB below (the test asks 20) (`test_noise_doubled_moves_the_figure_6db_and_noise_off_leaves_a_floor`).

Measured (nV/rtHz; limit 20). CI form (70 ms a corner and view), and in brackets the
sign-off form (280 ms):

| corner | schematic chopped | extracted chopped | predicted (ideal chopping) sch / ext | unchopped (static, worse phase) |
|---|---|---|---|---|
| tt | 42.75 (41.94) | 42.89 (42.09) | 43.56 / 43.52 | 328.9 |
| ss | 46.36 (45.06) | 46.68 (45.39) | 47.19 / 47.19 | 329.4 |
| ff | 41.01 (40.37) | 41.39 (40.82) | 41.68 / 41.60 | 328.8 |

The transient reads 0.2-0.4 dB under ideal chopping in the long form, as expected from the
time step (-0.24 dB) and the records' Nyquist limit (white noise folded from above the 11th
harmonic is missing, about -0.15 dB). The extracted view is 0.03-0.1 dB above the schematic.
Chopping takes the 1 kHz noise from 329 to 43 nV/rtHz (-17.7 dB). The row misses by a
factor of 2.1 to 2.3 and stays on the unmet list.

## 5. Why it misses, and what it would take

Ideal-chopping shares of the 43.6 nV/rtHz at tt (schematic), input-referred:

| device | chopped | white alone |
|---|---|---|
| input pair, each | 26.1 | 13.0 |
| input switch, each (on half the time) | 9.6 | 9.6 |
| mirror load, each | 9.0 | 7.8 |
| everything else | < 3 | |

1. **The pair's 1/f corner (0.89 MHz) lies above f_CHOP.** Chopping moves its 1/f to the
   odd harmonics and folds the 1/f found there back to the band: sum over odd n of
   8/(pi^2 n^2) K/(n f_c)^alpha, about 3 times its white density at 200 kHz. Input-referred
   1/f scales as 1/(W L): the 16 x 1 um pair would need about 10 times the gate area
   (e.g. 80 x 2 um) to bring its corner under f_CHOP/4, where the fold adds 10 %.
2. **The input switches' thermal noise.** At a 0.9 V common mode an NMOS switch with a
   1.8 V gate has almost no overdrive (V_GS - V_TH = +3 mV tt, -34 mV ss): about 11 kOhm on,
   13.6 nV/rtHz for the on switch of each input, 19 nV/rtHz for the pair of inputs. For
   5 nV/rtHz together they need about 1.5 kOhm: wider switches and real overdrive (a
   lower input common mode, or a boosted gate drive from the clock generator).
3. **The pair's white noise**, 13 nV/rtHz each (gm about 100 uS at 10 uA a side): for the
   20 nV/rtHz row with 20 % margin (16 nV/rtHz) the budget is roughly pair 10, switches 8,
   mirror 6, rest 5 (15 nV/rtHz in all): the pair needs gm of about 0.4 mS a side, i.e.
   more current in weak inversion (about 20-25 uA a side), within the 250 uA supply.

"Hand analysis of the chopper op-amp" writes this out for every row, and its section 11
sizes the redesign.

## 6. Forms and cost

Of the spine's bench (the forms of today: section 7, **Forms**):

| | CI (short) | sign-off (long) |
|---|---|---|
| chopped records per corner and view | 7 x 2000 periods (70 ms) | 2 x 28000 periods (280 ms) |
| static proof (schematic, tt) | 1 x 0.3 s | 4 x 0.3 s |
| Welch segments x bins in the row's band | 28 x 7 | 138 x 7 |
| 95 % interval of the row's estimate | -0.84/+0.82 dB | -0.41/+0.37 dB |
| plots | - | `noise_psd_<view>.png`, 10 Hz - 1 MHz |

CPU per simulated millisecond of the chopped bench (one thread, measured by `wait4`), CI run
on an otherwise quiet machine: 1.25-1.4 s on the schematic, 2.3-2.5 s on the merged extracted
view (about 2.4 times that as extracted). A 10 ms CI record costs 12-15 s (schematic) and
22-28 s (extracted), the static proof's 0.3 s 41 s, a sizing run 0.5 s. On 2 cores
(`taskset -c 0,1`) noise_schematic took 175 s and noise_extracted 276 s, `.ci/run` 627 s in
all (1051 s when other jobs shared the machine). The main job's long form on 8 cores: 401 s
and 487 s, 18 minutes in all (8 cores shared by the six long records of a step: about
2.2 and 3.0 CPU s a simulated ms). Every run's CPU time is in `build/chopper_opamp/noise_<view>.json`.

## 7. The redesign

**Resistor cards.** The redesign has a kit resistor (`Rnull`, res_xhigh_po). `find_devices`
places a noise source across its r0-r1 and sizes it like a fet's: its noise vectors are the
heads' (`onoise_r.xdut.xrnull.rend1`, `rend2`; the body is a behavioural resistor that ngspice
gives no noise), summed element by element.

**Integrator and step.** At the spine's settings (trapezoidal rule, `xtrtol=7`, maximum step =
the 200 ns record step) the redesign's chopping edges left numerical events in the band: 10 ms
records read 1-2 dB above the long form and above ideal chopping, and with every source off the
band held 5.7 nV/rtHz input-referred (tt, schematic). Halving the step moved that floor
erratically between 0.6 and 6 nV. On one 1000-period record (tt, schematic, chunk 0; the row's
estimator with the spine's band, 500 Hz - 2 kHz, one 800-period segment):

| setting | band density, sources on (nV/rtHz) | sources off (floor) | CPU (s) |
|---|---|---|---|
| trapezoidal, xtrtol 7 (the spine's) | 13.29 | 13.65 | 12.3 |
| trapezoidal, xtrtol 1 | 9.78 | 2.29 | 20.4 |
| trapezoidal, xtrtol 1, chgtol 1e-15 | 8.96 | 0.61 | 29.5 |
| trapezoidal, xtrtol 1, reltol 1e-4 | 8.56 | 0.70 | 40.1 |
| reference: xtrtol 1, chgtol 1e-16, reltol 1e-4 | 8.81 | 0.03 | 57.2 |
| **gear, xtrtol 1 (the flow's)** | **8.82** | **0.12** | **22.9** |
| gear, xtrtol 7 | 9.67 | 2.69 | 14.4 |

The chopped records now run with gear at `xtrtol=1` (`NoiseForm.chopped_xtrtol`,
`analysis_noise_transient.spice`); the static proof keeps `xtrtol=7` (no edge) and passes
unchanged with gear. Gear's damping lies at the step's scale, far above the band.

**Band.** 250 Hz - 4 kHz, two octaves either side of 1 kHz (16 bins of 250 Hz, against the
spine's 7 from 500 Hz to 2 kHz). Chopped, the density is white there: ideal chopping from the
sizing is flat from 100 Hz to 8 kHz within 0.1 % at every corner, and the two bands' averages
agree within 0.01 %. The unchopped figure beside it is `.noise` read at 1 kHz itself.

**Forms.**

| | CI (short) | sign-off (long) |
|---|---|---|
| chopped records per corner and view | 1 x 5000 periods (25 ms) | 2 x 28000 periods (280 ms) |
| 95 % interval of the row's estimate | -0.99/+0.83 dB | -0.30/+0.21 dB |
| static proof (schematic, tt) | 1 x 0.3 s | 4 x 0.3 s |

These were the forms to 85c4689, over 250 Hz - 4 kHz. Since then the row reads 250 Hz - 20 kHz
(white there, shown on the long record), CI's records are 1600 periods a corner (-0.79/+0.71
dB), the sign-off's 2400 a corner and view (-0.65/+0.59 dB) and one of 20000 at tt on the
schematic for the plots, the proof 2 x 0.3 s: the README's sections "Chopped noise: the input
voltage-noise row" and "The main job's budget" say why.

One long record uses Welch's overlap better than several short ones (2 x 2500 periods:
-1.05/+0.85 dB). Ten milliseconds of the old CI form would no longer do with the redesign's
CPU per simulated millisecond (about 4-5 s schematic, 5-7 s extracted, against 1.8-2.7).

**Figures** (nV/rtHz, limit 20): "Hand analysis of the chopper op-amp", section 12.3, long form, and below.

| corner | schematic: CI (long) | extracted: CI (long) | ideal chopping sch / ext | unchopped at 1 kHz |
|---|---|---|---|---|
| tt | 11.23 (11.22) | 11.04 (10.96) | 11.49 / 11.30 | 40.4 |
| ss | 11.56 (11.52) | 11.50 (11.27) | 11.87 / 11.69 | 40.4 |
| ff | 11.13 (10.92) | 10.75 (10.72) | 11.18 / 10.97 | 40.3 |

These are on equal phases (since 5150a9b). With the old clock, phase 1 5 ns longer and the dead times
unequal, the table read 11.26 (11.33), 11.51 (11.32); 11.51 (11.64), 11.74 (11.46); 11.27
(11.15), 11.60 (11.36). On the same records and netlist (CI form, ff, extracted) the old clock
read 11.60 and the equal one 10.81 nV/rtHz: the clock alone moved it by -0.61 dB; why, this
page does not say. The CI's extracted figures also move by up to 0.5 % from one sign-off to the
next (ff: 10.70, 10.75, 10.81), because Magic numbers and orders the parasitic capacitors
differently on each extraction (the same capacitors, nodes and values) and the chopped
transient follows the order in its last digits (the order is the only difference found;
one netlist run twice gives the same figure to the last digit); the schematic's repeat exactly.

The long form reads 0.2-0.3 dB under ideal chopping (-0.21 / -0.27 / -0.20 dB schematic,
-0.26 / -0.31 / -0.20 dB extracted), as the step and the records' Nyquist limit make it read
(section 4); with the old clock it read -0.12 to +0.30 dB about it. Proof (tt, static phase 1):
+0.24 / -0.02 / -0.05 dB per decade in CI, -0.01 / -0.05 / -0.09 dB long (the same on equal
phases). CPU per simulated millisecond of chopped record: 5.1-5.6 s
schematic and 6.2-6.6 s extracted in CI (two at a time on two cores, the machine otherwise
busy), 4.6-5.2 and 5.9-6.6 s in the long form (six at a time). Run times: CI's noise steps
290 s (schematic, with the proof) and 337 s (extracted) on two cores; the long form's 836 s
and 970 s on six. On equal phases, the machine shared with other jobs: 8.2-9.2 s
schematic and 10.1-11.2 s extracted a simulated millisecond in CI (three cores, the offset steps
beside), 6.1-8.9 and 8.3-10.5 s in the long form (four cores); the long form's noise steps took
71 minutes of shared wall time.

## 8. The RC view

The extracted view is the reduced RC view (`chopflow.signoff.rc_reduce`: 1,326 wire resistors,
855 capacitors on the op-amp). Three things change for the noise engine:

- **Wires are quiet in the played copy, and measured.** Played one source each, its wire
  resistors would need a transfer run apiece per phase. `noise.quiet_wires` writes the copy the
  engine sizes and plays with `noisy=0` on every plain resistor inside the block (the engine
  counts a resistor so marked as noiseless); `noise.wire_noise` runs `.noise` in each phase on
  the copy with its wires noisy, and the difference of the two total output densities at 1 kHz,
  over the closed-loop gain, is the wires' input density. It is added in power to the chopped
  figure (the wires' noise is white, and chopping leaves white noise white) and to the
  unchopped one, phase by phase. On the op-amp at tt: 2.74 nV/rtHz, 0.46 % of the output
  density in each phase, most of it the li1 runs from `inp`/`inn` to the input switches
  (93 Ohm each).
- **Finger clusters are devices of their own.** The reduction keeps fingers more than 10 um
  apart on their own terminal nodes; a noise device is keyed by its nodes (`key`), so each
  cluster gets its own transfer run and its own source (one source for a whole device, with
  the transfer of one cluster, missed the fit by 0.55 dB at ss). `net_key` reads subnodes as
  their nets and finds the schematic's device for the chopped-device set and the prediction.
  The op-amp's RC view has 68 noise devices against the schematic's 20.
- **Records are split.** XSPICE's filesource reads a record line into about 512 characters
  (measured in ngspice 45: 60 columns read, 62 failed and the transient's step collapsed), so
  a record holds at most 48 device columns and more devices play from more records
  (`noise_sources.record_parts`).

ngspice has no `.noise` under KLU, which the reduced RC view asks for: the sizing and the wire
runs switch to Sparse 1.3 (`option sparse`) in their `.control`; the played transients keep KLU.
