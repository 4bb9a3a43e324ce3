* transient noise: the devices' noise is played by the filesource that
* chopflow.noise_sources put into the netlist copy. No .control block: the run is
* `ngspice -b -r`, and only v(out) is kept (shared/notes/simulation.md, long transients).
* xtrtol: XSPICE cuts trtol to 1 whenever an A device is present. The chopped records keep
* 1 (at the analog default 7 the chopping edges of the redesign left numerical events in
* the band, noise.py NoiseForm.chopped_xtrtol); the static proof records, with no edge, run
* at 7 (checked against finer steps in tests/test_noise_chopper_opamp.py).
.options xtrtol={{XTRTOL}}
.save v(out)
.tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
