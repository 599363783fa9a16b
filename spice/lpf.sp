.subckt lpf vcp vtune vforce force vdd vss r1=3.5k c1=51p c2=0.64p r3=1.2k c3=0.9p

* FILTER
R1 vcp c1top {r1*res_scale}
C1 c1top vss {c1*cap_scale}
C2 vcp vss {c2*cap_scale}
R3 vcp vtune {r3*res_scale}
C3 vtune vss {c3*cap_scale}

* FORCING SWITCHES
* Transmission gates, because forcing happens anywhere from VDD/3 to 2*VDD/3. At ss
* (0.665 V, 110 C) both devices of a gate see only about 0.33 V of drive at mid-rail,
* so the fin counts are large: 87 ohm for the rvt gate and about 45 ohm for the slvt
* gate there, and the filter settles within 2 mV in 43 ns behind the force buffer.
* 4 fins: forceb drives about 25 fF of switch gates
Ninvp forceb force vdd vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
Ninvn forceb force vss vss nmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
* rvt on the vforce side: vforce floats near VDD when forcing is off, and an lvt gate
* leaked 0.63 uA into vcp at ss, 76 ps of static phase offset. rvt leaks 0.11 uA at
* 87 ohm, which still settles the filter well inside 64 ns.
Nfn vforce force vcp vss nmos_rvt l=21n nfin=256 delvtrand={dvt(256)}
Nfp vforce forceb vcp vdd pmos_rvt l=21n nfin=256 delvtrand={dvt(256)}
* slvt across R1, where leakage only shunts R1
Nzn vcp force c1top vss nmos_slvt l=21n nfin=192 delvtrand={dvt(192)}
Nzp vcp forceb c1top vdd pmos_slvt l=21n nfin=192 delvtrand={dvt(192)}

* WIRE LOADS
Cw_c1top c1top vss {0.15f*cap_scale*wire_scale}
Cw_forceb forceb vss {0.15f*cap_scale*wire_scale}
.ends lpf
