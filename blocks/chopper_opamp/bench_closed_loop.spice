* chopper_opamp in closed loop, non-inverting gain 1 + RF/RG: the circuit of every
* closed-loop bench. What differs between benches is filled in: the clocks (chopped or
* held in one phase), how inp is driven (an ideal source, or use case 2's source network),
* the feedback network and the analysis.
.lib {{LIB}} {{CORNER}}
* the spec's temperature (conditions.temperature_c), never the simulator's default
.temp {{TEMP_C}}
.include {{DUT}}
Vdd vdd 0 {{VDD_V}}
Vss vss 0 0
* the bias input current is drawn from the same supply
Ibias vdd ibias {{IBIAS_A}}
{{CLOCKS}}
Vcm cm 0 {{VCM_V}}
{{INPUT}}
{{FEEDBACK}}
Cload out 0 {{CLOAD_F}}
{{DUT_INSTANCE}}
{{ANALYSIS}}
.end
