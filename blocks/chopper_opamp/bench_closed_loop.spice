* chopper_opamp chopped in closed loop, non-inverting gain 1 + RF/RG,
* DC input +VIN then -VIN; Python reads the two records for gain and ripple.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
Vdd vdd 0 {{VDD_V}}
Vss vss 0 0
Ibias vdd ibias {{IBIAS_A}}
* non-overlapping phases, phase 1 high first so no gate floats at the operating point
Vphi1 phi1 0 pulse({{VDD_V}} 0 {{PHI1_DELAY_S}} {{EDGE_S}} {{EDGE_S}} {{PHI1_LOW_S}} {{PERIOD_S}})
Vphi2 phi2 0 pulse(0 {{VDD_V}} {{PHI2_DELAY_S}} {{EDGE_S}} {{EDGE_S}} {{PHI2_HIGH_S}} {{PERIOD_S}})
Vcm cm 0 {{VCM_V}}
Vin inp cm dc {{VIN_V}}
Rf out inn {{RF_OHM}}
Rg inn cm {{RG_OHM}}
Cload out 0 {{CLOAD_F}}
{{DUT_INSTANCE}}
.control
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW_POS}} v(out) v(cm)
alter Vin dc = -{{VIN_V}}
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW_NEG}} v(out) v(cm)
echo "FIGURE records_written 2"
.endc
.end
