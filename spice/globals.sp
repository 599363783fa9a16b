* WIRE LOAD AND MISMATCH
* wire_scale = 2 doubles every wire load. mismatch is 0 unless a bench sets it to 1,
* with a seed of its own for each sample.
.param wire_scale=1
.param mismatch=0
.func dvt(nf) {mismatch*agauss(0, 0.015/sqrt(nf), 1)}

* JUNCTION AREAS
* Every device carries a source and a drain region of its own, each one fin pitch wide a
* fin and one gate space long (ASAP7 PDK Design Rule Manual, FIN and GATE rules: 27 nm fin
* pitch, 54 nm gate pitch, 20 nm gate, so a 34 nm space). The perimeter runs round the
* region. No region is taken as shared with a neighbour, which errs on the heavy side.
* The ASAP7 cards leave the junction section empty, so BSIM-CMG's default unit
* capacitances apply, and without these areas a device has no junction capacitance.
.param fin_pitch=27n gate_space=34n
.func junction_area(nf) {nf*fin_pitch*gate_space}
.func junction_perimeter(nf) {2*(nf*fin_pitch+gate_space)}
