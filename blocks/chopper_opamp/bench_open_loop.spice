* chopper_opamp open loop: inp driven from the common mode, inn as the bench needs it
* (INN_DRIVES in benches.py), the chopper switches held static; the analysis is filled in.
.lib {{LIB}} {{CORNER}}
* the spec's temperature (conditions.temperature_c), never the simulator's default
.temp {{TEMP_C}}
.include {{DUT}}
Vdd vdd 0 {{VDD_V}}
Vss vss 0 0
* the bias input current is drawn from the same supply: it counts in the supply current
Ibias vdd ibias {{IBIAS_A}}
Vphi1 phi1 0 {{VDD_V}}
Vphi2 phi2 0 0
Vcm cm 0 {{VCM_V}}
Vin inp cm dc 0 ac 1
{{INN_DRIVE}}
Cload out 0 {{CLOAD_F}}
{{DUT_INSTANCE}}
{{ANALYSIS}}
.end
