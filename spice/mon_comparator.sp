.subckt mon_comparator inp inn mon_swap mon_clk mon_en mon_out vdd vss

* INPUT SWAP
* Both inputs sit near VDD/2, where single slvt devices conduct well. The p pair passes
* them straight and the n pair crossed, so mon_swap needs no complement.
Nsp1 gate_p mon_swap inp vdd pmos_slvt l=21n nfin=2 delvtrand={dvt(2)} $ 2 fins: input gates recover from a kick within 0.2 ns
Nsp2 gate_n mon_swap inn vdd pmos_slvt l=21n nfin=2 delvtrand={dvt(2)}
Nsn1 gate_p mon_swap inn vss nmos_slvt l=21n nfin=2 delvtrand={dvt(2)}
Nsn2 gate_n mon_swap inp vss nmos_slvt l=21n nfin=2 delvtrand={dvt(2)}

* STRONGARM
* gate_p above gate_n discharges x first, so outn falls.
Nin1 x gate_p tail vss nmos_lvt l=21n nfin=32 delvtrand={dvt(32)} $ 32 fins: pair offset under 1 deg sigma before the swap
Nin2 y gate_n tail vss nmos_lvt l=21n nfin=32 delvtrand={dvt(32)}
Nclk tail mon_clk tail_en vss nmos_lvt l=21n nfin=16 delvtrand={dvt(16)} $ 16 fins: half the pair, fast regeneration
Nen tail_en mon_en vss vss nmos_lvt l=21n nfin=16 delvtrand={dvt(16)} $ same as the clock device; mon_en = 0 stops every decision
Nln1 outn outp x vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)} $ 4 fins: latch offset divided by the pair gain
Nln2 outp outn y vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nlp1 outn outp vdd vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nlp2 outp outn vdd vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Nrx x mon_clk vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)} $ 2 fins: reset has half a mon_clk period
Nry y mon_clk vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Nrp outp mon_clk vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)}
Nrn outn mon_clk vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)}

* OUTPUT LATCH
* The falling StrongARM output sets the latch through a pmos. A nand pair loaded outp
* and outn unequally by its stored state, which favoured the last decision by over 2 mV.
Nset mon_out outn vdd vdd pmos_lvt l=21n nfin=3 delvtrand={dvt(3)} $ 3 fins: overrides the 1-fin keeper at every corner
Nclear mon_out_b outp vdd vdd pmos_lvt l=21n nfin=3 delvtrand={dvt(3)}
Nkn1 mon_out mon_out_b vss vss nmos_lvt l=21n nfin=1 delvtrand={dvt(1)} $ 1 fin: weak keeper
Nkp1 mon_out mon_out_b vdd vdd pmos_lvt l=21n nfin=1 delvtrand={dvt(1)}
Nkn2 mon_out_b mon_out vss vss nmos_lvt l=21n nfin=1 delvtrand={dvt(1)}
Nkp2 mon_out_b mon_out vdd vdd pmos_lvt l=21n nfin=1 delvtrand={dvt(1)}

* WIRE LOAD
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
