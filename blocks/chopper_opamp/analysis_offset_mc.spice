* residual offset, Monte Carlo. Per seed: setseed, then mc_source reads the circuit again
* and draws every device instance's mismatch anew (a nominal section draws nothing: the
* systematic part); the switches held in phase 1, then phase 2 (.op, the static offsets);
* then chopped (.tran), v(out) written for Python to average over whole periods.
* alter moves only the clocks' DC values: the transient runs their pulses.
* gminsteps=0: every operating point goes straight to source stepping, the supply's own
* ramp. With gmin stepping one ss mismatch seed held in phase 2 landed on a non-physical
* solution (internal nodes at -1.1 V, the output at the rail); source stepping found the
* physical one at all 180 static points (tt/ss/ff, 30 seeds, both phases). Not for every
* bench: with the noise benches' filesource present, source stepping alone failed (the
* xhigh_po body's expression overflows at a low source level) where gmin stepping works.
.options gminsteps=0
* Two sets of tolerances, each where it holds:
* - the static points at ngspice's defaults (reltol 1e-3, chgtol 1e-14, set here explicitly),
*   where source stepping found every point. At reltol 1e-5 it failed at 4 of 20 points (tt,
*   seeds 1-10) and ngspice fell back to a pseudo-transient operating point that stopped on
*   a stale state: with Mchop_in1 4x wide, seed 4's phase 2 read phase 1's +172 uV for the
*   -174 uV of the healthy amplifier (the wide-switch fault's static mean moved by 17 uV).
* - the transient at reltol 1e-5, chgtol 1e-16: at the defaults the chopped mean was off by
*   -0.53 uV (tt schematic, seeds 1-10: -7.73 against -7.20 uV) and -0.47 uV extracted, and it
*   moved with the step (250 / 500 / 1000 / 2000 points a period: -7.73 / -7.79 / -8.20 /
*   -7.74), seed by seed by up to 0.8 uV; gear at the defaults read -8.9. Here 250 and 1000
*   points, trapezoidal or gear, and reltol 1e-6 with chgtol 1e-17 all read -7.20 within
*   0.002 uV, for 1.75 (schematic) to 2 (extracted) times the CPU.
* mc_source reads the circuit again with the deck's own options (the defaults); the
* static options are set again all the same, so that the deck says what it runs at.
.control
foreach seed {{SEEDS}}
  setseed $seed
  mc_source
  option {{STATIC_OPTIONS}}
{{STATIC_P1}}
  op
  let out_cm_v = v(out) - v(cm)
  echo "FIGURE static_p1_out_v_{$seed} $&out_cm_v"
{{STATIC_P2}}
  op
  let out_cm_v = v(out) - v(cm)
  echo "FIGURE static_p2_out_v_{$seed} $&out_cm_v"
  option {{TRANSIENT_OPTIONS}}
  tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
  write seed_{$seed}.raw v(out) v(cm)
  destroy all
end
echo "FIGURE seeds_done {{N_SEEDS}}"
.endc
