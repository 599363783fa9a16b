.subckt monitor ip in qp qn vref_mon mon_en mon_chop0 mon_chop1 mon_test mon_swap mon_clk mon_out vdd vss

* CHOPPER AND XOR
Xchop ip in qp qn mon_chop0 mon_chop1 mon_test port_a port_b vdd vss mon_chop
Xxor port_a port_b mon_en xor_out vdd vss iq_xor

* TWO-POLE AVERAGE
* Poles near 0.2 and 11 ns at tt: ripple near 0.1 mV at 7 GHz of XOR output, about 60 ns
* to a quarter code from a full-scale step. R1 is kept large against the XOR's output
* resistance, which sets a gain error in the duty.
R1 xor_out average_mid {80k*res_scale}
C1 average_mid vss {12.5f*cap_scale}
R2 average_mid average {20k*res_scale}
C2 average vss {100f*cap_scale} $ 100 fF: the comparator's kickback stays near one code

* COMPARATOR
* vref_mon gets a hold capacitor equal to C2. The comparator's kickback then moves both
* inputs alike at the decision, which the input swap can't do for unequal sources.
Cref vref_mon vss {100f*cap_scale}
Xcmp average vref_mon mon_swap mon_clk mon_en mon_out vdd vss mon_comparator

* WIRE LOAD
Cw_average_mid average_mid vss {0.15f*cap_scale*wire_scale}
Cw_average average vss {0.15f*cap_scale*wire_scale}
.ends monitor
