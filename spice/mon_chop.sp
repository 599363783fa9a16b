.subckt mon_chop ip in qp qn mon_chop0 mon_chop1 port_a port_b vdd vss

* CONTROL COMPLEMENTS
Nc0n chop0_b mon_chop0 vss vss nmos_lvt l=21n nfin=1 delvtrand={dvt(1)} $ static control, smallest device
Nc0p chop0_b mon_chop0 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={dvt(1)}
Nc1n chop1_b mon_chop1 vss vss nmos_lvt l=21n nfin=1 delvtrand={dvt(1)}
Nc1p chop1_b mon_chop1 vdd vdd pmos_lvt l=21n nfin=1 delvtrand={dvt(1)}

* Q POLARITY
* mon_chop1 = 1 passes qn in place of qp.
Nqpn qp chop1_b q_sel vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)} $ 4 fins: a few ps into the port swap and the XOR input
Nqpp qp mon_chop1 q_sel vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nqnn qn mon_chop1 q_sel vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nqnp qn chop1_b q_sel vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}

* I PATH TWIN
* The I taps pass an always-on and an always-off gate built like the Q polarity pair,
* so that I and Q see the same series switch and the same tap and node loads.
Nipn ip vdd i_sel vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)} $ matches the Q polarity gates
Nipp ip vss i_sel vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Ninn in vss i_sel vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Ninp in vdd i_sel vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}

* PORT SWAP
* mon_chop0 = 1 puts Q on port_a and I on port_b.
Nian i_sel chop0_b port_a vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)} $ 4 fins: same as the polarity gates
Niap i_sel mon_chop0 port_a vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nqan q_sel mon_chop0 port_a vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nqap q_sel chop0_b port_a vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nqbn q_sel chop0_b port_b vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nqbp q_sel mon_chop0 port_b vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nibn i_sel mon_chop0 port_b vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nibp i_sel chop0_b port_b vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}

* WIRE LOAD
Cw_chop0_b chop0_b vss {0.15f*cap_scale*wire_scale}
Cw_chop1_b chop1_b vss {0.15f*cap_scale*wire_scale}
Cw_i_sel i_sel vss {0.15f*cap_scale*wire_scale}
Cw_q_sel q_sel vss {0.15f*cap_scale*wire_scale}
Cw_port_a port_a vss {0.15f*cap_scale*wire_scale}
Cw_port_b port_b vss {0.15f*cap_scale*wire_scale}
.ends mon_chop
