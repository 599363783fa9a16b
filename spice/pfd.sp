.subckt pfd ref_clk fb_clk pfd_hold up upb dn dnb vdd vss

* REFERENCE FLOP
* ra precharges while ref_clk and rst are low, and rb falls on the rising edge.
* 2 fins a device: rb falls 14 ps after ref_clk at tt against the keeper and drives the
* 12 fins of the output inverters and 4 of the reset inverter, and ra, floating high while up
* is on, does not fall below VDD through the pump bench's 1.6 ns hold pulse.
Nr1 ra1 rst vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr2 ra ref_clk ra1 vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr3 ra rst vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr4 rb ra vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr5 rb ref_clk rb1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nr6 rb1 ra vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
* keeper: holds rb high between edges, weaker than the discharge stack
Nr7 rb up vdd vdd pmos_rvt l=42n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* FEEDBACK FLOP
* The reference flop's sizes and keeper: fb falls 13 ps after fb_clk at tt.
Nf1 fa1 rst vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf2 fa fb_clk fa1 vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf3 fa rst vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf4 fb fa vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf5 fb fb_clk fb1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf6 fb1 fa vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nf7 fb dn vdd vdd pmos_rvt l=42n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* UP OUTPUTS
* 4-fin drivers: each output drives a 128-fin steering gate and 1 fF of wire. up takes one
* inverter and upb two; the 2-fin middle inverter drives only upb's driver.
Nu1 up rb vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu2 up rb vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu3 rbi rb vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nu4 rbi rb vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nu5 upb rbi vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nu6 upb rbi vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* 3 fF on up keeps the dump switch on until upb has turned the output switch on: up rises
* 11 ps after upb falls at tt. With 1.2 fF the up pair's switching took 0.12 fC a cycle from
* vcp at tt beside its current, and with 3 fF 0.05 fC.
Cu_align up vss {3f*cap_scale}

* DOWN OUTPUTS
* The up outputs' sizes into the 48-fin down steering gates, but for dn's pull-down.
Nd1 dn fb vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* 3 fins: the down current stops while dn is still above 0.45 V, one pull-down after fb
* rises, where the up current stops two stages after rb rises. With 4 fins the down current
* ran 9 ps shorter than the up current at ss and 8 ps at tt, and the loop locked with the
* feedback edge early. 3 fins leave 1 ps at ss and 4 ps at tt, where the longer up current
* balances the charge that the down pair's switching takes from vcp.
Nd2 dn fb vss vss nmos_lvt l=21n nfin=3 asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} delvtrand={dvt(3)}
Nd3 fbi fb vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nd4 fbi fb vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nd5 dnb fbi vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nd6 dnb fbi vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* 1.2 fF slows dn's rise to dnb's fall: 2 ps apart at tt
Cd_align dn vss {1.2f*cap_scale}

* RESET
* rst = (up and dn) or pfd_hold: an inverter on each flop's node, a NAND into gate loads,
* then a NAND with the hold. The load is gate capacitance rather than capacitors, which
* spread with cap_scale on top of the devices' own spread: with two 3 fF capacitors the
* pulse spread 2.5 times from ff to ss.
* The chain starts on rb and fb, the flops' own nodes, which keeps the output inverters'
* edges out of the reset loop (with the gate on up and dn the pulse spread 1.7 times).
* Each node drives an inverter of its own. A gate on rb and fb put its switching onto
* whichever node fell last, and delayed that flop's output by up to 0.9 ps when the edges
* came within 20 ps of each other: the charge per cycle over +-5 ps ran 4.8% over Icp
* times the offset (tt, code 16, dump held ideally at vcp), and 2.4% with the inverters.
* 2 fins, and 4 in the NAND: with 1-fin inverters and a 2-fin NAND the pulse's sigma over
* mismatch seeds was 2.2 ps on 65 ps at tt, with these 1.8 ps on 58 ps.
Na1 rb_reset rb vdd vdd pmos_slvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Na2 rb_reset rb vss vss nmos_slvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Na3 fb_reset fb vdd vdd pmos_slvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Na4 fb_reset fb vss vss nmos_slvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
* 4-fin series pull-down into 208 fins of nmos and 208 of pmos gate: most of the pulse.
* The 2-fin pull-ups only end the reset, once a flop has cleared. The pulse lets the source nodes of the later steering pair settle before it ends: at
* 64 ps of overlap (tt) the charge over +-5 ps ran 2.4% over Icp times the offset, at 96 ps
* 0.5%. The overlap is 85.6, 96.1 and 116 ps at ff, tt and ss (code 16, mid-window; 1.36
* times from ff to ss), 79.2 ps at its least at ff (code 49, 2*VDD/3) and 72.0 ps there at
* mean - 3 sigma over 20 seeds, against the 60 ps floor (pump bench).
Ng1 delayed rb_reset vdd vdd pmos_slvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Ng2 delayed fb_reset vdd vdd pmos_slvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Ng3 delayed rb_reset x1 vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Ng4 x1 fb_reset vss vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nc1p vdd delayed vdd vdd pmos_slvt l=21n nfin=208 asej={junction_area(208)} adej={junction_area(208)} psej={junction_perimeter(208)} pdej={junction_perimeter(208)} delvtrand={dvt(208)}
Nc1n vss delayed vss vss nmos_slvt l=21n nfin=208 asej={junction_area(208)} adej={junction_area(208)} psej={junction_perimeter(208)} pdej={junction_perimeter(208)} delvtrand={dvt(208)}
* 4 fins: rst drives the four reset gates of both flops. This gate reads the slow edge of
* delayed, and its mismatch alone spread the pulse by 2.0 ps (sigma, tt) with 2 fins and
* 1.4 ps with 4.
Ni3 rst delayed vdd vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Ni4 rst holdb vdd vdd pmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Ni5 rst delayed x2 vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Ni6 x2 holdb vss vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* 1 fin: pfd_hold changes only between reference edges
Nh1 holdb pfd_hold vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nh2 holdb pfd_hold vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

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
Cw_rb_reset rb_reset vss {0.15f*cap_scale*wire_scale}
Cw_fb_reset fb_reset vss {0.15f*cap_scale*wire_scale}
Cw_delayed delayed vss {0.15f*cap_scale*wire_scale}
Cw_holdb holdb vss {0.15f*cap_scale*wire_scale}
Cw_x2 x2 vss {0.15f*cap_scale*wire_scale}
Cw_rst rst vss {0.15f*cap_scale*wire_scale}
.ends pfd
