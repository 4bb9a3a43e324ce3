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
  # the corner of the benches that run at one corner (the noise proof, the cross-checks)
  typical_corner: tt
  temperature_c: 27
  # input common mode the redesign (issue 8) works over at every corner with >= 50 mV of
  # saturation margin (docs/hand_analysis.md section 11: a pfet pair, so the nfet input
  # chopper has 0.4-0.5 V of overdrive from a plain 1.8 V clock). The benches hold the
  # inputs at the nominal.
  input_common_mode_v: {min: 0.40, nominal: 0.50, max: 0.55}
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
    milestone:
      status: confirmed
      reason: >-
        hand analysis section 1: today 186 uA by hand and simulated (10 + 18.4 + 157.8); the
        redesign prototype (section 11) draws 183 uA with its cascode bias, 27 % under the limit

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
    bench: blocks/chopper_opamp/noise.py (bench_closed_loop.spice chopped at gain 10, device noise sized from .noise and played from fixed-seed records, chopflow/noise_sources.py; output Welch density over 250 Hz - 4 kHz, two octaves either side of 1 kHz where the chopped density is white, referred to the input)
    milestone:
      status: confirmed
      reason: >-
        hand analysis section 2: today 41 nV/rtHz by hand against 40-45 simulated (the nfet pair
        1/f corner of 0.89 MHz doubles its noise through the fold; the switches have no overdrive
        at 0.9 V); a pfet pair at 0.47 mS a side with its 1/f corner at 20 kHz, 1.3 kOhm switches
        at a 0.5 V common mode and a degenerated mirror give about 14-15 nV/rtHz (prototype,
        section 11)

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
    milestone:
      status: confirmed
      reason: >-
        hand analysis section 3: today 99/45/153 uV systematic and 16 uV sigma by hand (the second
        stage offset over A1 = 111) against 97/41/153 and 19 simulated; with a telescopic first
        stage (84 dB) what is left is the switches charge times the source imbalance, 2 f_CHOP dQ
        dR_s: the prototype measures 10-11.5 uV (|mean| + 3 sigma, 30 seeds)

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
    milestone:
      status: confirmed
      reason: >-
        hand analysis section 4: gm1/(2 pi Cc) = 5.5 MHz by hand against 5.0-5.3 simulated; the
        redesign trades it for noise (0.47 mS on 20 pF with a nulling zero): 4.2 MHz on the
        prototype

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
    milestone:
      status: confirmed
      reason: >-
        hand analysis section 5: 72 deg by hand against 68-71 simulated; the prototype (nulling
        resistor, second stage at 0.5 mS) has 78-80 deg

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
    milestone:
      status: confirmed
      reason: >-
        hand analysis section 6: 0.029 pA/rtHz predicted today; the sampled-conductance term sqrt(8
        kT C_IN f_CHOP) bounds C_IN <= 3 pF for a 20 % margin; the prototype pair (1.62 pF)
        predicts 0.16-0.17 pA/rtHz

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
    milestone:
      status: confirmed
      reason: >-
        hand analysis section 7: 1/(1 + beta A0) = 0.125 % by hand against 0.14 % simulated; a
        cascoded first stage only lowers it

  - name: output_ripple_mv
    what: output ripple at the chopping frequency (amplitude of the 200 kHz component), closed loop gain 10, mean + 3 sigma over the Monte Carlo runs
    kind: stretch
    unit: mV
    brief: 1
    limit: 1
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: blocks/chopper_opamp/offset.py (the residual-offset Monte Carlo records; the 200 kHz component of v(out) over whole periods)
    milestone:
      status: revised
      reason: >-
        hand analysis section 8: the pair offset, chopped and integrated by the Miller capacitor,
        gives 12 mV of ripple per mV of offset at gain 10 (11.9 by hand, 11.9-12.0 simulated seed
        by seed); measured without mismatch the row read 0.001 mV and hid 58-66 mV (mean + 3
        sigma). Revised to be measured over the Monte Carlo, mean + 3 sigma; the limit stays the
        brief 1 mV, which the op-amp alone cannot meet (it would need a 26 uV pair offset sigma)
        and the ripple filter (switched-capacitor notch) is for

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
    milestone:
      status: confirmed
      reason: >-
        hand analysis section 9: a report row; section 8 sets what the notch needs, about
        23 dB at f_CHOP on the redesign prototype (13.5 mV of ripple to 1 mV), so >= 30 dB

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
    milestone:
      status: confirmed
      reason: >-
        hand analysis section 10: today 0.0048 mm2; the redesign with a 20 pF MIM and a 2 x 240/1.5
        um pair is about 0.04 mm2

# Milestone 1 (issue 7): every row confirmed or revised from docs/hand_analysis.md, and the
# limits frozen here. chopflow.spec refuses the table when a row's limit differs from this.
frozen:
  supply_current_ua: 250
  input_noise_nv_rthz_1khz: 20
  residual_offset_uv: 20
  gbw_hz: 2000000.0
  phase_margin_deg: 55
  input_current_noise_pa_rthz_g10: 0.3
  closed_loop_gain_error_pct: 2
  output_ripple_mv: 1
  notch_depth_db: null
  area_mm2: 0.1
