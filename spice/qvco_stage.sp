.subckt qvco_stage in_p in_n couple_p couple_n out_p out_n band0 band1 band2 band3 rail_p rail_n vdd vss

* CORE INVERTERS
* 96 fins: fast enough that the starved rails, not the inverters, set the frequency
Ncore_np out_p in_p rail_n vss nmos_lvt l=21n nfin=96 delvtrand={dvt(96)}
Ncore_pp out_p in_p rail_p vdd pmos_lvt l=21n nfin=96 delvtrand={dvt(96)}
Ncore_nn out_n in_n rail_n vss nmos_lvt l=21n nfin=96 delvtrand={dvt(96)}
Ncore_pn out_n in_n rail_p vdd pmos_lvt l=21n nfin=96 delvtrand={dvt(96)}

* COUPLING INVERTERS
* 32 fins: m = 1/3
Ncouple_np out_p couple_p rail_n vss nmos_lvt l=21n nfin=32 delvtrand={dvt(32)}
Ncouple_pp out_p couple_p rail_p vdd pmos_lvt l=21n nfin=32 delvtrand={dvt(32)}
Ncouple_nn out_n couple_n rail_n vss nmos_lvt l=21n nfin=32 delvtrand={dvt(32)}
Ncouple_pn out_n couple_n rail_p vdd pmos_lvt l=21n nfin=32 delvtrand={dvt(32)}

* WEAK LATCH
* 24 fins: a quarter of the core keeps the pair differential
Nlatch_np out_p out_n rail_n vss nmos_lvt l=21n nfin=24 delvtrand={dvt(24)}
Nlatch_pp out_p out_n rail_p vdd pmos_lvt l=21n nfin=24 delvtrand={dvt(24)}
Nlatch_nn out_n out_p rail_n vss nmos_lvt l=21n nfin=24 delvtrand={dvt(24)}
Nlatch_pn out_n out_p rail_p vdd pmos_lvt l=21n nfin=24 delvtrand={dvt(24)}

* FIXED LOAD
* 40 fF: band 15 reaches 4.5 GHz at ss with the window's top at 0.465 V
Cfixed_p out_p vss {40f*cap_scale}
Cfixed_n out_n vss {40f*cap_scale}
Cwire_p out_p vss {0.15f*cap_scale*wire_scale}
Cwire_n out_n vss {0.15f*cap_scale*wire_scale}

* BAND CAPACITORS
* Each bit is a capacitor from each output to a PMOS switch, so one switch serves the
* pair. The switch is on for a band bit of 0, so band 0 is the slowest. The 100 kohm
* resistors hold the switch terminals at vdd. With the switch on, they sit at the
* pair's midpoint and carry no differential current.
* 10 fF a unit: the top band step stays near 11%, which leaves 35% overlap at ss.
* 3 fins a unit, scaled with the bit: the same time constant in every bit.
Cband0_p out_p x0 {10f*cap_scale}
Cband0_n out_n y0 {10f*cap_scale}
Nswitch0 x0 band0 y0 vdd pmos_lvt l=21n nfin=3 delvtrand={dvt(3)}
Rband0_p x0 vdd {100k*res_scale}
Rband0_n y0 vdd {100k*res_scale}
Cband1_p out_p x1 {20f*cap_scale}
Cband1_n out_n y1 {20f*cap_scale}
Nswitch1 x1 band1 y1 vdd pmos_lvt l=21n nfin=6 delvtrand={dvt(6)}
Rband1_p x1 vdd {100k*res_scale}
Rband1_n y1 vdd {100k*res_scale}
Cband2_p out_p x2 {40f*cap_scale}
Cband2_n out_n y2 {40f*cap_scale}
Nswitch2 x2 band2 y2 vdd pmos_lvt l=21n nfin=12 delvtrand={dvt(12)}
Rband2_p x2 vdd {100k*res_scale}
Rband2_n y2 vdd {100k*res_scale}
Cband3_p out_p x3 {80f*cap_scale}
Cband3_n out_n y3 {80f*cap_scale}
Nswitch3 x3 band3 y3 vdd pmos_lvt l=21n nfin=24 delvtrand={dvt(24)}
Rband3_p x3 vdd {100k*res_scale}
Rband3_n y3 vdd {100k*res_scale}

* WIRE LOADS
Cwire_x0 x0 vss {0.15f*cap_scale*wire_scale}
Cwire_y0 y0 vss {0.15f*cap_scale*wire_scale}
Cwire_x1 x1 vss {0.15f*cap_scale*wire_scale}
Cwire_y1 y1 vss {0.15f*cap_scale*wire_scale}
Cwire_x2 x2 vss {0.15f*cap_scale*wire_scale}
Cwire_y2 y2 vss {0.15f*cap_scale*wire_scale}
Cwire_x3 x3 vss {0.15f*cap_scale*wire_scale}
Cwire_y3 y3 vss {0.15f*cap_scale*wire_scale}
.ends qvco_stage
