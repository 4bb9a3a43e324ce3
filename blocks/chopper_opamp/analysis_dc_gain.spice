* DC gain as the slope of .dc sweeps of inp, inn held at the common mode (INN_DRIVES
* "held"), the switches held in one phase. The gain is about 1.4e6 (1 nV in, 1.4 mV out), so
* the output leaves the rails only within about 1 uV of the balance (v(out) = v(inn)), and
* the gain itself moves by 0.7 % per mV of output: a coarse sweep finds the balance, a medium
* one narrows it to a fraction of a nV, and the fine sweep around it is written for Python to
* take the slope at the balance.
* reltol: at ngspice's default 1e-3 the fine sweep scattered 25 uV about a smooth curve and
* its slope read 122.963 dB; at 1e-5 and 1e-6 it scattered 0.8 uV and the two agreed within
* 1e-6 of the slope (122.954 dB, tt).
.options reltol={{RELTOL}}
.control
{{PHASE_ALTERS}}
dc Vin -{{COARSE_V}} {{COARSE_V}} {{COARSE_STEP_V}}
let unbalance = v(out) - v(inn)
meas dc x_coarse when unbalance=0
let lo = x_coarse - {{MEDIUM_V}}
let hi = x_coarse + {{MEDIUM_V}}
dc Vin $&lo $&hi {{MEDIUM_STEP_V}}
let unbalance = v(out) - v(inn)
meas dc x_medium when unbalance=0
echo "FIGURE balance_v $&x_medium"
let lo = x_medium - {{FINE_V}}
let hi = x_medium + {{FINE_V}}
dc Vin $&lo $&hi {{FINE_STEP_V}}
let unbalance = v(out) - v(inn)
wrdata {{DATA}} unbalance
echo "FIGURE sweep_written 1"
.endc
