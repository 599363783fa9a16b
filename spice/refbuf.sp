.subckt refbuf ref_in ref_clk vdd vss

* INPUT INVERTER
* 3 fins: 0.3 fF beside the 5 fF of the input wire, and enough drive that
* the 50 ps input edge sets the delay rather than the second stage's gates
Np1 ref_inb ref_in vdd vdd pmos_lvt l=21n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} delvtrand={dvt(3)}
Nn1 ref_inb ref_in vss vss nmos_lvt l=21n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} delvtrand={dvt(3)}

* OUTPUT INVERTER
* 8 fins: 16 ps edges at ss into about 3 fF (pfd reference flop, controller
* clock pin, 1 fF of wire)
Np2 ref_clk ref_inb vdd vdd pmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nn2 ref_clk ref_inb vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}

* WIRE LOADS
Cw_ref_inb ref_inb vss {0.15f*cap_scale*wire_scale}
Cw_ref_clk ref_clk vss {0.15f*cap_scale*wire_scale}
.ends refbuf
