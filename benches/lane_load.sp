* LANE LOAD
* One output pin into its four lanes: 50 fF of wire and the four lane-buffer inputs,
* merged into one 16-fin inverter whose output carries a small local load.
.subckt lane_load pin vdd vss
Cwire pin vss {50f*cap_scale*wire_scale}
Nlane_n lane pin vss vss nmos_lvt l=21n nfin=16 delvtrand={dvt(16)}
Nlane_p lane pin vdd vdd pmos_lvt l=21n nfin=16 delvtrand={dvt(16)}
Cwire_lane lane vss {0.15f*cap_scale*wire_scale}
.ends lane_load
