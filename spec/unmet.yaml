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
    why: no Monte Carlo offset bench yet
  - name: input_current_noise_pa_rthz_g10
    why: current-noise bench is use case 2
