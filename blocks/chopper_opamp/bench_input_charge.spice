* chopper_opamp chopped, open loop at the signal frequency: a differential sinusoid at
* twice the chopping frequency on inp, inn held still by a slow servo. Python averages
* the pin currents over whole chopping periods (Kusuda, "Analysis of input current noise
* and even-order harmonic folding in chopper op-amps", section II, eq. 3 and section III,
* eq. 6: 2*C_IN*f_CHOP*v_d).
.lib {{LIB}} {{CORNER}}
* the spec's temperature (conditions.temperature_c), never the simulator's default
.temp {{TEMP_C}}
.include {{DUT}}
Vdd vdd 0 {{VDD_V}}
Vss vss 0 0
Ibias vdd ibias {{IBIAS_A}}
* non-overlapping phases, phase 1 high first so no gate floats at the operating point
{{CLOCKS}}
Vcm cm 0 {{VCM_V}}
* The sinusoid starts at a zero crossing at SIGNAL_START_S, chosen so that its phase at
* the chopping edges is the one asked for: a SIN source holds VO + VA*sin(PHASE) before
* its delay, so a phase parameter would move the operating point off the common mode.
Vsignal signal cm sin(0 {{SIGNAL_AMPLITUDE_V}} {{SIGNAL_HZ}} {{SIGNAL_START_S}} 0 0)
* 0 V ammeters: i(Vinp_meter), i(Vinn_meter) flow into the pins. Their running charges
* are integrated by ngspice with the circuit's own formula at every step: on a test RC
* driven through a clocked capacitor, whose exact mean current was 0.49 pA, this gave
* 0.49 pA and a trapezoid sum of the written current -911 pA (ngspice does not integrate
* by plain trapezoids at every step, least of all at the clock corners where the charge
* flows). 1 V on inp_charge/inn_charge is CHARGE_SCALE_C; the leak (a DC path) is added
* back in Python.
Vinp_meter signal inp 0
Finp_charge 0 inp_charge Vinp_meter 1
Cinp_charge inp_charge 0 {{CHARGE_SCALE_C}}
Rinp_charge inp_charge 0 {{CHARGE_LEAK_OHM}}
* Servo holding inn at the DC of out (unity gain at DC: the pins' DC difference is only
* the input offset, the amplifier stays linear). A single RC pole with unity DC gain in
* this loop would ring (two poles near the amplifier's own); the lag network instead gives
* a high-frequency gain R_shunt/(R_series+R_shunt) that sets a slow, well-damped
* crossover, and the smoothing pole keeps inn still at the signal frequency.
Rservo_series out servo_lag {{SERVO_R_SERIES_OHM}}
Rservo_shunt servo_lag servo_zero {{SERVO_R_SHUNT_OHM}}
Cservo_lag servo_zero cm {{SERVO_C_LAG_F}}
Eservo_buffer servo_buffered 0 servo_lag 0 1
Rservo_smooth servo_buffered servo_smooth {{SERVO_R_SMOOTH_OHM}}
Cservo_smooth servo_smooth 0 {{SERVO_C_SMOOTH_F}}
* ideal buffer: the chopper's charge at each edge does not move inn
Einn inn_drive 0 servo_smooth 0 1
Vinn_meter inn_drive inn 0
Finn_charge 0 inn_charge Vinn_meter 1
Cinn_charge inn_charge 0 {{CHARGE_SCALE_C}}
Rinn_charge inn_charge 0 {{CHARGE_LEAK_OHM}}
Cload out 0 {{CLOAD_F}}
{{DUT_INSTANCE}}
.control
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW}} v(inp_charge) v(inn_charge) i(Vinp_meter) i(Vinn_meter) v(inp) v(inn) v(phi1) v(phi2) v(out)
echo "FIGURE records_written 1"
.endc
.end
