# Hand analysis of the chopper op-amp, row by row

This page gives, for every binding and stretch row of `spec/spec.yaml`:
- the equations;
- today's amplifier (the spine: NMOS pair, 5T first stage, PMOS second stage) worked by hand and set beside what the benches measured;
- what the redesign needs, with the sizing in section 11.

Each row ends with what the analysis says of it: it confirms the row, or explains why the row misses. The analysis never moves a limit: every limit is the specification's, frozen in `spec/spec.yaml`, whose `analysis` text for each row carries this page's verdict.

Sections 0-10 were written on the spine amplifier, before the redesign (6863f68); section 11 is
the redesign's plan, checked on a SPICE prototype; section 12 sets the redesign as built (b122255,
the block in `blocks/chopper_opamp/`) beside the hand figures, row by row, schematic and extracted;
section 13 finds the wires behind the static offset of the RC (resistance-extracted) view.

**Where the numbers come from.** Hand numbers use only device facts:
- `docs/device_table.md` (`python -m chopflow.device_table`): gm/I_D, gm/g_ds, the thermal-noise factor gamma, the 1/f coefficient, A_vt, switch R_on, MIM and xhigh_po values.
- Operating points of the real circuit: `python -m chopflow.operating_point --block chopper_opamp --corner tt`. This is the closed loop at gain 10, input at the common mode, switches held in phase 1.

Simulated figures are the benches' own:
- `signoff.json`, long form;
- `offset_<view>.json`, 30 seeds;
- `noise_<view>.json`.

Conditions: 1.8 V, 27 C, tt/ss/ff, 10 pF load, f_CHOP = 200 kHz, 25 ns dead time with both clocks fully low (30 ns at VDD/2, 5 ns edges) and equal phases (since 5150a9b, section 3.5), gain 10 with R_G = 10 kOhm.

**Symbols.**
- M1 = pair, M3 = load mirror, M5 = tail, M6 = second-stage device, M7 = its current source, S = input-chopper switch.
- A1, A2 = stage gains; C_c = Miller capacitor; beta = 1/10, the feedback factor.
- kT = 4.14e-21 J; 4kT = 1.657e-20 J.

## 0. Today's operating point (tt, phase 1)

| device | W/L (um) | I_D (uA) | g_m (uS) | g_m/I_D | g_ds (uS) | V_GS - V_th (mV) | C_gg (fF) |
|---|---|---|---|---|---|---|---|
| M1 pair (nfet) | 16/1 nf 4 | 9.18 | 175.0 | 19.1 | 1.34 | +28 | 76.6 |
| M3 load (pfet) | 16/1 nf 4 | 9.18 | 116.6 | 12.7 | 0.233 | +91 | 76.9 |
| M5 tail (nfet) | 8/1 nf 4 | 18.36 | 227.7 | 12.4 | 8.37 | +116 | 43.0 |
| bias diode (nfet) | 4/1 nf 2 | 10.00 | 125.3 | 12.5 | 0.99 | +116 | 20.6 |
| M6 stage 2 (pfet) | 120/0.5 nf 12 | 157.8 | 1912 | 12.1 | 14.9 | +101 | 298 |
| M7 sink (nfet) | 60/1 nf 12 | 157.8 | 1971 | 12.5 | 11.5 | +132 | 322 |
| S input switch (nfet, on) | 1/0.15 | 0 | g_ds 75.2 uS (13.3 kOhm) | | | **+3** (ss -34, ff +43) | 0.8 |

C_c is the MIM, 50 x 50 um. From the device table: 2.000 fF/um^2 x 2500 um^2 + 0.151 fF/um x 200 um = 5.03 pF.

## 1. Supply current, `supply_current_ua` (binding, <= 250 uA)

**Equation.** I_DD = I_bias + I_tail + I_2 + the bias branches. The bias input current is drawn from the same supply and counts.

**Today.** By hand: 10 + 18.36 + 157.8 = 186.2 uA. Simulated: 186.1 (tt), 190.4 (ss), 182.0 (ff).
- The tail and the sink mirror the 10 uA diode by 2 and by 15 in W/L. They carry 1.84 and 15.8 times its current: the tail runs at V_DS = 0.22 V, and the sink is longer in V_DS.
- Margin today: 26 %.

**Redesign.** The budget is set by the other rows. The section 11 prototype draws 183 uA, cascode bias branches included: 27 % under the limit.

**The analysis confirms the row (<= 250 uA).**

## 2. Input voltage noise, `input_noise_nv_rthz_1khz` (binding, <= 20 nV/rtHz, chopped)

### 2.1 Devices and how chopping moves their noise

