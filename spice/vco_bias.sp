.subckt vco_bias vtune nbias pbias vdd vss

* TUNED CURRENT
* 24 fins slvt into 1 kohm: the input is above threshold at 0.2 V, and the source
* resistor keeps the current near linear in vtune up to 0.5 V.
Ntune pbias vtune source vss nmos_slvt l=21n nfin=24 delvtrand={dvt(24)}
Rsource source vss {1k*res_scale}

* FLOOR CURRENT
* 2.5 kohm: 87% of the diode current at vtune = 0.2 V and 40% at 0.5 V, so the ring
* never stalls and a band tunes over about 25% of its frequency.
Rfloor pbias vss {2.5k*res_scale}

* MIRRORS
* 48 fins: the ring's starving devices are 700 fins, a ratio of 14.6
Npdiode pbias pbias vdd vdd pmos_lvt l=21n nfin=48 delvtrand={dvt(48)}
Npmirror nbias pbias vdd vdd pmos_lvt l=21n nfin=48 delvtrand={dvt(48)}
Nndiode nbias nbias vss vss nmos_lvt l=21n nfin=48 delvtrand={dvt(48)}

* WIRE LOADS
Cwire_source source vss {0.15f*cap_scale*wire_scale}
Cwire_pbias pbias vss {0.15f*cap_scale*wire_scale}
Cwire_nbias nbias vss {0.15f*cap_scale*wire_scale}
.ends vco_bias
