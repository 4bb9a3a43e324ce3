* chopper_opamp chopped, open loop, both inputs at the common mode: inp straight from the
* common-mode source, inn from an ideal buffer through SOURCE_OHM (the source imbalance of
* the closed-loop benches). A servo holds the buffer at the voltage the amplifier needs;
* Python averages that voltage (the residual offset, no gain to divide by) and the
* mean currents into the pins (input_charge.py, bias bench).
.lib {{LIB}} {{CORNER}}
* the spec's temperature (conditions.temperature_c), never the simulator's default
.temp {{TEMP_C}}
{{OPTIONS}}
* the offset bench's transient tolerances (offset.TRANSIENT_OPTIONS): at the defaults the mean
* source voltage read -8.42 uV against -7.68 converged (tt nominal; seeds 5 and 9 -9.04 / -8.60
* against -8.18 / -7.88), reltol 1e-6 with chgtol 1e-17 moving it by under 0.002 uV more
.options {{TRANSIENT_OPTIONS}}
.include {{DUT}}
Vdd vdd 0 {{VDD_V}}
Vss vss 0 0
Ibias vdd ibias {{IBIAS_A}}
{{CLOCKS}}
Vcm cm 0 {{VCM_V}}
* 0 V ammeters: i(Vinp_meter), i(Vinn_meter) flow into the pins. Each drives a charge
* integrator whose leak keeps it near 0 V (see input_charge.py for why not 1e15 Ohm);
* Python adds the leak back.
Vinp_meter cm inp 0
Finp_charge 0 inp_charge Vinp_meter 1
Cinp_charge inp_charge 0 {{CHARGE_SCALE_C}}
Rinp_charge inp_charge 0 {{CHARGE_LEAK_OHM}}
* Servo: a divider by 1/SERVO_GAIN about the common mode (the loop's DC gain A0*SERVO_GAIN,
* its crossover SERVO_GAIN*GBW), one smoothing pole above the crossover, an ideal buffer:
* at the chopping edges inn sees SOURCE_OHM to a still source, not the output's transients.
Eservo_divider servo_divided cm out cm {{SERVO_GAIN}}
Rservo_smooth servo_divided servo_smooth {{SERVO_R_SMOOTH_OHM}}
Cservo_smooth servo_smooth 0 {{SERVO_C_SMOOTH_F}}
Einn inn_source 0 servo_smooth 0 1
Vinn_meter inn_source inn_meter 0
Finn_charge 0 inn_charge Vinn_meter 1
Cinn_charge inn_charge 0 {{CHARGE_SCALE_C}}
Rinn_charge inn_charge 0 {{CHARGE_LEAK_OHM}}
Rsource_inn inn_meter inn {{SOURCE_OHM}}
Cload out 0 {{CLOAD_F}}
{{DUT_INSTANCE}}
.control
tran {{TSTEP_S}} {{TSTOP_S}} 0 {{TMAX_S}}
write {{RAW}} v(inp_charge) v(inn_charge) v(inn_source) v(inn) v(cm) v(out) v(phi1) v(phi2)
echo "FIGURE records_written 1"
.endc
.end
