* chain nets with capacitors on their pieces
.subckt vernier_stage s_in f_in s_out f_out vdd vss
C1 s_mid__label1xt0 vss 2e-15
C2 s_mid f_mid__label2xt1 1e-15
C3 f_mid vss 3e-15
C4 s_out vss 1.5e-15
C5 f_out__label4xt0 vss 1.25e-15
C6 s_in vss 0.5e-15
C7 vdd vss 9e-15
.ends
