* chopper_opamp: input capacitance C_IN seen through the input chopper (.ac), and the
* input-chopper switches' operating point (.op), switches held static in phase 1, then 2.
* C_IN as the current-noise analysis uses it (Kusuda, "Analysis of input current noise
* and even-order harmonic folding in chopper op-amps", section II, eq. 3): each input to
* the pair's common node under a differential drive of +-v/2, C_IN = Im(I_inp) / (omega v/2).
.lib {{LIB}} {{CORNER}}
* the spec's temperature (conditions.temperature_c), never the simulator's default
.temp {{TEMP_C}}
.include {{DUT}}
Vdd vdd 0 {{VDD_V}}
Vss vss 0 0
Ibias vdd ibias {{IBIAS_A}}
Vphi1 phi1 0 {{VDD_V}}
Vphi2 phi2 0 0
Vcm cm 0 {{VCM_V}}
Vinp inp cm dc 0 ac 0.5
Vinn inn fb dc 0 ac 0.5 180
* DC feedback through 1 GH / 1 GF: sets the operating point, open loop above a few mHz
Lfb out fb 1G
Cfb fb 0 1G
Cload out 0 {{CLOAD_F}}
{{DUT_INSTANCE}}
.control
let phase = 1
while phase le 2
  if phase eq 2
    alter Vphi1 dc = 0
    alter Vphi2 dc = {{VDD_V}}
  end
  op
{{SWITCH_OP_LINES}}
  ac dec {{AC_POINTS_PER_DEC}} 1k 100Meg
  let cin = imag(-i(Vinp)) / (2*PI*frequency*0.5)
  meas ac cin_at_fchop find cin at={{FCHOP_HZ}}
  meas ac cin_at_fchop_lo find cin at={{FCHOP_LO_HZ}}
  meas ac cin_at_fchop_hi find cin at={{FCHOP_HI_HZ}}
  echo "FIGURE cin_f_p$&phase $&cin_at_fchop"
  echo "FIGURE cin_lo_f_p$&phase $&cin_at_fchop_lo"
  echo "FIGURE cin_hi_f_p$&phase $&cin_at_fchop_hi"
  destroy all
  let phase = phase + 1
end
echo "SHOWMOD_BEGIN"
showmod {{SWITCH_MODEL_INSTANCE}} : toxe epsrox
echo "SHOWMOD_END"
.endc
.end
