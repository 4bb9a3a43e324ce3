# A small synthetic table for the unmet list's out_of_reach entries (tests/test_unmet_lists.py):
# block amp is built with the bench of both its rows, and both rows miss (records/): the gain
# (a min row) and the noise (a max row). Nothing else is missing, so with both rows shown out
# of reach (unmet.yaml) a release is allowed.
conditions: {chop_hz: 200.0e+3}
rows:
  - {name: gain_db, kind: binding, unit: dB, limit: 40, compare: min, block: amp,
     corners: [tt], views: [schematic], monte_carlo: false, bench: blocks/amp/bench.spice,
     analysis: synthetic}
  - {name: noise_nv, kind: binding, unit: nV/rtHz, limit: 20, compare: max, block: amp,
     corners: [tt], views: [schematic], monte_carlo: false, bench: blocks/amp/bench.spice,
     analysis: synthetic}
frozen: {gain_db: 40, noise_nv: 20}
