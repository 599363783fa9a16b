.subckt vco_bias vtune nbias pbias vdd vss

* TUNED CURRENT
* 27 fins slvt into 1.5 kohm: the input is above threshold at 0.2 V, and the source
* resistor keeps the current near linear in vtune.
Ntune pbias vtune source vss nmos_slvt l=21n nfin=27 asej={junction_area(27)} adej={junction_area(27)} psej={junction_perimeter(27)} pdej={junction_perimeter(27)} delvtrand={dvt(27)}
Rsource source vss {1.5k*res_scale}

* SLOPE CORRECTION
* The ring's frequency flattens as its current rises, so a linear current gave segment
* slopes of 1.08 to 1.14 and 0.86 to 0.92 of the trim-tap secant on either side of
* VDD/2. This rvt branch turns on near VDD/3 and adds current that grows faster than
* vtune, which brings both segments within 2% of the secant in the 4 GHz band and
* within 4.5% in every band at every corner. It carries little at 0.2 V and adds
* current at VDD - 0.2 V, so neither end of the band plan loses coverage.
Nkick pbias vtune kick_source vss nmos_rvt l=21n nfin=6 asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} delvtrand={dvt(6)}
Rkick kick_source vss {1.5k*res_scale}

* FLOOR CURRENT
* 2.5 kohm: 89% of the diode current at vtune = 0.2 V and 42% at 0.5 V at tt, so the ring
* never stalls and a band tunes over about 25% of its frequency.
Rfloor pbias vss {2.5k*res_scale}

* MIRRORS
* 48 fins: the ring's starving devices are 1400 fins, a ratio of 29
Npdiode pbias pbias vdd vdd pmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}
Npmirror nbias pbias vdd vdd pmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}
Nndiode nbias nbias vss vss nmos_lvt l=21n nfin=48 asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} delvtrand={dvt(48)}

* WIRE LOADS
Cwire_source source vss {0.15f*cap_scale*wire_scale}
Cwire_kick_source kick_source vss {0.15f*cap_scale*wire_scale}
Cwire_pbias pbias vss {0.15f*cap_scale*wire_scale}
Cwire_nbias nbias vss {0.15f*cap_scale*wire_scale}
.ends vco_bias
