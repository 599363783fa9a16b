.subckt lock_delay ref_clk ref_late vdd vss

* DELAY CHAIN
* Four long-channel 1-fin inverters, each into 2 fF: about 1/16 of a 4 ns reference period
Np1 d1 ref_clk vdd vdd pmos_lvt l=84n nfin=1 delvtrand={dvt(1)}
Nn1 d1 ref_clk vss vss nmos_lvt l=84n nfin=1 delvtrand={dvt(1)}
Np2 d2 d1 vdd vdd pmos_lvt l=84n nfin=1 delvtrand={dvt(1)}
Nn2 d2 d1 vss vss nmos_lvt l=84n nfin=1 delvtrand={dvt(1)}
Np3 d3 d2 vdd vdd pmos_lvt l=84n nfin=1 delvtrand={dvt(1)}
Nn3 d3 d2 vss vss nmos_lvt l=84n nfin=1 delvtrand={dvt(1)}
Np4 ref_late d3 vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Nn4 ref_late d3 vss vss nmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Cd1 d1 vss {2f*cap_scale}
Cd2 d2 vss {2f*cap_scale}
Cd3 d3 vss {2f*cap_scale}

* WIRE LOADS
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}
.ends lock_delay
