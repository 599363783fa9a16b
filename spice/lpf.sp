.subckt lpf vcp vtune vforce force vdd vss r1=3.9k c1=36p c2=0.37p r3=1.2k c3=0.9p
* C1 36 pF: at ff the corner's scales lift the zero toward crossover, and 30 pF left the
* least phase margin at 60.0 deg; 36 pF gives 63 deg there for 0.3 MHz less bandwidth.

* FILTER
* Set on the measured Kvco: 7.03 to 8.99 MHz of bandwidth and at least 63.1 deg of
* margin over the corners in the model bench.
R1 vcp c1top {r1*res_scale}
C1 c1top vss {c1*cap_scale}
C2 vcp vss {c2*cap_scale}
R3 vcp vtune {r3*res_scale}
C3 vtune vss {c3*cap_scale}

* FORCING SWITCHES
* Transmission gates, because forcing happens anywhere from VDD/3 to 2*VDD/3. At ss
* (0.665 V, 110 C) both devices of a gate see only about 0.33 V of drive at mid-rail,
* so the fin counts are large: 87 ohm for the rvt gate and about 45 ohm for the slvt
* gate there. Behind the force buffer's 150 ohm the filter follows a step between the trim
* taps to within 2 mV in 33 ns at ss, C1 last. At tt the gates measure 35 to 65 ohm
* (rvt) and 28 to 37 ohm (slvt) over the window, and forcing across the whole window
* leaves 0.24 mV after 64 ns.
* 4 fins: forceb drives about 25 fF of switch gates
Ninvp forceb force vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Ninvn forceb force vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* rvt on the vforce side keeps the gates' leakage low should vforce leave vcp, at 87 ohm,
* which still settles the filter inside 64 ns.
Nfn vforce force vcp vss nmos_rvt l=21n nfin=256 asej={junction_area(256)} adej={junction_area(256)} psej={junction_perimeter(256)} pdej={junction_perimeter(256)} delvtrand={dvt(256)}
Nfp vforce forceb vcp vdd pmos_rvt l=21n nfin=256 asej={junction_area(256)} adej={junction_area(256)} psej={junction_perimeter(256)} pdej={junction_perimeter(256)} delvtrand={dvt(256)}
* slvt across R1, where leakage only shunts R1
* 192 fins: C1 charges through the switch rather than through R1's 3.9 kohm, and
* settles within 2 mV in 18 ns after a trim-tap step at tt
Nzn vcp force c1top vss nmos_slvt l=21n nfin=192 asej={junction_area(192)} adej={junction_area(192)} psej={junction_perimeter(192)} pdej={junction_perimeter(192)} delvtrand={dvt(192)}
Nzp vcp forceb c1top vdd pmos_slvt l=21n nfin=192 asej={junction_area(192)} adej={junction_area(192)} psej={junction_perimeter(192)} pdej={junction_perimeter(192)} delvtrand={dvt(192)}

* IDLE HOLD
* With forcing off, a follower holds vforce at vcp, so that both forcing gates see no
* drain voltage and cut off hard. Left floating, vforce rose near VDD and leaked
* 0.11 uA into vcp at ss. The follower sinks the force buffer's idle leakage (0.3 uA at
* ss) from a 4 uA tail. Its offset of up to 17 mV does not matter, because with vforce
* near vcp the leakage into vcp stays within 2.1 nA.
* 2 fins: 14 mV of drop at tt
Nh_enable hold_top force vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)} $ on only with forcing off
Rhold hold_top hold_bias {100k*res_scale} $ 100 kohm: about 4 uA from VDD less one gate voltage
* 1 fin: with forcing on it only pulls the mirror gate to vss, Rhold's path being open
Nh_off hold_bias force vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
* 2-fin 42 nm mirror: the tail copies Rhold's 3.8 uA at tt, and keeps 48 mV of drain
* with vcp at 0.2 V
Nh_diode hold_bias hold_bias vss vss nmos_lvt l=42n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nh_tail hold_tail hold_bias vss vss nmos_lvt l=42n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
* slvt pair: it follows vcp down to 0.2 V; 42 nm for gain against the load current
Nh_in hold_mirror vcp hold_tail vss nmos_slvt l=42n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nh_feedback vforce vforce hold_tail vss nmos_slvt l=42n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
* 4-fin 42 nm loads: the diode sits 0.24 to 0.26 V under VDD at tt, leaving the load
* 0.2 V of drain with vforce at VDD - 0.2 V
Nh_diode_p hold_mirror hold_mirror vdd vdd pmos_lvt l=42n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nh_load vforce hold_mirror vdd vdd pmos_lvt l=42n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* WIRE LOADS
Cw_c1top c1top vss {0.15f*cap_scale*wire_scale}
Cw_forceb forceb vss {0.15f*cap_scale*wire_scale}
Cw_hold_top hold_top vss {0.15f*cap_scale*wire_scale}
Cw_hold_bias hold_bias vss {0.15f*cap_scale*wire_scale}
Cw_hold_tail hold_tail vss {0.15f*cap_scale*wire_scale}
Cw_hold_mirror hold_mirror vss {0.15f*cap_scale*wire_scale}
.ends lpf
