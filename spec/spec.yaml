# Specification table of the chopper-amplifier subsystem.
# brief: the figure the brief gives; limit: the figure in force. A limit may change
# once, by a factor of 2 at most (6 dB, 10 degrees of phase margin), with a written
# engineering reason in `limit_change`, and the brief figure stays printed beside it.
# compare: max -> value <= limit passes; min -> value >= limit passes; report -> printed only.
conditions:
  vdd_v: 1.8
  chop_hz: 200.0e+3
  load_f: 10.0e-12
  corners: [tt, ss, ff]
  temperature_c: 27
  monte_carlo_runs: 30          # the main job: seeds 1..30 at every corner and view
  monte_carlo_runs_short: 10    # the short Monte Carlo of CI: seeds 1..10, every corner and view

rows:
  - name: supply_current_ua
    what: supply current, bias input current included
    kind: binding
    unit: uA
    brief: 250
    limit: 250
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/bench_open_loop.spice (.op)

  - name: input_noise_nv_rthz_1khz
    what: input-referred voltage noise density at 1 kHz, chopped
    kind: binding
    unit: nV/rtHz
    brief: 20
    limit: 20
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/noise.py (bench_closed_loop.spice chopped at gain 10, device noise sized from .noise and played from fixed-seed records, chopflow/noise_sources.py; output Welch density over 500 Hz - 2 kHz referred to the input)

  - name: residual_offset_uv
    what: residual input offset, abs(mean) + 3 sigma over the Monte Carlo runs
    kind: binding
    unit: uV
    brief: 20
    limit: 20
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: blocks/chopper_opamp/offset.py (analysis_offset_mc.spice in bench_closed_loop.spice, chopped at gain 10, input at the common mode, <corner>_mm sections, seeds 1..monte_carlo_runs; mean of the output over whole periods referred to the input)

  - name: gbw_hz
    what: unity-gain bandwidth, open loop, switches static, each phase (worst phase)
    kind: binding
    unit: Hz
    brief: 2.0e+6
    limit: 2.0e+6
    compare: min
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/bench_open_loop.spice (.ac)

  - name: phase_margin_deg
    what: phase margin at the unity-gain frequency, each phase (worst phase)
    kind: binding
    unit: deg
    brief: 55
    limit: 55
    compare: min
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/bench_open_loop.spice (.ac)

  - name: input_current_noise_pa_rthz_g10
    what: input current noise density at closed-loop gain 10
    kind: binding
    unit: pA/rtHz
    brief: 0.3
    limit: 0.3
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: none yet (Rs = 100 kOhm / Cs = 100 pF bench, use case 2)

  - name: closed_loop_gain_error_pct
    what: chopped closed-loop gain at 10, error against 10 (issue 2 bench check, not a brief row)
    kind: binding
    unit: '%'
    brief: 2
    limit: 2
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/bench_closed_loop.spice

  - name: output_ripple_mv
    what: output ripple at the chopping frequency (amplitude of the 200 kHz component), closed loop gain 10
    kind: stretch
    unit: mV
    brief: 1
    limit: 1
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/bench_closed_loop.spice

  - name: notch_depth_db
    what: depth of the switched-capacitor notch at the chopping frequency (measured and printed)
    kind: stretch
    unit: dB
    brief: null
    limit: null
    compare: report
    block: sc_notch
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: none yet (notch block not designed)

  - name: area_mm2
    what: layout area (bounding box)
    kind: stretch
    unit: mm2
    brief: 0.1
    limit: 0.1
    compare: max
    block: chopper_opamp
    corners: [layout]
    views: [layout]
    monte_carlo: false
    bench: blocks/chopper_opamp/layout.py (bounding box of the GDS)
