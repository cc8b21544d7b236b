* a capacitor without a value
.subckt probe in c1 out vdd vss
C0 c1 vss 2.0e-15
C1 out vss
C3 in vss 0.5e-15
.ends
