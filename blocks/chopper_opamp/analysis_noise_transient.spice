* transient noise: the devices' noise is played by the filesource that
* chopflow.noise_sources put into the netlist copy. No .control block: the run is
* `ngspice -b -r`, and only v(out) is kept ("ngspice 45 with sky130A: facts measured on this kind of machine", section "Transient noise").
* xtrtol: XSPICE cuts trtol to 1 whenever an A device is present. The chopped records keep
* 1 (at the analog default 7 the chopping edges of the redesign left numerical events in
* the band, noise.py NoiseForm.chopped_xtrtol); the static proof records, with no edge, run
* at 7 (checked against finer steps in tests/test_noise_chopper_opamp.py).
* gear: with the trapezoidal rule the chopping edges left a numerical floor in the band
* (2.3 nV/rtHz input-referred with every source off, 1000 periods, tt), and one record read
* 9.78 nV/rtHz where a reference run (chgtol 1e-16, reltol 1e-4: floor 0.03 nV) read 8.81;
* gear read 8.82 with a floor of 0.12 nV, for 1.1 times the trapezoidal run's CPU. Its
* damping lies at the step's scale (200 ns), far above the band; the static proof holds it.
.options xtrtol={{XTRTOL}} method=gear
.save v(out)
.tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
