* Process sections as the kit writes them, with other parameters around the one read
.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_nmos_ctl    = 1.2080
  .param sg13g2_lv_nmos_rsw1   = 0.7200
.ENDL mos_tt

.LIB mos_tt_stat
  .param sg13g2_lv_nmos_ctl_norm    = 1.2080
.ENDL mos_tt_stat

.LIB mos_ss
  .param sg13g2_lv_nmos_ctl    = 0.49x9
.ENDL mos_ss

* outside every section
  .param sg13g2_lv_nmos_ctl    = 9.9
