* Ideal start unit, reference chain and stage with known timing and supply charge, in
* place of the drawn cells, for tests of the hold bench itself. The deck sets the
* parameters.

* START UNIT
* Each chain input charges from vdd with charge_tau when its input is high, or while it
* is held and clear is low, and otherwise discharges to vss with its own clear_tau.
.subckt start_unit start stop cal rdc_cal cal_edge clear sample_clk rdc_out rdc_in s_out f_out
+ cal_start_q cal_stop_q vdd vss
Bcharge_s vdd s_out I = (V(start) > V(vdd)/2 || (hold_inputs > 0.5 && V(s_out) > V(vdd)/2 && V(clear) < V(vdd)/2))
+ ? (V(vdd) - V(s_out))*cap_s/charge_tau : 0
Bdischarge_s s_out vss I = (V(start) > V(vdd)/2 || (hold_inputs > 0.5 && V(s_out) > V(vdd)/2 && V(clear) < V(vdd)/2))
+ ? 0 : V(s_out)*cap_s/clear_tau_s
Cs s_out vss {cap_s}
Bcharge_f vdd f_out I = (V(stop) > V(vdd)/2 || (hold_inputs > 0.5 && V(f_out) > V(vdd)/2 && V(clear) < V(vdd)/2))
+ ? (V(vdd) - V(f_out))*cap_f/charge_tau : 0
Bdischarge_f f_out vss I = (V(stop) > V(vdd)/2 || (hold_inputs > 0.5 && V(f_out) > V(vdd)/2 && V(clear) < V(vdd)/2))
+ ? 0 : V(f_out)*cap_f/clear_tau_f
Cf f_out vss {cap_f}
Rreference rdc_in vss 1k
Rstart cal_start_q vss 1k
Rstop cal_stop_q vss 1k
.ends

* REFERENCE CHAIN
.subckt rdc in rdcb0 rdcb1 rdcb2 rdcb3 rdcb4 rdcb5 rdcb6 rdcb7 rdcb8 rdcb9 out vdd vss
Rout out vss 1k
.ends

* STAGE
* Exact delays. q charges towards q_level times vdd with resolve_tau while start alone is
* high at the outputs, and also while both are high once it is past half (never, with
* hold_decision 0), and otherwise discharges.
.subckt vernier_stage s_in f_in trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 s_out f_out q vdd vss
Bs s_drive vss V = V(s_in)
Ts s_drive vss s_out vss Z0=50 TD={slow_delay}
Rs s_out vss 50
Bf f_drive vss V = V(f_in)
Tf f_drive vss f_out vss Z0=50 TD={fast_delay}
Rf f_out vss 50
Bcharge vss q I = (V(s_out) > V(vdd)/2 && (V(f_out) < V(vdd)/2 || (hold_decision > 0.5 && V(q) > V(vdd)/2)))
+ ? (q_level*V(vdd) - V(q))*1f/resolve_tau : 0
Bdischarge q vss I = (V(s_out) > V(vdd)/2 && (V(f_out) < V(vdd)/2 || (hold_decision > 0.5 && V(q) > V(vdd)/2)))
+ ? 0 : V(q)*1f/resolve_tau
Cq q vss 1f
.ends
