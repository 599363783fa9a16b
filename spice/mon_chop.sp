.subckt mon_chop ip in qp qn mon_chop0 mon_chop1 mon_test port_a port_b vdd vss

* SELECT DECODE
* port_a takes Q when mon_chop0 = 1, and port_b when mon_chop0 = mon_test; each port takes I
* otherwise, and mon_chop1 = 1 takes qn in place of qp. Under mon_test = 1 both ports thus take
* I with mon_chop0 = 0 and Q with mon_chop0 = 1, and a healthy XOR rests low, which the
* self-test reads at the ladder's bottom code.
* Nain2 and Naip2 have their gates tied high, so port_a's select no longer reads mon_test;
* they stay in place so that every device keeps its mismatch draw.
Nc0n chop0_b mon_chop0 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)} $ static control, smallest device
Nc0p chop0_b mon_chop0 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nc1n chop1_b mon_chop1 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nc1p chop1_b mon_chop1 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Ntn test_b mon_test vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Ntp test_b mon_test vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nain1 a_takes_i mon_chop0 a_takes_i_mid vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nain2 a_takes_i_mid vdd vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naip1 a_takes_i mon_chop0 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naip2 a_takes_i vdd vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqn a_takes_q a_takes_i vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqp a_takes_q a_takes_i vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbin1 b_takes_i chop_alone_b b_takes_i_mid vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbin2 b_takes_i_mid test_alone_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbip1 b_takes_i chop_alone_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbip2 b_takes_i test_alone_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqn b_takes_q b_takes_i vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqp b_takes_q b_takes_i vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqpbn1 a_qp_b a_takes_q a_qp_mid vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqpbn2 a_qp_mid chop1_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqpbp1 a_qp_b a_takes_q vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqpbp2 a_qp_b chop1_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqpn a_qp a_qp_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqpp a_qp a_qp_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqnbn1 a_qn_b a_takes_q a_qn_mid vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqnbn2 a_qn_mid mon_chop1 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqnbp1 a_qn_b a_takes_q vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqnbp2 a_qn_b mon_chop1 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqnn a_qn a_qn_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Naqnp a_qn a_qn_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqpbn1 b_qp_b b_takes_q b_qp_mid vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqpbn2 b_qp_mid chop1_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqpbp1 b_qp_b b_takes_q vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqpbp2 b_qp_b chop1_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqpn b_qp b_qp_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqpp b_qp b_qp_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqnbn1 b_qn_b b_takes_q b_qn_mid vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqnbn2 b_qn_mid mon_chop1 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqnbp1 b_qn_b b_takes_q vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqnbp2 b_qn_b mon_chop1 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqnn b_qn b_qn_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nbqnp b_qn b_qn_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
* b_takes_i is mon_chop0 XOR mon_test, from Nbin/Nbip on the two NANDs below, so that while
* port_b takes I each gate of its I switch is held by a single 1-fin device, as port_a's are.
* With b_takes_q pulled down through two 1-fin devices in series, the I edges kicked it further
* and chop states 1 and 3 moved by 0.07 deg of duty at tt.
* The select logic below carries no delvtrand: its threshold mismatch moves no figure, and
* since ngspice draws agauss in netlist order, a draw here would move the mismatch sample of
* every later device of a seed.
Ncan1 chop_alone_b mon_chop0 chop_alone_mid vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} $ static control, smallest device
Ncan2 chop_alone_mid test_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ncap1 chop_alone_b mon_chop0 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ncap2 chop_alone_b test_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntan1 test_alone_b mon_test test_alone_mid vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntan2 test_alone_mid chop0_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntap1 test_alone_b mon_test vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}
Ntap2 test_alone_b chop0_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}

