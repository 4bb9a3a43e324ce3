* the flow's open-loop figures: supply current (.op), open-loop gain, GBW and phase margin
* (.ac) with the chopper switches held static in phase 1, then phase 2.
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
  ac dec {{AC_POINTS_PER_DEC}} {{AC_START_HZ}} 1G
  let gain_db = vdb(out)
  let phase_deg = 180/PI*cph(v(out))
  meas ac a0_db find gain_db at={{DC_GAIN_READ_HZ}}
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
