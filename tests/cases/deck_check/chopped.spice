* Synthetic chopped deck for the deck check's single-item cases (tests/test_bench_conditions.py).
* The test fills in the specification's conditions and the bench's own clock pair
* (benches.chopped_clocks); it is read by chopflow.deck_check, never simulated.
.lib {{LIB}} {{CORNER}}
.temp {{TEMP_C}}
Vdd vdd 0 {{VDD_V}}
Vss vss 0 0
{{CLOCKS}}
Cload out 0 {{CLOAD_F}}
Xdut inp inn out ibias phi1 phi2 vdd vss chopper_opamp
.tran 5n 20u
.end
