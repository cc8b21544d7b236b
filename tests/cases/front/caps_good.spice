* rdc-like extract with pieces and a coupling capacitor
.subckt probe in c1 out vdd vss
C0 c1 vss 2.0e-15
C1 c1__2 vss 1.0e-15
C2 c1 out 0.8e-15
C3 in vss 0.5e-15
C4 out vss 0.25e-15
C5 vdd vss 9.0e-15
.ends
