# Chopper-amplifier subsystem on SKY130

A chopper op-amp subsystem on sky130A 1.8 V devices (nfet_01v8, pfet_01v8,
cap_mim_m3_1, res_xhigh_po) that drops into several chips without redesign, and
the Python tools around it. Chopping at 200 kHz, 10 pF load, tt/ss/ff.

## The two commands

On a fresh machine with the process kit at `$PDK_ROOT/$PDK` (default `/opt/pdk/sky130A`):

```
make signoff   # main job: every block's sign-off (long benches) + the spec check
make test      # the tests: short sign-off, spec table + unmet list, pytest
```

Both create `.venv` (numpy, scipy, spicelib, pytest, klayout, pyyaml, matplotlib from
`requirements.txt`) and install with `apt-get` any of ngspice, magic, netgen,
klayout, xschem that is not on the PATH. `.ci/run` calls `make test`.
`make release TAG=x` tags a release; it refuses while `spec/unmet.yaml` holds a row.
With `PDK` naming a kit that is not installed, the main job exits non-zero saying
`nokit` and kit tests skip with `nokit` (in CI, `CI=true`, any skip fails the run).

## Where things are

| path | what |
|---|---|
| `spec/spec.yaml` | the specification table: brief figure, figure in force, binding/stretch, unit, corners, views, bench |
| `spec/unmet.yaml` | the binding rows not yet met (printed by CI; must be exact) |
| `chopflow/` | shared package: `kit` (kit paths, nokit), `ngspice` (run decks, one folder and one thread per run), `measure`, `spec` (spec check, release), `flow` (sign-off steps), `current_noise` (use case 1), `noise_sources` (device noise sized from `.noise` and played in transient), `layout/` (own primitives: MOS with fingers, guard ring, MIM cap, vias, pins), `signoff/` (KLayout DRC, Magic DRC, Magic extraction, netgen LVS, xschem netlists) |
| `blocks/chopper_opamp/` | the op-amp: xschem schematic, layout script, bench decks and analysis fragments, bench drivers (`benches.py`, `noise.py`), Makefile |
| `docs/current_noise.md` | the current-noise source's errata and how our prediction uses it |
| `docs/noise.md` | chopped noise in ngspice: sizing, records, the proof against `.noise`, the input-noise row and why it misses |
| `tests/` | pytest; `tests/cases/` inputs the project writes itself |

Per-step targets: `make -C blocks/chopper_opamp <step>` with step one of
`netlist sim_schematic layout drc_klayout drc_magic extract lvs sim_extracted predict_current_noise
noise_schematic noise_extracted`
(`FORM=short|long`). Each writes `build/chopper_opamp/steps/<step>.json` and exits
non-zero on a miss; `signoff` runs them all and writes `build/chopper_opamp/signoff.json`
(`steps` drc_klayout, drc_magic, lvs, extraction with pass and error count; `figures` with
name, corner, view, value, unit, limit, pass). Nothing under `build/` is committed.

## chopper_opamp

Two-stage Miller op-amp, chopped:

- NMOS input pair (16/1, nf 4) on an NMOS tail (8/1, 20 uA from a 10 uA diode, `ibias` pin sinks
  the reference from an external source), PMOS mirror load (16/1).
- Input chopper: four nfet_01v8 switches (1/0.15) swap `inp`/`inn` onto the pair gates.
- Output chopper: four nfet_01v8 switches between the pair drains and the mirror, choosing which
  load is diode-connected and which drives the second stage. The mirror is therefore chopped too
  (see `../shared/notes/simulation.md`: a drain-side chopper that leaves the mirror out leaves its
  mismatch unchopped).
- Second stage: PMOS common source 120/0.5 nf 12 on an NMOS sink 60/1 nf 12 (150 uA: the
  non-dominant pole gm2/CL must sit well above the 5 MHz GBW with 10 pF load).
- Miller capacitor: cap_mim_m3_1 50 x 50 um (about 5 pF), `stage1_out` (met3) to `out` (met4).
- Pins: `inp inn ibias phi1 phi2 out vdd vss`. Input common mode 0.9 V in the benches.

