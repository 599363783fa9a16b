.subckt mon_chop ip in qp qn mon_chop0 mon_chop1 mon_test port_a port_b vdd vss

* CONTROL COMPLEMENTS
Nc1n chop1_b mon_chop1 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)} $ static control, smallest device
Nc1p chop1_b mon_chop1 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Ntn test_b mon_test vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Ntp test_b mon_test vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* PORT SELECTS
* The two ports select apart: port_a takes Q when mon_chop0 = 1 and mon_test = 0, port_b
* takes I when mon_chop0 = 1 or mon_test = 1. mon_test = 1 thus puts I on both ports, and a
* healthy XOR rests low, which the self-test reads at the ladder's bottom code.
Nsan1 select_a_b mon_chop0 select_a_mid vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)} $ static control, smallest device
Nsan2 select_a_mid test_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsap1 select_a_b mon_chop0 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsap2 select_a_b test_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsai_n select_a select_a_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsai_p select_a select_a_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsbn1 select_b_b mon_chop0 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsbn2 select_b_b mon_test vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsbp1 select_b_b mon_chop0 select_b_mid vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsbp2 select_b_mid mon_test vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsbi_n select_b select_b_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsbi_p select_b select_b_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* Q POLARITY
* mon_chop1 = 1 passes qn in place of qp.
Nqpn qp chop1_b q_sel vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ 4 fins: a few ps into the port swap and the XOR input
Nqpp qp mon_chop1 q_sel vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nqnn qn mon_chop1 q_sel vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nqnp qn chop1_b q_sel vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* I PATH TWIN
* The I taps pass an always-on and an always-off gate built like the Q polarity pair,
* so that I and Q see the same series switch and the same tap and node loads.
Nipn ip vdd i_sel vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ matches the Q polarity gates
Nipp ip vss i_sel vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Ninn in vss i_sel vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Ninp in vdd i_sel vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* TAP BALANCE
* The divider's first stage loads the p taps of I and Q, two 2-fin gates of each kind.
* The same gates on in and qn keep the four taps equal, so that the single-ended edges the
* XOR sees sit where the differential crossings are. With the p taps alone loaded the
* settled averages read 0.8 deg lower at tt, mismatch off.
Nbal_inn balance_i in vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ the divider's 4 n-fins and 4 p-fins a tap
Nbal_inp balance_i in vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nbal_qnn balance_q qn vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nbal_qnp balance_q qn vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* PORT SWAP
Nian i_sel select_a_b port_a vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ 4 fins: same as the polarity gates
Niap i_sel select_a port_a vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nqan q_sel select_a port_a vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nqap q_sel select_a_b port_a vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nqbn q_sel select_b_b port_b vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nqbp q_sel select_b port_b vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nibn i_sel select_b port_b vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nibp i_sel select_b_b port_b vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* WIRE LOAD
Cw_balance_i balance_i vss {0.15f*cap_scale*wire_scale}
Cw_balance_q balance_q vss {0.15f*cap_scale*wire_scale}
Cw_test_b test_b vss {0.15f*cap_scale*wire_scale}
Cw_select_a select_a vss {0.15f*cap_scale*wire_scale}
Cw_select_a_b select_a_b vss {0.15f*cap_scale*wire_scale}
Cw_select_a_mid select_a_mid vss {0.15f*cap_scale*wire_scale}
Cw_select_b select_b vss {0.15f*cap_scale*wire_scale}
Cw_select_b_b select_b_b vss {0.15f*cap_scale*wire_scale}
Cw_select_b_mid select_b_mid vss {0.15f*cap_scale*wire_scale}
Cw_chop1_b chop1_b vss {0.15f*cap_scale*wire_scale}
Cw_i_sel i_sel vss {0.15f*cap_scale*wire_scale}
Cw_q_sel q_sel vss {0.15f*cap_scale*wire_scale}
Cw_port_a port_a vss {0.15f*cap_scale*wire_scale}
Cw_port_b port_b vss {0.15f*cap_scale*wire_scale}
.ends mon_chop
