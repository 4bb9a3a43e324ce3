# Exact for spec.yaml, root/ and records/ beside it: the tests break one thing and mend it.
unmet:
  - {name: noise_nv, why: no bench yet}
  - {name: ripple_mv, why: block filt not built}
not_built:
  - {name: filt, kind: block, why: not designed yet}
  - {name: rival, kind: block, why: next release}
  - {name: noise_bench, kind: bench, rows: [noise_nv], why: not written yet}
  - {name: chop_100khz, kind: option, chop_hz: 100.0e+3, why: next release}
faults_not_caught:
  - {name: amp_wide, why: the gain row does not move enough}
  - {name: filt_open, why: block filt not built}
