.subckt mon_comparator inp inn mon_swap mon_clk mon_en mon_out vdd vss

* INPUT SWAP
* Transmission gates, straight on mon_swap = 0 and crossed on mon_swap = 1. The clock's
* edge kicks the pair's gates, and the decision is made while they recover, so the gates
* must follow the hold capacitors within the regeneration time. Single 2-fin devices left
* the gates 120 mV down through the decision and an offset of over a code that differed
* between the swap states, which the swap can't cancel.
Nswap_n swap_b mon_swap vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)} $ static control, smallest device
Nswap_p swap_b mon_swap vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nsp1 gate_p mon_swap inp vdd pmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)} $ 8 fins: gates kicked 16 mV and back within 40 ps
Nsn1 gate_p swap_b inp vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nsp2 gate_n mon_swap inn vdd pmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nsn2 gate_n swap_b inn vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nxp1 gate_p swap_b inn vdd pmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nxn1 gate_p mon_swap inn vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nxp2 gate_n swap_b inp vdd pmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nxn2 gate_n mon_swap inp vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}

* STRONGARM
* gate_p above gate_n discharges x first, so outn falls.
Nin1 x gate_p tail vss nmos_lvt l=21n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} delvtrand={dvt(32)} $ 32 fins: pair offset under 1 deg sigma before the swap
Nin2 y gate_n tail vss nmos_lvt l=21n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} delvtrand={dvt(32)}
Nclk tail mon_clk tail_en vss nmos_lvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)} $ 16 fins: half the pair, fast regeneration
Nen tail_en mon_en vss vss nmos_lvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)} $ same as the clock device; mon_en = 0 stops every decision
Nln1 outn outp x vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)} $ 4 fins: latch offset divided by the pair gain
Nln2 outp outn y vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nlp1 outn outp vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nlp2 outp outn vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nrx x mon_clk vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)} $ 2 fins: reset has half a mon_clk period
Nry y mon_clk vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nrp outp mon_clk vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nrn outn mon_clk vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}

* OUTPUT LATCH
* The falling StrongARM output sets the latch through a pmos. A nand pair loaded outp
* and outn unequally by its stored state, which favoured the last decision by over 2 mV.
Nset mon_out outn vdd vdd pmos_lvt l=21n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} delvtrand={dvt(3)} $ 3 fins: overrides the 1-fin keeper at every corner
Nclear mon_out_b outp vdd vdd pmos_lvt l=21n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} delvtrand={dvt(3)}
Nkn1 mon_out mon_out_b vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)} $ 1 fin: weak keeper
Nkp1 mon_out mon_out_b vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nkn2 mon_out_b mon_out vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nkp2 mon_out_b mon_out vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* WIRE LOAD
Cw_swap_b swap_b vss {0.15f*cap_scale*wire_scale}
Cw_gate_p gate_p vss {0.15f*cap_scale*wire_scale}
Cw_gate_n gate_n vss {0.15f*cap_scale*wire_scale}
Cw_x x vss {0.15f*cap_scale*wire_scale}
Cw_y y vss {0.15f*cap_scale*wire_scale}
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_tail_en tail_en vss {0.15f*cap_scale*wire_scale}
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}
Cw_mon_out_b mon_out_b vss {0.15f*cap_scale*wire_scale}
Cw_mon_out mon_out vss {0.15f*cap_scale*wire_scale}
.ends mon_comparator
