.subckt lock_delay ref_clk ref_late vdd vss

* DELAY CHAIN
* Five 1-fin slvt inverters, each into 33 fins of nmos and 33 fins of pmos gate, then the
* output driver: 250 ps at tt, 1/16 of a 4 ns reference period. The load is gate capacitance
* rather than capacitors, which spread with cap_scale on top of the devices' own spread.
* slvt and minimum length hold the delay to 221 ps at ff and 312 ps at ss, where 84 nm lvt
* inverters into 2 fF ran from 136 to 405 ps.
Np1 d1 ref_clk vdd vdd pmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn1 d1 ref_clk vss vss nmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np2 d2 d1 vdd vdd pmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn2 d2 d1 vss vss nmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np3 d3 d2 vdd vdd pmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn3 d3 d2 vss vss nmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np4 d4 d3 vdd vdd pmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn4 d4 d3 vss vss nmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np5 d5 d4 vdd vdd pmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn5 d5 d4 vss vss nmos_slvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* GATE LOADS
Nc1p vdd d1 vdd vdd pmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}
Nc1n vss d1 vss vss nmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}
Nc2p vdd d2 vdd vdd pmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}
Nc2n vss d2 vss vss nmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}
Nc3p vdd d3 vdd vdd pmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}
Nc3n vss d3 vss vss nmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}
Nc4p vdd d4 vdd vdd pmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}
Nc4n vss d4 vss vss nmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}
Nc5p vdd d5 vdd vdd pmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}
Nc5n vss d5 vss vss nmos_slvt l=21n nfin=33 asej={junction_area(33)} adej={junction_area(33)} psej={junction_perimeter(33)} pdej={junction_perimeter(33)} delvtrand={dvt(33)}

* OUTPUT
* 2 fins: 1 fF of wire and one controller input
Np6 ref_late d5 vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nn6 ref_late d5 vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}

* WIRE LOADS
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}
Cw_d4 d4 vss {0.15f*cap_scale*wire_scale}
Cw_d5 d5 vss {0.15f*cap_scale*wire_scale}
.ends lock_delay
