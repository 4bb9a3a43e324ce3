* small-signal response v(out) of a loop with the switches held static (DC clocks): the
* supply current at the operating point, then the .ac sweep written for Python.
.control
op
let supply = -i(Vdd)
echo "FIGURE supply_current_a $&supply"
ac dec {{POINTS_PER_DEC}} {{F_START_HZ}} {{F_STOP_HZ}}
wrdata {{DATA}} v(out)
echo "FIGURE response_written 1"
.endc
