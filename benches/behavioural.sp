* REFERENCE AND DETECTOR
* Switching outputs drive through 200 ohm, because an ideal source on a
* transistor gate stalls the solver at its edges.
.subckt refbuf_behavioural ref_in ref_clk vdd vss
bout ref_clk_drive vss v = v(vdd)*(0.5 + 0.5*tanh(12*(v(ref_in) - 0.5*v(vdd))))
rout ref_clk_drive ref_clk 200
.ends refbuf_behavioural

.subckt pfd_behavioural ref_clk fb_clk pfd_hold up upb dn dnb vdd vss
aadc [ref_clk fb_clk pfd_hold] [dref dfb dhold] to_digital
aone one tie_high
aup one dref null drst dup dupb flop
adn one dfb null drst ddn ddnb flop
aboth [dup ddn] dboth reset_and
aclear [dboth dhold] drst reset_or
adac [dup dupb ddn ddnb] [up upb dn dnb] to_analog
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model tie_high d_pullup
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model reset_and d_and(rise_delay=60e-12 fall_delay=20e-12)
.model reset_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.ends pfd_behavioural

* PUMP, BIAS, FILTER AND LADDER
.subckt cp_behavioural up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 cp_en ibias ncomp vcp vdd vss
* (16 + code) x 1.25 uA at tt, from the k*VDD/R bias, so it scales with VDD/res_scale.
bpump vss vcp i = (v(cp_en) > 0.5*v(vdd)) * {1.25e-6/(0.7*res_scale)} * v(vdd) * (16 + (v(trim0) > 0.5*v(vdd))
+ + 2*(v(trim1) > 0.5*v(vdd)) + 4*(v(trim2) > 0.5*v(vdd)) + 8*(v(trim3) > 0.5*v(vdd)) + 16*(v(trim4) > 0.5*v(vdd))
+ + 32*(v(trim5) > 0.5*v(vdd)))
+ * ((v(up) > 0.5*v(vdd)) - (v(dn) > 0.5*v(vdd)))
rload ibias vss 1e9
.ends cp_behavioural

.subckt bias_behavioural ibias ncomp vdd vss
rkeep ibias vss 1e9
vncomp ncomp vss 0.3
.ends bias_behavioural

.subckt ladder_behavioural code0 code1 code2 code3 code4 tap0 tap1 force ncomp vref_mon vforce vdd vss
bref vref_mon vss v = v(vdd)*(56 + (v(code0) > 0.5*v(vdd)) + 2*(v(code1) > 0.5*v(vdd)) + 4*(v(code2) > 0.5*v(vdd))
+ + 8*(v(code3) > 0.5*v(vdd)) + 16*(v(code4) > 0.5*v(vdd))) / 144
rforce vforce vss 1e12
.ends ladder_behavioural

.subckt lpf_behavioural vcp vtune vforce force vdd vss r1=3.9k c1=30p c2=0.37p r3=1.2k c3=0.9p
r1 vcp c1top {r1*res_scale}
c1 c1top vss {c1*cap_scale}
c2 vcp vss {c2*cap_scale}
r3 vcp vtune {r3*res_scale}
c3 vtune vss {c3*cap_scale}
.ends lpf_behavioural

* OSCILLATOR
.subckt vco_bias_behavioural vtune nbias pbias vdd vss
bcopy nbias vss v = v(vtune)
rkeep pbias vss 1e9
.ends vco_bias_behavioural

* FITTED OSCILLATOR AND DIVIDER
* vco_bias, qvco, the I buffer and div16 in one block. The output frequency is a cubic in
* vtune about the lock point, and drift integrates its excess over f_nominal in output
* cycles, so the phase stays exact without a 4 GHz waveform. fb_clk rises where
* f_nominal*time + drift + phase, less the divider delay's share, is a multiple of 16.
.subckt oscillator_fit vtune fb_clk vdd vss v_lock=0.35 f_lock=4e9 k1=3.56e9 k2=0 k3=0 f_nominal=4e9
+ delay=0 phase=0 sharpness=90
bexcess excess vss v = 1e-9*(f_lock - f_nominal + k1*(v(vtune) - v_lock) + k2*(v(vtune) - v_lock)^2
+ + k3*(v(vtune) - v_lock)^3)
bdrift vss drift i = (time > 0)*1e9*v(excess)
cdrift drift vss 1
rdrift drift vss 1e15
bfeedback feedback_drive vss v = v(vdd)*(0.5 + 0.5*tanh(sharpness*sin(6.283185307*(f_nominal*time + v(drift)
+ - delay*1e9*v(excess) + phase)/16)))
rfeedback feedback_drive fb_clk 200
.ends oscillator_fit

