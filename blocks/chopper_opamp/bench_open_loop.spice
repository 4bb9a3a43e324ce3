* chopper_opamp open loop: supply current (.op), open-loop gain, GBW and phase
* margin (.ac) with the chopper switches held static in phase 1, then phase 2.
.lib {{LIB}} {{CORNER}}
.include {{DUT}}
Vdd vdd 0 {{VDD_V}}
Vss vss 0 0
* the bias input current is drawn from the same supply: it counts in the supply current
Ibias vdd ibias {{IBIAS_A}}
Vphi1 phi1 0 {{VDD_V}}
Vphi2 phi2 0 0
Vcm cm 0 {{VCM_V}}
Vin inp cm dc 0 ac 1
* DC feedback through 1 GH / 1 GF: sets the operating point, open loop above a few mHz
Lfb out inn 1G
Cfb inn 0 1G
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
  let supply = -i(Vdd)
  echo "FIGURE supply_current_a_p$&phase $&supply"
  ac dec {{AC_POINTS_PER_DEC}} 1 1G
  let gain_db = vdb(out)
  let phase_deg = 180/PI*cph(v(out))
  meas ac a0_db find gain_db at=1
  meas ac gbw_hz when gain_db=0
  meas ac phase_at_gbw find phase_deg when gain_db=0
  let pm = 180 + phase_at_gbw
  echo "FIGURE dc_gain_db_p$&phase $&a0_db"
  echo "FIGURE gbw_hz_p$&phase $&gbw_hz"
  echo "FIGURE phase_margin_deg_p$&phase $&pm"
  destroy all
  let phase = phase + 1
end
.endc
.end