Benches (`blocks/chopper_opamp/bench_*.spice`, filled and run from `benches.py`):

- `bench_open_loop.spice`: supply current (.op; the 10 uA bias input is drawn from the same
  supply and counted), open-loop gain, GBW and phase margin (.ac) with the switches held static
  in phase 1 and phase 2; the worse phase is reported.
- `bench_closed_loop.spice`: the closed loop (non-inverting, R_G = 10 kOhm) of every closed-loop
  bench; `benches.closed_loop_deck` fills in the clocks (chopped, or held in one phase), the
  feedback network and an analysis fragment (`analysis_*.spice`):
  - `analysis_gain_ripple.spice`: chopped (200 kHz, 25 ns dead time) at gain 10 with +10 mV and
    -10 mV DC inputs; gain from the two means over whole chopping periods (offset cancels),
    ripple as the 200 kHz component of the output;
  - `analysis_noise_transient.spice`: the chopped-noise transients (below);
  - `analysis_input_noise.spice`: the current-noise prediction's `.noise` (below).
- Short form (CI): 20 points/decade, 2 + 4 periods; long form (sign-off): 100 points/decade,
  10 + 40 periods. Limits are counts, never seconds.

Layout (`blocks/chopper_opamp/layout.py`, klayout.db on `chopflow/layout` primitives, 96.1 x 50.3 um):
two rows of guard-ringed devices left of the 50 x 50 um MIM capacitor. Every nfet group sits in a
p-tap ring, every pfet group in an n-tap ring; the input chopper has its own p-tap ring. met1 carries
the supplies (2 um and 1.5 um rails), met2 runs vertical stubs from each terminal, met3 horizontal
tracks (one per net per channel), met4 only the capacitor top plate. Signal pins are met3 tracks at
the left edge, vdd/vss the met1 rails. `build()` checks its own met2/met3 spacing and net shorts
before it writes. The GDS goes to `build/chopper_opamp/layout/`, never to git.

Extraction note: Magic reports about 223 fF from `stage1_out` to `out` for the met4 top plate over
the met3 bottom plate of the MIM capacitor, although the capm plate (tied to met4) lies between
them; the kit's MIM model already counts the plate capacitance. The extracted view keeps this
capacitor (it costs about 4 % of GBW and adds a fraction of a degree of phase margin): it is not
edited out of the netlist.

## Input current noise: prediction (use case 1)

`chopflow/current_noise.py` is Kusuda's analysis of a chopper amplifier's input current
noise (`../shared/references/000_0b89af3ef311ce9e.txt`, eq. 1-14), SI units, one function
per equation; `docs/current_noise.md` lists the source's misprints and the corrected forms
the module uses (eq. 5 lost C_IN; eq. 13 must refer 4kTR_S to the output; eq. 9/10 mix
f_en and f_in; Table 1's R_FB is the switch gate capacitance; ...). Bad input raises
`ValueError` naming the argument; the command line exits 2 with one line naming it.
Numbers are plain SI floats or SPICE-suffixed (`10p`, `200k`, `11u`, `1meg`; a capital `M`
is refused as ambiguous).

```
python -m chopflow.current_noise terms --cin 10p --fchop 200k --cgate-sw 30f --vov-sw 0.5 --en-rms 11u --json
python -m chopflow.current_noise fold --cin 10p --fchop 200k --psd en.csv --at-hz 10     # CSV: freq_hz,en_v_rthz
python -m chopflow.current_noise extract --en-out-rs 49u --en-out 5.6u --rs 100k --closed-loop-gain 10 --post-gain 100
python -m chopflow.current_noise worked-case          # the source's case beside its printed figures
```

`terms` prints eq. 1 (`shot`), eq. 2 (`ktc`), eq. 5 (`gin`), eq. 12 (`sampled`) and their RSS
(`total`), A/rtHz; `fold` eq. 10 on a measured density; `extract` eq. 13/14 from the two
output densities (R_S in, R_S shorted) at the post-gain output.

Our op-amp's prediction before layout: `make -C blocks/chopper_opamp predict_current_noise`
(also a step of `signoff`) takes from the schematic, at tt/ss/ff, C_IN through the input
chopper (`bench_input_capacitance.spice`), the input switches' gate capacitance and channel
charge (.op), and the closed-loop voltage noise across the inputs at gains 1, 2, 5, 10
(`bench_input_noise.spice`, R_G = 10 kOhm), and writes `build/chopper_opamp/current_noise_prediction.json`
(every term at every gain and corner, with its inputs) and `.png` (terms and total against
gain, as the source's figure 6). The spec check prints the gain-10 total beside the
`input_current_noise_pa_rthz_g10` row as a prediction; it never counts as the row's measurement.
How the static-switch densities stand in for the chopped amplifier's is in `docs/current_noise.md`.

## Chopped noise: the input voltage-noise row

ngspice makes no device noise in a transient. `chopflow/noise_sources.py` sizes every
device's noise current from `.noise` (its output contribution divided by the `.ac` transfer
from a unit current between its drain and source, white plus K/f^alpha, in each static
phase), plays it from fixed-seed numpy records through one XSPICE `filesource` in a copy of
the block's netlist, and `blocks/chopper_opamp/noise.py` measures (`docs/noise.md` has the
method, the checks and the numbers):

