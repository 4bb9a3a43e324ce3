# The binding rows not yet met. CI prints this list; it fails when a binding row
# misses and is not here, and when a row here is now met. No release while it holds a row.
unmet:
  - name: input_noise_nv_rthz_1khz
    why: no chopped noise bench yet
  - name: residual_offset_uv
    why: no Monte Carlo offset bench yet
  - name: input_current_noise_pa_rthz_g10
    why: current-noise bench is use case 2
