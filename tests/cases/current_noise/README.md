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

`switches_densities_tt_600p.json`: per played part ("switches": the input switches' noise alone;
"switches_network": theirs and the feedback network's thermal noise; "all": all the op-amp's
noise), the input current's Welch density (`density`, A^2/Hz, one-sided) on 10 kHz bins
(`freq_hz`, 20-period segments) of one 600-period record each (10 settling periods before), at
tt, gain 10, on the schematic, chunk 0's seeds, R_S = 100 kOhm || C_S = 100 pF, the
closed-loop benches' network; `cpu_s` is each record's ngspice time and `value_pa` the
20-100 kHz figure. Made with the bench's own `size`, `Record` and `play` on the short
sign-off's netlist at commit 228b58a (the long form's step and window, 600 periods in place
of the form's) by the steps `make_switches_densities.py` beside it takes (run then as a
script outside the repository, committed here afterwards with its paths made the
repository's); tests/test_current_noise_bench.py reads the densities.

`coarse_step_tt_1500p.json`: a list, one entry per (gain, coarse step): gains 10 and 1, 1000 and
250 steps a period (5 and 20 ns), each one 1500-period record (10 settling periods before) at
tt on the schematic with all the op-amp's noise played, the windows about the falling edges at
0.25 ns with the same draw in each (their stream is the windows' own); `density` and `freq_hz`
the input current's Welch density on 10 kHz bins, `value_pa` the 20-100 kHz figure, `cpu_s`
ngspice's time. Made on the short sign-off's netlist at commit 85c4689 (the long form's
sizing and windows) by the steps `make_coarse_step_pairs.py` beside it takes (run then as a
script outside the repository with the arguments `1500 1000,250 10,1`, committed here
afterwards with its paths made the repository's); tests/test_current_noise_bench.py reads it.

`user_network_split_tt_400p.json`: per user network of `current_noise_bench.USER_NETWORKS`
(by label) and played part ("switches": the input switches' noise alone; "others": every device
but them; "all"), the input current's figure over 20-100 kHz of one 400-period record each (10
settling periods before, chunk 1's seeds), at tt on the schematic, the network in place of the
bench's and noiseless; beside each, use case 1's term for it from the prediction step's JSON
(`switches_sampled`; Kusuda, "Analysis of input current noise and even-order harmonic folding in
chopper op-amps", section II, eq. 1 and 2, with `sampled_fold`, in quadrature; `total`) and their difference in
dB, and the 400-period record's 95 % interval. Made by `make_user_network_split.py` beside it at
5680a83 on the short sign-off's netlist and prediction (`cpu_s`: each record's ngspice time, on
a loaded machine); tests/test_current_noise_user_networks.py reads it.
