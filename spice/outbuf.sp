.subckt outbuf in_p in_n out_p out_n tap_p tap_n vdd vss

* FIRST STAGE
* 100 fins a device: its threshold offset sets the buffer's share of the I/Q error,
* because it sees the ring's slow edge. Twice the first size, as the ring is, so the
* buffer keeps its share of a stage-0 node's load.
Nfirst_np mid_n in_p vss vss nmos_lvt l=21n nfin=100 asej={junction_area(100)} adej={junction_area(100)} psej={junction_perimeter(100)} pdej={junction_perimeter(100)} delvtrand={dvt(100)}
Nfirst_pp mid_n in_p vdd vdd pmos_lvt l=21n nfin=100 asej={junction_area(100)} adej={junction_area(100)} psej={junction_perimeter(100)} pdej={junction_perimeter(100)} delvtrand={dvt(100)}
Nfirst_nn mid_p in_n vss vss nmos_lvt l=21n nfin=100 asej={junction_area(100)} adej={junction_area(100)} psej={junction_perimeter(100)} pdej={junction_perimeter(100)} delvtrand={dvt(100)}
Nfirst_pn mid_p in_n vdd vdd pmos_lvt l=21n nfin=100 asej={junction_area(100)} adej={junction_area(100)} psej={junction_perimeter(100)} pdej={junction_perimeter(100)} delvtrand={dvt(100)}

* CROSS-COUPLED PAIR
* 8 fins: pulls the two halves' crossings together without slowing them
Nlatch_np mid_p mid_n vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nlatch_pp mid_p mid_n vdd vdd pmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nlatch_nn mid_n mid_p vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Nlatch_pn mid_n mid_p vdd vdd pmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}

* OUTPUT DRIVERS
* 64 n-fins into 50 fF of wire and four lane inputs. 32 fins gave 20 ps edges, but with the
* wire doubled the output swung only 0.04 to 0.59 V at 4.5 GHz at ss, and the I/Q error
* rose to 2.93 deg; 64 fins hold 20 ps edges into 100 fF.
* 80 p-fins: the p device is weaker, and equal edges keep the duty cycle.
Nout_np out_p mid_n vss vss nmos_lvt l=21n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} delvtrand={dvt(64)}
Nout_pp out_p mid_n vdd vdd pmos_lvt l=21n nfin=80 asej={junction_area(80)} adej={junction_area(80)} psej={junction_perimeter(80)} pdej={junction_perimeter(80)} delvtrand={dvt(80)}
Nout_nn out_n mid_p vss vss nmos_lvt l=21n nfin=64 asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} delvtrand={dvt(64)}
Nout_pn out_n mid_p vdd vdd pmos_lvt l=21n nfin=80 asej={junction_area(80)} adej={junction_area(80)} psej={junction_perimeter(80)} pdej={junction_perimeter(80)} delvtrand={dvt(80)}

* TAP DRIVERS
* 8 fins: the divider's first stage and the monitor chopper, a few fF
Ntap_np tap_p mid_n vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Ntap_pp tap_p mid_n vdd vdd pmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Ntap_nn tap_n mid_p vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Ntap_pn tap_n mid_p vdd vdd pmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}

* WIRE LOADS
Cwire_mid_p mid_p vss {0.15f*cap_scale*wire_scale}
Cwire_mid_n mid_n vss {0.15f*cap_scale*wire_scale}
Cwire_out_p out_p vss {0.15f*cap_scale*wire_scale}
Cwire_out_n out_n vss {0.15f*cap_scale*wire_scale}
Cwire_tap_p tap_p vss {0.15f*cap_scale*wire_scale}
Cwire_tap_n tap_n vss {0.15f*cap_scale*wire_scale}
.ends outbuf
