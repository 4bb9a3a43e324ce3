* chopped closed loop with +VIN then -VIN in: Python reads the two records for gain
* (the offset cancels in their difference) and ripple.
.control
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW_POS}} v(out) v(cm)
alter Vin dc = -{{VIN_V}}
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW_NEG}} v(out) v(cm)
echo "FIGURE records_written 2"
.endc
