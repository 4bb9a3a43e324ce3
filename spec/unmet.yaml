# The unmet list: everything the specification names that is not yet built or not yet met,
# in three groups. CI prints it (python -m chopflow.spec check); the check keeps each group
# exact (an entry built and met, or a fault caught, must come off; one that is neither must
# be on), and `make release` refuses while the first group holds a row without out_of_reach
# or either other group holds an entry (chopflow/unmet.py).

# 1. Binding rows not met or not measured. A row that the hand analysis and at least three
# recorded attempts show cannot be met carries out_of_reach: {analysis, attempts: [{run,
# what, figure}, ...]}; the check prints its best figure and refuses it if that meets the
# limit. Such a row may stand at a release; a row without it may not.
unmet:
  - name: current_noise_methods_db
    why: >-
      Kusuda, "Analysis of input current noise and even-order harmonic folding in chopper op-amps",
      section V, eq. 13 (output densities with R_S in and shorted, the same seeds) reads the input current
      noise 1.31-1.90 dB above the current read at the input (main job, schematic, 1000-period records on
      the network R_G = 10 kOhm, 652920f: tt 1.31 / 1.53 / 1.84 / 1.88 dB at gains 1 / 2 / 5 / 10, ss 1.90,
      ff 1.81 at gain 10; limit 1.5; eq. 13's own 95 % interval at gain 10 -2.84/+1.72 dB). The same seeds
      split eq. 13's reading: the records' difference (the current through R_S || C_S alone) reads the
      direct figure within 0.02-0.06 dB on the same bins, and the rest is a term 2 Re S_iv / |Z_S|^2,
      positive in every case (+0.0065 to +0.0069 pA^2/Hz at gain 10, against the current's own 0.0095-0.0104):
      the current is correlated with the op-amp's own voltage noise (the input switches' thermal noise is
      both in series with the input and sampled on C_IN, and the chopper's C_IN carries the inputs' noise
      voltage from edge to edge), which eq. 13's root-sum-square subtraction takes to be zero, so eq. 13
      reads about 2 dB high in expectation. Neither reading is wrong; they measure different things
      ("Input current noise of a chopper amplifier: the source, its errata, and how we use it",
      section "Use case 2: the current noise measured on our op-amp", under
      "The source's own method (eq. 13)"). CI does not run the row
      (its cells stand in short_form_skips)
  - name: input_bias_current_pa
    why: >-
      the input switches' charge, drawn at every edge and reset through the 9 kOhm behind inn, makes a
      DC current at each pin: +235 / +194 / +278 pA into inp and -231 / -190 / -274 pA at inn on the
      schematic, inp +244 / +207 / +286 pA on the RC view (tt/ss/ff; blocks/chopper_opamp/input_conductance.py,
      the intercepts of the pins' lines: CI's short form at a3ff1dc, save the RC view's ss and ff, whose
      short-form run is not recorded; the main job's long form at 33d5343 reads every corner of both views
      within 0.1 pA of these), against 100 pA. With inn behind 90 Ohm instead the same bench reads +17 pA at tt
      (run not recorded):
      most of the current is the switches' charge meeting the network's resistance. The input stage
      is not designed for the row yet (charge-balanced switches, a replica that cancels the current, or
      narrower switches; "Input current noise of a chopper amplifier: the source, its errata, and how
      we use it", section "The input's dynamic conductance and bias current")
  - name: residual_offset_uv_rs100k
    why: >-
      behind use case 2's R_S = 100 kOhm || C_S = 100 pF the residual offset reads 32.9 / 28.2 / 37.7 uV
      |mean| + 3 sigma on the schematic and 35.3 / 31.2 / 39.8 on the RC view (tt/ss/ff, ten seeds: CI's
      short form at a3ff1dc, save the RC view's ss and ff, whose short-form run is not recorded; the main
      job's long form at 33d5343, 30 seeds: 32.7 / 28.0 / 37.6 and 36.5 / 32.5 / 41.1) against 20 uV: the
      input's bias current (above) through R_S, -22.8 uV seed by seed at tt, almost all of it systematic
      (-29.4 uV of the -30.0 mean without mismatch; the -22.8 and the -29.4: run not recorded). The row follows the bias current; the input stage is not designed
      for it yet
  - name: layout_rule_check
    why: >-
      the layout rule check does not exist yet: nothing reads the guard ring, the shield or the
      pair's common centroid from the GDS
  - name: xschem_symbol
    why: no symbol yet (use case 4)
  - name: lef_on_track_grid
    why: no LEF yet (use case 4)
  - name: verilog_a_match_db
    why: no Verilog-A model yet (use case 4)
  - name: datasheet
    why: no datasheet yet (use case 4)
  - name: bias_current_min_ua
    why: block bias_reference not built, so the row has no bench to measure it
  - name: bias_current_max_ua
    why: block bias_reference not built, so the row has no bench to measure it
  - name: bias_line_sensitivity_pct_per_v
    why: block bias_reference not built, so the row has no bench to measure it
  - name: bias_startup_time_us
    why: block bias_reference not built, so the row has no bench to measure it
  - name: bias_supply_current_ua
    why: block bias_reference not built, so the row has no bench to measure it
  - name: clock_dead_time_min_ns
    why: block chopper_clock not built
  - name: clock_dead_time_max_ns
    why: block chopper_clock not built
  - name: clock_overlap_ns
    why: block chopper_clock not built
  - name: clock_high_time_mismatch_ns
    why: block chopper_clock not built
  - name: clock_edge_time_ns
    why: block chopper_clock not built
  - name: clock_supply_current_ua
    why: block chopper_clock not built
  - name: opamp_rows_missed_with_notch
    why: block sc_notch not built
  - name: subsystem_supply_current_ua
    why: the subsystem chopper_amplifier not built
  - name: opamp_rows_missed_at_pins
    why: the subsystem chopper_amplifier not built

# 2. What the specification names that does not exist yet: blocks (their rows with them),
# benches, views and checks of built blocks (the rows they will measure), next-release options.
not_built:
  - name: bias_reference
    kind: block
    why: not designed yet; the op-amp's 10 uA comes from an ideal source in every bench
  - name: chopper_clock
    kind: block
    why: the benches drive the choppers from ideal pulse sources with a fixed dead time
  - name: sc_notch
    kind: block
    why: nothing filters the 13 mV of ripple at f_CHOP yet (hand analysis section 8)
  - name: chopper_amplifier
    kind: block
    why: the subsystem needs its clock generator, notch and bias reference first
  - name: gmc_ripple_filter
    kind: block
    why: next release, the rival to the notch
  - name: layout_rule_check
    kind: check
    rows: [layout_rule_check]
    why: guard ring, shield and common centroid are not read from the GDS yet
  - name: xschem_symbol
    kind: view
    rows: [xschem_symbol]
    why: use case 4, hand-on view not built
  - name: lef
    kind: view
    rows: [lef_on_track_grid]
    why: use case 4, hand-on view not built
  - name: verilog_a_model
    kind: view
    rows: [verilog_a_match_db]
    why: use case 4, the model with the current-noise terms not built
  - name: datasheet
    kind: view
    rows: [datasheet]
    why: use case 4, not generated from the sign-off results yet
  - name: chop_100khz
    kind: option
    chop_hz: 100.0e+3
    why: next release, chopping at 100 kHz
  - name: chop_400khz
    kind: option
    chop_hz: 400.0e+3
    why: next release, chopping at 400 kHz

# 3. Planted faults of the spec's inventory (spec.yaml planted_faults) whose check does not
# catch them yet, those whose check does not exist yet included. A fault's test is an
# expected failure while its fault stands here, and fails once it is caught and still listed.
# The inventory's bench checks (kind: bench_check: patches on copies the bench must read
# back) stand here too while their record says they failed or their test has not run, each
# marked `kind: bench_check` (the check refuses a kind that differs from the inventory's): a
# failed one is a broken bench, not a caught fault, and stops a release as a fault does. The
# check prints them apart from the faults.
faults_not_caught:
  - name: input_chopper_switch_4x
    why: >-
      Mchop_in1 (the switch that carries inp) four times wider moves the residual offset by
      +5.5 uV (tt, schematic, 10 seeds, equal phases: healthy -7.2 uV mean, 7.9 uV |mean| + 3
      sigma; faulted -1.7 uV, 2.2 uV), all of it dynamic. The bench drives inp from an ideal source, so the
      extra charge that switch moves meets no source impedance; the healthy residual is the
      charge reset through the 9 kOhm on inn, and the fault partly cancels it. The same fault on
      the inn side (Mchop_in2, input_chopper_switch_4x_inn_side) moves it by -18.8 uV (27.6 uV
      against the 20 uV limit) and is caught. With use case 2's R_S = 100 kOhm || C_S = 100 pF on
      inp (tests/test_offset_source_impedance.py) the fault moves every seed by +26.7 uV,
      but toward zero: healthy -30.0 uV mean, 32.9 uV |mean| + 3 sigma, faulted -3.3 uV, 5.6 uV. A
      source impedance shows the fault, and no row can catch it by a miss: the wider switch
      lowers the offset. The row's bench keeps its ideal source.
  - name: guard_ring_deleted
    why: its check, the layout rule check, does not exist yet
  - name: guard_ring_gap
    why: its check, the layout rule check, does not exist yet
  - name: input_shield_deleted
    why: its check, the layout rule check, does not exist yet
  - name: input_pair_aabb
    why: its check, the layout rule check, does not exist yet
  - name: input_pair_dummy_removed
    why: its check, the layout rule check, does not exist yet
  - name: startup_device_removed
    why: block bias_reference not built, so neither is its start-up row's bench
  - name: bias_spacing
    why: block bias_reference not built, so there is no layout to plant it in
  - name: bias_resistor_open
    why: block bias_reference not built, so there is no layout to plant it in
  - name: non_overlap_delay_bypassed
    why: block chopper_clock not built
  - name: bias_reference_lvs_size_past_tolerance
    why: block bias_reference not built; tests/test_lvs_damage.py damages each block once it is built
  - name: bias_reference_lvs_ports_swapped
    why: block bias_reference not built; tests/test_lvs_damage.py damages each block once it is built
  - name: chopper_clock_lvs_size_past_tolerance
    why: block chopper_clock not built; tests/test_lvs_damage.py damages each block once it is built
  - name: chopper_clock_lvs_ports_swapped
    why: block chopper_clock not built; tests/test_lvs_damage.py damages each block once it is built
  - name: sc_notch_lvs_size_past_tolerance
    why: block sc_notch not built; tests/test_lvs_damage.py damages each block once it is built
  - name: sc_notch_lvs_ports_swapped
    why: block sc_notch not built; tests/test_lvs_damage.py damages each block once it is built
  - name: chopper_amplifier_lvs_size_past_tolerance
    why: the subsystem chopper_amplifier not built; tests/test_lvs_damage.py damages each block once it is built
  - name: chopper_amplifier_lvs_ports_swapped
    why: the subsystem chopper_amplifier not built; tests/test_lvs_damage.py damages each block once it is built
