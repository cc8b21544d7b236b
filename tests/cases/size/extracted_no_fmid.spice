* f_mid carries no capacitor
.subckt vernier_stage s_in f_in s_out f_out vdd vss
C1 s_mid vss 2e-15
C4 s_out vss 1.5e-15
C5 f_out vss 1.25e-15
.ends
