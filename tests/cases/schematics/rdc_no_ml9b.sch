v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=ML8
l=0.35u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 420 0 0 {name=ML9A
l=0.35u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