- `noise_schematic`, `noise_extracted` steps: `input_noise_nv_rthz_1khz`, the chopped closed loop
  at gain 10 (feedback noiseless), Welch density of v(out) over 500 Hz - 2 kHz referred to the
  input, at tt/ss/ff; beside it `input_noise_unchopped_nv_rthz_1khz` (`.noise`, switches static,
  worse phase) and, in `noise_<view>.json`, the ideal-chopping prediction from the sizing alone.
- The proof (schematic, tt, switches static): transient against `.noise`, per decade from
  100 Hz to 100 kHz, within 1 dB or the step fails.
- Short form (CI): 7 records x 2000 periods (70 ms; 95 % of estimates within -0.84/+0.82 dB),
  proof 0.3 s; long form: 2 x 28000 periods, proof 4 x 0.3 s, and the plots
  `build/chopper_opamp/noise_psd_<view>.png` (10 Hz - 1 MHz).
- The sizing table of each corner: `build/chopper_opamp/runs/noise_<view>/<corner>_sizing/noise_sources.{csv,json}`.

Measured (CI form): 41-47 nV/rtHz chopped against 20, 329 nV/rtHz unchopped at 1 kHz; the
row stays unmet (the pair's 1/f corner is above f_CHOP, the input switches have no overdrive).

## Planted faults (in `tests/test_planted_faults.py`, run by CI)

- `layout.py --plant spacing`: a deliberate spacing violation; both DRC decks must fail.
- `layout.py --plant open_chopper_switch`: one input-chopper switch disconnected; LVS must fail.
- Miller capacitor cut to a quarter (25 x 25 um) in a copy of the schematic: phase margin must miss.
- Every sized noise source doubled (same seeds): the chopped input noise must move by 6 dB +-1 dB
  (`tests/test_noise_chopper_opamp.py`, with the noise-off floor and the time-step check).

## Tool notes

- spicelib 1.6.4 reads the ngspice raw files; ngspice itself is run directly (`ngspice -b`),
  because spicelib's runner passes `ngbehavior=kiltpsa` and copies decks away from their includes.
- Every deck gets a `.spiceinit` with `ngbehavior=hsa` and `num_threads=1`; `run_deck` records
  each run's own CPU time (`wait4`).
- Transient noise: XSPICE cuts `trtol` to 1 when an A device (the filesource) is present;
  the noise benches set `xtrtol=7` (half the run time, 0.2 dB against a four times finer step).
  Identical parallel fingers are simulated as one instance with `m` in the noise benches
  (exact; the extracted view 2.4 times faster). Decks load
  `kit.ngspice_lib()`: the continuous FET/R/C sections of the kit's `combined` library
  (tt ss ff sf fs, their `_mm`, mc), generated at run time into `build/kit/<PDK>/`
  (0.2 s a load against 7-11 s; bit-identical, `tests/test_fast_library.py`). BJTs,
  diodes and the other corners need `kit.ngspice_full_lib()`.