* The phase integrator counts cycles in volts, and starts at the first time step
* so that the operating point stays finite.
.subckt qvco_behavioural nbias pbias band0 band1 band2 band3 vco_en a0p a0n a1p a1n a2p a2n b0p b0n b1p b1n b2p b2n vdd vss
+ f_centre=4e9 k_vco=3.56e9 v_centre=0.35
bcount vss cycles i = (time > 0) * (f_centre + k_vco*(v(nbias) - v_centre))
ccount cycles vss 1
rcount cycles vss 1e15
ba0p a0p_drive vss v = v(vdd)*(0.5 + 0.5*tanh(6*sin(6.283185307*v(cycles))))
ra0p a0p_drive a0p 200
ba0n a0n_drive vss v = v(vdd)*(0.5 - 0.5*tanh(6*sin(6.283185307*v(cycles))))
ra0n a0n_drive a0n 200
ba1p a1p_drive vss v = v(vdd)*(0.5 - 0.5*tanh(6*sin(6.283185307*(v(cycles) - 1/6))))
ra1p a1p_drive a1p 200
ba1n a1n_drive vss v = v(vdd)*(0.5 + 0.5*tanh(6*sin(6.283185307*(v(cycles) - 1/6))))
ra1n a1n_drive a1n 200
ba2p a2p_drive vss v = v(vdd)*(0.5 + 0.5*tanh(6*sin(6.283185307*(v(cycles) - 1/3))))
ra2p a2p_drive a2p 200
ba2n a2n_drive vss v = v(vdd)*(0.5 - 0.5*tanh(6*sin(6.283185307*(v(cycles) - 1/3))))
ra2n a2n_drive a2n 200
bb0p b0p_drive vss v = v(vdd)*(0.5 + 0.5*tanh(6*sin(6.283185307*(v(cycles) - 0.25))))
rb0p b0p_drive b0p 200
bb0n b0n_drive vss v = v(vdd)*(0.5 - 0.5*tanh(6*sin(6.283185307*(v(cycles) - 0.25))))
rb0n b0n_drive b0n 200
bb1p b1p_drive vss v = v(vdd)*(0.5 - 0.5*tanh(6*sin(6.283185307*(v(cycles) - 0.25 - 1/6))))
rb1p b1p_drive b1p 200
bb1n b1n_drive vss v = v(vdd)*(0.5 + 0.5*tanh(6*sin(6.283185307*(v(cycles) - 0.25 - 1/6))))
rb1n b1n_drive b1n 200
bb2p b2p_drive vss v = v(vdd)*(0.5 + 0.5*tanh(6*sin(6.283185307*(v(cycles) - 0.25 - 1/3))))
rb2p b2p_drive b2p 200
bb2n b2n_drive vss v = v(vdd)*(0.5 - 0.5*tanh(6*sin(6.283185307*(v(cycles) - 0.25 - 1/3))))
rb2n b2n_drive b2n 200
.ends qvco_behavioural

.subckt outbuf_behavioural in_p in_n out_p out_n tap_p tap_n vdd vss
bop out_p_drive vss v = v(vdd)*(0.5 + 0.5*tanh(12*(v(in_p) - v(in_n))))
rop out_p_drive out_p 200
bon out_n_drive vss v = v(vdd)*(0.5 - 0.5*tanh(12*(v(in_p) - v(in_n))))
ron out_n_drive out_n 200
btp tap_p_drive vss v = v(vdd)*(0.5 + 0.5*tanh(12*(v(in_p) - v(in_n))))
rtp tap_p_drive tap_p 200
btn tap_n_drive vss v = v(vdd)*(0.5 - 0.5*tanh(12*(v(in_p) - v(in_n))))
rtn tap_n_drive tap_n 200
.ends outbuf_behavioural

* DIVIDER AND MONITOR
.subckt div16_behavioural i_tap q_tap fb_clk vdd vss
aadc [i_tap] [dclk] to_digital
adiv dclk dfb divide
adac [dfb] [fb_clk] to_analog
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model divide d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.ends div16_behavioural

.subckt monitor_behavioural ip in qp qn vref_mon mon_en mon_chop0 mon_chop1 mon_swap mon_clk mon_out vdd vss
rout mon_out vss 1e6
.ends monitor_behavioural
