* Fanout-of-four delay of the basis inverter, every node loaded by four copies
.lib cornerMOSlv.lib {{SECTION}}
.temp {{TEMP}}

vsupply vdd 0 {{VDD}}
vlaunch n0 0 pulse(0 {{VDD}} 100p 30p 30p 1.1n 2.2n)

* MAIN CHAIN
XPM1 n1 n0 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNM1 n1 n0 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPM2 n2 n1 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNM2 n2 n1 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPM3 n3 n2 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNM3 n3 n2 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPM4 n4 n3 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNM4 n4 n3 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPM5 n5 n4 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNM5 n5 n4 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPEND n6 n5 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNEND n6 n5 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1

* THREE MORE COPIES ON EVERY NODE
* Each copy drives an inverter four times its size, as the main chain does, so
* that it draws the same input charge.
XPC20 c20 n1 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC20 c20 n1 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL20 l20 c20 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL20 l20 c20 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC21 c21 n1 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC21 c21 n1 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL21 l21 c21 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL21 l21 c21 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC22 c22 n1 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC22 c22 n1 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL22 l22 c22 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL22 l22 c22 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC30 c30 n2 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC30 c30 n2 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL30 l30 c30 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL30 l30 c30 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC31 c31 n2 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC31 c31 n2 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL31 l31 c31 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL31 l31 c31 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC32 c32 n2 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC32 c32 n2 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL32 l32 c32 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL32 l32 c32 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC40 c40 n3 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC40 c40 n3 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL40 l40 c40 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL40 l40 c40 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC41 c41 n3 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC41 c41 n3 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL41 l41 c41 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL41 l41 c41 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC42 c42 n3 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC42 c42 n3 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL42 l42 c42 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL42 l42 c42 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC50 c50 n4 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC50 c50 n4 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL50 l50 c50 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL50 l50 c50 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC51 c51 n4 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC51 c51 n4 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL51 l51 c51 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL51 l51 c51 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1
XPC52 c52 n4 vdd vdd sg13_lv_pmos w={{WP}}u l={{LENGTH}}u ng=1
XNC52 c52 n4 0 0 sg13_lv_nmos w={{WN}}u l={{LENGTH}}u ng=1
XPL52 l52 c52 vdd vdd sg13_lv_pmos w={{WP4}}u l={{LENGTH}}u ng=1
XNL52 l52 c52 0 0 sg13_lv_nmos w={{WN4}}u l={{LENGTH}}u ng=1

.control
set num_threads=1
tran 0.5p 2.4n
let half = {{VDD}}/2
meas tran fall_s trig v(n2) val=$&half rise=1 targ v(n3) val=$&half fall=1
meas tran rise_s trig v(n2) val=$&half fall=1 targ v(n3) val=$&half rise=1
let fo4_fall_ps = fall_s*1e12
let fo4_rise_ps = rise_s*1e12
echo "fo4_fall_ps = $&fo4_fall_ps"
echo "fo4_rise_ps = $&fo4_rise_ps"
.endc

.end
