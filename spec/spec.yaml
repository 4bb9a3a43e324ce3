# Specification table of the chopper-amplifier subsystem.
# limit: the specification's figure for the row. A limit never changes: `frozen` below holds
# every row's limit once more, and chopflow.spec refuses a table where the two differ.
# analysis: what the hand analysis of the row's block says of the row. It confirms the row or
# explains a miss, or says that the block's hand analysis is not written yet; it never moves a
# limit. A binding row the design misses keeps its limit and stands in spec/unmet.yaml.
# compare: max -> value <= limit passes; min -> value >= limit passes; report -> printed only.
conditions:
  vdd_v: 1.8
  chop_hz: 200.0e+3
  load_f: 10.0e-12
  corners: [tt, ss, ff]
  # the corner of the benches that run at one corner (the noise proof, the cross-checks)
  typical_corner: tt
  temperature_c: 27
  # input common mode the redesign works over at every corner with >= 50 mV of saturation
  # margin ("Hand analysis of the chopper op-amp", section 11: a pfet pair, so the nfet input
  # chopper has 0.4-0.5 V of overdrive from a plain 1.8 V clock). The benches hold the
  # inputs at the nominal.
  input_common_mode_v: {min: 0.40, nominal: 0.50, max: 0.55}
  # use case 2's source and gains, as the specification sets them: inp driven from the common
  # mode through R_S in parallel with C_S (a 15.9 kHz corner), the loop at each closed-loop gain
  current_noise_source: {rs_ohm: 100.0e+3, cs_f: 100.0e-12, gains: [1, 2, 5, 10]}
  monte_carlo_runs: 30          # the main job: seeds 1..30 at every corner and view
  monte_carlo_runs_short: 10    # the short Monte Carlo of CI: seeds 1..10, every corner and view

