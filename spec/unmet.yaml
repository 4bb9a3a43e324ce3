# The binding rows not yet met. CI prints this list; it fails when a binding row
# misses and is not here, and when a row here is now met. No release while it holds a row.
unmet:
  - name: input_noise_nv_rthz_1khz
    why: >-
      measured 41-47 nV/rtHz chopped (tt/ss/ff, schematic and extracted). The input pair's
      1/f corner (about 0.9 MHz) lies above f_CHOP, so its 1/f at the odd harmonics folds
      back, and the input-chopper switches (about 11 kOhm on at the 0.9 V common mode) add
      their thermal noise. The redesign (issue 8) sizes for it (docs/noise.md).
  - name: residual_offset_uv
    why: >-
      measured |mean| + 3 sigma 97-209 uV (schematic) and 82-211 uV (extracted) over 30 seeds
      (tt/ss/ff): the second stage's systematic and random offset divided by a first-stage gain
      of 111, which the choppers cannot reach (docs/hand_analysis.md section 3). The redesign
      (issue 8) cascodes the first stage; its prototype measures 10-11.5 uV.
  - name: input_current_noise_pa_rthz_g10
    why: current-noise bench is use case 2

# Planted faults their row cannot yet tell from the healthy block. CI prints this list; the
# fault's test is an expected failure while its fault stands here, and fails once the fault is
# caught and still listed. No release while it holds a fault.
faults_not_caught:
  - name: input_chopper_switch_4x
    why: >-
      one input-chopper switch four times wider moves the residual offset by about +15 uV
      (tt, schematic), all of it dynamic (the static offsets do not move), but today's amplifier
      misses the 20 uV row by itself (|mean| + 3 sigma 130 uV: the second stage's offset divided
      by a first-stage gain of about 150), so the row cannot tell the fault. The redesign (issue 8)
      brings the healthy amplifier under the limit.
