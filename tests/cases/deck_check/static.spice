* Synthetic open-loop deck with the switches held static, phase 1 then phase 2 through
* `alter`, for the deck check's single-item cases (tests/test_bench_conditions.py). The test
* fills in the specification's conditions; it is read by chopflow.deck_check, never simulated.
.lib {{LIB}} {{CORNER}}
.temp {{TEMP_C}}
Vdd vdd 0 {{VDD_V}}
Vss vss 0 0
Vphi1 phi1 0 {{VDD_V}}
Vphi2 phi2 0 0
Cload out 0 {{CLOAD_F}}
Xdut inp inn out ibias phi1 phi2 vdd vss chopper_opamp
.control
op
alter Vphi1 dc = 0
alter Vphi2 dc = {{VDD_V}}
op
.endc
.end