A device of transconductance g_m has a drain-current noise S_id = 4kT gamma g_m + K/f^a.
- **gamma.** Measured in sky130's models (device table):
  - nfet: 1.3-1.5 near weak inversion and 2.0-2.2 in strong inversion (the model's tnoimod = 1; not the textbook 2/3).
  - pfet: 0.5-1.0.
- **Exponent a.** 0.84 for the nfet, 1.00 for the pfet.

**Referral to the input.** Each half of a differential pair refers to the input as S_id/g_m1^2.

For a 5T first stage:

    e_n^2 = 2 [4kT gamma_1/g_m1 + K_1/(g_m1^2 f^a1)] (1 + (g_m3/g_m1) (gamma_3/gamma_1)) + 2 e_S^2 + (stage 2)/A1^2

- The mirror adds its current noise, g_m3/g_m1 times the pair's in power for equal gamma.
- e_S^2 is the input switches' thermal noise per input. Each input has two switches, each on half the time, so e_S^2 = 2 x 4kT R_on x 1/2 = 4kT R_on. There are two inputs.

**Chopping.** The input and output choppers multiply the noise of every device between them (pair and mirror) by the square wave m(t) = +-1, whose harmonics are 2/(n pi) at odd n. The white part is unchanged. A 1/f density is moved to the odd harmonics, and what folds back to low frequency is

    S_chop(f << f_CHOP) = (8/pi^2) sum_{n odd} S_1/f(n f_CHOP) = (8/pi^2) (sum_{n odd} n^-(2+a)) K/f_CHOP^a
                       = 0.86 K/f_CHOP^a   (a = 0.84: the sum is 1.06; a = 1: 1.05, 0.85)

So a device whose 1/f corner is f_c keeps its white floor times (1 + 0.86 (f_c/f_CHOP)^a). Chopping removes 1/f noise only when f_c << f_CHOP.

The switches (outside the choppers, with the signal) and stage 2 (after the output chopper, divided by A1) are not moved.

### 2.2 Today

Per pair device, from the sizing of the noise bench:
- white drain noise 5.16e-24 A^2/Hz, so gamma = 5.16e-24/(4kT x 175 uS) = 1.78;
- 1/f: K = 5.12e-19 A^2 at a = 0.84, so f_c = (K/S_white)^(1/a) = 0.89 MHz.

| contribution | hand (nV/rtHz) | noise bench's sizing, ideal chopping (nV/rtHz) |
|---|---|---|
| pair, white, each: sqrt(4kT gamma/g_m1) | sqrt(1.657e-20 x 1.78/175e-6) = 13.0 | 13.0 |
| pair, chopped, each: x sqrt(1 + 0.86 (0.89/0.2)^0.84) = x 2.0 | 26.1 | 26.1 |
| input switches, each: sqrt(4kT x 13.3 kOhm/2) | 10.5 | 9.6 (the model's channel noise at V_DS = 0 is 0.83 x 4kT g_ds) |
| mirror, each (pfet, f_c 0.1 MHz, chopped) | 9.0 | 9.0 |
| total: 2 pair devices, 4 switches, 2 mirror devices | sqrt(2 x 26.1^2 + 4 x 10.5^2 + 2 x 9.0^2) = 44.3 | 43.6 |

**Simulated, chopped transient** (long form, `noise_schematic`):
- 41.9 (tt), 45.1 (ss), 40.4 (ff) nV/rtHz;
- extracted: 42.1, 45.4, 40.8;
- unchopped at 1 kHz: 329.

**Unchopped white floor** (29 nV/rtHz at tt and 34 at ss, as quoted when this analysis was asked for). With the switches static, each input has one switch on all the time, so 2 x 0.8 x 4kT R_on (0.8: the model's channel noise at V_DS = 0), plus the pair's 2 x 13.0^2 and the mirror's white. The mirror's white is 2 x 1.85e-24 A^2/Hz/g_m1^2 = 2 x 60 nV^2/Hz, from the noise bench's sizing:
- tt: R_on = 13.3 kOhm, sqrt(338 + 353 + 120) = 28.5 nV/rtHz;
- ss: R_on = 25.7 kOhm, sqrt(338 + 681 + 120) = 33.7 nV/rtHz.

At ss the switches, not the pair, set the white floor.

Hand and simulation agree within 6 %. Today's row misses by a factor of 2.1, for two reasons:
- the pair's f_c (0.89 MHz) lies above f_CHOP and doubles its noise;
- the switches have no overdrive at a 0.9 V common mode (V_GS - V_th = +3 mV tt, -34 mV ss).

### 2.3 What the redesign needs

Budget: 16 nV/rtHz (20 % under the limit) at the worst corner. In power, about:
- pair 10 nV;
- switches 7;
- mirror 6;
- the rest 4.

The 1/f fold is held to a few percent.

**A pfet pair, for its 1/f.**
- Its 1/f at 1 kHz is 370-440 nV um/rtHz, against the nfet's 860-960 (device table): 5x less power at equal g_m and area.
- Its gamma is 0.7-0.9, against 1.4-2.0.
- The area that puts the pair's f_c under f_CHOP/10: f_c scales as 1/(W L) at a fixed g_m. Two devices of 240/1.5 um (360 um^2) at 29 uA give f_c = 20 kHz (prototype), and a fold of 0.86 x 0.1 = 9 % of the pair's white power.

**g_m1 >= 0.4 mS a side.**
- gamma 0.9 gives sqrt(2 x 4kT x 0.9/0.47 mS) = 8.0 nV for the pair; the prototype's pair is 2 x 5.2 nV white (gamma 0.75).
- At g_m/I_D about 16 (pfet, moderate inversion) that is 29 uA a side.

**A low-g_m mirror.** The mirror adds (g_m3,eff/g_m1)(gamma_3/gamma_1) of the pair's white power. An nfet mirror in strong inversion would need a high V_GS, which the output stage cannot afford at a 0.5 V output. So the prototype degenerates it instead:
- 5.2 kOhm under each side, 0.15 V;
- g_m3,eff = g_m3/(1 + g_m3 R) = 0.29 mS/2.5 = 0.11 mS;
- the mirror falls from 7.9 to 2.4 nV white a device;
- the resistors add (4kT/R)(g_m3 R/(1 + g_m3 R))^2/g_m1^2 = 2.3 nV each by hand, 2.5 simulated.

Its 1/f is chopped (f_c about 70 kHz, folded 1.5 nV).

**Input switches with a real overdrive.** At a 0.9 V common mode no width gives it (V_GS - V_th = -34 mV at ss). At a 0.5 V common mode a 1/0.15 switch has R_on 1.3 kOhm tt and 1.6 kOhm ss, with V_GS - V_th 0.42-0.48 V from the plain 1.8 V clock. Per input that is sqrt(4kT x 1.3 kOhm) = 4.6 nV (4.8 simulated), or 6.6 nV for the two inputs.

Section 3.4 shows why the switches stay narrow: their width costs residual offset.

**The prototype** (section 11), static `.noise`, worse phase: white 12.8 / 13.2 / 12.5 nV/rtHz (tt/ss/ff). With the chopped 1/f of the pair, cascodes and mirror read at 200 kHz (3.1 nV), that is 14.2 / 14.6 / 13.9 nV/rtHz chopped, an estimate by section 2.1's rule. The noise bench has not run on it yet (it cannot place sources on resistor cards).

## 3. Residual offset, `residual_offset_uv` (binding, |mean| + 3 sigma <= 20 uV over 30 seeds)

### 3.1 What chopping removes and what it leaves

Static offset of a two-stage op-amp, referred to the input:

    V_os = dV_th1 + (g_m3/g_m1) dV_th3 + (V_sys2 + dV_2)/A1 + ...

- dV_th1 and dV_th3 are the pair's and the mirror's mismatch.
- V_sys2 and dV_2 are the second stage's systematic and random offsets, referred to stage 1's output.

Every device between the input and output choppers changes sign every half period, so its offset averages to zero. The output chopper here also swaps which load is diode-connected, so the mirror is inside.

What chopping cannot reach is everything after the output chopper, divided by A1:

    V_res = (V_sys2 + dV_2)/A1 + V_dyn

**The systematic part.** V_sys2 is the difference between the voltage stage 2 needs at its input (V_GS of M6 at its current) and the voltage the first stage sits at when balanced (V_GS of the diode-side load at I_D1).

**The random part.** dV_2 collects what makes those two differ by chance:
- M6's V_th;
- the mean V_th of the two loads (the chopped mirror removes their difference, not their mean);
- M7's and M5's currents against the bias diode's.

**The dynamic part.** V_dyn is what the switching edges leave (3.3).

Static phase 1 and 2 offsets each hold V_res plus or minus the first stage's own offset. Their mean (p1 + p2)/2 is the part chopping cannot remove; the chopped residual is that mean plus V_dyn.

### 3.2 Today: systematic and random

**Gain of the first stage.** A1 = g_m1/(g_ds1 + g_ds3) = 175/(1.34 + 0.233) = 111 (41 dB).

**Systematic part.** V_sys2 = V_GS3 - V_GS6, read from the operating points. M6 (120/0.5) and the loads (16/1) differ in L, so their V_th differ, and M6 carries 17.2 times the load current at 15 times its W/L.

| corner | V_GS3 - V_GS6 (mV) | hand V_sys2/A1 (uV) | simulated systematic, chopped (uV): schematic / extracted | static p1 = p2 (uV) |
|---|---|---|---|---|
| tt | 1.105 - 1.094 = 11 | 99 | 97.8 / 97.7 | 96.8 |
| ss | 1.118 - 1.113 = 5 | 45 | 42.0 / 33.6 | 41.7 |
| ff | 1.091 - 1.074 = 17 | 153 | 153.8 / 161.3 | 152.6 |

On the schematic the hand figure and the simulated systematic part agree within 7 %. The extracted view differs from the schematic by up to 8.4 uV (ss): a shift under 1 mV at stage 1's output, which A1 divides. Without mismatch the two static phases give the same offset, as they must.

**Random part.** Each term is referred to stage 1's output. A_vt is 4.75 mV um for the nfet and 8.28 for the pfet, Pelgrom pair convention, so one device has sigma = A_vt/sqrt(2 W L). A current error dI/I of a device shifts the voltage needed by I/g_m of the stage it feeds.

| source | sigma at stage 1's output (mV) |
|---|---|
| M6's V_th: 8.28/sqrt(120) | 0.76 |
| mean V_th of the two loads: 8.28/sqrt(32)/sqrt(2) | 1.04 |
| M7's own V_th: 4.75/sqrt(120) = 0.43 mV, x 12.5 = 0.54 % of I_2, x I_2/g_m6 = 82.6 mV | 0.44 |
| M5's own V_th: 4.75/sqrt(16) = 1.19 mV, x 12.4 = 1.5 % of I_1, x I_1/g_m3 = 78.7 mV | 1.16 |
| bias diode (4/1): moves M5 and M7 together; stage 2 needs +82.6 mV, stage 1 moves +78.7 mV per unit of dI/I: the net is 3.9 mV x 2.1 % | 0.08 |
| total | 1.79 |

Referred to the input: 1.79 mV/111 = 16.1 uV sigma.

**Simulated, 30 seeds** (`offset_<view>.json`, the sigma known to +-13 %):

| view, corner | sigma (uV) | mean (uV) |
|---|---|---|
| schematic tt | 18.8 | 96.5 |
| schematic ss | 18.6 | 41.0 |
| schematic ff | 19.0 | 152.5 |
| extracted tt | 18.2 | 92.1 |
| extracted ss | 18.0 | 28.0 |
| extracted ff | 18.4 | 155.8 |

Hand and simulation agree within 15 %.

**The row.** |mean| + 3 sigma is 152.8 / 96.8 / 209.4 uV (schematic, tt/ss/ff) and 146.7 / 82.0 / 211.0 uV (extracted), against 20. The row misses by 4 to 10 times, and every part of the miss is the division by a first-stage gain of only 111.

### 3.3 Charge injection and the switching edges

At each edge the switches that open release their channel charge Q_ch = W L C_ox (V_GS - V_th) and their overlap charge C_ov dV_clk. Those that close draw the same.

**What a charge does.** A charge dQ left on a pair gate relaxes through R_on plus the source resistance R_s, in a time much shorter than the half period. The amplifier sees a spike of area dQ (R_on + R_s) at every edge. The output chopper demodulates the spikes with the same sign each half period, so

    V_dyn ~ 2 f_CHOP dQ_diff (R_on + R_s)

where dQ_diff is the difference between the two inputs' charges.

**The input-current view.** The net charge into each source is an input bias current I_B = 2 f_CHOP Q_net, and unequal source resistances turn it into an offset I_B (R_s+ - R_s-). In the bench the difference is 9 kOhm: R_F || R_G on inn, an ideal source on inp.

**How it scales.**
- V_dyn grows with switch size (charge), with overdrive (channel charge) and with R_s.
- It falls with sharper, better matched clock edges (the spikes of the two edges cancel when their shapes match) and with matched switch layout.
- For a given R_on the channel charge is fixed: R_on Q_ch = L^2/mu = 0.75 ps at L = 0.15 um (device table). A lower R_on costs charge in proportion.

**Today.** The switches have almost no channel charge (3 mV of overdrive). Measured V_dyn = chopped residual minus (p1 + p2)/2:
- systematic: +0.9 uV (tt schematic);
- per seed: up to 16 uV (schematic) and 31 uV (extracted), 30 seeds.

Near threshold a switch's mismatch in V_th changes its R_on and charge strongly.

**The planted fault: one switch four times wider.** When a switch opens, its gate coupling leaves charge on its side of the pair gate: half its C_gg per um of width, times the 1.8 V clock step. In the next phase that charge is reset through the *other* input's switch and that input's source:

    V_dyn = f_CHOP dQ_gate (R_on + R_s)_other

By hand for Mchop_in1 (inp to pair_g2): pair_g2 is reset through Mchop_in4 from inn, 13.3 kOhm + 9 kOhm.
- dQ_gate = 3 um x 1.3 fF/um / 2 x 1.8 V = 3.5 fC.
- V_dyn = 200 kHz x 3.5 fC x 22.3 kOhm = 15.6 uV.

Measured on the nominal section (tt, schematic):

| fault | hand (uV) | simulated shift (uV) |
|---|---|---|
| Mchop_in1 (inp side) x4 | +15.6 | +15.3 (10 seeds: +15.1, standard error 0.3; static offsets unchanged) |
| Mchop_in2 (inn side) x4, reset through Mchop_in3 from inp (13.3 kOhm + 0) | -9.3 | -17.5 |
| Mchop_in1 x16 | +78 | +55.9 |
| dead time 12.5 / 25 / 50 ns (x4 fault) | no change expected | +15.4 / +15.3 / +14.8 |

The sign follows the side and the size follows the added width. The hand figure holds within a factor of 2; it leaves out the wide switch's own lower R_on and how the charge splits between the gate's two sides.

The row cannot tell this fault on today's amplifier, because the healthy residual already misses it (`spec/unmet.yaml`, faults_not_caught).

### 3.4 What the redesign needs

Budget: |mean| + 3 sigma <= 16 uV at every corner and view.

**A1 >= 2000 (66 dB), so stage 2 vanishes.** A telescopic first stage (pfet cascodes on the pair, nfet cascodes over the mirror) gives g_m1 (g_m r_o)^2/2 class gain. The prototype has A1 = 84 dB.
- The second stage's systematic offset: its V_GS is matched to the mirror's by sizing (same L, 9-14 mV apart over corners).
- Its random offset (a few mV) leaves under 1 uV.
- Measured on the prototype, the static phase mean (p1 + p2)/2 over 30 seeds is -0.75 uV mean and 0.14 uV sigma (tt).

**What is left is the switching edges, and it is systematic.** The bench's source impedances are unequal: inp is driven by an ideal source, inn sees R_F || R_G = 9 kOhm. The charge each switch leaves on its pair gate as it opens is reset through the other input's source: the gate reset from inn relaxes through 9 kOhm, the one reset from inp through R_on alone. The two edges of a period demodulate to the same sign, so

    V_dyn = 2 f_CHOP dQ_gate dR_s        (dR_s = 9 kOhm here)

With W = 1: dQ_gate = C_gg/2 x 1.8 V = 1.35 fC, so 2 x 200 kHz x 1.35 fC x 9 kOhm = 4.9 uV.

The prototype measures a mean residual of -7.4 uV over 30 seeds (sigma 1.1 uV), against 4.9 uV by hand: the hand figure holds within a factor of 2. On a 25 uA-a-side variant the systematic residual (no mismatch) rises with the switch width:

| input switch W (um) | 0.5 | 1 | 1.2 | 2 | 4 |
|---|---|---|---|---|---|
| systematic residual (uV) | -5.4 | -9.5 | -11.6 | -20.3 | -44.4 |

Half-size dummy switches on inverted clocks changed nothing: the charge is not cancelled on the gate side, because dR_s sits on the source side.

**Noise against offset.** R_on Q_ch = L^2/mu is fixed (0.75-1 ps, device table), so V_dyn x e_S^2 is fixed for a given dR_s:
- the noise wants wide switches;
- the residual offset wants narrow ones.

The prototype keeps W = 1 (4.8 nV a switch, -7.4 uV mean, 1.1 uV sigma). That gives |mean| + 3 sigma of 10.7 / 9.9 / 11.5 uV at tt/ss/ff (30 seeds, schematic), a 43-50 % margin.

**For the user.** The residual offset depends on the source impedances the user puts on the inputs: 2 f_CHOP dQ_gate dR_s, 0.54 nV per Ohm of imbalance at W = 1 by hand (0.8 on the prototype), so about 5-8 uV per 10 kOhm. The datasheet must say so, and balanced source impedances remove it.

**The fourfold fault on the prototype.** The four-times-wider switch leaves 3 x 1.35 fC more on its gate. Reset through the other input's source, that moves the residual by 200 kHz x 4 fC x 9.4 kOhm = 7.6 uV on the inp side, or by more where R_on + R_s of the reset path is larger.
- The whole-width sweep above (W = 4 on all four switches: -44 uV) says the fault is of that order.
- The row catches it only if the shift takes a healthy 10.7 uV past 20 uV.
- The built redesign measures it; it is not assumed. The fault stays on faults_not_caught until the test shows it caught. If the shift stays under 10 uV, the bench needs a larger source imbalance (R_s = 100 kOhm of use case 2) for the fault to show.
- Measured on the redesign (section 12.3): the inp-side switch moves the residual by +5.5 uV (not caught: 7.9 to 2.2 uV in CI), the inn-side one by -18.8 uV (caught: 27.6 uV); before the phases were made equal (5150a9b) +5.0 and -19 uV.

### 3.5 Unequal phases: the static offset through the clock's timing

The clock generator's `clock_high_time_mismatch_ns` row (at most 1 ns) rests on this, and so
did most of the residual's spread over seeds until the bench's phases were made equal (5150a9b).

**By hand.** Write a seed's static offsets as p1 = V_m + V_os and p2 = V_m - V_os. V_m is what
chopping cannot reach (3.1); V_os is the first stage's own offset, which the choppers turn into
a square wave (473.6 uV sigma over seeds 1-30, tt schematic, against 0.16 uV for V_m).

- Within a phase the loop settles. The loop gain crosses at beta GBW = 0.1 x 4.26 MHz =
  426 kHz, tau = 1/(2 pi 426 kHz) = 0.37 us, and a half period is 2.5 us = 6.7 tau. The output
  stands at G p1 in phase 1 and G p2 in phase 2 but for the first tau or so; that settling
  tail costs the same area, 2 V_os tau, after either turn-on and drops out of the mean.
- In a dead time both choppers are open: the pair's gates float and the output chopper cuts
  the first stage from the second. The Miller capacitor holds the output where the phase
  before left it.

So the output stands at p1 from phi1's rise to phi2's rise, S1 = h1 + d12 (phase 1 and the dead
time after it), and at p2 for S2 = h2 + d21, with S1 + S2 = T. Over a period:

    V_res = (p1 S1 + p2 S2)/T = V_m + V_os (S1 - S2)/T

- Only the turn-on edges count. A high-time difference dt with equal dead times leaks
  V_os dt/T: 1 mV x 1 ns / 5 us = **0.2 uV per ns per mV**.
- phi1's rise d earlier lengthens phase 1 and shortens the dead time before it, which held
  phase 2's level: S1 - S2 moves by 2 d, 0.4 uV per ns per mV.
- phi1's fall d later takes d from the dead time after phase 1, which held phase 1's level
  already: nothing moves.
- The bench before the phases were made equal (at VDD/2: phase 1 high 2475 ns, phase 2 2470 ns;
  dead times 30 ns after phase 1, 25 ns after phase 2; fully low 25 and 20 ns): S1 - S2 = 5 + 5
  = 10 ns, so V_res - V_m = 2.0e-3 V_os, 0.95 uV sigma from 473.6 uV. The seeds' spread was
  0.91-0.94 uV.
- Over the seeds, with sigma_0 the spread left at equal phases:
  sigma(dt) = sqrt(sigma_0^2 + (sigma(V_os) dt/T)^2). Once the second term rules, the spread
  grows by sigma(V_os)/T = **0.095 uV per ns** and the row's |mean| + 3 sigma by 0.28 uV per ns.

**The clock row.** 1 ns on 3 sigma(V_os) = 1.42 mV leaves 0.28 uV, 1.4 % of the 20 uV row: the
row's analysis in `spec/spec.yaml` (0.3 uV on a 1.5 mV pair offset) holds. But the high times
alone do not fix S1 - S2. A high-time mismatch that comes with a dead time as much longer after
the same phase (the old bench) counts twice; one taken from the dead time after the same phase,
not at all. The clock generator's bench has to read the dead times beside the high times (or the
spacing of the rising edges) for its 1 ns to mean 0.28 uV.

**Measured.** tt, schematic, long form (4 + 36 periods, 20 ns step), seeds 1-30, reltol 1e-5
and chgtol 1e-16 as the offset bench. Each line is a copy of the bench's deck with other clocks
(`python -m tests.phase_asymmetry --seeds 30 --form long --edges`, 7.5 min on 3 cores); S1 - S2 by
hand; "tracks" is the slope of the residual on V_os over the seeds (uV per uV) and r their
correlation.

| clocks | S1 - S2 (ns) | mean (uV) | sigma (uV) | \|mean\| + 3 sigma (uV) | tracks | r |
|---|---|---|---|---|---|---|
| phase 1 high 10 ns shorter | -10 | -7.19 | 1.048 | 10.33 | -2.15e-3 | -0.972 |
| 5 ns shorter | -5 | -7.22 | 0.598 | 9.01 | -1.15e-3 | -0.911 |
| **equal (the bench)** | 0 | -7.25 | 0.257 | 8.02 | -1.5e-4 | -0.275 |
| 5 ns longer | +5 | -7.28 | 0.473 | 8.70 | +8.5e-4 | +0.853 |
| 10 ns longer | +10 | -7.32 | 0.912 | 10.05 | +1.85e-3 | +0.963 |
| phi1's rise 10 ns earlier | +20 | -7.21 | 1.845 | 12.74 | +3.86e-3 | +0.992 |
| phi1's rise 10 ns later | -20 | -7.09 | 1.986 | 13.05 | -4.16e-3 | -0.991 |
| phi1's fall 10 ns earlier | 0 | -7.20 | 0.282 | 8.04 | -1.9e-4 | -0.312 |
| phi1's fall 10 ns later | 0 | -7.10 | 0.237 | 7.81 | -0.9e-4 | -0.186 |
| the old pair | +10 | -7.26 | 0.912 | 10.00 | +1.86e-3 | +0.964 |

- Slope, each seed its own intercept: **0.2003 uV per ns per mV** for the high-time
  difference (hand 0.2000); -0.4001 per ns of phi1's rise (hand -0.4); +0.004 per ns of its
  fall (hand 0). Seed by seed 0.2002-0.2003 wherever |V_os| > 500 uV.
- The old pair against the equal phases, seed by seed: 2.007e-3 V_os (r = 0.9998; hand 2.0e-3).
- Over the 30 seeds: the spread at +-5 ns is 0.598 / 0.473 uV (mean 0.536), at +-10 ns
  1.048 / 0.912 (mean 0.980), against 0.539 and 0.981 by hand from sigma_0 = 0.257:
  0.095 uV per ns, as by hand. The row goes from 8.02 uV to 8.86 and 10.19 (means of the
  +- pairs), 8.87 and 10.19 by hand: 0.22 uV per ns over the first 10 ns, tending to 0.28.
  The mean moves by -0.13 uV over the 20 ns, the seeds' mean V_os (-31.5 uV) at 0.2 uV per ns
  per mV.
- At equal phases a remainder: the residual tracks V_os by -1.5e-4 (r = -0.28, 1.5 standard
  errors from zero against sigma_0), about -0.75 ns worth, which also makes the +- pairs above
  unequal. Not explained here; one candidate is that the two phases' switches turn on at
  different points of their 5 ns edges (each at V_S + V_th, and the output chopper's sources
  sit at different nodes). It is inside the clock row's 1 ns.

`tests/test_phase_asymmetry.py` measures the high-time, rise, fall and old-pair slopes on five
of these seeds in the short form (29-40 s on two cores), holds them to the hand figures within
5 %, and checks that at equal phases the residual tracks V_os by less than 2.5 ns worth.

## 4. GBW, `gbw_hz` (binding, >= 2 MHz, worse phase)

**Equation.** GBW = g_m1/(2 pi C_c).

**Today.** 175 uS/(2 pi x 5.03 pF) = 5.54 MHz. Simulated 5.28 (tt), 5.24 (ss), 5.30 (ff); extracted 5.06 / 5.00 / 5.12. The hand figure is 5 % high: it leaves out C_c's bottom-plate parasitic and the small loading of the pole at stage 1's output.

**Redesign.** g_m1 = 0.47 mS (set by noise) with C_c = 20 pF (4 x 50 x 50 um MIM) gives 0.47 mS/(2 pi x 20.2 pF) = 3.7 MHz.
- A nulling resistor above 1/g_m6 puts the zero in the left half plane and lifts the crossover. The prototype measures 4.23 / 4.18 / 4.27 MHz (tt/ss/ff), 2.1 times the limit.
- A pair in moderate inversion holds its g_m over corners.
- The C_c and R_z tolerances (+-10 %, +-15 %, set by geometry) moved it over 3.1-4.2 MHz on an earlier variant.

**The analysis confirms the row (>= 2 MHz).**

## 5. Phase margin, `phase_margin_deg` (binding, >= 55 deg, worse phase)

**Equations.**
- Non-dominant pole: p2 = g_m6/(2 pi (C_L + C_1 + C_1 C_L/C_c)), with C_1 the capacitance at stage 1's output.
- Right-half-plane zero: z = g_m6/(2 pi C_c). A nulling resistor R_z = 1/g_m6 or more moves it to infinity or the left half plane.
- PM = 90 - atan(GBW/p2) - atan(GBW/z) - (mirror and cascode poles).

**Today.** g_m6 = 1.91 mS, C_1 about C_gg6 = 0.3 pF:
- p2 = 1.91 mS/(2 pi (10 + 0.3 + 0.6) pF) = 28 MHz;
- z = 60 MHz;
- mirror pole g_m3/(2 pi x 2 C_gg3) about 120 MHz.
- PM = 90 - 10.8 - 5.0 - 2.5 = 71.7 deg.

Simulated 69.8 (tt), 67.9 (ss), 70.7 (ff); extracted 69.5 / 67.6 / 70.4. Hand within 2 deg.

**Redesign.** g_m6 = 0.5 mS (100 uA, L = 6 um, matched to the mirror) and R_z about 3.6 kOhm of xhigh_po in series with C_c = 20 pF.
- p2 = 0.5 mS/(2 pi x 11 pF) = 7.2 MHz. The zero 1/(2 pi C_c (R_z - 1/g_m6)) = 1/(2 pi x 20.2 pF x 1.6 kOhm) = 4.9 MHz lies in the left half plane near GBW and lifts the phase.
- Prototype: 79.3 / 78.2 / 80.1 deg (tt/ss/ff), gain margin 14-15 dB. The margin is 23 deg.
- The cascode and mirror poles (15-25 MHz) are what limit it.

**The analysis confirms the row (>= 55 deg).**

## 6. Input current noise, `input_current_noise_pa_rthz_g10` (binding, <= 0.3 pA/rtHz at gain 10)

**Equations.** Use case 1 ("Input current noise of a chopper amplifier: the source, its errata, and how we use it", `chopflow/current_noise.py`):

    i_n^2 = 2q (2 f_CHOP Q_ch) + kT C_sw f_CHOP + 8kT C_IN f_CHOP + 4 C_IN^2 f_CHOP e_n^2 f_BW

These are Kusuda, "Analysis of input current noise and even-order harmonic folding in chopper op-amps", section II, eq. 1, 2 and 5 (as corrected), and section III, eq. 12. C_IN is each input's capacitance to the pair's common node, and e_n is the voltage noise behind the switches.

**Today.** C_IN = 95 fF gives 0.029 pA/rtHz (tt; the prediction step). The row has no bench yet (use case 2).

**Redesign.** C_IN grows with the pair's gate area: 1.62 pF per input on the prototype (repo capacitance bench), 17 times today's. The module then predicts 0.165 / 0.161 / 0.168 pA/rtHz at gain 10 (tt/ss/ff), within 45 % of the limit.

The bound comes from eq. 5, which grows fastest: sqrt(8kT C_IN f_CHOP) = 0.103 pA/rtHz at 1.62 pF. So C_IN <= 3 pF keeps the row under 0.24 pA/rtHz (20 % margin). The pair's area for 1/f and its gate capacitance for current noise pull against each other; 2 x 360 um^2 sits between.

**The analysis confirms the row (<= 0.3 pA/rtHz).**

**Measured (use case 2).** On the closed-loop benches' own network (R_G = 10 kOhm, R_F = (G - 1)
R_G, noiseless: the op-amp's own current noise), use case 1 predicts 0.1083 pA/rtHz at gain 10
and 0.1524 at gain 1 (tt). Eq. 5 above is the switches' term only where the pins are held: behind
inn's noiseless 9 kOhm the switches' share sampled at the gates is 0.0545 pA/rtHz, and the op-amp's
other devices, sampled through that impedance, give 0.093 ("Input current noise of a chopper
amplifier: the source, its errata, and how we use it", section "What the edges sample of the
switches' noise"). The bench (same document, section "Figures") reads, in the main job,
0.1039 / 0.1017 / 0.1063 pA/rtHz at gain 10 (tt/ss/ff, schematic) and 0.0968 / 0.0960 /
0.0977 on the RC view, 0.1508 and 0.1465 at gain 1 (`make signoff` at 32e2819): 64-68 % under
the limit, within 0.35 dB (schematic) and 0.97 dB (RC view) of the prediction at every gain. With a user's noisy network of the same values the
switches' and the network's shares together are eq. 5 again (0.103 pA/rtHz) and the total at gain
10 is 0.140, still 53 % under the limit.

## 7. Closed-loop gain error, `closed_loop_gain_error_pct` (binding, <= 2 %)

**Equation.** Error = 1/(1 + beta A0) for a DC gain A0 = A1 A2.

**Today.** A2 = g_m6/(g_ds6 + g_ds7) = 1912/26.4 = 72, so A0 = 111 x 72 = 8000 (78.1 dB), and 1/(1 + 800) = 0.125 %.
- Simulated DC gain: 78.2 dB.
- Simulated error: 0.138 % (tt), 0.135 % (ss), 0.141 % (ff). The chopped loop's dead time (1 %) and finite settling add the rest.

**Redesign.** A cascoded A1 only lowers it.

**The analysis confirms the row (<= 2 %).**

## 8. Output ripple, `output_ripple_mv` (stretch, <= 1 mV at f_CHOP)

**Equation.** The pair's offset V_os1 is turned by the choppers into a +-V_os1 square wave at f_CHOP. Stage 1 turns it into a current +-g_m1 V_os1, and the Miller integrator into a triangle of p-p slope g_m1 V_os1/C_c over each half period.

Open loop, the triangle's fundamental has amplitude (8/pi^2)(pi GBW/(2 f_CHOP)) V_os1. In the closed loop the loop gain at f_CHOP, T = beta GBW/f_CHOP (at -90 deg), divides it by |1 + jT|:

    ripple = (4 GBW/(pi f_CHOP)) V_os1 / sqrt(1 + (beta GBW/f_CHOP)^2)  ->  (4/pi)(1/beta) V_os1 for T >> 1

**Today.** GBW = 5.3 MHz and beta = 0.1 give 33.6/2.82 = 11.9 mV per mV of pair offset.
- Simulated, seed by seed: 11.90-12.00 (the offset bench's records; `tests/test_offset_chopper_opamp.py` holds the ratio).
- With sigma(V_os1) = 1.9 mV the ripple is 18.3 mV mean and 57.8 mV at mean + 3 sigma (schematic, 30 seeds, every corner alike); extracted 16.4 and 65.9 mV.
- The former nominal-only figure, 0.001 mV, hid this: without mismatch there is no V_os1.

**Redesign.** With T >> 1 the ripple tends to (4/pi) x 10 x V_os1 = 12.7 V_os1 whatever the sizing. The prototype's 360 um^2 pair (sigma(V_os1) 0.50 mV) measures 4.8 mV mean and 13.5 mV at mean + 3 sigma.

1 mV at 3 sigma would need sigma(V_os1) <= 26 uV, a pair of (8.28/26 uV)^2/2 = 51000 um^2 a device. So the op-amp alone cannot meet the row. That is what the product's ripple filter is for: the switched-capacitor notch at f_CHOP, and later its gm-C rival.

**The analysis explains the miss.**
- The row is measured over the Monte Carlo (mean + 3 sigma), from the offset bench's records, never without mismatch.
- The limit is the specification's 1 mV, and the row is stretch. It misses on the op-amp alone (58-66 mV) and is met when the notch is in the loop.

## 9. Notch depth, `notch_depth_db` (stretch, report)

The notch must take the ripple of section 8 under 1 mV:
- 13.5 mV (mean + 3 sigma) on the redesign: 23 dB at f_CHOP;
- 58-66 mV today: 36 dB.

Its clock must be matched to the chopper's (the clock generator drives both).

**The analysis confirms the row as a report row.** Section 8 sets what the notch needs: >= 30 dB on the redesigned amplifier, which leaves 8 dB of margin.

## 10. Area, `area_mm2` (stretch, <= 0.1 mm2)

**Today.** 96.1 x 50.3 um = 0.0048 mm2.

**Redesign.**
- MIM: 4 x 50 x 50 um, 0.010 mm2 with spacing.
- Pair: 2 x 240/1.5 um, 48 fingers, with dummies and a common-centroid layout in one n-well, about 0.004 mm2.
- Mirror, cascodes, degeneration, second stage and bias: about 0.006 mm2.
- Rings and routing: x 2.

About 0.04 mm2, 60 % under the limit. **The analysis confirms the row (<= 0.1 mm2).**

## 11. The redesign

**Input common mode, and how the NMOS input chopper gets its overdrive.** An nfet switch's overdrive from a 1.8 V clock is 1.8 - V_CM - V_th(V_SB = V_CM) (device table):

| V_CM | V_GS - V_th, tt / ss (mV) | R_on of 1/0.15, ss (kOhm) |
|---|---|---|
| 0.9 V (today) | 3 / -34 | 26 |
| 0.5 V | 449 / 416 | 1.9 |
| 0.3 V | 677 / 647 | 1.4 |

So the redesign moves the input common mode down. The input pair is then a pfet pair, whose 1/f is the lower one anyway.

The sky130 pfet's |V_th| is 1.03-1.05 V, almost corner-independent, so the pair's |V_GS| is about 1.06 V. That bounds the range:
- **Upper bound:** the tail leaves saturation at 0.62 V.
- **Lower bound:** the second stage at 0.30 V. The benches hold the output at the common mode.

Range:
- every device saturated at all three corners: 0.35-0.60 V;
- with >= 50 mV of saturation margin everywhere: 0.40-0.55 V.

The spec's conditions take 0.40-0.55 V, nominal 0.50 V.

**Alternatives weighed:**
- **A boosted clock from the clock generator.** A bootstrapped gate at V_CM + 1.8 V keeps V_GS = 1.8 V at any V_CM. It costs a capacitor and three to four devices per switch, or per phase with matched switch sources. It adds charge injection and a second failure mode.
- **An nfet pair at V_CM = 0.8 V.** Only 77 mV of switch overdrive at ss; the range above 0.75 V is the pair's and too narrow; and the nfet's 1/f is 5 times the pfet's.

The low common mode costs nothing in the op-amp. It costs the user an input range of 0.40-0.55 V, and the datasheet must state it.

**Topology.** Two-stage Miller, chopped:
- **First stage.** A pfet pair in its own n-well (tied to the tail). Pfet cascodes with their gates at vss (their |V_GS| of 1.19 V puts the pair's drains at 1.19 V). nfet cascodes over an nfet load mirror degenerated by 5.2 kOhm a side.
- **Output chopper.** nfet switches at the cascode drains. They choose which side is diode-connected and which drives stage 2, so the mirror and the cascodes are chopped. At 0.9 V these switches are barely on (V_GS 0.88 V; R_on 2.6 kOhm tt, 5.9 ss). That is harmless in series with the stage's megohms, but it leaves no overdrive margin (item 6 below).
- **Second stage.** nfet common source (36/6, the mirror's L) with a pfet current-source load.
- **Compensation.** C_c in series with an xhigh_po nulling resistor.
- **Bias.** ibias into an nfet diode, a copy into a pfet reference (tail and second-stage load), and a 5 uA branch for the nfet cascode bias.

**Sizing, checked on a SPICE prototype** (`docs/hand_analysis_prototype.spice`, the repo's open-loop, capacitance, current-noise and offset benches at V_CM = 0.5 V; tt, phase 1):

| device | W/L (um), fingers | I_D (uA) | g_m/I_D (1/V) | \|V_GS\| (V) | role |
|---|---|---|---|---|---|
| Mbn, Mbn2 | 4/4 | 10.0, 9.9 | 6.7 | 0.829 | ibias diode, copy to the pfet reference |
| Mbp | 32/2 | 9.9 | 12.4 | 1.151 | pfet reference (pbias) |
| Mncb_src, Mncb | 16/2, 1/10 | 5.0 | 12.3, 2.6 | 1.151, 1.263 | nfet cascode bias (ncas 1.26 V) |
| Mtail | 32/2 x 6 | 58.3 | 12.3 | 1.151 | tail (V_SD - V_dsat 0.114 V) |
| Mpair1, 2 | 240/1.5, nf 24 | 29.1 | 16.1 (g_m 468 uS) | 1.056 | input pair, n-well at tail |
| Mpc1, 2 | 20/0.5, nf 2 | 29.1 | 11.6 | 1.194 | pfet cascodes, gate at vss |
| Mnc1, 2 | 16/1, nf 2 | 29.1 | 14.7 | 0.790 | nfet cascodes |
| Mnm1, 2 + R | 36/6, nf 3 + 5.2 kOhm | 29.1 | 9.8 | 0.764 | degenerated load mirror |
| Mchop_in1-4 | 1/0.15 | - | - | 1.30 on | input chopper, R_on 1.30 kOhm tt, 1.61 ss |
| Mchop_out1-4 | 4/0.15 | - | - | 0.88 on | output chopper, R_on 2.6 kOhm tt, 5.9 ss |
| Ms2 | 36/6, nf 3 | 99.6 | 5.1 (g_m 505 uS) | 0.904 | second stage |
| Ms2load | 32/2 x 10 | 99.6 | 12.4 | 1.151 | its current source |
| C_c + R_z | MIM 4 x 50 x 50 um + xhigh_po 2.85/5 | | | | 20.2 pF, about 3.6 kOhm |

Supply: 10 (ibias) + 10 (reference) + 5 (cascode bias) + 58 (tail) + 100 (stage 2) = 183 uA.

**Figures of the prototype** (V_CM = 0.5 V, schematic):

| row | tt | ss | ff | limit | margin |
|---|---|---|---|---|---|
| supply_current_ua | 182.8 | 182.5 | 183.1 | 250 | 27 % |
| input_noise_nv_rthz_1khz (estimate from `.noise`, section 2.3) | 14.2 | 14.6 | 13.9 | 20 | 27 % |
| residual_offset_uv (offset bench, 30 seeds) | 10.7 | 9.9 | 11.5 | 20 | 43 % |
| gbw_hz | 4.23 M | 4.18 M | 4.27 M | 2 M | 109 % |
| phase_margin_deg | 79.3 | 78.2 | 80.1 | 55 | 23 deg |
| input_current_noise_pa_rthz_g10 (prediction) | 0.165 | 0.161 | 0.168 | 0.3 | 44 % |
| closed_loop_gain_error_pct | 0.0008 | 0.0004 | 0.0008 | 2 | - |
| output_ripple_mv (stretch, mean + 3 sigma) | 13.5 | 13.5 | 13.5 | 1 | misses: the notch's job |
| first-stage / total DC gain (dB) | 83.9 / 122.4 | 84.0 / 122.3 | 83.8 / 122.3 | | |
| C_IN per input (pF) | 1.62 | 1.62 | 1.62 | <= 3 (section 6) | |

**What the redesign had still to settle when it was built** (found on the prototype, not solved by it):
1. **Degeneration resistors.** The prototype uses res_high_po, which is outside the project's device list.
   - With res_xhigh_po some operating points converged to non-physical solutions; the same values as ideal resistors converged.
   - ngspice gives the xhigh_po body no noise (device table: 0.15 % of 4kTR). Their 2.5 nV each must then be added by hand or by the noise bench.
   - Either make xhigh_po work there (with a `.nodeset`), or degenerate with a long nfet in triode.
2. **Convergence.** After a phase change or a new mismatch seed, ngspice sometimes finds a non-physical operating point (an output-chopper node floats numerically when its switch opens). `.nodeset v(out) = V_CM` fixed all 90 static Monte Carlo points. The long chopped transient needs `method=gear` at tt and ff.
3. **The noise bench.** `noise_sources` must learn resistor X cards: the degeneration's noise is a fifth of the total.
4. **The fourfold-switch fault.** Section 3.4 estimates 7-15 uV of shift; whether the row catches it is measured, not assumed.
5. **Extraction.** The chopped residual is set by the charge at the pair gates and the bench's 9 kOhm imbalance. Layout parasitics at the gates (the extracted view of today's amplifier added 10-15 uV of per-seed dynamic residual) must stay matched: a common-centroid pair, symmetric switch and clock wiring.
6. **The output chopper's overdrive.** At the cascode drains (0.9 V) the output-chopper switches sit at threshold. Moving that node down (a lower mirror V_GS, less degeneration) or widening them must be weighed against the second stage's headroom at a 0.5 V output.

## 12. The redesign as built: hand against simulated

The block in `blocks/chopper_opamp/` follows section 11's topology. Conditions as above, input
common mode 0.5 V (spec `input_common_mode_v`). Simulated figures: the main job (`make
signoff`, long form: 100 points a decade, 10 + 40 periods, 30 Monte Carlo seeds, 280 ms of
chopped noise a corner), schematic and extracted (Magic, with parasitic capacitance).

### 12.1 What changed against the prototype, and why

- **Degeneration: nfets in triode, not resistors.** The prototype used res_high_po, outside
  the project's device list. res_xhigh_po is in it, but ngspice gives its body no noise
  (device table: 0.15 % of 4kTR, only the heads are noisy), and the degeneration is a fifth of
  the noise; some operating points with it converged to non-physical solutions. An nfet in
  triode with its gate at vdd (`Mdegen1/2`) is noisy in the models, chopped with the mirror,
  and tracks the mirror over corners. Its size is set by 1/f: the first try, 1/1.2 um
  (5.2 kOhm, 1.2 um^2), had its 1/f corner at 430 kHz, above f_CHOP, and the ideal-chopping
  prediction rose to 47 nV/rtHz; 4/5.5 um (the same W/L, 22 um^2) puts it at 14 kHz. It drops
  0.152 V at 29.1 uA: 5.2 kOhm (tt).
- **Nulling resistor** `Rnull`: res_xhigh_po W = 2, L = 3.5 um, about 3.65 kOhm. Width 2 um
  is none of the kit's standard widths, so Magic extracts the generic device, which LVS
  compares by W and L. Its missing body noise does not matter: in series with 20 pF it reaches
  the input as 4kT R_z (2 pi f C_c)^2/g_m1^2, 10^-7 of the pair's at 1 kHz.
- **Tail and second-stage load** drawn as one device with fingers (192/2 nf 12, 320/2 nf 20)
  instead of m = 6 and m = 10.
- **Operating-point convergence** (section 11, item 2). With gmin stepping, one ss mismatch
  seed held in phase 2 landed on a non-physical point (internal nodes at -1.1 V, the output
  at the rail). The offset bench takes `gminsteps=0` (source stepping, the supply's own ramp):
  all 180 static points are physical, and the bench refuses a static output more than
  0.1 V from the common mode as latched rather than counting it. Not for every bench: with
  the noise benches' filesource, source stepping alone failed (the xhigh_po body's
  expression overflows at a low source level).
- **The output chopper's overdrive** (item 6). Left at 4/0.15 um at the cascode drains:
  V_GS - V_th of the on switches is 35-49 mV at tt and -40 to -2 mV at ss (R_on 2.3-9.5 kOhm).
  In series with the cascodes' megohm outputs and with the mirror gate's 8.7 kOhm
  ((1 + g_m3 R)/g_m3) that costs nothing measurable: the phase margin at ss is 78 deg. Moving
  the node down would take a lower mirror V_GS (more g_m3, more noise) or a lower stage-2
  V_GS (its systematic offset against the mirror), and wider switches gain little below
  threshold. A user who runs the block colder than 27 C should look at it again.
- **The noise bench** learnt kit resistor cards (a noise source across r0-r1, the heads'
  noise sized as for a fet), and its chopped records run with gear at xtrtol 1: with the
  trapezoidal rule the redesign's chopping edges left a numerical floor in the band
  ("Chopped noise in ngspice: how the project measures it", section 7). Its band is 250 Hz - 4 kHz (two octaves either side of 1 kHz,
  where ideal chopping is flat within 0.1 %).

### 12.2 Device sizes

| device | W/L (um), fingers | I_D (uA, tt) | g_m/I_D (1/V) | role |
|---|---|---|---|---|
| Mbias_diode, Mbias_copy | 4/4 | 10.0, 9.9 | 6.7 | ibias diode, copy to the pfet reference |
| Mbias_pref | 32/2 nf 2 | 9.9 | 12.4 | pfet reference `pbias` |
| Mcasc_bias_src, Mcasc_bias_diode | 16/2, 1/10 | 4.9 | 12.4, 2.6 | nfet cascode bias `ncas` (1.26 V) |
| Mtail | 192/2 nf 12 | 58.3 | 12.3 | tail (V_SD - V_dsat 0.11 V) |
| Mpair1, 2 | 240/1.5 nf 24 | 29.1 | 16.1 (g_m 468 uS) | input pair, n-well at `tail` |
| Mpcasc1, 2 | 20/0.5 nf 2 | 29.1 | 11.6 | pfet cascodes, gate at vss |
| Mncasc1, 2 | 16/1 nf 2 | 29.1 | 14.7 | nfet cascodes |
| Mload1, 2 | 36/6 nf 3 | 29.1 | 9.7 (g_m 284 uS) | load mirror |
| Mdegen1, 2 | 4/5.5 | 29.1 | triode, 5.2 kOhm | mirror degeneration, gate at vdd |
| Mchop_in1-4 | 1/0.15 | - | R_on 1.30 kOhm (tt) | input chopper |
| Mchop_out1-4 | 4/0.15 | - | R_on 2.3-2.7 kOhm (tt) | output chopper |
| Mstage2 | 36/6 nf 3 | 99.6 | 5.1 (g_m 505 uS) | second stage |
| Mstage2_load | 320/2 nf 20 | 99.6 | 12.4 | its current source |
| Cmiller, Rnull | MIM 4 x 50 x 50 um; xhigh_po 2/3.5 | | | 20.1 pF, 3.65 kOhm |

Layout (`blocks/chopper_opamp/layout.py`): 210.2 x 101.3 um, 0.0213 mm2, the four MIMs to the
right of the devices; DRC clean on both decks, LVS a unique match with sizes.

### 12.3 Figures per corner and view (main job)

| row | limit | tt sch | ss sch | ff sch | tt ext | ss ext | ff ext | worst margin |
|---|---|---|---|---|---|---|---|---|
| supply_current_ua (uA) | <= 250 | 182.7 | 182.6 | 182.9 | 182.7 | 182.5 | 183.0 | 27 % |
| input_noise_nv_rthz_1khz (nV/rtHz) | <= 20 | 11.22 | 11.52 | 10.92 | 10.96 | 11.27 | 10.72 | 42 % |
| residual_offset_uv (uV, 30 seeds) | <= 20 | 8.02 | 7.61 | 8.43 | 10.46 | 9.95 | 11.00 | 45 % |
| gbw_hz (MHz) | >= 2 | 4.25 | 4.21 | 4.30 | 4.08 | 4.04 | 4.13 | 102 % |
| phase_margin_deg (deg) | >= 55 | 79.4 | 78.2 | 80.3 | 80.1 | 78.8 | 81.0 | 23.2 deg |
| closed_loop_gain_error_pct (%) | <= 2 | 0.0011 | 0.0012 | 0.0013 | 0.0005 | 0.0012 | 0.0002 | 99.9 % |
| output_ripple_mv (mV, stretch) | <= 1 | 13.14 | 13.13 | 13.15 | 12.05 | 12.04 | 12.05 | misses (the notch's job) |
| area_mm2 (stretch) | <= 0.1 | 0.0213 (layout) | | | | | | 79 % |

The bench's two phases have been equally long since 5150a9b (section 3.5), and the offset
bench's transient has run at reltol 1e-5 and chgtol 1e-16 since d4fd18d (at the defaults its
mean read about 0.5 uV low and moved with the time step). Before them the table read, for the
residual offset, 10.68 / 10.46 / 10.54 (schematic) and 12.12 / 12.01 / 12.67 uV (extracted), for
the noise 11.33 / 11.64 / 11.15 and 11.32 / 11.46 / 11.36 nV/rtHz, for the gain error 0.0011 /
0.0009 / 0.0024 and 0.0006 / 0.0006 / 0.0002 %; supply, GBW, phase margin and the Monte Carlo
ripple row did not move.

Every binding row is met with at least 20 % margin at every corner and view; the thinnest are
the supply (27 %) and the phase margin (23 deg, 42 %). The input current noise row had no
bench when this table was made (use case 2 measures it now: section 6); its prediction from the
schematic is 0.165 / 0.162 / 0.169 pA/rtHz at gain 10 (tt/ss/ff, C_IN 1.62 pF), 44 % under the
0.3 pA/rtHz limit.

Beside the rows (30 seeds, uV): the residual's mean is -7.25 / -6.90 / -7.61 (schematic) and
-9.11 / -8.66 / -9.61 (extracted), sigma 0.24-0.27 and 0.43-0.46 (before the phases were made
equal: 0.91-0.94 and 0.85-0.87), the systematic part (no mismatch) -7.17 / -6.82 / -7.52 and
-9.03 / -8.57 / -9.53. The static offsets are 473.6 uV sigma (schematic; 436.5 extracted) and
their phase mean only 0.15-0.18 uV sigma (0.11-0.13 extracted): chopping removes the first
stage's offset and A1 (84 dB) the second's; what is left is the switching edges. With equal
phases the residual follows the first stage's chopped offset V_os = (p1 - p2)/2 by only -1.1e-4
to -1.9e-4 (schematic, r -0.21 to -0.32) and -2.8e-4 to -2.9e-4 (extracted, r -0.27 to -0.28),
against +1.86e-3 (r 0.96) with the old phases on the same seeds (tt schematic, section 3.5); the
extracted view's larger spread is not V_os (0.41-0.45 uV left once that line is taken out). The
chopped noise reads 0.2-0.3 dB under ideal chopping computed from the sizing (11.49 / 11.87 /
11.18 schematic, 11.30 / 11.69 / 10.97 extracted), as the time step and the record's Nyquist
limit make it read ("Chopped noise in ngspice: how the project measures it", section 4), against
40.4 nV/rtHz unchopped at 1 kHz: chopping takes 11 dB off. With the old phases the noise read
-0.12 to +0.30 dB about ideal chopping: on the same records and netlist (CI form, ff, extracted)
the old clocks read 11.60 and the equal ones 10.81 nV/rtHz (ideal 10.97), a move this page does
not explain.

Extraction moves the residual by -1.8 to -2.0 uV (the input chopper's and the pair gates'
parasitics: pair_g1/pair_g2 extract at 61.6/61.5 fF, inp/inn at 14.5/14.0 fF with vss
shields), GBW by -4 % (Magic's met4-over-met3 count of the MIMs, 0.86 pF on 20 pF, README)
and the phase margin by +0.6 deg; the noise by -0.2 dB.

### 12.4 Hand against simulated (tt, schematic unless said)

| row | hand | simulated | hand/simulated |
|---|---|---|---|
| supply (uA): 10 + 10 + 5 + 60 + 100 by the mirror ratios | 185 | 182.7 | +1 % |
| chopped noise (nV/rtHz): pair 2 x 5.16^2, mirror 2 x 2.73^2 (its 4kT gamma g_m3 over (1 + g_m3 R)^2), degeneration 2 x 2.29^2 (4kT/R times (g_m3 R/(1 + g_m3 R))^2), switches 2 x 4.65^2 (4kT R_on): 11.0 white; with section 2.1's fold of the chopped 1/f (corners 20, 65, 14 kHz) | 11.5 | 11.22 | +2 % |
| systematic residual offset (uV): 2 f_CHOP dQ_gate dR_s, dQ_gate = (C_gg/2)(1.8 V) = 1.13 fC, dR_s = 9 kOhm | 4.1 | -7.17 | 0.57 |
| residual offset row (uV): the above + 3 x 0.2 (stage 2's offset over A1 = 84 dB: a few mV / 16000) | 4.7 | 8.02 | 0.59 |
| residual offset, unequal phases (uV per ns of phase difference per mV of V_os): 1/T (section 3.5) | 0.2000 | 0.2003 | 1.00 |
| static offset sigma (uV): pair 8.28/sqrt(360) and mirror (g_m3,eff/g_m1) 4.75/sqrt(216) | 443 | 473.6 | -6 % |
| C_IN (pF): 2/3 W L C_ox of a pair device (3.0 pF) | 2.0 | 1.62 | +23 % |
| GBW (MHz): g_m1/(2 pi C_c), 468 uS on 20.1 pF | 3.70 | 4.25 | -13 % |
| phase margin (deg): 90 - atan(GBW/p2) + atan(GBW/z) - atan(GBW/p3) - mirror doublet; p2 = 6.8 MHz, z = 4.7 MHz (left half plane), p3 = 1/(2 pi R_z C_1) = 35 MHz, mirror pole 7.6 MHz with its zero at twice | 81.0 | 79.4 | +2 % |
| gain error (%): 1/(1 + beta A0), A0 = 123.0 dB (the `.dc` slope and the open-loop bench read at 10 mHz; until 28b27a9 the bench read 122.3 dB at 1 Hz, above the 2.6 Hz dominant pole) | 0.0007 | 0.0011 | 0.65 |
| ripple (mV, stretch): 12.7 sigma(V_os1) (0.80 + 3 x 0.60) for a half-normal amplitude | 14.7 | 13.14 | +12 % |
| area (mm2): section 10 | 0.04 | 0.0213 | x 1.9 |

Where they differ by more than 30 %:
- **Residual offset.** The hand model counts only the charge each opening switch leaves on
  its gate, reset through the other input's source. The cross-check bench
  (`tests/test_crosscheck_chopper_opamp.py`, an input-bias bench with the 9 kOhm on inn) shows
  why it reads low: the mean current into inn times 9 kOhm is only a quarter of the dynamic
  part; the rest is the mean voltage on inn itself, the switch charge's spikes through 9 kOhm
  demodulated by the input chopper. Nor is it proportional to dR_s: at 4.5 / 9 / 18 / 36 kOhm
  the residual was -5.2 / -7.6 / -11.6 / -19.0 uV (before the phases were made equal). The
  seeds' spread was 0.9 uV until the phases were made equal, dynamic, not the static phase mean
  (0.16 uV): the pair's chopped offset through the bench's unequal phases (2.0e-3 of it, section
  3.5). With equal phases it is 0.26 uV (tt). The hand figure is a lower bound; the datasheet
  (the specification's `datasheet` row) must quote the measured 0.44 uV per kOhm of imbalance
  (4.5-36 kOhm) and say that balanced source impedances remove it.
- **Gain error.** Both figures are at the 10^-5 level, where the chopped bench's gain (two
  10 mV transients, averaged over whole periods) is set by the transient's resolution, not
  by A0: the extracted view reads 0.0002-0.0006 % and ff schematic 0.0024 %. The row's 2 %
  stands 800 times above either.
- **Area.** Section 10 doubled the devices and capacitors for rings and routing; the layout
  packs the devices in three rows beside the MIM stack, whose 100 um sets the height.

## 13. The static offset of the RC view

Magic's RC extraction of the op-amp (every wire tile a resistor, about 21,700 of them) gives,
with the switches held, tt, closed loop at gain 10 and the input at the common mode, a static
offset of **-60.774 uV in phase 1 and +59.248 uV in phase 2**, against -0.68 uV in both phases
on the capacitance-only view. The devices match, so this is wire resistance: an IR drop that
falls unequally on the two sides of the first stage. This section finds the wires, sets a hand
figure beside each, and moves the offset on purpose through one via. Sections 13.1-13.5 read
the layout as first drawn; 13.6 is the layout changed (a star for the bottom row's vss), where
the same analysis leaves the tail's +25.8 uV and the via of 13.5 moves it as before.

Method: experiments on copies of the netlist, each reduced onto the device terminals (the RC
reduction, `chopflow.signoff.rc_reduce`, input pair's fingers kept apart: exact at DC, within
0.15 uV of the full network here; its operating point takes 1-2 s instead of 35 s), each phase
an `.op` at the offset bench's static options (reltol 1e-3, source stepping). A run where
ngspice fell back to a pseudo-transient operating point is marked and not used. Offsets are
input-referred, v(out) - v(cm) over 10. The reduced healthy netlist reads -60.910 / +59.392 uV.

### 13.1 Which nets: the shares

All resistors of one net (or of a pair of nets) scaled by 1e-3, which takes out that net's
wire drops; a net's share is the healthy offset minus the copy's.

| net(s) whose resistance is taken out | p1 (uV) | p2 (uV) | share p1 / p2 (uV) |
|---|---|---|---|
| none (healthy, reduced) | -60.910 | +59.392 | |
| **tail** | -86.710 | +85.175 | **+25.80 / -25.78** |
| pair_d1 + pair_d2 | -60.904 | +59.381 | -0.01 / +0.01 |
| casc_d1 + casc_d2 | -60.907 | +59.386 | -0.00 / +0.01 |
| load_d1 + load_d2 | -60.912 | +59.396 | +0.00 / -0.00 |
| load_s1 + load_s2 | -61.155 | +59.766 | +0.25 / -0.37 |
| mirror_gate | -60.910 | +59.383 | 0.00 / +0.01 |
| **vss** | +25.137 | -26.650 | **-86.05 / +86.04** |
| vdd | -61.017 | +59.498 | +0.11 / -0.11 |
| pbias, ncas, pair_g1, ibias, phi1, phi2, inp, inn, miller_mid, stage1_out (each) | | | within +-0.01 |
| out | -60.913 | +59.461 (pseudo-transient op) | +0.00 / not used |
| **tail + vss** | -0.818 | -0.697 | **-60.09 / +60.09** |
| every net at x 0.01 | -1.285 | -0.071 | mean -0.678 (C-only view: -0.677) |

One side of a matched pair at a time (the other side keeps its wire):

| net | share p1 / p2 (uV) | its partner | share p1 / p2 (uV) |
|---|---|---|---|
| pair_d1 | -2.90 / (p2 fell back to a pseudo-transient op) | pair_d2 | +2.89 / -2.88 |
| casc_d1 | -0.04 / +0.03 | casc_d2 | +0.03 / -0.04 |
| load_d1 | +1.48 / -1.40 | load_d2 | -1.53 / +1.51 |
| load_s1 | +225.69 / -225.83 | load_s2 | -225.68 / +225.47 |

- Two nets make it all: vss (-86.05 uV in phase 1) against tail (+25.80); together -60.09 of
  the -60.91, the rest mostly the phases' common -0.76 (13.4). pair_g2 alone and both gates together
  fell back to a pseudo-transient op; pair_g1 alone reads 0.00 / +0.01.
- Each matched pair cancels. A single side's load_s wire is worth 226 uV: the 0.9 mV its
  29.1 uA drops between the mirror's sources and the degeneration's drain (the degeneration
  device's 23.37 Ohm drain contact, a licon column and its li1 strap, and the wire to the
  mirror) is a source voltage of the mirror, g_m,load_eff/g_m1 = 0.25 of it at the input. The
  other side's identical wire takes it back. The layout's symmetry does its job wherever each
  side carries its own current.
- On the full network: vss at x 1e-3 reads +25.159 / -26.678 uV, a share of **-85.93 / +85.93**;
  tail at x 0.1 reads -84.038 / +82.490, a share of -23.26 / +23.24 over nine tenths of the wire,
  **+25.85 / -25.82**. (tail at x 1e-3 and x 1e-2 fell back to a pseudo-transient op on the full
  network.)

### 13.2 Which wires

Node voltages from the full network's operating point (`write` of every node; currents from
the drops over Magic's resistor values), then each resistor's part in the offset as
R I_k i_k: its drop times the current i_k that the offset's sensitivities, injected at the
device terminals, drive through it (reciprocity: the parts sum exactly to the net's linear
share).

**vss: the second stage's return runs past the two degenerations.** The vss pin sits at the
left end (x = 0.4 um) of the bottom vss rail, met1, 0-103.4 um long and 2 um wide. The
second stage (`Mstage2`, three sources at x = 84-96 um) returns its 99 uA along that rail to the
pin, and the bottom row's other currents join it: 108-119 uA flow leftwards between x = 80 and
26 um. The two degeneration devices (`Mdegen1/2`, mirror-symmetric about the pair's axis) tap
the rail at x = 25.9 um (side 1) and 80.6 um (side 2), each through its 23.37 Ohm source
contact carrying its 29.1 uA (0.68 mV, equal on both sides: the two cards' parts, +197.2 and
-196.9 uV, cancel). Between the taps the rail drops **324 uV**:

| node (phase 1; phase 2 within 0.1 uV) | above the vss pin (uV) |
|---|---|
| rail at the side-1 tap (x = 25.9 um) | 217.3 |
| rail at the side-2 tap (x = 80.6 um) | 541.5 |
| `Mdegen1` source | 896.9 |
| `Mdegen2` source | 1220.2 |

By hand: 54.7 um of 2 um met1 at 125 mOhm/sq is 3.42 Ohm, x 110 uA = 376 uV; the nodal
solution, with the guard rings' met1 beside the rail and the current joining along the way,
gives 324 uV. The resistors that carry it are the rail's met1 tiles between the two taps
(0.021 Ohm each, about 0.57 uV of offset apiece); no via or contact lies on this path.

**tail: the tail device feeds side 1 first.** The tail device (`Mtail`, twelve fingers) sits in
the top row above the left half only (x = 14.8-38 um). Its 58.2 uA runs along the met3 tail
track (y = 56.4-56.8 um, x = 15.0-78.5 um) and drops through four via2 + met2 + via stacks onto
the pair's met1 source straps, side 1's (x = 9.7-52.9 um) and side 2's (x = 53.6-96.8 um):

| stack at x (um) | strap | Magic's card (Ohm) | current (uA) | drop (uV) | part of the offset, p1 (uV) |
|---|---|---|---|---|---|
| 28.205 | side 1 | 8.428 (via2 3.41 + via 4.5 + met2 stub) | 20.5 | 173 | -24.1 |
| 43.22 | side 1 | 8.428 | 15.6 | 131 | -9.8 |
| 63.24 | side 2 | 8.428 | 11.5 | 96 | +7.2 |
| 78.26 | side 2 | 10.192 (with 15 um of met3) | 10.6 | 108 | +14.9 |

plus the met3 track between x = 43.2 and 63.2 um (2.35 Ohm, 22.0 uA, +11.1 uV) and the fingers'
source contacts (22.5 Ohm, about 5.8 uV each, of either sign by side). Side 1's two stacks
carry 36.1 uA for its 29.1: 7.0 uA crosses to side 2 through the n-tap ring (the pair's well,
which is `tail`). The landings sit 25 uV apart at the two sides' centres: side 1's sources
stand on average **24.6 uV** above side 2's, their bodies (the well's taps, no current) 20.2 uV.
(The README, "Chopper-amplifier subsystem on SKY130", section chopper_opamp, keeps 4 um free at
each end of the pair for a later common-centroid pair: today side 1 is the left half.)

### 13.3 Hand estimate against the shares

Sensitivities from the operating point (tt, phase 1; phase 2 within 0.1 %):
- pair, a side: g_m1 = 24 x 19.45 = 467 uS; a finger's g_mb/g_m = 0.267, g_ds/g_m = 0.003.
  A source voltage moves the side's current by (g_m + g_mb + g_ds) dV_S, the body by -g_mb dV_B:
  referred to the input, **1.270 dV_S - 0.267 dV_B** of that side.
- degenerated mirror, a side: the load (three fingers, g_m3 283.7, g_mb3 63.9, g_ds3 2.8 uS:
  G3 = 350.4 uS) over the degeneration in triode (g_ds,d 178.8 uS, 5.6 kOhm; g_m,d 18.5;
  g_mb,d 7.4 uS). At a fixed mirror gate the degeneration's source moves the branch current by
  -G3/(G3 + g_ds,d) (g_ds,d + g_m,d + g_mb,d) = -0.662 x 204.7 = **-135.5 uS**; the load's body
  by g_mb3 g_ds,d/(G3 + g_ds,d) = +21.6 uS; the degeneration's body by +0.662 x 7.4 = +4.9 uS.
  The diode side's error reaches the output side with the opposite sign, so the mirror's offset
  is the difference of the sides, over g_m1: **0.290** per uV of degeneration source.
- signs in phase 1 (side 1 is the diode side and `inn` drives its gate: `Mchop_out1` and
  `Mchop_in2` in the README, "Chopper-amplifier subsystem on SKY130", section chopper_opamp):
  more current from pair side 1 raises the output; more current in load side 1 lowers it.

| net | term | side 2 minus side 1 (uV) | x sensitivity | hand (uV, p1) |
|---|---|---|---|---|
| vss | degeneration sources | +323.3 | -0.290 | -93.8 |
| vss | load bodies (three a side) | +96.8 mean | +0.046 | +4.5 |
| vss | degeneration bodies | +259.8 | +0.0105 | +2.7 |
| vss | total | | | **-86.6** (measured -86.05 reduced, -85.93 full) |
| tail | pair sources | -24.6 | -1.270 | +31.3 |
| tail | pair bodies | -20.2 | +0.267 | -5.4 |
| tail | total | | | **+25.8** (measured +25.80 reduced, +25.85 full) |

Hand and measurement agree within 0.8 % (vss) and 0.2 % (tail). The two shares add to -60.8 uV
by hand, -60.25 measured one net at a time and -60.09 with both nets taken out together (the
two nets' drops interact through the devices' currents by 0.16 uV). From the layout's sizes
alone (3.42 Ohm of rail x 110 uA x 0.290) the vss share comes out at 109 uV, 27 % high: the
hand figure needs the nodal solution's 324 uV to land within a per cent.

### 13.4 Why chopping cancels it, and what is left

The unequal drops belong to the layout's sides, which the choppers do not move: side 2's
degeneration always stands 323 uV higher, side 1's pair sources always 25 uV higher. What the
choppers exchange is which side is the diode and which input drives which gate. In phase 1
the side-2 load sinks less as the output side and the output falls (-60.8 uV); in phase 2 the
same shortfall is on the diode side, the mirror sinks more on side 1, now the output side, and
the output rises (+59.2 uV). In section 3.5's terms, p1 = V_m + V_os and p2 = V_m - V_os with
**V_os = -60.01 uV** (the wires' part, full network) and **V_m = (-60.774 + 59.248)/2 = -0.763
uV**. With equal phases the chopped residual keeps V_m (plus the switching edges, section 3.3):
the wires' 60 uV are gone. Through a phase difference they would leak V_os dt/T, 0.012 uV per ns
(section 3.5): nothing beside the clock row's 1 ns.

What is left against the C-only view's -0.677 uV is **-0.08 uV** of V_m: the wires' common
mode. Both sides' load_s wires (0.9 mV each at 29.1 uA, 13.1) raise the mirror's level by about
0.9 mV x G3/g_m3 = 1.1 mV; stage 1 then rests higher than stage 2 needs, V_sys2 of section 3.1,
and 1.1 mV over A1 (84 dB, about 16,000) is 0.07 uV. Measured: the load_s wires out of both
sides move V_m from -0.759 to -0.695 uV (0.064); every wire at x 0.01 brings it to -0.678.

### 13.5 One via x 100: predicted and measured

The via stack at x = 28.205 um (the first of 13.2's table: via2 + met2 stub + via, from the met3
tail track down to side 1's source strap; 8.428 Ohm, 20.5 uA, 173 uV) made 100 times its
resistance in a copy of the netlist (the tech file's extract section counts 3.41 Ohm a via2
cut and 4.5 Ohm a via cut: the sky130A Magic technology file, section extract, `contact m3c`
and `contact m2c`).

**Prediction.** Its part in the offset is -24.1 uV (13.2). Raised by 99 R = 834 Ohm, it gives
up its current to the rest of the tail net, which joins its two ends through R_rest = 7.98 Ohm
(the other stacks, the met3 track, the ring): one resistor changed in a linear network moves a
linear figure by its first-order part times 0.99 (R + R_rest)/(R + 0.01 R_rest) = 1.91, so

    phase 1: -24.1 uV x 1.91 = -46.0 uV;   phase 2: +46.0 uV;   their mean: 0

Read as 13.3's IR drop times sensitivity: with the stack nearly open, side 1's sources fall by
143.6 uV on average and side 2's by 99.9 (bodies 140.4 and 104.1 uV), so
(-143.6 + 99.9) x 1.270 - (-140.4 + 104.1) x 0.267 = -55.5 + 9.7 = -45.8 uV in phase 1. The sign:
side 1 loses source voltage, its pair sources less into the diode side, and in phase 1 the
output falls.

**Measured** (reduced; full network once):

| copy | p1 (uV) | p2 (uV) | shift p1 / p2 (uV) | hand (uV) |
|---|---|---|---|---|
| healthy, reduced | -60.910 | +59.392 | | |
| stack at x 28.205 um x 100, reduced | -106.672 | +105.147 | **-45.76 / +45.76** | -46.0 / +46.0 |
| healthy, full network | -60.774 | +59.248 | | |
| the same x 100, full network | -106.556 | +105.023 | **-45.78 / +45.78** | |

The hand figure holds within 0.5 %, and the phases' mean moves by less than 0.01 uV: chopping
removes the added 46 uV as it removes the 60. The other three stacks, each alone x 100
(reduced), hold as well: x = 43.22 um -15.90 uV (hand -15.96), x = 63.24 um +11.75 (+11.71),
x = 78.26 um +23.76 (+23.73), phase 2 of each the opposite within 0.01 uV.

Not a vss card: the rail has no via in series, and the degeneration's source contact (23.37 Ohm,
one side's 29.1 uA) at x 100 adds 2.3 kOhm to a 5.2 kOhm degeneration. Its linear figure,
-19.5 mV, misses the measured -16.6 mV by 15 %; at x 2 it holds (hand -196.9 uV, measured
-195.1 uV).

`test_rc_offset_path` builds the x 100 copy from the RC netlist, holds the copy to the source
but for that one card, runs both phases on the reduced copies (about 7 s on one core) and
holds each shift within 10 % of -46.0 / +46.0 uV and the phases' mean within 0.2 uV. It finds
the card by its two nodes' positions (Magic's node file, 0.005 um a unit), not by name: two
extractions of the same GDS gave the same card numbers and values but other node names on 262
of the 21,716 resistor cards (the device terminals' `.t` numbers), and an earlier extraction of
the same GDS numbered 992 cards otherwise. By net, both nodes' positions and value the
extractions agree on all but 6 (run against run) and 17 cards (against the earlier one), none
of them on the tail net.

### 13.6 The layout changed: a star for the bottom row's vss

The vss part (13.2) is a shared return: stage 2's 99 uA ran past side 2's degeneration tap,
then side 1's. Through the output stage's g_ds the same rail also fed the output back to the
first stage: the open-loop DC gain read 156 dB in phase 1 and 117 dB in phase 2 on the RC view
(123 dB in both on the C-only view), a positive feedback of loop gain 1 - 10^((123-156)/20) =
0.98 in phase 1, two percent from a latch. Chopping cancels the offset, not the hazard.

The change (`blocks/chopper_opamp/layout.py`, the supplies): the loads' rail (both degeneration
rings and both mirror rings sit on it) no longer touches the vss spine; it meets a return rail
below it at one point on the pair's axis (x_c), a star. Stage 2's ring sits on a rail piece of
its own, which drops to the return at its right end; the return runs left to the spine and the
vss pin. Whatever stage 2 sinks now flows along the return past the star point, never along
the loads' rail: both degeneration sources see the star's potential plus their own equal drops.
The cell grows 2.4 um at the bottom (210.2 x 103.7 um, 0.0218 mm2). DRC (KLayout and Magic)
and LVS stay clean.

On the RC view, tt, the same method as 13.1 (reduced, every node within 0.1 mV of the full
network):

| | p1 (uV) | p2 (uV) | share p1 / p2 (uV) |
|---|---|---|---|
| full network | +24.825 | -26.370 | |
| healthy, reduced | +24.754 | -26.303 | |
| vss at x 1e-3 | +25.125 | -26.648 | **-0.37 / +0.35** (was -86.05 / +86.04) |
| tail at x 1e-3 | -1.095 | -0.453 | **+25.85 / -25.85** (was +25.80 / -25.78) |
| tail and vss at x 1e-3 | -0.730 | -0.786 | |

- The star took the vss share from 86 uV to 0.4 uV; the tail's feed to side 1 (13.2) is what
  is left, as predicted, and the via of 13.5 moves it as before (`test_rc_offset_path`, on the
  changed layout: within 10 % of -46.0 / +46.0 uV).
- The open-loop DC gain reads 122.9 / 122.8 dB (phases 1 / 2) on the RC view: the feedback is
  gone.
- The mean of the phases, V_m = (24.825 - 26.370)/2 = -0.77 uV, is the C-only view's -0.68
  within the wires' common mode of 13.4. The tail's 25.8 uV is left alone: chopping cancels it
  (13.4), it makes 0.28 mV of the output's nominal ripple at tt, and the Monte Carlo ripple
  (the pair's 1.7 mV of 3 sigma mismatch, chopped) is forty times that. Feeding the tail track
  to the pair's two sides at mirror points would take it away; it is the next layout change
  if the ripple row is worked on.

