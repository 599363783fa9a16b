.subckt ladder code0 code1 code2 code3 code4 tap0 tap1 force ncomp vref_mon vforce vdd vss

* STRING
* 144 units of 250 ohm, 19 uA at tt. Runs without a tap are merged into one resistor:
* tap_low at unit 48 (VDD/3), fine0 to fine31 at units 56 to 87, tap_high at unit 96 (2*VDD/3).
rlow vss tap_low {48*250*res_scale}
rgap_low tap_low fine0 {8*250*res_scale}
rfine0 fine0 fine1 {250*res_scale}
rfine1 fine1 fine2 {250*res_scale}
rfine2 fine2 fine3 {250*res_scale}
rfine3 fine3 fine4 {250*res_scale}
rfine4 fine4 fine5 {250*res_scale}
rfine5 fine5 fine6 {250*res_scale}
rfine6 fine6 fine7 {250*res_scale}
rfine7 fine7 fine8 {250*res_scale}
rfine8 fine8 fine9 {250*res_scale}
rfine9 fine9 fine10 {250*res_scale}
rfine10 fine10 fine11 {250*res_scale}
rfine11 fine11 fine12 {250*res_scale}
rfine12 fine12 fine13 {250*res_scale}
rfine13 fine13 fine14 {250*res_scale}
rfine14 fine14 fine15 {250*res_scale}
rfine15 fine15 fine16 {250*res_scale}
rfine16 fine16 fine17 {250*res_scale}
rfine17 fine17 fine18 {250*res_scale}
rfine18 fine18 fine19 {250*res_scale}
rfine19 fine19 fine20 {250*res_scale}
rfine20 fine20 fine21 {250*res_scale}
rfine21 fine21 fine22 {250*res_scale}
rfine22 fine22 fine23 {250*res_scale}
rfine23 fine23 fine24 {250*res_scale}
rfine24 fine24 fine25 {250*res_scale}
rfine25 fine25 fine26 {250*res_scale}
rfine26 fine26 fine27 {250*res_scale}
rfine27 fine27 fine28 {250*res_scale}
rfine28 fine28 fine29 {250*res_scale}
rfine29 fine29 fine30 {250*res_scale}
rfine30 fine30 fine31 {250*res_scale}
rgap_high fine31 tap_high {9*250*res_scale}
rhigh tap_high vdd {48*250*res_scale}

* CODE COMPLEMENTS
Nn_code0 code0b code0 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)} $ 1 fin: drives 16 tree gates at most, static
Np_code0 code0b code0 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn_code1 code1b code1 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np_code1 code1b code1 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn_code2 code2b code2 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np_code2 code2b code2 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn_code3 code3b code3 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np_code3 code3b code3 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn_code4 code4b code4 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np_code4 code4b code4 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn_force forceb force vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)} $ 1 fin: drives only the output header's gate
Np_force forceb force vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Nn_tap1 tap1b tap1 vss vss nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}
Np_tap1 tap1b tap1 vdd vdd pmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} delvtrand={dvt(1)}

