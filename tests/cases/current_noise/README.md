# Use case 2's long records at tt, as densities

`long_densities_tt_1000p.json`: per closed-loop gain ("1", "2", "5", "10"), the input current's
Welch density (`density`, A^2/Hz, one-sided) on 10 kHz bins (`freq_hz`, 0-400 kHz: 20-period
segments, the forms' `segment_periods`) of one 1000-period record each, at tt, on the schematic,
all the op-amp's noise played (chunk 0's seeds), R_S = 100 kOhm || C_S = 100 pF, the closed-loop
benches' network (R_G = 10 kOhm, R_F = (G - 1) R_G) noiseless and no bench resistor's noise played.

Made by the lead's study on the bench code just before commit 652920f, with R_G set to 10 kOhm and
the bench resistors' noise switched off (what 652920f made the bench), each gain sized at its own
gain (652920f sizes once, at gain 10, and plays that at every gain); `cpu_s` is each record's
ngspice time. Its `value_pa` is that code's figure over its band of the time, 10-90 kHz, not
today's `BAND_HZ`: tests/test_current_noise_bench.py reads the densities, never `value_pa`.
