.subckt qvco_stage in_p in_n couple_p couple_n out_p out_n band0 band1 band2 band3 rail_p rail_n vdd vss

* CORE INVERTERS
* 192 fins: fast enough that the starved rails, not the inverters, set the frequency.
* The ring's offsets set most of the I/Q error, so every ring device, capacitor and
* starving device is twice the size that the frequency alone needs, which halves the
* offset variance at the same frequency.
Ncore_np out_p in_p rail_n vss nmos_lvt l=21n nfin=192 asej={junction_area(192)} adej={junction_area(192)} psej={junction_perimeter(192)} pdej={junction_perimeter(192)} delvtrand={dvt(192)}
Ncore_pp out_p in_p rail_p vdd pmos_lvt l=21n nfin=192 asej={junction_area(192)} adej={junction_area(192)} psej={junction_perimeter(192)} pdej={junction_perimeter(192)} delvtrand={dvt(192)}
Ncore_nn out_n in_n rail_n vss nmos_lvt l=21n nfin=192 asej={junction_area(192)} adej={junction_area(192)} psej={junction_perimeter(192)} pdej={junction_perimeter(192)} delvtrand={dvt(192)}
Ncore_pn out_n in_n rail_p vdd pmos_lvt l=21n nfin=192 asej={junction_area(192)} adej={junction_area(192)} psej={junction_perimeter(192)} pdej={junction_perimeter(192)} delvtrand={dvt(192)}

* COUPLING INVERTERS
* 64 fins: m = 1/3
Ncouple_np out_p couple_p rail_n vss nmos_lvt l=21n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} delvtrand={dvt(64)}
Ncouple_pp out_p couple_p rail_p vdd pmos_lvt l=21n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} delvtrand={dvt(64)}
Ncouple_nn out_n couple_n rail_n vss nmos_lvt l=21n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} delvtrand={dvt(64)}
Ncouple_pn out_n couple_n rail_p vdd pmos_lvt l=21n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} delvtrand={dvt(64)}

* WEAK LATCH
* 48 fins: a quarter of the core keeps the pair differential
Nlatch_np out_p out_n rail_n vss nmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}
Nlatch_pp out_p out_n rail_p vdd pmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}
Nlatch_nn out_n out_p rail_n vss nmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}
Nlatch_pn out_n out_p rail_p vdd pmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}

* FIXED LOAD
* 60 fF: band 15 reaches 5.10 GHz at ss with the window's top at 0.465 V, junctions
* included, 13% above 4.5 GHz
Cfixed_p out_p vss {60f*cap_scale}
Cfixed_n out_n vss {60f*cap_scale}
Cwire_p out_p vss {0.15f*cap_scale*wire_scale}
Cwire_n out_n vss {0.15f*cap_scale*wire_scale}

* BAND CAPACITORS
* Each bit is a capacitor from each output to a PMOS switch, so one switch serves the
* pair. The switch is on for a band bit of 0, so band 0 is the slowest. The 100 kohm
* resistors hold the switch terminals at vdd. With the switch on, they sit at the
* pair's midpoint and carry no differential current.
* 23 fF a unit: band 0 at vtune 0.2 V falls 16% below 3.5 GHz at ff, and the top band
* step at ss still leaves 37% overlap there.
* 6 fins a unit, scaled with the bit: the same time constant in every bit, 15% longer
* than 3 fins on 10 fF and still well under a period.
Cband0_p out_p x0 {23f*cap_scale}
Cband0_n out_n y0 {23f*cap_scale}
Nswitch0 x0 band0 y0 vdd pmos_lvt l=21n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} delvtrand={dvt(6)}
Rband0_p x0 vdd {100k*res_scale}
Rband0_n y0 vdd {100k*res_scale}
Cband1_p out_p x1 {46f*cap_scale}
Cband1_n out_n y1 {46f*cap_scale}
Nswitch1 x1 band1 y1 vdd pmos_lvt l=21n nfin=12 asej={junction_area(12)} adej={junction_area(12)} psej={junction_perimeter(12)} pdej={junction_perimeter(12)} delvtrand={dvt(12)}
Rband1_p x1 vdd {100k*res_scale}
Rband1_n y1 vdd {100k*res_scale}
Cband2_p out_p x2 {92f*cap_scale}
Cband2_n out_n y2 {92f*cap_scale}
Nswitch2 x2 band2 y2 vdd pmos_lvt l=21n nfin=24 asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} delvtrand={dvt(24)}
Rband2_p x2 vdd {100k*res_scale}
Rband2_n y2 vdd {100k*res_scale}
Cband3_p out_p x3 {184f*cap_scale}
Cband3_n out_n y3 {184f*cap_scale}
Nswitch3 x3 band3 y3 vdd pmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}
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
