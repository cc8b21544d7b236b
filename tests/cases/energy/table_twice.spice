* typical twice over, with two codes
.param energy_input=93.5p
bcorner_typical corner_typical 0 v=(abs(sg13g2_lv_nmos_ctl - 1.2080) < 1e-4) * (abs(vdd - 1.2) < 1e-4) * (abs(temper - (27)) < 0.01)
bcorner_again corner_again 0 v=(abs(sg13g2_lv_nmos_ctl - 1.2080) < 1e-4) * (abs(vdd - 1.2) < 1e-4) * (abs(temper - (27)) < 0.01)
bcorner_matches corner_matches 0 v=v(corner_typical) + v(corner_again)
bcorner_code corner_code 0 v=26 * v(corner_typical) + 30 * v(corner_again)
