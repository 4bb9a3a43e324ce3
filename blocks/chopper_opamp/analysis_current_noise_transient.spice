* transient current noise: the devices' noise and the bench resistors' are played by the
* filesources chopflow.noise_sources put into the netlist copy and the deck. No .control
* block: the run is `ngspice -b -r`, and only v(inp) (the charge through R_S || C_S) and
* v(out) are kept. gear and xtrtol=1 as the chopped voltage-noise records (analysis_noise_transient.spice):
* the trapezoidal rule left numerical events at the chopping edges.
.options xtrtol=1 method=gear
.save v(inp) v(out)
.tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
