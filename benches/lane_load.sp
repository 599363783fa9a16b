* LANE LOAD
* One output pin into its four lanes: 50 fF of wire and the four lane-buffer inputs,
* merged into one 16-fin inverter whose output carries a small local load.
.subckt lane_load pin vdd vss
Cwire pin vss {50f*cap_scale*wire_scale}
Nlane_n lane pin vss vss nmos_lvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)}
Nlane_p lane pin vdd vdd pmos_lvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)}
Cwire_lane lane vss {0.15f*cap_scale*wire_scale}
* Next stage of the four lanes, 0.85 fF each. Left bare, the output is light enough for a
* Newton iterate to put a PMOS drain exactly on its source, where BSIM-CMG returns NaN, and
* the oscillator decks stalled over 2 ps at ff and over 3 ps at tt.
Cnext lane vss {3.4f*cap_scale}
.ends lane_load
