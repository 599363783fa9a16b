.subckt pfd ref_clk fb_clk pfd_hold up upb dn dnb vdd vss

* REFERENCE FLOP
* ra precharges while ref_clk and rst are low, and rb falls on the rising edge.
* 2 fins a device: rb falls 12 ps after ref_clk at tt against the keeper and drives the
* 12 fins of the output inverters, and ra, floating high while up is on, does not fall
* below VDD through the pump bench's 1.6 ns hold pulse.
Nr1 ra1 rst vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr2 ra ref_clk ra1 vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr3 ra rst vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr4 rb ra vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr5 rb ref_clk rb1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr6 rb1 ra vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
* keeper: holds rb high between edges, weaker than the discharge stack
Nr7 rb up vdd vdd pmos_rvt l=42n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* FEEDBACK FLOP
* The reference flop's sizes and keeper: fb falls 12 ps after fb_clk at tt.
Nf1 fa1 rst vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf2 fa fb_clk fa1 vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf3 fa rst vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf4 fb fa vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf5 fb fb_clk fb1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf6 fb1 fa vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf7 fb dn vdd vdd pmos_rvt l=42n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* UP OUTPUTS
* 4-fin drivers: each output drives a steering gate (40 p-fins on up, 16 n-fins on dn) and 1 fF of wire.
* up takes one inverter and upb two, so up is slowed by its extra load to stay aligned.
* The 2-fin middle inverter drives only upb's driver. At tt upb crosses within 0.2 ps
* of up's rising edge and 4.5 ps of its falling edge.
Nu1 up rb vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu2 up rb vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu3 rbi rb vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nu4 rbi rb vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nu5 upb rbi vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu6 upb rbi vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Cu_align up vss {1.2f*cap_scale}

* DOWN OUTPUTS
* The up outputs' sizes, into the 16-fin down steering gates. At tt dnb crosses within
* 1.7 ps of dn's rising edge and 3.3 ps of its falling edge.
Nd1 dn fb vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nd2 dn fb vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nd3 fbi fb vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nd4 fbi fb vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nd5 dnb fbi vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nd6 dnb fbi vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Cd_align dn vss {1.2f*cap_scale}

* RESET
* rstb = not(up and dn or pfd_hold), then three inverters with load capacitors
* stretch the reset to at least 60 ps at ff, which removes the dead zone.
* 1-fin gate: it adds one fin pair of load to up and dn, and rstb falls 18 ps after the
* later of the two at tt.
Na1 x1 up vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Na2 x1 dn vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Na3 rstb pfd_hold x1 vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Na4 rstb up x2 vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Na5 x2 dn vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Na6 rstb pfd_hold vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
* 1-fin inverters into 3 fF: rstb to d2 takes 97 ps of the 158 ps reset pulse at tt.
Ni1 d1 rstb vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Ni2 d1 rstb vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Ni3 d2 d1 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Ni4 d2 d1 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
* 2 fins: rst drives the four reset gates of both flops
Ni5 rst d2 vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Ni6 rst d2 vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Cdelay1 d1 vss {3f*cap_scale}
Cdelay2 d2 vss {3f*cap_scale}

* WIRE LOADS
Cw_ra ra vss {0.15f*cap_scale*wire_scale}
Cw_ra1 ra1 vss {0.15f*cap_scale*wire_scale}
Cw_rb rb vss {0.15f*cap_scale*wire_scale}
Cw_rb1 rb1 vss {0.15f*cap_scale*wire_scale}
Cw_rbi rbi vss {0.15f*cap_scale*wire_scale}
Cw_fa fa vss {0.15f*cap_scale*wire_scale}
Cw_fa1 fa1 vss {0.15f*cap_scale*wire_scale}
Cw_fb fb vss {0.15f*cap_scale*wire_scale}
Cw_fb1 fb1 vss {0.15f*cap_scale*wire_scale}
Cw_fbi fbi vss {0.15f*cap_scale*wire_scale}
Cw_x1 x1 vss {0.15f*cap_scale*wire_scale}
Cw_x2 x2 vss {0.15f*cap_scale*wire_scale}
Cw_rstb rstb vss {0.15f*cap_scale*wire_scale}
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_rst rst vss {0.15f*cap_scale*wire_scale}
.ends pfd