* FINE WINDOW TREE
* One nmos switch a branch, code0 at the leaves and code4 at vref_mon. The window stays
* below 0.45 V, so a gate at VDD keeps at least 0.26 V of drive at ss. 2 fins settle
* the comparator's gate through five levels within 1 ns and leak little when off.
Nt1_0 select1_0 code0b fine0 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_1 select1_0 code0 fine1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_2 select1_1 code0b fine2 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_3 select1_1 code0 fine3 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_4 select1_2 code0b fine4 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_5 select1_2 code0 fine5 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_6 select1_3 code0b fine6 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_7 select1_3 code0 fine7 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_8 select1_4 code0b fine8 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_9 select1_4 code0 fine9 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_10 select1_5 code0b fine10 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_11 select1_5 code0 fine11 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_12 select1_6 code0b fine12 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_13 select1_6 code0 fine13 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_14 select1_7 code0b fine14 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_15 select1_7 code0 fine15 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_16 select1_8 code0b fine16 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_17 select1_8 code0 fine17 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_18 select1_9 code0b fine18 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_19 select1_9 code0 fine19 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_20 select1_10 code0b fine20 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_21 select1_10 code0 fine21 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_22 select1_11 code0b fine22 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_23 select1_11 code0 fine23 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_24 select1_12 code0b fine24 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_25 select1_12 code0 fine25 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_26 select1_13 code0b fine26 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_27 select1_13 code0 fine27 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_28 select1_14 code0b fine28 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_29 select1_14 code0 fine29 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_30 select1_15 code0b fine30 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt1_31 select1_15 code0 fine31 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_0 select2_0 code1b select1_0 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_1 select2_0 code1 select1_1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_2 select2_1 code1b select1_2 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_3 select2_1 code1 select1_3 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_4 select2_2 code1b select1_4 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_5 select2_2 code1 select1_5 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_6 select2_3 code1b select1_6 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_7 select2_3 code1 select1_7 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_8 select2_4 code1b select1_8 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_9 select2_4 code1 select1_9 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_10 select2_5 code1b select1_10 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_11 select2_5 code1 select1_11 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_12 select2_6 code1b select1_12 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_13 select2_6 code1 select1_13 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_14 select2_7 code1b select1_14 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt2_15 select2_7 code1 select1_15 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt3_0 select3_0 code2b select2_0 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt3_1 select3_0 code2 select2_1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt3_2 select3_1 code2b select2_2 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt3_3 select3_1 code2 select2_3 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt3_4 select3_2 code2b select2_4 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt3_5 select3_2 code2 select2_5 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt3_6 select3_3 code2b select2_6 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt3_7 select3_3 code2 select2_7 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt4_0 select4_0 code3b select3_0 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt4_1 select4_0 code3 select3_1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt4_2 select4_1 code3b select3_2 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt4_3 select4_1 code3 select3_3 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt5_0 vref_mon code4b select4_0 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Nt5_1 vref_mon code4 select4_1 vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}

* BUFFER INPUT SELECT
* The fine path is two pmos switches in series, so it opens when either tap is selected.
* tap_low passes through an nmos and tap_high through a pmos, each with full gate drive.
* Setting tap0 and tap1 together joins the two trim taps.
Ns_fine_a vref_mon tap0 fine_path vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)} $ 2 fins: gate load only
Ns_fine_b fine_path tap1 buffer_in vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Ns_low tap_low tap0 buffer_in vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Ns_high tap_high tap1b buffer_in vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}

* BUFFER ENABLE
* force = 0 opens the bias gate from ncomp and lets the resistor pull it to vss, which
* stops the tail and the sink. The pmos on drive turns the output device off and the
* header below opens, so the buffer draws only leakage and the filter's hold amplifier
* keeps vforce at vcp.
Ne_bias ncomp force bias_gate vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)} $ 2 fins: passes a gate voltage, no current
rbias_off bias_gate vss {10meg*res_scale} $ 30 nA from ncomp while forcing
Ne_drive drive force vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}

