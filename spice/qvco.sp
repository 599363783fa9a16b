.subckt qvco nbias pbias band0 band1 band2 band3 vco_en a0p a0n a1p a1n a2p a2n b0p b0n b1p b1n b2p b2n vdd vss

* RING A
* Ring A couples from ring B directly, from the tap at its own core input position.
Xa0 a2p a2n b2p b2n a0p a0n band0 band1 band2 band3 rail_pa rail_na vdd vss qvco_stage
Xa1 a0p a0n b0p b0n a1p a1n band0 band1 band2 band3 rail_pa rail_na vdd vss qvco_stage
Xa2 a1p a1n b1p b1n a2p a2n band0 band1 band2 band3 rail_pa rail_na vdd vss qvco_stage

* RING B
* Ring B couples from ring A crossed, so the mode with I leading Q grows.
Xb0 b2p b2n a2n a2p b0p b0n band0 band1 band2 band3 rail_pb rail_nb vdd vss qvco_stage
Xb1 b0p b0n a0n a0p b1p b1n band0 band1 band2 band3 rail_pb rail_nb vdd vss qvco_stage
Xb2 b1p b1n a1n a1p b2p b2n band0 band1 band2 band3 rail_pb rail_nb vdd vss qvco_stage

* STARVED RAILS
* 1400 fins: 29 times the bias diodes, about 4.6 mA a ring at mid-window at tt, twice
* the first size with the ring. The 4 pF rail capacitors carry the ring's switching
* current, so the rail devices see a steady load.
Nstarve_pa rail_pa pbias vdd vdd pmos_lvt l=21n nfin=1400 asej={junction_area(1400)} adej={junction_area(1400)} psej={junction_perimeter(1400)} pdej={junction_perimeter(1400)} delvtrand={dvt(1400)}
Nstarve_na rail_na nbias vss vss nmos_lvt l=21n nfin=1400 asej={junction_area(1400)} adej={junction_area(1400)} psej={junction_perimeter(1400)} pdej={junction_perimeter(1400)} delvtrand={dvt(1400)}
Nstarve_pb rail_pb pbias vdd vdd pmos_lvt l=21n nfin=1400 asej={junction_area(1400)} adej={junction_area(1400)} psej={junction_perimeter(1400)} pdej={junction_perimeter(1400)} delvtrand={dvt(1400)}
Nstarve_nb rail_nb nbias vss vss nmos_lvt l=21n nfin=1400 asej={junction_area(1400)} adej={junction_area(1400)} psej={junction_perimeter(1400)} pdej={junction_perimeter(1400)} delvtrand={dvt(1400)}
Crail_pa rail_pa vss {4p*cap_scale}
Crail_na rail_na vss {4p*cap_scale}
Crail_pb rail_pb vss {4p*cap_scale}
Crail_nb rail_nb vss {4p*cap_scale}

* ENABLE
* vco_en = 0 lifts pbias to 0.53 V at tt, above the starving devices' threshold, and the
* nbias mirror follows it down, so both rails open and the ring stops.
* 16 fins: the bias branch still draws 0.4 mA while the ring is off.
Nenable pbias vco_en vdd vdd pmos_lvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)}

* DUMMY LOADS
* Stages 1 and 2 carry no output buffer. Each of their nodes gets 13 fF, the charge
* that an output buffer's first stage draws over a swing, so all six stages run with
* equal delay.
Cdummy_a1p a1p vss {13f*cap_scale}
Cdummy_a1n a1n vss {13f*cap_scale}
Cdummy_a2p a2p vss {13f*cap_scale}
Cdummy_a2n a2n vss {13f*cap_scale}
Cdummy_b1p b1p vss {13f*cap_scale}
Cdummy_b1n b1n vss {13f*cap_scale}
Cdummy_b2p b2p vss {13f*cap_scale}
Cdummy_b2n b2n vss {13f*cap_scale}

* COUPLING WIRES
Cwire_a0p a0p vss {0.5f*cap_scale*wire_scale}
Cwire_a0n a0n vss {0.5f*cap_scale*wire_scale}
Cwire_a1p a1p vss {0.5f*cap_scale*wire_scale}
Cwire_a1n a1n vss {0.5f*cap_scale*wire_scale}
Cwire_a2p a2p vss {0.5f*cap_scale*wire_scale}
Cwire_a2n a2n vss {0.5f*cap_scale*wire_scale}
Cwire_b0p b0p vss {0.5f*cap_scale*wire_scale}
Cwire_b0n b0n vss {0.5f*cap_scale*wire_scale}
Cwire_b1p b1p vss {0.5f*cap_scale*wire_scale}
Cwire_b1n b1n vss {0.5f*cap_scale*wire_scale}
Cwire_b2p b2p vss {0.5f*cap_scale*wire_scale}
Cwire_b2n b2n vss {0.5f*cap_scale*wire_scale}
Cwire_rail_pa rail_pa vss {0.15f*cap_scale*wire_scale}
Cwire_rail_na rail_na vss {0.15f*cap_scale*wire_scale}
Cwire_rail_pb rail_pb vss {0.15f*cap_scale*wire_scale}
Cwire_rail_nb rail_nb vss {0.15f*cap_scale*wire_scale}
.ends qvco
