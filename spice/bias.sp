.subckt bias ibias ncomp vdd vss

* REFERENCE VOLTAGE
* VDD/2 from a divider of the filter's resistor kind, so the reference current is
* VDD/(2*Rref) and Icp*R1 does not move with res_scale. 200 kohm each: 1.75 uA at tt.
Rtop vdd vhalf {200k*res_scale}
Rbot vhalf vss {200k*res_scale}

* REGULATION LOOP
* The amplifier holds vset at VDD/2, so Nmain carries VDD/(2*Rref) = 10 uA at tt.
* Its resistor tail keeps the loop alive from zero current, so no start-up circuit is needed.
* 2-fin pair and mirror on an 8 kohm tail: 7.9 uA at tt. The amplifier drives only the
* gates of Nmain and Nmirror and Cpgate, and holds vset 0.33 mV under VDD/2 (0.1% of the
* reference current).
Na1 a_d vset a_t vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Na2 pgate vhalf a_t vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Na3 a_d a_d vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Na4 pgate a_d vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}
Rtail a_t vss {8k*res_scale}
* 8 fins at 42 nm, Nmirror the same: ncomp takes 10.1 uA against Nmain's 10.0 uA at tt,
* with 51 mV more across Nmirror.
Nmain vset pgate vdd vdd pmos_lvt l=42n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
Rref vset vss {35k*res_scale}
* dominant pole of the loop
Cpgate pgate vdd {1p*cap_scale}

* OUTPUTS
Nmirror ncomp pgate vdd vdd pmos_lvt l=42n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}
* ncomp: 10 uA on 4 fins, mirrored by fin ratio in the pump and the ladder
Ncomp ncomp ncomp vss vss nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}
* 16 fins: the pump's 16 base units. The sink is split in two on one gate like the
* pump's trim legs. The slvt top device holds the bottom device's drain near 0.1 V, so
* the sink no longer follows ibias, whose level moves with the pump diode's gate voltage.
* A plain 21 nm sink moved 4% per 100 mV of ibias and left the pump law 4.4% off at
* ss, 0 C and at ff, 110 C, 0.665 V. The split sink carries 23% less than Ncomp's fins,
* 1.95 uA a unit at tt.
Nsink sink_mid ncomp vss vss nmos_lvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)}
Nsink_top ibias ncomp sink_mid vss nmos_slvt l=21n nfin=16 asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} delvtrand={dvt(16)}
* 0.5 pF: a pole at 65 MHz at tt with the diode's 4.9 kohm (above 10 GHz without it), which
* holds ncomp against the charge that the pump's edges couple into the trim legs' gates
Cncomp ncomp vss {0.5p*cap_scale}

* WIRE LOADS
Cw_vhalf vhalf vss {0.15f*cap_scale*wire_scale}
Cw_vset vset vss {0.15f*cap_scale*wire_scale}
Cw_a_d a_d vss {0.15f*cap_scale*wire_scale}
Cw_a_t a_t vss {0.15f*cap_scale*wire_scale}
Cw_pgate pgate vss {0.15f*cap_scale*wire_scale}
Cw_sink_mid sink_mid vss {0.15f*cap_scale*wire_scale}
.ends bias
