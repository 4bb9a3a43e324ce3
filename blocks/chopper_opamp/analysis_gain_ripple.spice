* chopped closed loop with +VIN then -VIN in: Python reads the two records for gain
* (the offset cancels in their difference) and ripple.
* gear: at the long form's 2 ns step the trapezoidal rule rang at a clock edge until the
* step collapsed (tt, 'timestep too small' on the phi2 source at 9.97 us); gear's damping
* lies far above f_CHOP at this step (the short form's gain moved by 3e-5 of itself, its
* nominal ripple by 1 uV)
.options method=gear
.control
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW_POS}} v(out) v(cm)
alter Vin dc = -{{VIN_V}}
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW_NEG}} v(out) v(cm)
echo "FIGURE records_written 2"
.endc
