.subckt div16 i_tap q_tap fb_clk vdd vss

* FIRST STAGE, DIVIDE BY 2 OF I_TAP
* 2 fins: must toggle at 13 GHz, the top of band 15 with vtune at VDD at ff. At ss div2
* swings rail to rail at 13 GHz, and the count holds up to 21 GHz
* hold1 follows not(div2) while i_tap is low, eval1 evaluates on the rising edge
Np1a hold1_s div2 vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Np1b hold1 i_tap hold1_s vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nn1a hold1 div2 vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Np1c eval1 i_tap vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nn1b eval1 hold1 eval1_s vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nn1c eval1_s i_tap vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Np1d div2 eval1 vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nn1d div2 i_tap div2_s vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nn1e div2_s eval1 vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}

* SECOND STAGE
* 1 fin: its clock is at most 6.5 GHz. At ss it still divides a 10.5 GHz clock; at 11 GHz
* div2 reaches only 0.50 V and this stage stops
Np2a hold2_s div4 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np2b hold2 div2 hold2_s vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn2a hold2 div4 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np2c eval2 div2 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn2b eval2 hold2 eval2_s vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn2c eval2_s div2 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np2d div4 eval2 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn2d div4 div2 div4_s vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn2e div4_s eval2 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* THIRD STAGE
* 1 fin, lvt, here and in the fourth stage. At 1.5 GHz the fourth stage's dynamic
* nodes hold for 2.7 ns at ff, 110 C, 0.665 V, where leakage is worst, and the count
* still holds at 0.5 GHz there, so no keeper or extra capacitance is needed.
Np3a hold3_s div8 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np3b hold3 div4 hold3_s vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn3a hold3 div8 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np3c eval3 div4 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn3b eval3 hold3 eval3_s vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn3c eval3_s div4 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np3d div8 eval3 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn3d div8 div4 div8_s vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn3e div8_s eval3 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* FOURTH STAGE
Np4a hold4_s div16 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np4b hold4 div8 hold4_s vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn4a hold4 div16 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np4c eval4 div8 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn4b eval4 hold4 eval4_s vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn4c eval4_s div8 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np4d div16 eval4 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn4d div16 div8 div16_s vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn4e div16_s eval4 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* OUTPUT BUFFER
* div16 floats while div8 is low, so it is buffered before it leaves the block.
* 4 fins: about 3 fF of load (pfd, fb_late's delay cell, controller counter, 1 fF of wire)
Npo fb_clk div16 vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
Nno fb_clk div16 vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}

* DUMMY STAGE ON Q_TAP
* A copy of the first stage, dividing q_tap, so that q_tap sees the gate load of i_tap.
Npda dummy_hold_s dummy vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Npdb dummy_hold q_tap dummy_hold_s vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nnda dummy_hold dummy vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Npdc dummy_eval q_tap vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nndb dummy_eval dummy_hold dummy_eval_s vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nndc dummy_eval_s q_tap vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Npdd dummy dummy_eval vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nndd dummy q_tap dummy_s vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nnde dummy_s dummy_eval vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
* 0.2 fF: the four 1-fin clock gates of the second stage
Cdummy_load dummy vss {0.2f*cap_scale}

* WIRE LOADS
Cw_hold1 hold1 vss {0.15f*cap_scale*wire_scale}
Cw_hold1_s hold1_s vss {0.15f*cap_scale*wire_scale}
Cw_eval1 eval1 vss {0.15f*cap_scale*wire_scale}
Cw_eval1_s eval1_s vss {0.15f*cap_scale*wire_scale}
Cw_div2 div2 vss {0.15f*cap_scale*wire_scale}
Cw_div2_s div2_s vss {0.15f*cap_scale*wire_scale}
Cw_hold2 hold2 vss {0.15f*cap_scale*wire_scale}
Cw_hold2_s hold2_s vss {0.15f*cap_scale*wire_scale}
Cw_eval2 eval2 vss {0.15f*cap_scale*wire_scale}
Cw_eval2_s eval2_s vss {0.15f*cap_scale*wire_scale}
Cw_div4 div4 vss {0.15f*cap_scale*wire_scale}
Cw_div4_s div4_s vss {0.15f*cap_scale*wire_scale}
Cw_hold3 hold3 vss {0.15f*cap_scale*wire_scale}
Cw_hold3_s hold3_s vss {0.15f*cap_scale*wire_scale}
Cw_eval3 eval3 vss {0.15f*cap_scale*wire_scale}
Cw_eval3_s eval3_s vss {0.15f*cap_scale*wire_scale}
Cw_div8 div8 vss {0.15f*cap_scale*wire_scale}
Cw_div8_s div8_s vss {0.15f*cap_scale*wire_scale}
Cw_hold4 hold4 vss {0.15f*cap_scale*wire_scale}
Cw_hold4_s hold4_s vss {0.15f*cap_scale*wire_scale}
Cw_eval4 eval4 vss {0.15f*cap_scale*wire_scale}
Cw_eval4_s eval4_s vss {0.15f*cap_scale*wire_scale}
Cw_div16 div16 vss {0.15f*cap_scale*wire_scale}
Cw_div16_s div16_s vss {0.15f*cap_scale*wire_scale}
Cw_fb_clk fb_clk vss {0.15f*cap_scale*wire_scale}
Cw_dummy_hold dummy_hold vss {0.15f*cap_scale*wire_scale}
Cw_dummy_hold_s dummy_hold_s vss {0.15f*cap_scale*wire_scale}
Cw_dummy_eval dummy_eval vss {0.15f*cap_scale*wire_scale}
Cw_dummy_eval_s dummy_eval_s vss {0.15f*cap_scale*wire_scale}
Cw_dummy dummy vss {0.15f*cap_scale*wire_scale}
Cw_dummy_s dummy_s vss {0.15f*cap_scale*wire_scale}
.ends div16
