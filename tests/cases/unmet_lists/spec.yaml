# A small synthetic table for the unmet list's exactness tests (tests/test_unmet_lists.py):
# block amp is built (root/blocks/amp/Makefile, in root/Makefile's BLOCKS), block filt is not;
# amp's noise row has no bench yet; the next release holds a block and a chopping option.
conditions: {chop_hz: 200.0e+3}
rows:
  - {name: gain_db, kind: binding, unit: dB, limit: 40, compare: min, block: amp,
     corners: [tt], views: [schematic], monte_carlo: false, bench: blocks/amp/bench.spice,
     analysis: synthetic}
  - {name: noise_nv, kind: binding, unit: nV/rtHz, limit: 20, compare: max, block: amp,
     corners: [tt], views: [schematic], monte_carlo: false, bench: none yet (noise bench),
     analysis: synthetic}
  - {name: ripple_mv, kind: binding, unit: mV, limit: 1, compare: max, block: filt,
     corners: [tt], views: [schematic], monte_carlo: false, bench: none yet (filt not built),
     analysis: synthetic}
frozen: {gain_db: 40, noise_nv: 20, ripple_mv: 1}
next_release:
  blocks: [rival]
  chop_hz: [100.0e+3]
planted_faults:
  - {name: amp_short, block: amp, caught_by: lvs, what: a short between two nets}
  - {name: amp_wide, block: amp, caught_by: gain_db, what: a device four times wider}
  - {name: filt_open, block: filt, caught_by: lvs, what: a resistor opened}