* FORCE BUFFER
* Two stages with no compensation capacitor. The filter's 36 pF is the dominant pole,
* and above its zero with the forcing switches the load turns resistive, so the loop
* crosses over near the first stage's pole alone. It stays stable with 10 ohm to 1 kohm
* in the forcing path.
* The nmos pair runs in weak inversion on slvt devices to keep its tail in saturation
* at VDD/3 at ss, and the slvt pmos load leaves the pair its drain headroom at 2*VDD/3.
Nb_tail tail bias_gate vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)} $ 8 fins: 20 uA, twice ncomp
Nb_in drive buffer_in tail vss nmos_slvt l=21n nfin=40 asej={junction_area(40)} adej={junction_area(40)} psej={junction_perimeter(40)} pdej={junction_perimeter(40)} delvtrand={dvt(40)} $ 40 fins: 0.25 uA a fin, Vgs near 0.15 V
Nb_feedback mirror vforce tail vss nmos_slvt l=21n nfin=40 asej={junction_area(40)} adej={junction_area(40)} psej={junction_perimeter(40)} pdej={junction_perimeter(40)} delvtrand={dvt(40)}
Nb_diode mirror mirror vdd vdd pmos_slvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)} $ 16 fins: 0.6 uA a fin, Vsg near 0.2 V
Nb_load drive mirror vdd vdd pmos_slvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)}
* The output device runs at the load's current density, so drive rests at the diode's
* voltage and the systematic offset stays under 0.5 mV over the trim taps.
* The header stacks an lvt device on the idle slvt output device. Alone, the 480 slvt
* fins leaked 8.7 uA into vforce at ss and 14 uA at ff, 110 C, more than the filter's
* hold amplifier can sink; stacked they leak 0.3 uA. 240 fins drop about 10 mV at 300 uA
* inside the buffer's loop.
Nb_header source_supply forceb vdd vdd pmos_lvt l=21n nfin=240 asej={junction_area(240)} adej={junction_area(240)} psej={junction_perimeter(240)} pdej={junction_perimeter(240)} delvtrand={dvt(240)}
Nb_source vforce drive source_supply vdd pmos_slvt l=21n nfin=480 asej={junction_area(480)} adej={junction_area(480)} psej={junction_perimeter(480)} pdej={junction_perimeter(480)} delvtrand={dvt(480)} $ 480 fins: 300 uA at the load's density
Nb_sink vforce bias_gate vss vss nmos_lvt l=21n nfin=120 asej={junction_area(120)} adej={junction_area(120)} psej={junction_perimeter(120)} pdej={junction_perimeter(120)} delvtrand={dvt(120)} $ 120 fins: 300 uA, slews 36 pF down 117 mV in 14 ns