* PORT SELECT
* One transmission gate from each tap to each port, so that a tap reaches the XOR through
* a single switch. Each switch carries one signal to one port, so its mismatch is not
* chopped away: a Q polarity switch and a port swap in series, with their shared node,
* put 0.41 deg of sigma on the settled reading at ss, and one slvt switch puts 0.14 deg.
Nsa_ip_n ip a_takes_i port_a vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ 4 fins slvt: 0.14 deg sigma at ss; lvt 0.23 deg; 8 fins 0.06 deg, but their junctions on the taps raise the tap drivers' share from 0.19 to 0.25 deg
Nsa_ip_p ip a_takes_q port_a vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsa_qp_n qp a_qp port_a vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsa_qp_p qp a_qp_b port_a vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsa_qn_n qn a_qn port_a vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsa_qn_p qn a_qn_b port_a vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsb_ip_n ip b_takes_i port_b vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsb_ip_p ip b_takes_q port_b vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsb_qp_n qp b_qp port_b vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsb_qp_p qp b_qp_b port_b vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsb_qn_n qn b_qn port_b vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsb_qn_p qn b_qn_b port_b vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* in reaches each port through a gate that is always off, so that every tap carries two
* switches and every port four. Without them the reading's mean moved from -0.14 to
* -1.36 deg at ss.
Nsa_in_n in vss port_a vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ matches the switches of the other taps
Nsa_in_p in vdd port_a vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsb_in_n in vss port_b vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nsb_in_p in vdd port_b vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* TAP BALANCE
* The divider's first stage loads the p taps of I and Q, two 2-fin gates of each kind.
* The same gates on in and qn keep the four taps equal, so that the single-ended edges the
* XOR sees sit where the differential crossings are. With the p taps alone loaded the
* settled averages read 0.8 deg lower at tt, mismatch off.
Nbal_inn balance_i in vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ the divider's 4 n-fins and 4 p-fins a tap
Nbal_inp balance_i in vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nbal_qnn balance_q qn vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nbal_qnp balance_q qn vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* WIRE LOAD
Cw_chop0_b chop0_b vss {0.15f*cap_scale*wire_scale}
Cw_chop1_b chop1_b vss {0.15f*cap_scale*wire_scale}
Cw_test_b test_b vss {0.15f*cap_scale*wire_scale}
Cw_a_takes_i a_takes_i vss {0.15f*cap_scale*wire_scale}
Cw_a_takes_i_mid a_takes_i_mid vss {0.15f*cap_scale*wire_scale}
Cw_a_takes_q a_takes_q vss {0.15f*cap_scale*wire_scale}
Cw_b_takes_i b_takes_i vss {0.15f*cap_scale*wire_scale}
Cw_b_takes_i_mid b_takes_i_mid vss {0.15f*cap_scale*wire_scale}
Cw_b_takes_q b_takes_q vss {0.15f*cap_scale*wire_scale}
Cw_chop_alone_b chop_alone_b vss {0.15f*cap_scale*wire_scale}
Cw_chop_alone_mid chop_alone_mid vss {0.15f*cap_scale*wire_scale}
Cw_test_alone_b test_alone_b vss {0.15f*cap_scale*wire_scale}
Cw_test_alone_mid test_alone_mid vss {0.15f*cap_scale*wire_scale}
Cw_a_qp a_qp vss {0.15f*cap_scale*wire_scale}
Cw_a_qp_mid a_qp_mid vss {0.15f*cap_scale*wire_scale}
Cw_a_qp_b a_qp_b vss {0.15f*cap_scale*wire_scale}
Cw_a_qn a_qn vss {0.15f*cap_scale*wire_scale}
Cw_a_qn_mid a_qn_mid vss {0.15f*cap_scale*wire_scale}
Cw_a_qn_b a_qn_b vss {0.15f*cap_scale*wire_scale}
Cw_b_qp b_qp vss {0.15f*cap_scale*wire_scale}
Cw_b_qp_mid b_qp_mid vss {0.15f*cap_scale*wire_scale}
Cw_b_qp_b b_qp_b vss {0.15f*cap_scale*wire_scale}
Cw_b_qn b_qn vss {0.15f*cap_scale*wire_scale}
Cw_b_qn_mid b_qn_mid vss {0.15f*cap_scale*wire_scale}
Cw_b_qn_b b_qn_b vss {0.15f*cap_scale*wire_scale}
Cw_balance_i balance_i vss {0.15f*cap_scale*wire_scale}
Cw_balance_q balance_q vss {0.15f*cap_scale*wire_scale}
Cw_port_a port_a vss {0.15f*cap_scale*wire_scale}
Cw_port_b port_b vss {0.15f*cap_scale*wire_scale}
.ends mon_chop
