* supply current of the chopped closed loop: -i(Vdd) written for Python to average over
* whole chopping periods after settling (chopflow.measure.mean_over_periods). The clocks are
* sources of their own: the switches' gate charge is not drawn from Vdd.
* gear: the integrator of the gain and ripple bench (analysis_gain_ripple.spice), the same
* circuit, clocks and step.
.options method=gear
.control
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW}} vdd#branch
echo "FIGURE records_written 1"
.endc
