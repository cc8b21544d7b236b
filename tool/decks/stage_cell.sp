* Vernier stage from a params file, in the form of the xschem netlist
.subckt vernier_stage s_in f_in {{TRIM_PORTS}} s_out f_out q vdd vss
XMS1P s_mid s_in vdd vdd sg13_lv_pmos w={{SLOW_WP}}u l={{SLOW_L}}u ng=1 m=1
XMS1N s_mid s_in vss vss sg13_lv_nmos w={{SLOW_WN}}u l={{SLOW_L}}u ng=1 m=1
XMS2P s_out s_mid vdd vdd sg13_lv_pmos w={{SLOW_WP}}u l={{SLOW_L}}u ng=1 m=1
XMS2N s_out s_mid vss vss sg13_lv_nmos w={{SLOW_WN}}u l={{SLOW_L}}u ng=1 m=1
{{SLOW_LOAD}}
XMF1P f_mid f_in vdd vdd sg13_lv_pmos w={{FAST_WP}}u l={{FAST_L}}u ng=1 m=1
XMF1N f_mid f_in vss vss sg13_lv_nmos w={{FAST_WN}}u l={{FAST_L}}u ng=1 m=1
XMF2P f_out f_mid vdd vdd sg13_lv_pmos w={{FAST_WP}}u l={{FAST_L}}u ng=1 m=1
XMF2N f_out f_mid vss vss sg13_lv_nmos w={{FAST_WN}}u l={{FAST_L}}u ng=1 m=1
xtrim f_mid {{TRIM_PORTS}} vss trim_bank
xsamp s_out f_out q vdd vss sampler
.ends

.subckt trim_bank node {{TRIM_PORTS}} vss
{{TRIM_DEVICES}}
.ends

.subckt sampler a b q vdd vss
XMPA1 ya a vdd vdd sg13_lv_pmos w={{NAND_WP}}u l={{NAND_L}}u ng=1 m=1
XMPA2 ya yb vdd vdd sg13_lv_pmos w={{NAND_WP}}u l={{NAND_L}}u ng=1 m=1
XMNA1 ya yb na vss sg13_lv_nmos w={{NAND_WN}}u l={{NAND_L}}u ng=1 m=1
XMNA2 na a vss vss sg13_lv_nmos w={{NAND_WN}}u l={{NAND_L}}u ng=1 m=1
XMPB1 yb b vdd vdd sg13_lv_pmos w={{NAND_WP}}u l={{NAND_L}}u ng=1 m=1
XMPB2 yb ya vdd vdd sg13_lv_pmos w={{NAND_WP}}u l={{NAND_L}}u ng=1 m=1
XMNB1 yb ya nb vss sg13_lv_nmos w={{NAND_WN}}u l={{NAND_L}}u ng=1 m=1
XMNB2 nb b vss vss sg13_lv_nmos w={{NAND_WN}}u l={{NAND_L}}u ng=1 m=1
XMQP q ya vdd vdd sg13_lv_pmos w={{OUT_WP}}u l={{OUT_L}}u ng=1 m=1
XMQN q ya vss vss sg13_lv_nmos w={{OUT_WN}}u l={{OUT_L}}u ng=1 m=1
XMQBP qb yb vdd vdd sg13_lv_pmos w={{OUT_WP}}u l={{OUT_L}}u ng=1 m=1
XMQBN qb yb vss vss sg13_lv_nmos w={{OUT_WN}}u l={{OUT_L}}u ng=1 m=1
.ends