* WIRE LOADS
cw_tap_low tap_low vss {0.15f*cap_scale*wire_scale}
cw_tap_high tap_high vss {0.15f*cap_scale*wire_scale}
cw_fine0 fine0 vss {0.15f*cap_scale*wire_scale}
cw_fine1 fine1 vss {0.15f*cap_scale*wire_scale}
cw_fine2 fine2 vss {0.15f*cap_scale*wire_scale}
cw_fine3 fine3 vss {0.15f*cap_scale*wire_scale}
cw_fine4 fine4 vss {0.15f*cap_scale*wire_scale}
cw_fine5 fine5 vss {0.15f*cap_scale*wire_scale}
cw_fine6 fine6 vss {0.15f*cap_scale*wire_scale}
cw_fine7 fine7 vss {0.15f*cap_scale*wire_scale}
cw_fine8 fine8 vss {0.15f*cap_scale*wire_scale}
cw_fine9 fine9 vss {0.15f*cap_scale*wire_scale}
cw_fine10 fine10 vss {0.15f*cap_scale*wire_scale}
cw_fine11 fine11 vss {0.15f*cap_scale*wire_scale}
cw_fine12 fine12 vss {0.15f*cap_scale*wire_scale}
cw_fine13 fine13 vss {0.15f*cap_scale*wire_scale}
cw_fine14 fine14 vss {0.15f*cap_scale*wire_scale}
cw_fine15 fine15 vss {0.15f*cap_scale*wire_scale}
cw_fine16 fine16 vss {0.15f*cap_scale*wire_scale}
cw_fine17 fine17 vss {0.15f*cap_scale*wire_scale}
cw_fine18 fine18 vss {0.15f*cap_scale*wire_scale}
cw_fine19 fine19 vss {0.15f*cap_scale*wire_scale}
cw_fine20 fine20 vss {0.15f*cap_scale*wire_scale}
cw_fine21 fine21 vss {0.15f*cap_scale*wire_scale}
cw_fine22 fine22 vss {0.15f*cap_scale*wire_scale}
cw_fine23 fine23 vss {0.15f*cap_scale*wire_scale}
cw_fine24 fine24 vss {0.15f*cap_scale*wire_scale}
cw_fine25 fine25 vss {0.15f*cap_scale*wire_scale}
cw_fine26 fine26 vss {0.15f*cap_scale*wire_scale}
cw_fine27 fine27 vss {0.15f*cap_scale*wire_scale}
cw_fine28 fine28 vss {0.15f*cap_scale*wire_scale}
cw_fine29 fine29 vss {0.15f*cap_scale*wire_scale}
cw_fine30 fine30 vss {0.15f*cap_scale*wire_scale}
cw_fine31 fine31 vss {0.15f*cap_scale*wire_scale}
cw_code0b code0b vss {0.15f*cap_scale*wire_scale}
cw_code1b code1b vss {0.15f*cap_scale*wire_scale}
cw_code2b code2b vss {0.15f*cap_scale*wire_scale}
cw_code3b code3b vss {0.15f*cap_scale*wire_scale}
cw_code4b code4b vss {0.15f*cap_scale*wire_scale}
cw_tap1b tap1b vss {0.15f*cap_scale*wire_scale}
cw_select1_0 select1_0 vss {0.15f*cap_scale*wire_scale}
cw_select1_1 select1_1 vss {0.15f*cap_scale*wire_scale}
cw_select1_2 select1_2 vss {0.15f*cap_scale*wire_scale}
cw_select1_3 select1_3 vss {0.15f*cap_scale*wire_scale}
cw_select1_4 select1_4 vss {0.15f*cap_scale*wire_scale}
cw_select1_5 select1_5 vss {0.15f*cap_scale*wire_scale}
cw_select1_6 select1_6 vss {0.15f*cap_scale*wire_scale}
cw_select1_7 select1_7 vss {0.15f*cap_scale*wire_scale}
cw_select1_8 select1_8 vss {0.15f*cap_scale*wire_scale}
cw_select1_9 select1_9 vss {0.15f*cap_scale*wire_scale}
cw_select1_10 select1_10 vss {0.15f*cap_scale*wire_scale}
cw_select1_11 select1_11 vss {0.15f*cap_scale*wire_scale}
cw_select1_12 select1_12 vss {0.15f*cap_scale*wire_scale}
cw_select1_13 select1_13 vss {0.15f*cap_scale*wire_scale}
cw_select1_14 select1_14 vss {0.15f*cap_scale*wire_scale}
cw_select1_15 select1_15 vss {0.15f*cap_scale*wire_scale}
cw_select2_0 select2_0 vss {0.15f*cap_scale*wire_scale}
cw_select2_1 select2_1 vss {0.15f*cap_scale*wire_scale}
cw_select2_2 select2_2 vss {0.15f*cap_scale*wire_scale}
cw_select2_3 select2_3 vss {0.15f*cap_scale*wire_scale}
cw_select2_4 select2_4 vss {0.15f*cap_scale*wire_scale}
cw_select2_5 select2_5 vss {0.15f*cap_scale*wire_scale}
cw_select2_6 select2_6 vss {0.15f*cap_scale*wire_scale}
cw_select2_7 select2_7 vss {0.15f*cap_scale*wire_scale}
cw_select3_0 select3_0 vss {0.15f*cap_scale*wire_scale}
cw_select3_1 select3_1 vss {0.15f*cap_scale*wire_scale}
cw_select3_2 select3_2 vss {0.15f*cap_scale*wire_scale}
cw_select3_3 select3_3 vss {0.15f*cap_scale*wire_scale}
cw_select4_0 select4_0 vss {0.15f*cap_scale*wire_scale}
cw_select4_1 select4_1 vss {0.15f*cap_scale*wire_scale}
cw_fine_path fine_path vss {0.15f*cap_scale*wire_scale}
cw_buffer_in buffer_in vss {0.15f*cap_scale*wire_scale}
cw_bias_gate bias_gate vss {0.15f*cap_scale*wire_scale}
cw_tail tail vss {0.15f*cap_scale*wire_scale}
cw_mirror mirror vss {0.15f*cap_scale*wire_scale}
cw_drive drive vss {0.15f*cap_scale*wire_scale}
cw_vref_mon vref_mon vss {0.15f*cap_scale*wire_scale}
cw_vforce vforce vss {0.15f*cap_scale*wire_scale}
cw_forceb forceb vss {0.15f*cap_scale*wire_scale}
cw_source_supply source_supply vss {0.15f*cap_scale*wire_scale}
.ends ladder
