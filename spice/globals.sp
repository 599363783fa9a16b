* Globals shared by every deck, included after the corner header

* WIRE LOAD AND MISMATCH
* wire_scale doubles every wire load in the wire-load target.
* mismatch stays 0 except in the mismatch benches, which set it to 1 and
* draw a fresh seed for each sample.
.param wire_scale=1
.param mismatch=0
.func dvt(nf) {mismatch*agauss(0, 0.015/sqrt(nf), 1)}
