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
| `chopflow/` | shared package: `kit` (kit paths, nokit), `ngspice` (run decks, one folder and one thread per run), `measure`, `spec` (spec check, release), `flow` (sign-off steps), `current_noise` (use case 1), `layout/` (own primitives: MOS with fingers, guard ring, MIM cap, vias, pins), `signoff/` (KLayout DRC, Magic DRC, Magic extraction, netgen LVS, xschem netlists) |
| `blocks/chopper_opamp/` | the op-amp: xschem schematic, layout script, bench decks, bench driver, Makefile |
| `docs/current_noise.md` | the current-noise source's errata and how our prediction uses it |
| `tests/` | pytest; `tests/cases/` inputs the project writes itself |

Per-step targets: `make -C blocks/chopper_opamp <step>` with step one of
`netlist sim_schematic layout drc_klayout drc_magic extract lvs sim_extracted predict_current_noise`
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
- `bench_closed_loop.spice`: chopped (200 kHz, 25 ns dead time) non-inverting gain 10 with
  +10 mV and -10 mV DC inputs; gain from the two means over whole chopping periods (offset
  cancels), ripple as the 200 kHz component of the output.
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

## Planted faults (in `tests/test_planted_faults.py`, run by CI)

- `layout.py --plant spacing`: a deliberate spacing violation; both DRC decks must fail.
- `layout.py --plant open_chopper_switch`: one input-chopper switch disconnected; LVS must fail.
- Miller capacitor cut to a quarter (25 x 25 um) in a copy of the schematic: phase margin must miss.

## Tool notes

- spicelib 1.6.4 reads the ngspice raw files; ngspice itself is run directly (`ngspice -b`),
  because spicelib's runner passes `ngbehavior=kiltpsa` and copies decks away from their includes.
- Every deck gets a `.spiceinit` with `ngbehavior=hsa` and `num_threads=1`. Decks load
  `kit.ngspice_lib()`: the continuous FET/R/C sections of the kit's `combined` library
  (tt ss ff sf fs, their `_mm`, mc), generated at run time into `build/kit/<PDK>/`
  (0.2 s a load against 7-11 s; bit-identical, `tests/test_fast_library.py`). BJTs,
  diodes and the other corners need `kit.ngspice_full_lib()`.
