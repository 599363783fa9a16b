# Blocks and their ports

Every analog block is a hand-written SPICE subcircuit in `spice/`, one subcircuit a file, named as the file. Leaf blocks are listed as cells in `signoff/agoquadringpll.toml`. A block built from a repeated piece (the ring stage, say) has the piece as a leaf cell and the block as a level above, which the decks include. The top level `spice/pll.sp` joins the blocks and carries the wire load of every net between them.

## Conventions

- Supplies are the last two ports, `vdd vss`, on every block.
- Transistors are BSIM-CMG instances (names start with `N`), with `l` and `nfin`, never `w` or `m=`. A subcircuit of our own is repeated, never given `m=`.
- Every transistor carries `delvtrand={dvt(NFIN)}` with its own fin count. `dvt` is zero unless a mismatch bench sets `mismatch=1` (see `spice/globals.sp`).
- Every transistor carries its junctions, `asej` and `adej` of `{junction_area(NFIN)}` and `psej` and `pdej` of `{junction_perimeter(NFIN)}`, with its own fin count. Each source or drain region is one 27 nm fin pitch wide a fin and one 34 nm gate space long, and no region is taken as shared (see `spice/globals.sp`). The ASAP7 cards leave the junction section empty, so without these a device has no junction capacitance.
- Every resistor is `{R*res_scale}` and every capacitor `{C*cap_scale}`. Resistors and capacitors are ideal.
- Every net carries its wire load as a capacitor to `vss` of `{WIRE*cap_scale*wire_scale}`, with WIRE from the table below. A block loads its own local nets and its outputs' local part; `pll.sp` loads the nets between blocks, the clocks and static control nets to the controller included. A bench that builds on `pll.sp` adds no wire of its own to those nets.
- Control codes are single-ended logic inputs (1 = VDD). A block makes the complements it needs.

| Net | Wire load |
|---|---|
| local net inside a block | 0.15 fF |
| net between blocks inside the macro | 1 fF |
| coupling net between the rings | 0.5 fF |
| vtune | 2 fF |
| reference input | 5 fF |
| each output (ip, in, qp, qn) to the four lanes | 50 fF, plus four lane-buffer inputs of 4 n-fins and 4 p-fins, each driving 0.85 fF of its next stage |

## Ports

| Block | Subcircuit ports | Notes |
|---|---|---|
| refbuf | `ref_in ref_clk vdd vss` | CMOS receiver for the 50 Ω-driven reference |
| pfd | `ref_clk fb_clk pfd_hold up upb dn dnb vdd vss` | TSPC flops, NAND reset through at least 60 ps; `pfd_hold` = 1 keeps both flops reset |
| lock_delay | `ref_clk ref_late vdd vss` | its input delayed by about 1/16 of a reference period; two instances give ref_late from ref_clk and fb_late from fb_clk, on whose rising edges the controller samples `up` and `dn` for the lock detector's phase window |
| cp | `up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 cp_en ibias ncomp vcp vdd vss` | (16 + code) × 1.25 µA at tt, code 0 to 63, 40 µA at code 16; unity-gain buffer holds the dump node at `vcp` |
| bias | `ibias ncomp vdd vss` | k·VDD/R reference; `ibias` sinks the pump's reference current, `ncomp` is an NMOS mirror gate |
| lpf | `vcp vtune vforce force vdd vss` | R1 C1 in series, C2 shunt, R3 C3; `force` = 1 connects `vforce` to `vcp` and shorts R1; with `force` = 0 a follower holds `vforce` at `vcp` |
| ladder | `code0 code1 code2 code3 code4 tap0 tap1 force ncomp vref_mon vforce vdd vss` | fine window (56 + code)/144 · VDD; `tap0` selects VDD/3 and `tap1` 2·VDD/3 for the force buffer |
| vco_bias | `vtune nbias pbias vdd vss` | starving bias with a floor current |
| qvco_stage | ring stage, leaf of `qvco` | core pair, coupling pair, weak latch, band capacitors |
| qvco | `nbias pbias band0 band1 band2 band3 vco_en a0p a0n a1p a1n a2p a2n b0p b0n b1p b1n b2p b2n vdd vss` | level above; I is ring A stage 0, Q is ring B stage 0 |
| outbuf | `in_p in_n out_p out_n tap_p tap_n vdd vss` | one a phase; first stage of at least 50 fins a device |
| div16 | `i_tap q_tap fb_clk vdd vss` | four TSPC divide-by-2 stages on `i_tap`, equal dummy input stage on `q_tap` |
| pll | `ref_in ref_clk fb_clk band0..3 trim0..5 cp_en pfd_hold force code0..4 tap0 tap1 vco_en mon_en mon_chop0 mon_chop1 mon_test mon_swap mon_clk mon_out ip in qp qn up dn ref_late fb_late vdd vss` | analog top; every net between blocks carries its wire load |
| mon_chop | `ip in qp qn mon_chop0 mon_chop1 mon_test port_a port_b vdd vss` | `mon_chop0` swaps the XOR ports, `mon_chop1` passes `qn` for `qp`, `mon_test` puts one tap on both ports: `ip` with `mon_chop0` = 0, and `qp` or `qn` with `mon_chop0` = 1; balance inverters on `in` and `qn` match the divider's load on the p taps |
| iq_xor | `port_a port_b mon_en xor_out vdd vss` | rail-to-rail XNOR core of 4 fins and an output inverter; `mon_en` = 0 rests `xor_out` low |
| mon_comparator | `inp inn mon_swap mon_clk mon_en mon_out vdd vss` | StrongARM with an input swap of 8-fin transmission gates; `mon_out` = 1 when `inp` (the average) is above `inn` (vref_mon) with `mon_swap` = 0 |
| monitor | `ip in qp qn vref_mon mon_en mon_chop0 mon_chop1 mon_test mon_swap mon_clk mon_out vdd vss` | level above its leaves: chopper, XOR, comparator |
