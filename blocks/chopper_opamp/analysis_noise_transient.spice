* transient noise: the devices' noise is played by the filesource that
* chopflow.noise_sources put into the netlist copy. No .control block: the run is
* `ngspice -b -r`, and only v(out) is kept (shared/notes/simulation.md, long transients).
* xtrtol: XSPICE cuts trtol to 1 whenever an A device is present; the filesource is a
* piecewise-linear analog source and TMAX holds the step at the record's, so the analog
* default 7 stands (checked against xtrtol=1 in tests/test_noise_chopper_opamp.py).
.options xtrtol={{XTRTOL}}
.save v(out)
.tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
