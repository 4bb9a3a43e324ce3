* the input's dynamic conductance and bias current (input_conductance.py): one chopped
* transient with the sinusoid at 2 f_CHOP on inp at one phase; Python reads the pins' mean
* currents from the charge integrators over whole periods and v(inp) - v(inn) in the middle
* of each dead time.
* The offset bench's transient tolerances (offset.TRANSIENT_OPTIONS): the bias currents are
* charge integrated over many edges. At ngspice's defaults the bias current at inp read
* 253.7 pA against 235.2 here (tt, schematic, short form) and G_IN 0.6298 against 0.6269 uS;
* reltol 1e-6 with chgtol 1e-17 read 235.1 pA and 0.6269 uS.
.options {{TRANSIENT_OPTIONS}}
.control
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW}} v(inp_charge) v(inn_charge) v(inp) v(inn) v(out) v(cm) v(phi1) v(phi2)
echo "FIGURE records_written 1"
.endc
