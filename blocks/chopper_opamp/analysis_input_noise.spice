* chopper_opamp: voltage noise across the inputs in closed loop (non-inverting gain
* {{GAIN}}), switches held static in phase 1, then 2. Three densities per phase:
* at the pins (between inp and inn), behind the input chopper (between the pair
* gates) with each device's share, and at the output, so that the switches' own noise (Kusuda, "Analysis of
* input current noise and even-order harmonic folding in chopper op-amps", section II,
* eq. 5 counts it)
* and the chopped devices' 1/f noise (the chopper moves it) can be taken apart.
.control
* ngspice has no .noise under KLU, which the reduced RC view asks for: Sparse 1.3, the
* default the schematic already solves with
option sparse
let phase = 1
while phase le 2
  if phase eq 2
    alter Vphi1 dc = 0
    alter Vphi2 dc = {{VDD_V}}
  end
  noise v(inp,inn) Vin dec {{NOISE_POINTS_PER_DEC}} {{F_START_HZ}} {{F_STOP_HZ}}
  setplot previous
  wrdata pins_p$&phase onoise_spectrum
  noise v({{GATE_P}},{{GATE_N}}) Vin dec {{NOISE_POINTS_PER_DEC}} {{F_START_HZ}} {{F_STOP_HZ}} 1
  * ngspice's own integral of the density: an independent check of the RMS that Python takes
  echo "FIGURE gates_rms_v_p$&phase $&onoise_total"
  setplot previous
  wrdata gates_p$&phase onoise_spectrum {{CONTRIBUTIONS}}
  * the output, referred to the source (inoise_spectrum: through the whole loop and the
  * source's divider), with the chopped devices' 1/f and the network's shares at the output:
  * the op-amp's input voltage noise once chopping has moved that 1/f
  noise v(out) Vin dec {{NOISE_POINTS_PER_DEC}} {{F_START_HZ}} {{F_STOP_HZ}} 1
  setplot previous
  wrdata out_p$&phase onoise_spectrum inoise_spectrum {{OUT_CONTRIBUTIONS}}
  echo "FIGURE densities_written_p$&phase 1"
  let phase = phase + 1
end
.endc
