# The chopped noise bench's long record, as a density

`input_density_tt_28000p.json`: the input-referred density (`input_density_v2_hz`, V^2/Hz,
one-sided: the Welch density of v(out) over 800-period segments divided by the closed loop's
|gain|^2 from the sizing, as the row reads it) on 250 Hz bins (`freq_hz`, up to 60 kHz) of the
long form's one 28000-period chopped record (140 ms after 20 settling periods) at tt on the
schematic, gain 10, every device's noise played (chunk 0's seeds). Made from the build of
`make signoff` on a clean clone of commit 85c4689 (long form), by `make_input_density.py`
beside it. tests/test_noise_chopper_opamp.py holds the row's band to it.
