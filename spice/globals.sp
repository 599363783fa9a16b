* WIRE LOAD AND MISMATCH
* wire_scale = 2 doubles every wire load. mismatch is 0 unless a bench sets it to 1,
* with a seed of its own for each sample.
.param wire_scale=1
.param mismatch=0
.func dvt(nf) {mismatch*agauss(0, 0.015/sqrt(nf), 1)}
