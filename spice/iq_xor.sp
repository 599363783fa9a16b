.subckt iq_xor port_a port_b mon_en xor_out vdd vss

* PORT COMPLEMENTS
Nian a_b port_a foot vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ 4 fins: drives one n and one p gate of the core
Niap a_b port_a vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nibn b_b port_b foot vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nibp b_b port_b vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* XNOR CORE
* Each port sits at the top of one stack and the bottom of the other. The core sets the duty
* gain: its node must settle within the 62 ps between an I and a Q edge, or each output edge
* depends on how long ago the last one came. With 2-fin stacks and complements the duty read
* 5.0% high in gain at ss and 1.4% at tt; 4 fins give 1.7% and 0.8%.
Nd1 xnor port_a d1 vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ 4 fins: settles the core node between I and Q edges at ss
Nd2 d1 b_b foot vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nd3 xnor port_b d2 vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nd4 d2 a_b foot vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu1 xnor port_a u1 vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu2 u1 port_b vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu3 xnor b_b u2 vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu4 u2 a_b vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* OUTPUT INVERTER
* The average is driven by one inverter rather than by the stacks. Driven straight
* from the stacks, the average read the duty with a gain error of 5%.
Non xor_out xnor vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ 4 fins: 8 fins loads the core and reads worse
Nop xor_out xnor vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* ENABLE FOOTER
* mon_en = 0 cuts the core and complement pull-downs, so xnor rests high, xor_out rests
* low and nothing switches from vdd. The footer is shared, and its size keeps foot still.
Nfoot foot mon_en vss vss nmos_lvt l=21n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} delvtrand={dvt(24)} $ 24 fins: carries the core and both complements at once

* WIRE LOAD
Cw_a_b a_b vss {0.15f*cap_scale*wire_scale}
Cw_b_b b_b vss {0.15f*cap_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_u1 u1 vss {0.15f*cap_scale*wire_scale}
Cw_u2 u2 vss {0.15f*cap_scale*wire_scale}
Cw_foot foot vss {0.15f*cap_scale*wire_scale}
Cw_xnor xnor vss {0.15f*cap_scale*wire_scale}
Cw_xor_out xor_out vss {0.15f*cap_scale*wire_scale}
.ends iq_xor
