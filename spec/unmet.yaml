# The binding rows not yet met. CI prints this list; it fails when a binding row
# misses and is not here, and when a row here is now met. No release while it holds a row.
unmet:
  - name: input_current_noise_pa_rthz_g10
    why: current-noise bench is use case 2

# Planted faults their row cannot yet tell from the healthy block. CI prints this list; the
# fault's test is an expected failure while its fault stands here, and fails once the fault is
# caught and still listed. No release while it holds a fault.
faults_not_caught:
  - name: input_chopper_switch_4x
    why: >-
      Mchop_in1 (the switch that carries inp) four times wider moves the residual offset by
      +5.0 uV (tt, schematic, 10 seeds: healthy -7.7 uV mean, 10.1 uV |mean| + 3 sigma; faulted
      -2.7 uV, 4.9 uV), all of it dynamic. The bench drives inp from an ideal source, so the
      extra charge that switch moves meets no source impedance; the healthy residual is the
      charge reset through the 9 kOhm on inn, and the fault partly cancels it. The same fault on
      the inn side (Mchop_in2, input_chopper_switch_4x_inn_side) moves it by -19 uV and is
      caught. The row as its bench defines it (inp from an ideal source) cannot tell this one;
      whether a source impedance on inp (use case 2's 100 kOhm, issue 15) shows it is not yet
      measured.