rows:
  - name: supply_current_ua
    what: supply current, bias input current included
    kind: binding
    unit: uA
    limit: 250
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/bench_open_loop.spice (.op)
    analysis: >-
      "Hand analysis of the chopper op-amp", section 1, confirms the row: today 186 uA by hand
      and simulated (10 + 18.4 + 157.8); the redesign prototype (section 11) draws 183 uA with
      its cascode bias, 27 % under the limit

  - name: input_noise_nv_rthz_1khz
    what: input-referred voltage noise density at 1 kHz, chopped
    kind: binding
    unit: nV/rtHz
    limit: 20
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/noise.py (bench_closed_loop.spice chopped at gain 10, device noise sized from .noise and played from fixed-seed records, chopflow/noise_sources.py; output Welch density over 250 Hz - 4 kHz, two octaves either side of 1 kHz where the chopped density is white, referred to the input)
    analysis: >-
      "Hand analysis of the chopper op-amp", section 2, confirms the row: today 41 nV/rtHz by
      hand against 40-45 simulated (the nfet pair 1/f corner of 0.89 MHz doubles its noise
      through the fold; the switches have no overdrive at 0.9 V); a pfet pair at 0.47 mS a side
      with its 1/f corner at 20 kHz, 1.3 kOhm switches at a 0.5 V common mode and a degenerated
      mirror give about 14-15 nV/rtHz (prototype, section 11)

  - name: residual_offset_uv
    what: residual input offset, abs(mean) + 3 sigma over the Monte Carlo runs
    kind: binding
    unit: uV
    limit: 20
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: blocks/chopper_opamp/offset.py (analysis_offset_mc.spice in bench_closed_loop.spice, chopped at gain 10, input at the common mode, <corner>_mm sections, seeds 1..monte_carlo_runs; mean of the output over whole periods referred to the input)
    analysis: >-
      "Hand analysis of the chopper op-amp", section 3, confirms the row: today 99/45/153 uV
      systematic and 16 uV sigma by hand (the second stage offset over A1 = 111) against
      97/41/153 and 19 simulated; with a telescopic first stage (84 dB) what is left is the
      switches charge times the source imbalance, 2 f_CHOP dQ dR_s: the prototype measures
      10-11.5 uV (|mean| + 3 sigma, 30 seeds)

  - name: gbw_hz
    what: unity-gain bandwidth, open loop, switches static, each phase (worst phase)
    kind: binding
    unit: Hz
    limit: 2.0e+6
    compare: min
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/bench_open_loop.spice (.ac)
    analysis: >-
      "Hand analysis of the chopper op-amp", section 4, confirms the row: gm1/(2 pi Cc) = 5.5
      MHz by hand against 5.0-5.3 simulated; the redesign trades it for noise (0.47 mS on 20 pF
      with a nulling zero): 4.2 MHz on the prototype

  - name: phase_margin_deg
    what: phase margin at the unity-gain frequency, each phase (worst phase)
    kind: binding
    unit: deg
    limit: 55
    compare: min
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/bench_open_loop.spice (.ac)
    analysis: >-
      "Hand analysis of the chopper op-amp", section 5, confirms the row: 72 deg by hand against
      68-71 simulated; the prototype (nulling resistor, second stage at 0.5 mS) has 78-80 deg

  - name: input_current_noise_pa_rthz_g10
    what: input current noise density at closed-loop gain 10
    kind: binding
    unit: pA/rtHz
    limit: 0.3
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/current_noise_bench.py (bench_closed_loop.spice chopped, inp from the common mode
      through R_S = 100 kOhm || C_S = 100 pF, the closed-loop benches' network R_G = 10 kOhm, R_F = (G - 1) R_G, R_S
      and the network noiseless; the op-amp's noise played from fixed-seed records sized once per corner, the input
      switches' following their conductance through the clock edges, and on the RC view the wires of the switches'
      paths; the charge drawn through R_S || C_S, read from v(inp), its Welch density over 20 - 100 kHz where it
      is flat)
    analysis: >-
      "Hand analysis of the chopper op-amp", section 6, confirms the row: eq. 5's sampled-conductance
      term sqrt(8 kT C_IN f_CHOP), the switches' noise where the pins are held, bounds C_IN <= 3 pF
      for a 20 % margin; with the built pair's 1.62 pF and use case 2's network use case 1 predicts
      0.106-0.111 pA/rtHz at gain 10, 63-65 % under the limit

  - name: closed_loop_gain_error_pct
    what: chopped closed-loop gain at 10, error against 10 (the closed-loop bench's own check)
    kind: binding
    unit: '%'
    limit: 2
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/bench_closed_loop.spice
    analysis: >-
      "Hand analysis of the chopper op-amp", section 7, confirms the row: 1/(1 + beta A0) =
      0.125 % by hand against 0.14 % simulated; a cascoded first stage only lowers it

  - name: output_ripple_mv
    what: output ripple at the chopping frequency (amplitude of the 200 kHz component), closed loop gain 10, mean + 3 sigma over the Monte Carlo runs
    kind: stretch
    unit: mV
    limit: 1
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: blocks/chopper_opamp/offset.py (the residual-offset Monte Carlo records; the 200 kHz component of v(out) over whole periods)
    analysis: >-
      "Hand analysis of the chopper op-amp", section 8, explains the miss: the pair offset,
      chopped and integrated by the Miller capacitor, gives 12 mV of ripple per mV of offset at
      gain 10 (11.9 by hand, 11.9-12.0 simulated seed by seed); measured without mismatch the
      row read 0.001 mV and hid 58-66 mV, so it is measured over the Monte Carlo, mean + 3
      sigma. The op-amp alone cannot meet the 1 mV (it would need a 26 uV pair offset sigma);
      the ripple filter (switched-capacitor notch) is for that

  - name: notch_depth_db
    what: depth of the switched-capacitor notch at the chopping frequency (measured and printed)
    kind: stretch
    unit: dB
    limit: null
    compare: report
    block: sc_notch
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: none yet (notch block not designed)
    analysis: >-
      "Hand analysis of the chopper op-amp", section 9: a report row; section 8 sets what the
      notch needs, about 23 dB at f_CHOP on the redesign prototype (13.5 mV of ripple to 1 mV),
      so >= 30 dB

  - name: area_mm2
    what: layout area (bounding box)
    kind: stretch
    unit: mm2
    limit: 0.1
    compare: max
    block: chopper_opamp
    corners: [layout]
    views: [layout]
    monte_carlo: false
    bench: blocks/chopper_opamp/layout.py (bounding box of the GDS)
    analysis: >-
      "Hand analysis of the chopper op-amp", section 10, confirms the row: today 0.0048 mm2; the
      redesign with a 20 pF MIM and a 2 x 240/1.5 um pair is about 0.04 mm2

  # ---- the rest of the specification: use cases 2-4 on the op-amp, then the blocks not
  # built yet. Each limit is frozen like those above; a block's hand analysis, once written,
  # confirms its rows or explains their misses in `analysis`.

  # use case 2: the current noise measured on our amplifier (Rs 100 kOhm || Cs 100 pF)
  - name: input_current_noise_pa_rthz_g1
    what: >-
      input current noise density at closed-loop gain 1 (the set-up of Kusuda, "Analysis of input current
      noise and even-order harmonic folding in chopper op-amps", section V, figure 7, beside the gain-10 row)
    kind: stretch
    unit: pA/rtHz
    limit: null
    compare: report
    block: chopper_opamp
    corners: [tt]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/current_noise_bench.py (bench_closed_loop.spice chopped, inp from the common mode
      through R_S = 100 kOhm || C_S = 100 pF, the closed-loop benches' network R_G = 10 kOhm, R_F = (G - 1) R_G, R_S
      and the network noiseless; the op-amp's noise played from fixed-seed records sized once per corner, the input
      switches' following their conductance through the clock edges, and on the RC view the wires of the switches'
      paths; the charge drawn through R_S || C_S, read from v(inp), its Welch density over 20 - 100 kHz where it
      is flat)
    analysis: >-
      a report row, printed and not judged ("Hand analysis of the chopper op-amp" treats the
      gain-10 row alone, section 6): the rise with falling gain and the tracking against the
      prediction are judged by current_noise_gain_rise_db and current_noise_tracking_db

  - name: input_current_noise_pa_rthz_g2
    what: input current noise density at closed-loop gain 2
    kind: stretch
    unit: pA/rtHz
    limit: null
    compare: report
    block: chopper_opamp
    corners: [tt]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/current_noise_bench.py (bench_closed_loop.spice chopped, inp from the common mode
      through R_S = 100 kOhm || C_S = 100 pF, the closed-loop benches' network R_G = 10 kOhm, R_F = (G - 1) R_G, R_S
      and the network noiseless; the op-amp's noise played from fixed-seed records sized once per corner, the input
      switches' following their conductance through the clock edges, and on the RC view the wires of the switches'
      paths; the charge drawn through R_S || C_S, read from v(inp), its Welch density over 20 - 100 kHz where it
      is flat)
    analysis: >-
      a report row, printed and not judged, like the gain-1 row

  - name: input_current_noise_pa_rthz_g5
    what: input current noise density at closed-loop gain 5
    kind: stretch
    unit: pA/rtHz
    limit: null
    compare: report
    block: chopper_opamp
    corners: [tt]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/current_noise_bench.py (bench_closed_loop.spice chopped, inp from the common mode
      through R_S = 100 kOhm || C_S = 100 pF, the closed-loop benches' network R_G = 10 kOhm, R_F = (G - 1) R_G, R_S
      and the network noiseless; the op-amp's noise played from fixed-seed records sized once per corner, the input
      switches' following their conductance through the clock edges, and on the RC view the wires of the switches'
      paths; the charge drawn through R_S || C_S, read from v(inp), its Welch density over 20 - 100 kHz where it
      is flat)
    analysis: >-
      a report row, printed and not judged, like the gain-1 row

  - name: current_noise_tracking_db
    what: largest abs(measured - predicted) input current noise over gains 1, 2, 5 and 10, same amplifier, feedback network and corner
    kind: binding
    unit: dB
    limit: 3
    compare: max
    block: chopper_opamp
    corners: [tt]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/current_noise_bench.py (the measured density at each gain against use case 1's
      prediction, blocks/chopper_opamp/current_noise_prediction.py, on the same circuit and network; every gain at
      the typical corner in both forms)
    analysis: >-
      no hand analysis of this row yet ("Hand analysis of the chopper op-amp" treats the gain-10
      row alone, section 6): use case 2 asks that the measurement track use case 1's prediction
      within 3 dB at every gain, or the prediction cannot be used before layout

  - name: current_noise_gain_rise_db
    what: measured current noise at gain 1 over gain 10, in dB, less the estimator's 95 % interval of that difference
    kind: binding
    unit: dB
    limit: 0
    compare: min
    block: chopper_opamp
    corners: [tt]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/current_noise_bench.py (bench_closed_loop.spice chopped, inp from the common mode
      through R_S = 100 kOhm || C_S = 100 pF, the closed-loop benches' network R_G = 10 kOhm, R_F = (G - 1) R_G, R_S
      and the network noiseless; the op-amp's noise played from fixed-seed records sized once per corner, the input
      switches' following their conductance through the clock edges, and on the RC view the wires of the switches'
      paths; the charge drawn through R_S || C_S, read from v(inp), its Welch density over 20 - 100 kHz where it
      is flat)
    analysis: >-
      no hand analysis of this row yet ("Hand analysis of the chopper op-amp" treats the gain-10
      row alone, section 6): the row shows the source's central claim (the sampled noise folds
      more at low gain) on our amplifier; a rise inside the estimator's own scatter shows
      nothing, so the rise must clear its 95 % interval

  - name: current_noise_methods_db
    what: >-
      largest abs(eq. 13 - direct) input current noise, in dB, over the gains measured at the corner: the
      source's method (Kusuda, section V, eq. 13: output densities with R_S in and with R_S shorted, the same seeds) against the current
      read at the input, on the same records
    kind: binding
    unit: dB
    limit: 1.5
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic]
    monte_carlo: false
    bench: blocks/chopper_opamp/current_noise_bench.py (each schematic record of the main job with a twin, R_S
      and C_S shorted, at the same seeds; eq. 13 corrected, with R_S || C_S's impedance, over 2 - 40 kHz of the
      output densities; R_S noiseless, so no 4kTR_S term)
    analysis: >-
      no hand analysis of this row yet ("Hand analysis of the chopper op-amp" treats the gain-10
      row alone, section 6): use case 2 asks that the source's way of reading the current noise
      (eq. 13) and the direct one agree, or one of them is not measuring the input current. The
      miss the main job measures is traced in "Input current noise of a chopper amplifier",
      section "The source's own method (eq. 13)": eq. 13 also reads the current's correlation
      with the op-amp's own voltage noise

  # use case 1 proven on users' set-ups the benches do not use: report rows, the tracking
  # checked by the step against current_noise_tracking_db's limit
  - name: current_noise_tracking_1meg_50p_g10_db
    what: >-
      abs(measured - predicted) input current noise, in dB, of the op-amp behind a high-impedance sensor: R_S =
      1 MOhm || C_S = 50 pF on inp, gain 10 with R_G = 20 kOhm, R_F = 180 kOhm (a user's set-up the benches do not use)
    kind: stretch
    unit: dB
    limit: null
    compare: report
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/current_noise_bench.py (use case 2's engine with the user's network in place of the
      bench's, R_S || C_S, R_G and R_F noiseless; the op-amp's noise played from the step's sizing of the corner;
      the charge drawn through R_S || C_S read from v(inp), its Welch density over 20 - 100 kHz; against use case 1's
      prediction for the same network, blocks/chopper_opamp/current_noise_prediction.py)
    analysis: >-
      a report row, printed and not judged by the table; the step fails where the difference exceeds
      current_noise_tracking_db's limit, and says so where it lies outside the record's own 95 %
      interval. No hand analysis of this network ("Hand analysis of the chopper op-amp" treats the
      gain-10 row on the specification's source alone, section 6)

  - name: current_noise_tracking_10k_g5_db
    what: >-
      abs(measured - predicted) input current noise, in dB, of the op-amp behind a low-impedance source: R_S =
      10 kOhm on inp and no C_S, gain 5 with R_G = 2 kOhm, R_F = 8 kOhm (a user's set-up the benches do not use)
    kind: stretch
    unit: dB
    limit: null
    compare: report
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/current_noise_bench.py (use case 2's engine with the user's network in place of the
      bench's, R_S, R_G and R_F noiseless; the op-amp's noise played from the step's sizing of the corner; the
      charge drawn through R_S read from v(inp), its Welch density over 20 - 100 kHz; against use case 1's
      prediction for the same network, blocks/chopper_opamp/current_noise_prediction.py)
    analysis: >-
      a report row, printed and not judged by the table, like the 1 MOhm || 50 pF network's; the step
      fails where the difference exceeds current_noise_tracking_db's limit. No hand analysis of this
      network ("Hand analysis of the chopper op-amp" treats the gain-10 row on the specification's
      source alone, section 6)

  # the input stage behind a sensor's source impedance (Kusuda, "Analysis of input current
  # noise and even-order harmonic folding in chopper op-amps", sections I-III)
  - name: dynamic_input_conductance_us
    what: >-
      the input's dynamic conductance G_IN at inp (Kusuda, section II, eq. 4): the slope of the pin's mean
      current against the pins' differential voltage at the switching instants, closed loop at gain 10
    kind: stretch
    unit: uS
    limit: null
    compare: report
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/input_conductance.py (bench_closed_loop.spice chopped at gain 10 on use case 2's
      feedback network, inp from an ideal source at the common mode plus a sinusoid at 2 f_CHOP at eight phases,
      the pins' mean currents over whole periods against the differential voltage read in the middle of each
      dead time; a straight line through the eight)
    analysis: >-
      a report row, printed and not judged: eq. 4 gives G_IN = 2 C_IN f_CHOP, about 0.65 uS for the
      1.62 pF of the prototype pair ("Hand analysis of the chopper op-amp", section 6); the row is
      cross-checked against the prediction's C_IN and against the current noise of the switches alone

  - name: input_bias_current_pa
    what: >-
      input bias current: the larger magnitude over inp and inn of the pin's mean current at zero differential
      voltage, closed loop at gain 10
    kind: binding
    unit: pA
    limit: 100
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: blocks/chopper_opamp/input_conductance.py (the intercept at zero differential voltage of each pin's
      line of mean current against the pins' differential voltage at the switching instants)
    analysis: >-
      no hand analysis of this row yet ("Hand analysis of the chopper op-amp" has no section on
      it): the input switches' channel charge and their clock feedthrough, drawn at every edge,
      make a DC current at each pin of about 200 pA (tt, schematic, a first look); the source's
      op-amp allows 400 pA (Kusuda, Table 2) and the best part it compares with 100 pA, the row's
      limit. The input stage is not designed for it yet

  - name: residual_offset_uv_rs100k
    what: >-
      residual input offset behind use case 2's source (R_S = 100 kOhm || C_S = 100 pF on inp), abs(mean) +
      3 sigma over the Monte Carlo runs
    kind: binding
    unit: uV
    limit: 20
    compare: max
    block: chopper_opamp
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: blocks/chopper_opamp/offset.py (the residual offset row's bench with inp driven from the common mode
      through R_S || C_S instead of an ideal source)
    analysis: >-
      no hand analysis of this row yet ("Hand analysis of the chopper op-amp", section 3, treats
      the ideal source alone): the input's bias current flows through R_S and adds its voltage to
      the offset, about -30 uV at tt on the schematic (10 seeds) against the 20 uV limit; the
      input stage is not designed for it yet

  # use case 4: the views a user takes away
  - name: xschem_symbol
    what: errors when an instance of the op-amp's xschem symbol is netlisted and compared by LVS with the extracted layout
    kind: binding
    unit: errors
    limit: 0
    compare: max
    block: chopper_opamp
    corners: [symbol]
    views: [symbol]
    monte_carlo: false
    bench: none yet (symbol view, use case 4)
    analysis: >-
      no hand analysis of the op-amp's symbol view yet (use case 4, not built): a user places
      the symbol, not our schematic; one pin that netlists wrong or misses LVS breaks every chip
      that uses it

  - name: lef_on_track_grid
    what: LEF errors (a pin off the kit's metal track centres, a size not a multiple of the track pitch, an error when OpenROAD reads it)
    kind: binding
    unit: errors
    limit: 0
    compare: max
    block: chopper_opamp
    corners: [lef]
    views: [lef]
    monte_carlo: false
    bench: none yet (LEF view, use case 4)
    analysis: >-
      no hand analysis of the op-amp's LEF view yet (use case 4, not built): a pin off the track
      grid cannot be reached by the router without a jog that may break a rule; the block drops
      into a digital top level only if every pin is on a track

  - name: verilog_a_match_db
    what: largest difference of the Verilog-A model from the extracted op-amp on open-loop gain, GBW, input voltage noise and input current noise
    kind: binding
    unit: dB
    limit: 1
    compare: max
    block: chopper_opamp
    corners: [tt]
    views: [verilog_a]
    monte_carlo: false
    bench: none yet (Verilog-A model, use case 4)
    analysis: >-
      no hand analysis of the op-amp's Verilog-A model yet (use case 4, not built): the model
      stands in for the extracted op-amp in a user's system simulation; 1 dB is a third of use
      case 2's 3 dB tracking, so the model adds little to what a user predicts

  - name: datasheet
    what: figures of the generated datasheet that differ from the sign-off records (value, corner, view, limit) or are missing from it
    kind: binding
    unit: errors
    limit: 0
    compare: max
    block: chopper_opamp
    corners: [datasheet]
    views: [datasheet]
    monte_carlo: false
    bench: none yet (datasheet from the sign-off results, use case 4)
    analysis: >-
      no hand analysis of the op-amp's datasheet yet (use case 4, not built): the datasheet is
      what a user reads instead of our records; one figure that differs from what was measured,
      or one binding row left out, misleads every user

  # use case 3: laid out for reuse, proven on the GDS
  - name: layout_rule_check
    what: layout rule violations read from the GDS and the extracted netlist (guard ring closed around the input chopper and tied to vss, shield on the input nets, input pair common-centroid with dummies)
    kind: binding
    unit: violations
    limit: 0
    compare: max
    block: chopper_opamp
    corners: [layout]
    views: [layout]
    monte_carlo: false
    bench: none yet (chopflow/signoff/layout_rules.py, not written)
    analysis: >-
      no hand analysis of the layout rule check yet (use case 3, not built): the residual offset
      after extraction rests on the pair's symmetry and on keeping the clocks and the substrate
      off the input nets ("Hand analysis of the chopper op-amp", section 3); each is a yes-or-no
      property of the GDS

  # ---- bias_reference: the op-amp's 10 uA (constant-gm or similar on res_xhigh_po, with start-up)
  - name: bias_current_min_ua
    what: output current, the least of the corner's nominal and its mean - 3 sigma over the Monte Carlo runs
    kind: binding
    unit: uA
    limit: 8
    compare: min
    block: bias_reference
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: none yet (bias reference block not built)
    analysis: >-
      no hand analysis of bias_reference yet (the block is not built): the op-amp is sized at 10
      uA: at 8 uA its pair g_m falls by 0.8-0.9 (moderate inversion), GBW from 4.1 to about 3.4
      MHz (row 2 MHz) and the input noise up by at most 1 dB (11.3 to 12.7 nV/rtHz, row 20)

  - name: bias_current_max_ua
    what: output current, the largest of the corner's nominal and its mean + 3 sigma over the Monte Carlo runs
    kind: binding
    unit: uA
    limit: 12
    compare: max
    block: bias_reference
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: none yet (bias reference block not built)
    analysis: >-
      no hand analysis of bias_reference yet (the block is not built): the op-amp's supply
      scales with its bias through the mirrors: 1.2 x 183 uA = 220 uA stays under its 250 uA
      row, which a bias above 13.6 uA would break

  - name: bias_line_sensitivity_pct_per_v
    what: change of the output current over the supply from 1.62 to 1.98 V, in % of the nominal per volt
    kind: binding
    unit: '%/V'
    limit: 5
    compare: max
    block: bias_reference
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: none yet (bias reference block not built)
    analysis: >-
      no hand analysis of bias_reference yet (the block is not built): over the 0.36 V of the
      supply's +-10 % the current moves by at most 1.8 %, a small part of the 8-12 uA window the
      corners and mismatch already use

  - name: bias_startup_time_us
    what: time from the end of a 10 us supply ramp until the output current reaches 90 % of its final value, worst over the corners' Monte Carlo runs (a run that never starts is a miss)
    kind: binding
    unit: us
    limit: 20
    compare: max
    block: bias_reference
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: none yet (bias reference block not built)
    analysis: >-
      no hand analysis of bias_reference yet (the block is not built): 20 us is 4 chopping
      periods: the amplifier is biased before its own loop settles, and a start-up slower than
      that leans on leakage, which the corners and seeds do not bound

  - name: bias_supply_current_ua
    what: supply current of the bias reference, the 10 uA output included
    kind: binding
    unit: uA
    limit: 40
    compare: max
    block: bias_reference
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: none yet (bias reference block not built)
    analysis: >-
      no hand analysis of bias_reference yet (the block is not built): the output and two core
      branches of about its size plus the start-up's leakage: 40 uA beside the op-amp's 250 and
      the clock's 10 keeps the subsystem inside its 300 uA

  - name: bias_area_mm2
    what: layout area of the bias reference (bounding box)
    kind: stretch
    unit: mm2
    limit: 0.01
    compare: max
    block: bias_reference
    corners: [layout]
    views: [layout]
    monte_carlo: false
    bench: none yet (bias reference block not built)
    analysis: >-
      no hand analysis of bias_reference yet (the block is not built): a tenth of the op-amp's
      area row: tens of kOhm of res_xhigh_po are a few hundred um2 and the matched devices a few
      thousand

  # ---- chopper_clock: non-overlapping phases from a chip clock at 2 f_CHOP, loaded by the
  # op-amp's extracted switch gates (input and output choppers) and the notch's
  - name: clock_dead_time_min_ns
    what: shortest dead time between the phases at VDD/2, over both edges and the corners' Monte Carlo runs
    kind: binding
    unit: ns
    limit: 10
    compare: min
    block: chopper_clock
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: none yet (clock generator block not built)
    analysis: >-
      no hand analysis of chopper_clock yet (the block is not built): twice the 5 ns edge row: a
      switch of one phase is off before the other phase's switch starts to turn on at every
      corner and seed

  - name: clock_dead_time_max_ns
    what: longest dead time between the phases at VDD/2, over both edges and the corners' Monte Carlo runs
    kind: binding
    unit: ns
    limit: 50
    compare: max
    block: chopper_clock
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: none yet (clock generator block not built)
    analysis: >-
      no hand analysis of chopper_clock yet (the block is not built): each dead time leaves the
      pair's gates open and the loop unchopped: 2 x 50 ns is 2 % of the 5 us period, a small
      part of the charge budget of the residual offset

  - name: clock_overlap_ns
    what: longest time both phases stand above 10 % of VDD at once, over both edges and the corners' Monte Carlo runs
    kind: binding
    unit: ns
    limit: 0
    compare: max
    block: chopper_clock
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: none yet (clock generator block not built)
    analysis: >-
      no hand analysis of chopper_clock yet (the block is not built): both phases on at once
      short inp to inn through the input chopper and the output through the output chopper: any
      overlap is a fault

  - name: clock_high_time_mismatch_ns
    what: difference between the high times of the two phases, largest over the corners' Monte Carlo runs
    kind: binding
    unit: ns
    limit: 1
    compare: max
    block: chopper_clock
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: none yet (clock generator block not built)
    analysis: >-
      no hand analysis of chopper_clock yet (the block is not built): the demodulated pair
      offset leaves V_os dt/T: 1 ns in 5 us on a 1.5 mV (3 sigma) pair offset is 0.3 uV, under 2
      % of the 20 uV residual-offset row

  - name: clock_edge_time_ns
    what: 10-90 % rise and fall time of each phase into the op-amp's extracted switch gates, largest
    kind: binding
    unit: ns
    limit: 5
    compare: max
    block: chopper_clock
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: none yet (clock generator block not built)
    analysis: >-
      no hand analysis of chopper_clock yet (the block is not built): half the least dead time,
      so the edges never eat it; a slow gate edge also lets the switch charge split unevenly
      between source and drain

  - name: clock_supply_current_ua
    what: supply current of the clock generator at f_CHOP, its load included
    kind: binding
    unit: uA
    limit: 10
    compare: max
    block: chopper_clock
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: none yet (clock generator block not built)
    analysis: >-
      no hand analysis of chopper_clock yet (the block is not built): C V f: the switch gates
      and the generator's nodes, a few pF at 1.8 V switched at 400 kHz, draw a few uA; 10 uA is
      4 % of the op-amp's budget

  # ---- sc_notch: the ripple filter at f_CHOP (notch_depth_db above)
  - name: notch_output_ripple_mv
    what: output ripple at the chopping frequency with the notch in place, closed loop gain 10, mean + 3 sigma over the Monte Carlo runs
    kind: stretch
    unit: mV
    limit: 1
    compare: max
    block: sc_notch
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    bench: none yet (notch block not built)
    analysis: >-
      no hand analysis of sc_notch yet (the block is not built): the specification's 1 mV of
      ripple, which the op-amp alone misses (13 mV, "Hand analysis of the chopper op-amp",
      section 8); the notch is what it is for

  - name: opamp_rows_missed_with_notch
    what: op-amp binding rows (rows_judged) that miss their own limits with the notch in the signal path
    kind: binding
    unit: rows
    limit: 0
    compare: max
    block: sc_notch
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    rows_judged: [gbw_hz, phase_margin_deg, input_noise_nv_rthz_1khz, residual_offset_uv]
    bench: none yet (notch block not built)
    analysis: >-
      no hand analysis of sc_notch yet (the block is not built): the notch must cost the op-amp
      no binding row: a filter that removes the ripple and breaks the loop's margin, its noise
      or its offset is no filter for this amplifier

  # ---- chopper_amplifier: the subsystem (op-amp, clock generator, notch, bias reference
  # together, driven by its own clock and bias)
  - name: subsystem_supply_current_ua
    what: supply current of the whole subsystem
    kind: binding
    unit: uA
    limit: 300
    compare: max
    block: chopper_amplifier
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: false
    bench: none yet (subsystem not built)
    analysis: >-
      no hand analysis of the subsystem chopper_amplifier yet (it is not built): the sum of its
      blocks' rows (op-amp 250, bias reference 40, clock 10; the notch's capacitors draw through
      the clock), so blocks within their rows keep the subsystem within its own

  - name: opamp_rows_missed_at_pins
    what: op-amp binding rows (rows_judged) that miss their own limits measured at the subsystem's pins, with its own clock and bias
    kind: binding
    unit: rows
    limit: 0
    compare: max
    block: chopper_amplifier
    corners: [tt, ss, ff]
    views: [schematic, extracted]
    monte_carlo: true
    rows_judged: [gbw_hz, phase_margin_deg, input_noise_nv_rthz_1khz, residual_offset_uv,
                  closed_loop_gain_error_pct, input_current_noise_pa_rthz_g10]
    bench: none yet (subsystem not built)
    analysis: >-
      no hand analysis of the subsystem chopper_amplifier yet (it is not built): what a user
      buys is the subsystem: the op-amp's rows must hold with the real clock's edges, the real
      bias and the notch, not only with ideal sources

# CI's short form of the slow transient benches: the voltage noise runs the extracted
# view at the typical corner alone while the schematic keeps every corner; the current noise
# runs on the schematic alone, at gains 1 and 10 (the main job: every gain, both views). These
# cells stand as SKIPPED in a short-form build, with this reason; the main job measures every
# cell and a long-form build skips none (chopflow.spec).
short_form_skips:
  - rows: [input_noise_nv_rthz_1khz]
    corners: [ss, ff]
    views: [extracted]
    why: >-
      the extracted view's transient noise records cost 2-3 times the schematic's; CI runs it at
      tt, the schematic at every corner
  - rows: [input_current_noise_pa_rthz_g10]
    corners: [tt, ss, ff]
    views: [extracted]
    why: >-
      CI measures use case 2 on the schematic (every gain at tt, gain 10 at every corner); a record
      of the RC view costs about 2.2 CPU s a period against the schematic's 0.36, 300 CPU s a CI record
  - rows: [input_current_noise_pa_rthz_g1, input_current_noise_pa_rthz_g2, input_current_noise_pa_rthz_g5,
           current_noise_tracking_db, current_noise_gain_rise_db]
    corners: [tt]
    views: [extracted]
    why: CI measures use case 2 on the schematic; the main job on both views
  - rows: [residual_offset_uv_rs100k, input_bias_current_pa, dynamic_input_conductance_us]
    corners: [tt, ss, ff]
    views: [extracted]
    why: >-
      the extracted view's transients cost 7-10 times the schematic's (behind the source about
      120-170 CPU s a corner for ten seeds; the deterministic method about 90-110): CI runs them on
      the schematic at every corner, the main job on both views (CI's 30 minutes on two cores)
  - rows: [current_noise_methods_db]
    corners: [tt, ss, ff]
    views: [schematic]
    why: >-
      eq. 13 needs pairs of 1000-period records (about 1,470 CPU s a case on the schematic) for a
      95 % interval of -2.9/+1.7 dB; on CI's 130-period records eq. 13 has no answer in one draw
      in nine (the difference of the densities not above zero). CI reads eq. 13 on a known
      current injected at inp (planted check); the main job runs the row
  - rows: [current_noise_tracking_1meg_50p_g10_db, current_noise_tracking_10k_g5_db]
    corners: [ss, ff]
    views: [schematic]
    why: >-
      CI proves use case 1 on the users' networks at tt on the schematic, one record each of the short
      form's 130 periods; the main job measures them at every corner of both views
  - rows: [current_noise_tracking_1meg_50p_g10_db, current_noise_tracking_10k_g5_db]
    corners: [tt, ss, ff]
    views: [extracted]
    why: >-
      CI measures use case 2 on the schematic alone (the RC view's records cost several times the
      schematic's a period); the main job measures the users' networks on both views
  # a cross-check between two steps' records holds no cell of the table: the test that holds
  # it (tests/test_input_conductance.py) keeps these entries exact
  - checks: [sqrt_4kt_g_in_against_switches_network]
    corners: [ss, ff]
    views: [schematic]
    why: >-
      the current-noise step's switches-alone and switches-with-the-network records (300 periods, about
      120-150 CPU s each on the schematic) run at tt alone in CI (benches.SHORT_FORM_CORNERS); the
      deterministic G_IN is measured at every corner, the main job holds the check at every corner of
      both views

# Every row's limit once more. A limit of the specification never changes: chopflow.spec
# refuses the table when a row's limit differs from its value here, a row is missing here, or
# a name here is no row (null: a report row without a limit).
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
  input_current_noise_pa_rthz_g1: null
  input_current_noise_pa_rthz_g2: null
  input_current_noise_pa_rthz_g5: null
  current_noise_tracking_db: 3
  current_noise_gain_rise_db: 0
  current_noise_methods_db: 1.5
  current_noise_tracking_1meg_50p_g10_db: null
  current_noise_tracking_10k_g5_db: null
  dynamic_input_conductance_us: null
  input_bias_current_pa: 100
  residual_offset_uv_rs100k: 20
  xschem_symbol: 0
  lef_on_track_grid: 0
  verilog_a_match_db: 1
  datasheet: 0
  layout_rule_check: 0
  bias_current_min_ua: 8
  bias_current_max_ua: 12
  bias_line_sensitivity_pct_per_v: 5
  bias_startup_time_us: 20
  bias_supply_current_ua: 40
  bias_area_mm2: 0.01
  clock_dead_time_min_ns: 10
  clock_dead_time_max_ns: 50
  clock_overlap_ns: 0
  clock_high_time_mismatch_ns: 1
  clock_edge_time_ns: 5
  clock_supply_current_ua: 10
  notch_output_ripple_mv: 1
  opamp_rows_missed_with_notch: 0
  subsystem_supply_current_ua: 300
  opamp_rows_missed_at_pins: 0

# What the specification names beyond the rows: the next release's options and every planted fault.
# chopflow.unmet keeps spec/unmet.yaml exact against these, the rows and the repository.
next_release:
  # a rival to the notch; built when blocks/<name>/Makefile exists
  blocks: [gmc_ripple_filter]
  # chopping options; one is built when conditions.chop_hz_options lists it (the benches
  # then run every frequency there)
  chop_hz: [100.0e+3, 400.0e+3]

# Two kinds (kind, default fault). A fault names in caught_by the gate that must catch it by a
# miss (drc, lvs, or a row of the table). A bench check (kind: bench_check) is a patch or a part
# played on a copy that a bench must read back as the physics says; checked_by names the row
# whose bench reads it. A failed bench check is a broken bench, not a caught fault. Either is
# proven when its test (tests/, through tests/planted.py) records it caught (a fault) or read
# back (a bench check) in build/planted_faults/<name>.json; until then it stands in
# unmet.yaml's faults_not_caught, a bench check marked kind: bench_check there.
planted_faults:
  - {name: spacing, block: chopper_opamp, caught_by: drc,
     what: a met spacing cut below the rule}
  - {name: open_chopper_switch, block: chopper_opamp, caught_by: lvs,
     what: one input-chopper switch disconnected}
  - {name: short_signal_nets, block: chopper_opamp, caught_by: lvs,
     what: a met3 bridge from inp to inn}
  - {name: quarter_miller_cap, block: chopper_opamp, caught_by: phase_margin_deg,
     what: the Miller capacitor cut to a quarter in a copy of the schematic}
  - {name: noise_sources_doubled, block: chopper_opamp, caught_by: input_noise_nv_rthz_1khz,
     what: every sized noise source doubled (same seeds); the figure must move by 6 dB +-1 dB}
  # use case 2's bench checks (tests/test_current_noise_planted.py): what its bench must read
  # back from copies of its records, its schematic and its deck, and from the input switches'
  # noise played alone
  - {name: current_noise_records_zeroed, block: chopper_opamp, kind: bench_check,
     checked_by: input_current_noise_pa_rthz_g10,
     what: "every played noise record zeroed in a copy; the measured current noise must fall 20 dB under the row's
       figure and stay above zero (exactly zero: the bench read no current)"}
  - {name: current_noise_switches_only, block: chopper_opamp, kind: bench_check,
     checked_by: input_current_noise_pa_rthz_g10,
     what: "the input switches' noise played alone at gain 10 (the step's own records, every corner it runs); the
       measurement must read use case 1's switches_sampled term within 1.5 dB at each"}
  - {name: input_pair_twice_as_wide, block: chopper_opamp, kind: bench_check,
     checked_by: input_current_noise_pa_rthz_g10,
     what: "the input pair twice as wide in a copy of the schematic; the current noise must rise by what the
       prediction gives for the copy, within 1.5 dB"}
  - {name: current_noise_injected, block: chopper_opamp, kind: bench_check,
     checked_by: input_current_noise_pa_rthz_g10,
     what: a white current of known density injected at inp by a copy of the deck; read back within 1 dB by the
       direct reading and by eq. 13 (a twin with R_S shorted)}
  - {name: input_chopper_switch_4x, block: chopper_opamp, caught_by: residual_offset_uv,
     what: Mchop_in1 (inp side) four times wider in a copy of the schematic}
  - {name: input_chopper_switch_4x_inn_side, block: chopper_opamp, caught_by: residual_offset_uv,
     what: Mchop_in2 (inn side) four times wider in a copy of the schematic}
  - {name: guard_ring_deleted, block: chopper_opamp, caught_by: layout_rule_check,
     what: the input chopper's guard ring deleted (DRC and LVS still pass)}
  - {name: guard_ring_gap, block: chopper_opamp, caught_by: layout_rule_check,
     what: a gap of one contact pitch cut in the input chopper's guard ring}
  - {name: input_shield_deleted, block: chopper_opamp, caught_by: layout_rule_check,
     what: the shield deleted beside one input net}
  - {name: input_pair_aabb, block: chopper_opamp, caught_by: layout_rule_check,
     what: the pair's fingers placed AABB instead of common-centroid}
  - {name: input_pair_dummy_removed, block: chopper_opamp, caught_by: layout_rule_check,
     what: one dummy finger of the pair removed}
  - {name: startup_device_removed, block: bias_reference, caught_by: bias_startup_time_us,
     what: the start-up device removed in a copy of the schematic}
  - {name: bias_spacing, block: bias_reference, caught_by: drc,
     what: a spacing cut in the bias reference's layout}
  - {name: bias_resistor_open, block: bias_reference, caught_by: lvs,
     what: the reference resistor opened in the layout}
  - {name: non_overlap_delay_bypassed, block: chopper_clock, caught_by: clock_overlap_ns,
     what: "the non-overlap delay bypassed, so both phases are on at once"}
  # every block's layout damaged two ways that LVS alone must catch (tests/test_lvs_damage.py):
  # one device's W and L one grid step past the kit's netgen tolerance, either side, with DRC
  # clean; two neighbouring ports swapped in the .subckt line of a copy of the reference
  - {name: chopper_opamp_lvs_size_past_tolerance, block: chopper_opamp, caught_by: lvs,
     what: "one device's W and one device's L drawn a grid step past netgen's tolerance, each side"}
  - {name: chopper_opamp_lvs_ports_swapped, block: chopper_opamp, caught_by: lvs,
     what: two neighbouring ports swapped in the .subckt line of a copy of the reference netlist}
  - {name: bias_reference_lvs_size_past_tolerance, block: bias_reference, caught_by: lvs,
     what: "one device's W and one device's L drawn a grid step past netgen's tolerance, each side"}
  - {name: bias_reference_lvs_ports_swapped, block: bias_reference, caught_by: lvs,
     what: two neighbouring ports swapped in the .subckt line of a copy of the reference netlist}
  - {name: chopper_clock_lvs_size_past_tolerance, block: chopper_clock, caught_by: lvs,
     what: "one device's W and one device's L drawn a grid step past netgen's tolerance, each side"}
  - {name: chopper_clock_lvs_ports_swapped, block: chopper_clock, caught_by: lvs,
     what: two neighbouring ports swapped in the .subckt line of a copy of the reference netlist}
  - {name: sc_notch_lvs_size_past_tolerance, block: sc_notch, caught_by: lvs,
     what: "one device's W and one device's L drawn a grid step past netgen's tolerance, each side"}
  - {name: sc_notch_lvs_ports_swapped, block: sc_notch, caught_by: lvs,
     what: two neighbouring ports swapped in the .subckt line of a copy of the reference netlist}
  - {name: chopper_amplifier_lvs_size_past_tolerance, block: chopper_amplifier, caught_by: lvs,
     what: "one device's W and one device's L drawn a grid step past netgen's tolerance, each side"}
  - {name: chopper_amplifier_lvs_ports_swapped, block: chopper_amplifier, caught_by: lvs,
     what: two neighbouring ports swapped in the .subckt line of a copy of the reference netlist}
