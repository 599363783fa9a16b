.subckt iq_xor port_a port_b mon_en xor_out vdd vss

* INPUT BUFFERS
* Each port drives one footed inverter and nothing else, and a second inverter makes the
* true phase, so both ports carry the same load and the core switches on sharp edges. The
* chopper's switches deliver edges still 100 mV from the rail 30 ps after mid-rail at ss.
Nan a_b port_a foot vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)} $ 8 fins: 16 fins of gate on the port as before; 4 fins read 1.62% at ss
Nap a_b port_a vdd vdd pmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nbn b_b port_b foot vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)} $ same as port_a
Nbp b_b port_b vdd vdd pmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Natn a_true a_b vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ 4 fins: 2 fins read 1.94% at ss, 8 fins 1.24%
Natp a_true a_b vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nbtn b_true b_b vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ same as a_true
Nbtp b_true b_b vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* XOR CORE
* The core sets the duty gain: its node must settle within the 56 ps between an I and a Q
* edge at 80 deg, or each output edge depends on how long ago the last one came. Its own
* drains' junctions load it more than the next stage does, so it takes slvt rather than
* more fins. It forms XOR, so that two inverters follow it; an XNOR core with one output
* inverter read 1.71% at ss.
Nd1 xor_core a_true d1 vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)} $ 8 fins slvt: 1.32% at ss; 4 fins 2.03%, 6 fins 1.45%, 12 fins 1.37%, lvt 1.85%
Nd2 d1 b_true foot vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nd3 xor_core b_b d2 vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nd4 d2 a_b foot vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nu1 xor_core a_true u1 vdd pmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nu2 u1 b_b vdd vdd pmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nu3 xor_core b_true u2 vdd pmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nu4 u2 a_b vdd vdd pmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}

* OUTPUT CHAIN
* A light inverter on the core node, then the inverter that drives the average. Driven
* straight from the stacks, the average read the duty with a gain error of 5%.
Nxn xnor_drive xor_core vss vss nmos_slvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)} $ 2 fins: the least load on the core; 1 fin read 1.91% at ss, 4 fins 1.31%
Nxp xnor_drive xor_core vdd vdd pmos_slvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Non xor_out xnor_drive vss vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ 4 fins slvt: 2 fins read 1.75% at ss, 8 fins 1.26%, lvt 1.73%
Nop xor_out xnor_drive vdd vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* ENABLE FOOTER
* mon_en = 0 cuts the buffers' and core's pull-downs, so a_b and b_b rest high and
* a_true and b_true low. Neither of the core's pull-ups then conducts, and the rest device
* holds xor_core low: xor_out rests low and nothing switches from vdd. The footer is
* shared, and its size keeps foot still.
Nfoot foot mon_en vss vss nmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)} $ 48 fins: carries both buffers and the core at once; 24 fins read 1.50% at ss, 32 fins 1.40%
Nenn enable_b mon_en vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)} $ static control, smallest device
Nenp enable_b mon_en vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nrest xor_core enable_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)} $ 1 fin: holds a node that nothing else drives; costs 0.05% at ss

* WIRE LOAD
Cw_a_b a_b vss {0.15f*cap_scale*wire_scale}
Cw_b_b b_b vss {0.15f*cap_scale*wire_scale}
Cw_a_true a_true vss {0.15f*cap_scale*wire_scale}
Cw_b_true b_true vss {0.15f*cap_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_u1 u1 vss {0.15f*cap_scale*wire_scale}
Cw_u2 u2 vss {0.15f*cap_scale*wire_scale}
Cw_foot foot vss {0.15f*cap_scale*wire_scale}
Cw_xor_core xor_core vss {0.15f*cap_scale*wire_scale}
Cw_xnor_drive xnor_drive vss {0.15f*cap_scale*wire_scale}
Cw_xor_out xor_out vss {0.15f*cap_scale*wire_scale}
Cw_enable_b enable_b vss {0.15f*cap_scale*wire_scale}
.ends iq_xor
