* run at tt, 1.2 V, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
