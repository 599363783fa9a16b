.subckt pll ref_in ref_clk fb_clk band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5 cp_en pfd_hold force
+ code0 code1 code2 code3 code4 tap0 tap1 vco_en mon_en mon_chop0 mon_chop1 mon_test mon_swap mon_clk
+ mon_out ip in qp qn up dn ref_late fb_late vdd vss

* REFERENCE AND DETECTOR
xrefbuf ref_in ref_clk vdd vss refbuf
xpfd ref_clk fb_clk pfd_hold up upb dn dnb vdd vss pfd

* PHASE WINDOW DELAYS
* The controller samples up and dn on ref_late, which catches a lagging feedback edge, and
* up or dn on fb_late, which catches a leading one. The two cells are of one design, so the
* window left after the detector's reset is matched on the two sides.
xlock_delay ref_clk ref_late vdd vss lock_delay
xfb_delay fb_clk fb_late vdd vss lock_delay

* PUMP, BIAS AND FILTER
xbias ibias ncomp vdd vss bias
xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 cp_en ibias ncomp vcp vdd vss cp
xlpf vcp vtune vforce force vdd vss lpf
xladder code0 code1 code2 code3 code4 tap0 tap1 force ncomp vref_mon vforce vdd vss ladder

* OSCILLATOR
xvco_bias vtune nbias pbias vdd vss vco_bias
xqvco nbias pbias band0 band1 band2 band3 vco_en a0p a0n a1p a1n a2p a2n b0p b0n b1p b1n b2p b2n vdd vss qvco
xoutbuf_i a0p a0n ip in itap_p itap_n vdd vss outbuf
xoutbuf_q b0p b0n qp qn qtap_p qtap_n vdd vss outbuf

* DIVIDER AND MONITOR
xdiv16 itap_p qtap_p fb_clk vdd vss div16
xmonitor itap_p itap_n qtap_p qtap_n vref_mon mon_en mon_chop0 mon_chop1 mon_test mon_swap mon_clk mon_out vdd vss monitor

* WIRE LOADS
* Nets between blocks carry 1 fF, vtune 2 fF and the reference input 5 fF. The clocks and
* the static control nets run to the controller, so they carry the 1 fF of a net between blocks.
cw_ref_in ref_in vss {5f*cap_scale*wire_scale}
cw_ref_clk ref_clk vss {1f*cap_scale*wire_scale}
cw_fb_clk fb_clk vss {1f*cap_scale*wire_scale}
cw_vtune vtune vss {2f*cap_scale*wire_scale}
cw_up up vss {1f*cap_scale*wire_scale}
cw_upb upb vss {1f*cap_scale*wire_scale}
cw_dn dn vss {1f*cap_scale*wire_scale}
cw_dnb dnb vss {1f*cap_scale*wire_scale}
cw_ibias ibias vss {1f*cap_scale*wire_scale}
cw_ncomp ncomp vss {1f*cap_scale*wire_scale}
cw_vcp vcp vss {1f*cap_scale*wire_scale}
cw_vforce vforce vss {1f*cap_scale*wire_scale}
cw_vref_mon vref_mon vss {1f*cap_scale*wire_scale}
cw_nbias nbias vss {1f*cap_scale*wire_scale}
cw_pbias pbias vss {1f*cap_scale*wire_scale}
cw_itap_p itap_p vss {1f*cap_scale*wire_scale}
cw_itap_n itap_n vss {1f*cap_scale*wire_scale}
cw_qtap_p qtap_p vss {1f*cap_scale*wire_scale}
cw_qtap_n qtap_n vss {1f*cap_scale*wire_scale}
cw_mon_out mon_out vss {1f*cap_scale*wire_scale}
cw_ref_late ref_late vss {1f*cap_scale*wire_scale}
cw_fb_late fb_late vss {1f*cap_scale*wire_scale}

* CONTROL NETS
cw_band0 band0 vss {1f*cap_scale*wire_scale}
cw_band1 band1 vss {1f*cap_scale*wire_scale}
cw_band2 band2 vss {1f*cap_scale*wire_scale}
cw_band3 band3 vss {1f*cap_scale*wire_scale}
cw_trim0 trim0 vss {1f*cap_scale*wire_scale}
cw_trim1 trim1 vss {1f*cap_scale*wire_scale}
cw_trim2 trim2 vss {1f*cap_scale*wire_scale}
cw_trim3 trim3 vss {1f*cap_scale*wire_scale}
cw_trim4 trim4 vss {1f*cap_scale*wire_scale}
cw_trim5 trim5 vss {1f*cap_scale*wire_scale}
cw_cp_en cp_en vss {1f*cap_scale*wire_scale}
cw_pfd_hold pfd_hold vss {1f*cap_scale*wire_scale}
cw_force force vss {1f*cap_scale*wire_scale}
cw_code0 code0 vss {1f*cap_scale*wire_scale}
cw_code1 code1 vss {1f*cap_scale*wire_scale}
cw_code2 code2 vss {1f*cap_scale*wire_scale}
cw_code3 code3 vss {1f*cap_scale*wire_scale}
cw_code4 code4 vss {1f*cap_scale*wire_scale}
cw_tap0 tap0 vss {1f*cap_scale*wire_scale}
cw_tap1 tap1 vss {1f*cap_scale*wire_scale}
cw_vco_en vco_en vss {1f*cap_scale*wire_scale}
cw_mon_en mon_en vss {1f*cap_scale*wire_scale}
cw_mon_chop0 mon_chop0 vss {1f*cap_scale*wire_scale}
cw_mon_chop1 mon_chop1 vss {1f*cap_scale*wire_scale}
cw_mon_test mon_test vss {1f*cap_scale*wire_scale}
cw_mon_swap mon_swap vss {1f*cap_scale*wire_scale}
cw_mon_clk mon_clk vss {1f*cap_scale*wire_scale}
.ends pll
