# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in. Figures name the bench and corner that showed them; all come from the schematic.

## Pump, detector and bias

- **Up/down mismatch of ±16% at the window edges.** The pump's output resistance let the two currents drift apart with vcp, and a longer NMOS did not help (13% drift at 42 nm and at 84 nm). A replica branch held at vcp by its own amplifier now sets the down-source gate, and the mismatch is under 0.2% over the window at every corner (`pump` bench).
- **Replica amplifier out of range at vcp = VDD − 0.2 V.** An NMOS-input amplifier loses gain when its output sits below about vcp − 0.2 V. Down sources of rvt put that gate near 0.4 V.
- **Up current drifting 13% over the window at ss.** 84 nm up sources and 16-fin steering switches brought it to 7%, still above the ±3% line of the loop-gain budget.
- **Up current drifting 5.5 to 7% over the window at the first cut** (`pump` bench, every corner), through the source's output conductance. A 168 nm device made it worse (6.5% at tt, 8.3% at ss), because it runs at higher inversion. The up source is now split on one gate, an 84 nm lvt bottom under a 21 nm slvt top that acts as a cascode with no bias of its own, and the drift is 1.1 to 1.8% at code 4 and at most 2.7% at any code (ss, code 15).
- **Trim law ±4.4% off at the crossings** (`pump` bench, ss 0 °C and ff 110 °C 0.665 V). The plain 21 nm sinks of the bias block and the trim legs followed the ibias voltage by 4% per 100 mV. Split sinks (lvt bottom under an slvt top) bring the law within −1.3% to +0.9%.
- **Trim range short at ss** (first cut needed code 17.6 of 15). Re-centring the 4-bit law to (16 + code) × 2.0 µA was not enough: the `model` bench, sweeping lock points across the bands that calibration chooses, needed 15.6 to 32.5 units of 2.0 µA (ff at 4.5 GHz to ff 110 °C 0.665 V at 3.5 GHz), a ratio of 2.08 against the 1.94 that a 4-bit law spans, and no 4-bit linear law with steps under 7% spans it. The trim is now 5 bits, (16 + code) × 1.6 µA at tt, and the same bench needs codes 3.5 to 24.6 over the corners and that crossing, three codes or more to spare at each end.
- **Pump drift over 3% at code 31** (`pump` bench, ss). With the wider law the 192-fin source and 32-fin switches ran short of headroom at VDD − 0.2 V (3.4% down, 3.2% up). The up side and its replica were scaled by 1.25 (240 and 40 fins, diode 290), and the worst drift is 2.6%.
- **Timestep too small with a 234-fin reference diode** (`pump` bench, tt, +5 ps run). 232 and 236 fins ran clean; the final 290-fin diode runs clean at every corner.
- **Forcing left 134 mV after 64 ns at ss.** At 0.665 V both devices of a mid-rail transmission gate have about 0.33 V of drive. The forcing switches in the filter grew from 24 fins (270 to 420 Ω each, found by the `ladder` bench) to 256-fin lvt and 192-fin slvt gates, about 45 Ω each.
- **cp_en leaked 60 nA of down current.** A 2-fin pull-up could not lift ibias against the 40 µA sink; 8 fins bring the disabled current to 1 to 30 nA.
- **Transient operating point failed at ff** with the PFD hold low at t = 0, because the PFD then has more than one DC solution. Every bench starts with the PFD held, as the controller does.
- **Timestep too small with reference and feedback edges 5 ps apart.** Gate-charge noise on the source currents failed the default 1 pA abstol. The pump and loop benches run with abstol = 1 nA.
- **Pump bench stalled at ff with passives at 1.2** (crossing run): trap stalled at 2 ps on the feedback edge of the −5 ps run, and ran through at 1 ps. The detector runs now retry at 1 ps after a stall.
- **Up current drifting 4.84% over the window at ss with passives at 0.8** (crossing run, code 31). At 0.8 of the nominal resistance k·VDD/R gives 85 µA at code 31, and the self-cascoded up source's top device keeps only 54 mV at vcp = VDD − 0.2 V. Scaling the up side, its switches and the replica by 1.5 brings it to 2.73%, but cuts the detector's gain near zero offset at ff by 12%, so it was not taken; the case is listed with the crossings in the README.
- **Trim short of the loop gain at the passives crossings, and pump drift of 4.84% with passives at 0.8** (`model` and `pump` benches on 5d236e0). Kvco at the lock point follows res_scale against the transistors, while the pump's k·VDD/R current holds Icp·R1. The loop gain that the trim must restore spanned (16 + code) from 15.1 to 50.7 units of 1.6 µA over the seven points, a ratio of 3.36 against the 2.94 of the 5-bit law: ff with passives at 1.2 needed codes down to −0.9, and ss with passives at 0.8 up to 34.7. The trim is now 6 bits of 1.25 µA at tt, (16 + code) with code 0 to 63, from a 1000-fin diode against a 644-fin source and a 32-fin sixth leg. TRIM_TARGET is 212, and the controller searches the 64 codes in the first 32 cycles of a 48-cycle return to mid-window. The `model` bench then needs codes 3.3 to 48.5 over the three corners and four crossings, with the largest step 6.25% and a code to spare at each end, and calibration locks at every point (8.6 to 9.0 µs). Code 63 at ss with passives at 0.8 carries 112 µA; for it the up switches grew from 40 to 128 fins, the down switches and down source from 16 to 48 fins, and cp_en's pull-up from 8 to 32 fins. The worst drift at any code, corner and crossing is 2.10%, and up and down match within 0.76% (`pump` bench).
- **Reset pulse spread 2.5 times from ff to ss** (`pump` bench, with the junction areas in). The reset chain stretched the pulse with two 3 fF capacitors, which follow cap_scale on top of the devices' own spread, and its gate waited on up and dn. The output inverters and the flop reset inside that loop spread about twice on their own, so with gate loads in place of the capacitors the pulse still spread 1.7 times. The reset gate now reads the flops' own nodes, rb and fb, and one 1-fin slvt inverter drives 52 fins of nmos and 52 of pmos gate. The pulse is 73.7, 86.5 and 110 ps at ff, tt and ss (`pump` bench, 1.49 times), and the gain ratio near zero offset stays between 0.99 and 1.01. The static offset at ss went only from 16.7 to 15.7 ps (`settle` bench), because the pump's charge at zero offset, about 0.32 fC a cycle at ss, hardly depends on the pulse.
- **Static phase offset over 10 ps at tt and ss, and not from the reset pulse** (`settle` and `pump` benches). The settling run's mean over its last 20 cycles has two parts. One is the R1·C1 tail of the 250 ps step: the sampled model on the same step still reads −6.4 ps at ss and −3.4 ps at tt in the judged window. The other is the pump's charge per cycle at zero offset: the down output switch stopped conducting while dn was still above about 0.45 V, so the down current ran 9 ps shorter than the up current at ss and 8 ps at tt, against 0.17 to 0.32 fC a cycle that the steering pairs' switching took from vcp. dn's pull-down now has 3 fins instead of 4 (the currents agree within 1 ps at ss and 4 ps at tt), and Cu_align went from 1.2 to 3 fF, so the up dump switch stays on until the output switch conducts. The charge at zero offset fell from +0.116, +0.083 and +0.018 fC to −0.020, −0.011 and −0.057 fC at ss, tt and ff (`pump` bench, code 16), and the settling run reads 4.6, 2.6 and 0.5 ps (`settle` bench, working tree over a1bfc2d). At ss most of what remains is the tail; after it the offset is +2.2 ps (deck run by hand to 898 ns).

- **The charge per cycle ran 5 to 6.5% short of Icp times the offset** (`pump` bench, 24 cycles at each offset, vcp held at the taps, codes 3 and 49). The 10 µA single-stage dump follower let dump trail vcp at each steering change, and the source nodes carried the step onto vcp. An 80 µA single stage fixed the gain but sat 7.6 mV over vcp at 0.2 V and 17.6 mV under at VDD − 0.2 V, up to 0.45 fC a cycle of static charge at code 3. The follower is now two stages with a balanced output, dump 0.25 to 2.0 mV under vcp over the window at every corner, and the charge per cycle is within 1.7% (worst at ss).
- **The two-stage follower rang at about 0.5 GHz with 1 pF on dump** and ran 2.0% short at code 49, 2·VDD/3 (tt). 4 pF leaves 0.5%.
- **The gain ran 4.8% high near zero offset with dump held ideally at vcp** (±5 ps, tt). The reset gate on rb and fb put its switching onto whichever node fell last and delayed that flop's output by up to 0.9 ps. Each node now drives an inverter of its own into the reset gate (2.4%), and a pulse of 96 ps instead of 64 ps at tt lets the later pump pair's source nodes settle before it ends (0.5%).
- **Skewing the output drivers so that each steering pair makes before it breaks** read 3.55% over ±5 ps and moved the static offset to −8 ps (tt). Dropped.
- **Mismatch spread the reset pulse** by 3.0 ps (σ) at tt with 1-fin inverters and gate; the hold NAND reading the loaded node's slow edge gave 2.0 ps of it alone. 2-fin inverters, a 4-fin hold NAND and 208 + 208 fins of gate load give 2.4 to 3.5 ps of σ and 72.0 ps or more at mean − 3σ (ff), against the 60 ps floor.
- **The charge per cycle reads 3.67% over Icp times the offset at ss 0 °C** at code 3 with vcp at VDD/3 over ±20 ps (`make crossings`), against the pump bench's 3%. Calibration uses codes 11.9 to 17.0 there. Not mended; listed.

## Ladder and force buffer

- **Force buffer latched to VDD.** The feedback went to the wrong side of the first stage, which with the inverting PMOS output stage made positive feedback. Feedback now goes to the mirror-side input.
- **Device budget.** A transmission-gate tree would take 124 transistors. The fine window stays below 0.45 V, so single NMOS switches keep at least 0.26 V of drive at ss, for 62.
- **Buffer input range.** An lvt NMOS pair left its tail no headroom at VDD/3 at ss, and a PMOS pair had the same problem at 2·VDD/3. A weak-inversion slvt pair with slvt loads keeps the tail and the pair in saturation from 0.22 to 0.49 V.

- **Idle force buffer leaking into vcp once its node was held** (ladder DC run, ss and ff 110 °C). With vforce held at vcp, the idle 480-fin slvt output device leaked 8.7 to 14 µA, too much for a follower to sink. An lvt header (240 fins, 9.3 mV drop at tt) cuts it to 0.3 µA, and a 4 µA follower in `lpf` now holds vforce at vcp while forcing is off. The leakage into vcp fell from about 110 nA to under 1 nA at ss (`ladder` bench).
- **vref_mon slow over a full-scale step** (`ladder` bench, ss, with the monitor's 100 fF). A rise from code 15 to 31 takes 51 ns to a quarter code, because the NMOS tree passes 0.40 V with little drive. A one-code step takes 9.4 ns, so the monitor's stepping near the threshold is not slowed. Not changed.

## Oscillator

- **Tuning range too small.** A 36% change of starving current moved the frequency only 9%, because 1000-fin rail devices left the ring almost unstarved. 700-fin rail devices, with the tuned current a larger share than the floor, give about 25% a band.
- **Bias current flat at the top of the window.** With 16-fin mirror diodes pbias sat near 0.35 V and the tuning device went into triode above about 0.4 V. 48-fin diodes make the current nearly linear from 0.25 to 0.5 V.
- **Spread wider than planned.** Band 15 at the top of the window runs at 0.63 of tt at ss and 1.53 at ff (`vco` bench), against ±30% in the plan. The band plan spans 2 to 7.6 GHz at tt, which forces each band to tune about 25% and Kvco to about 3.5 GHz/V. The loop filter was re-sized for it.
- **Solver stall at ff.** With steps over 2.5 ps, ngspice stalls on the ring's bias node at ff. Looser tolerances, gear, removing the enable device, splitting the 700-fin devices and a filter on the bias line did not help. The vco bench runs at a 2 ps step and the loop at 2 ps at ff.
- **Kvco 10 to 12% off the tap secant on either side of mid-window** (`vco` bench, every band and corner). A 6-fin rvt branch into 1.5 kΩ that turns on near VDD/3, beside a 27-fin main device into 1.5 kΩ, brings the inner segments within 0.96 to 1.04 of the secant in every band at every corner, with coverage and overlap kept.
- **Last step off the grid.** A stop time printed to four figures left a tiny final step, which stalled. Stop times now fall on whole steps.
- **Output duty cycle 47.1%.** Equal n and p driver fins gave 25.7 ps rise against 20.3 ps fall; 40 p-fins against 32 n-fins give 48.5%.
- **Coverage margins of 7.6% (ss top) and 8.9% (ff bottom)** (`vco` bench). Band 15 is set by the fixed load and band 0 by the fixed load plus every band capacitor, so only a wider ratio widens both ends. With 72 fF fixed and 23 fF units on the doubled ring the margins are 16.0% and 15.1% (14.8% and 15.2% with the wire loads doubled), and band overlap stays at 36.5% or more.
- **I/Q error of 2.49° at ss, 0.4% inside its row** (`iq` bench), and 2.93° with the wire loads doubled. Seeding the ring alone gave σ of 0.57 to 0.73° at ss against about 0.25° for the buffers. Doubling every ring device, capacitor and starving device cut σ on rising edges by 1/√2 but on falling edges only to 0.82 of before, because about 0.4° of the falling-edge σ sat in the output buffers' first stage; doubling that stage to 100 fins as well gives 1.91° at ss, 1.64° at tt and 1.37° at ff (design runs, wire_scale 1). The oscillator's power rose from 4.16 to 7.50 mW at tt.
- **The iq plan picked a band whose floor lay above its target** (`iq` bench, ss, doubled ring): interpolating over bands 15, 10, 5 and 0 put 4 GHz in band 14, whose lowest frequency is 4.02 GHz. The plan now measures its three-point curves, steps any target that lies outside its band to the neighbouring band and measures again.
- **Two edges in the band-5 search window at ss 0 °C** (`starts` bench, crossing run): band 5 ran at 1.83 GHz and the 1.6 ns window held only two rising edges. The window is 2.0 ns.
- **No initial point for one seeded start** (`starts` bench, tt, doubled ring, seed 16 at 4 GHz): the operating point with the ring nodes held at the seed's voltages failed at 5, 3 and 2 ps alike, naming pbias. Every held set now gets the bias nodes' operating point, solved once with the ring free, as a `.nodeset`, as the reset start already did.
- **The band fit misplaced bands by up to 6%** (`model` bench, ss, doubled ring; 5.4% at ss with passives at 0.8), enough to open a gap between bands 11 and 12 that their measured curves close, and calibration of 3.5 GHz stopped there. The bench now measures the bands that calibration lands on over the partly measured table, and their neighbours where it fails, until no band is new (at most three rounds).
- **The lanes stopped swinging with the wire doubled** (`iq` bench, ss, wire_scale 2): 32n/40p output drivers into 100 fF swung only 0.04 to 0.59 V at 4.5 GHz with 72 ps edges, and seeding the buffers alone showed that this raised the I/Q error from 2.49 to 2.93°. The drivers are 64n/80p.
- **No junction capacitance** (`vco` bench, ss). No device carried asej, adej, psej or pdej, and BSIM-CMG's area defaults are zero, so every junction was missing. With areas and perimeters on every device from its fin count (`spice/globals.sp`), band 15 at ss fell from 5.22 to 4.64 GHz, 3% above 4.5 GHz, and band 0 at ff from 2.97 to 2.85 GHz; the junctions add about 17 fF to each ring node. A fixed load of 60 fF in place of 72 fF gives 5.10 GHz at ss (13.2%) and 2.92 GHz at ff (16.5%), with the least band overlap at 37.2% at ss.

## Monitor

- **XOR gain error of 5.4%.** Driving the averaging resistor straight from the XOR's stacks read ±0.55° at ±10° at tt. An XNOR core with a 4-fin output inverter and 80 kΩ into the first pole gives 1.4%. At ss it is still 4.9%, ±0.52° at ±10°.
- **XOR gain error of 4.9% at ss** (`monitor` settling runs, mismatch off). The 2-fin XNOR core could not settle its node in the 62 ps between an I edge and a Q edge at ss, so each output edge depended on how long ago the last one came. The gain tracked the core's load most (8-fin output inverter 17.9%, 2-fin 4.0%, R1 quartered 8.6%, footer shorted 4.5%). A 4-fin core and complements with a 24-fin footer give 1.7% at ss and 0.8% at tt, and each XOR port now carries 16 fins of gate.
- **Comparator decided during kickback** (`monitor` decision run, tt, seed 1, 5.2 mV from the threshold). The 2-fin input-swap switches let the clock edge kick the input gates down 120 mV, and the two swap states saw different offsets, so the swap did not cancel them. Four 8-fin transmission gates dip 16 mV and recover within 40 ps.
- **Unequal tap loads** (`monitor`, tt, mismatch off). The divider loads only the p taps, so the settled averages read 0.8° low. mon_chop now carries a 4n + 4p-fin inverter on `in` and on `qn`.
- **ngspice's `avg` measure was off by up to 2.8 mV** over one-period windows. The monitor benches take their means by the trapezoid rule from the saved waveforms.
- **Operating points of the decision decks**: dynamic gmin stepping took about 700 iterations a deck, and source stepping (`gminsteps=0`) about 90 at tt and 350 at ss once Newton from zero had failed in 100, but failed on a few decks, where ngspice ran on from an operating point without the preset. Newton from a neighbouring code's operating point failed too. The first decision deck of a chop state now goes straight to source stepping, and each later one starts Newton from the last one's operating point with the code and swap levels moved to the new deck's, which converges in about 10 iterations. A deck whose source stepping fails reruns with gmin stepping, and a deck whose average does not start at its preset, or misses its settled value at the clock by more than 0.1 code, or whose vref_mon moves by more than 0.1 code from its operating point by the clock, fails the bench.
- **Decision runs stalled at 4 ps at ff** (`monitor` bench): one decision run early in nearly every reading stopped with "Timestep too small", naming the I tap driver's input `gip`, and each stall cost about four decision runs before the reading went on at 2 ps. The first reading now runs alone, and every other one starts at the step and the read time that the first one ended with.
- **vref_mon takes 51.7 ns for a full-window step at ss** (`monitor` bench), against the 12 reference cycles (42.7 ns at 281.25 MHz) that the controller waits after a code change; one-code steps settle in 17 ns. A binary search steps at most eight codes, which at the full step's time constant settles to a quarter code in about 37 ns. The self-test's step from code 0 to 31 decides on an average at least 7 codes below code 31 at ±10° of skew, and its return to code 16 comes with a mon_test change, after which the controller waits 20 cycles (71 ns). A faster fine-window tree (transmission gates) would remove the exception and was not built.
- **Kickback on unequal sources.** On the clock's rising edge the ladder tap dipped 11 to 15 mV while the average moved 1 mV, and the decision was wrong by 2.5 mV in both swap states, because the weaker source stays on the ladder side whichever way the inputs are swapped. A 100 fF hold capacitor on vref_mon, equal to the average's, fixes it.
- **NAND output latch favoured the previous decision** by over 2.6 mV, because its stored state loaded the two outputs unequally. A PMOS set and clear latch replaced it.
- **Comparator read after its own reset** (`monitor` bench, ss, junction areas in). The bench held mon_clk high for 0.2 ns and read a decision still open at 0.3 ns after the clock edge, by when the StrongARM had been reset, so that read could never succeed. With junction capacitance a decision near threshold at ss (seed 1, chop state 0, code 8) was still open at 0.15 ns, and the bench failed. The bench's clock now stays high for 1 ns (the controller holds it 14 to 16 ns), and a decision still open at 0.3 ns is read again at 0.9 ns, for that decision alone.
- **Monitor error of 3.37° at ss once every device had junction areas** (`monitor` bench, ss; XOR duty gain error 7.9%, σ up to 0.74°). The XNOR core's node no longer settled between an I and a Q edge with its own drains' junctions on it, and the ports, behind two chopper switches in series, still had slow tails. Each tap now reaches each XOR port through one 4-fin slvt transmission gate (two always-off gates from `in` keep every tap at two switches and every port at four), each port drives one 8-fin inverter, the core has 8-fin slvt stacks, and a 2-fin and a 4-fin slvt inverter drive the average: 0.83, 0.80 and 0.80° at tt, ss and ff in the CI run on 34bcf8c, with the duty gain error at 0.56, 1.16 and 0.35%. Since each switch now carries one signal in one chop state, the healthy chop spread grew to 16 half codes at ss against the self-test's limit of 8; that is open.
- **The self-test failed healthy monitors** (`monitor` bench, 10 seeds × 5 skews). Each chopper switch carries one signal in one chop state, so its mismatch is not chopped away, and the four chop thresholds of a healthy die spread up to 16 half codes at ss against the agreement limit of 8. The spread is nearly the same for a seed at every skew, so the 50 readings are about 10 samples. Its mean + 3σ is 13.7, 20.3 and 8.3 half codes at tt, ss and ff, and the limit is now 24 half codes (15° of XOR duty) in the RTL and the bench, with no healthy reading failing.
- **A Q chopper switch stuck open passed the self-test** (`monitor` bench, a copy of the netlist with the switch from qp to port_a open, every corner). In its chop state port_a floats and the XOR passes I, so that state reads 90° whatever the phase and agrees with the others near quadrature; no agreement limit finds it. The self-test now also decides at code 0 with qp and with qn on both XOR inputs under mon_test, where a healthy XOR rests low and the open switch leaves it at VDD/2: fault code 0x2 at tt, ss and ff (schematic, seed 1, 0° of skew). In the chopper, a b_takes_q pulled down through two 1-fin devices in series let the I edges kick that switch gate further and moved chop states 1 and 3 by 0.07° of duty (settling runs, tt, seed 1, −10°); b_takes_i is now an XOR of two NANDs into the existing NAND, and the seed-1 readings keep their search results at every corner.
- **A comparator fault that held an input device off left the comparator undecided** when the other input was near 0 V, and the bench stopped. The planted comparator fault holds the input device on, a comparator stuck at one.

## Oscillator mismatch benches

- **Every seed drew the same offsets.** ngspice keeps the first seed it reads, and the corner header sets one, so a seed set later in the deck had no effect, and `set rndseed` in `.control` comes after the draws. The iq bench now writes `.option seed=N` ahead of the header, and a test runs ngspice to show that one seed gives the same draws twice and another gives different ones.
- **Five seeds in one deck cost 8.4 times one** (`iq` bench, tt), so every deck holds one sample and steps band and vtune through the three targets in one transient.
- **Decks stalled over 2 to 3 ps, naming pbias** (`iq`, `vco` and `starts` benches; ff at 2.5 ps, tt at 4 ps). The named node is only the first to fail the convergence test: a Newton iterate put a lane buffer's PMOS drain exactly on its source, where BSIM-CMG returns NaN, and every shorter retry of that step kept the NaN. The merged lane inverter drove only 0.15 fF; it now drives the next stage of its four lanes, 3.4 fF, and the oscillator decks run at 4 ps at tt and ss and 3 ps at ff, with a finer retry on a stall.
- **The starts bench took 17 to 21 CPU minutes a corner.** The mode is the ring's: nothing behind a stage-0 node feeds back into the ring except through the buffer's input charge. The seeded starts run on vco_bias and qvco alone, with the same 6.5 fF stand-ins on the stage-0 nodes that qvco places on stages 1 and 2, at the band and vtune that the whole output sample needs for each target. Against the whole sample the per-start lag moved by 0.4° at most (tt, 18 starts), inside the 10° judging window.
- **The reset start's operating point took 962 iterations** of gmin stepping a deck, in the forcing blocks. It is solved once a corner and given to each reset start as a `.nodeset`; the lag moved by under 0.001°.
- **A 3 ps step raised the iq bench's drift** from 0.04 to 0.14° at tt (limit 0.2°), from the edge-time error on the coarser grid at 4.5 GHz; the figure moved by 0.004°. A 4 ps step moved single lags by up to 0.18°, so the iq decks stay at 3 ps.

## Reference buffer and divider

- **Random start states would not converge** when an operating point was held at them, because the held voltages on the dynamic nodes conflict. The divider bench starts with `uic` from its storage nodes only, and the loop bench gives the divider's storage nodes a consistent state.
- **A 13 ps maximum step stalled trap** at the 50 Ω node of each tap driver. Every transistor deck that switches keeps its maximum step at 5 ps or less.
- **28 ps rise at ss** from a 4-fin refbuf output stage. 3-fin and 8-fin stages give 16 ps and 22 ps of delay at ss.

## Closed loop

- **Timestep too small at feedback edges in the transistor loop.** The stand-in controller clock pins in the loop deck had outputs with no capacitance of their own. With 0.15 fF of local wire on each, as every other local net has, the loop runs through.
- **A 5 ps maximum step fails at the first nanosecond** of the transistor loop, while 3 ps runs through, so the loop runs at 3 ps.
- **76.6 ps of static phase offset at ss** in the first closed loop (`loop` bench, ss), against 12.2 ps at tt. With forcing off the force buffer's output floats near VDD, and the 256-fin lvt forcing gates leaked 0.63 µA from it into vcp at 110 °C, which the pump cancels with a standing phase error of 0.63 µA / Icp of the reference period. rvt forcing gates leak 0.11 µA at 87 Ω each (DC run at ss), and the filter still follows a new code in 43 ns (`ladder` bench, ss). Tying the floating force node to a buffered copy of vcp would remove the rest and is not done yet.
- **The operating point of the whole loop failed** at the divider's dynamic nodes. The loop deck sets them to one consistent divider state with `.ic`, and the ring nodes to a fixed start.
- **The settling run stalled over 5 ps** (3 ps at ff), naming ref_in. Run under a floating-point trap, the first invalid operation lies inside the BSIM-CMG model, an infinity from a division by an exact zero in a PMOS, reached by a Newton iterate on a long step across a switching edge; ref_in is only the first node of the matrix. The run now paces its step with an isolated square source that sets a breakpoint every 5 ps (3 ps at ff) in windows around the reference edges, the feedback edges and the hold release, and lets it grow to 100 ps between them; the bench fails if any edge falls less than 50 ps inside a window.
- **The paced settling run still stalled at feedback edges** at 2 to 3 ps: the controller pin inverters' outputs, with 0.15 fF, were the lightest nodes of the deck. They now drive the controller's next cell, 0.85 fF.
- **The ten-cycle runs stalled at 4 ps (tt) and 2.5 ps (ff)** at the lane buffers' outputs, for the same reason as the oscillator decks. With the lanes' next stage in place they run at 5 ps at tt and ss and 3 ps at ff. The runs also start the divider seven counts down, so fb_clk first rises about 2 ns earlier.
- **At ff the ten-cycle runs still stall at 3.5 ps and over.** Raising every wire load inside mon_chop, iq_xor and mon_comparator fourfold lets a 4 ps run through, and raising them in any other group of cells does not, so the light nodes are the monitor's 0.15 fF stack and local nets. Those loads are the plan's and stay; ff runs at 3 ps.
- **The ten-cycle runs set CI's wall time**, because signoff starts the loop jobs last. The two runs share nothing, so the bench runs them side by side, one single-threaded ngspice each; at ff the bench went from 13 to 8.3 minutes of wall time with the same figures.
- **Least phase margin of 60.0° at ff** (`model` bench), 9% inside its row. At ff the corner's scales lift the R1·C1 zero toward crossover. C1 of 36 pF instead of 30 pF gives 63.3° at ff and 64.9° at ss from the same fits, for 0.3 MHz less bandwidth, and the filter still follows a tap step in 33 ns at ss (`ladder` bench). In the settling run at ss the static offset grew from 12.2 to 13.6 ps (design run).
- **The settling figure moved 1.05% when the run was cut by 15 cycles** (`settle` bench, ss, d4b1c96; the row `settling_run_length` allows 1%). The buffered reference edge wanders by up to ±0.7 ps from cycle to cycle with the solver's steps while the feedback edges move smoothly, so the static offset taken over 20 cycles moved by 0.15 ps between the two windows, and at ss the response crosses the 5% band so slowly that this moved the band exit by 3 ns. The model comparison now times the feedback edges against the reference source's grid: 0.09% at ss, and the model's settling within 0.24% of the run's (`settle` bench, ss, working tree over d4b1c96).
- **The settling run's band search found two edges in its 1 ns window** (`settle` and `loop` benches, ss): the search visits band 8 at mid-window, 2.31 GHz with the wire doubled, and the doubled ring's low bands at ss run slower still. A point whose window holds too few edges runs again with a window of three periods of its measured frequency.
- **The settling run stalls at ss with the wire doubled**, at 5 ps and again at the 2 ps retry, naming ref_in (`settle` bench, ss, wire_scale 2, design run). Not mended; the wire-load table lists it.
- **No lock in the model at ss with the wire doubled** (`model` bench, lock-time run, ss, wire_scale 2). The PFD's reset pulse grew from 228 to 264 ps, longer than the 250 ps (1/16 of the period) that the lock-time run's plant takes for ref_late, so the phase window never saw a quiet detector. The transistor lock_delay runs about 280 to 300 ps at ss (crossing runs), so the fixed ref_late of the plant is the cause; the plant does not take the measured lock_delay yet, and the real window at ss was thin then (design review, E2).

- **The model settled faster than the transistors at ss, 13.05% against the 10% row** (`settle` bench, ss, on 6ecd17a). Two causes. The model took the pump's DC current as its gain, while the detector and pump delivered 0.91 to 0.94 of it per unit of offset: the dump follower's 10 µA tail let dump trail vcp at each steering change, and the source nodes carried the step onto vcp. And the run judged 5% settling about the mean of its last 20 cycles while the R1·C1 tail still moved, which put the model's own settling at 198 ns on the 420 ns run against about 270 ns on a long one. The settle, model and noise benches now take Icp from the charge per cycle at their lock point and code (`benches/charge_gain.py`), and the settling run is 520 ns long, the model judged about zero and the transistors about their static offset, the mean of the last 20 cycles less the model's tail there. Cutting the run by 15 cycles moves the transistor figure 0.45% at ss. With the pump unchanged this alone gave 2.1% at ss (design run).

## Lock-window delay

- **Spread of 137 to 405 ps** in the first cut of `lock_delay` (ff to ss), because 84 nm inverters into capacitors add the capacitor spread to the device spread. Five 1-fin slvt inverters into gate loads give 215 to 311 ps (`lock_delay` bench). That is 1/21 to 1/11 of a reference period over the reference range, and the detector's own reset pulse (228 ps at ss) leaves only about ±40 ps of edge offset that passes the phase window at ss.
- **Phase window under 50 ps at 3σ, and narrower on the leading side** (`lock_window` bench, schematic, the detector and pump of commit 5d236e0 with fb_late added). With the detector's outputs sampled on fb_late as well as ref_late, the window's mean − 3σ over 30 seeds was 44.5 ps at tt and −8.1 ps at ss, against 50 ps. The reset pulse ended 189 ps (tt) and 296 ps (ss) after the later clock edge, while lock_delay's edge came at 256 and 323 ps, which left a mean of 67 and 27 ps on the lagging side against a sigma of 6 to 9 ps. The leading side was 3.7 and 6.9 ps narrower still: the reset gate waited on up, which rises 3.5 to 4.7 ps after dn under the pump's larger up steering gate, and on a lead the reference edge is the later one. With the reset gate on the flops' own nodes and its delay from gate loads (see "Pump, detector and bias"), the pulse ends about 160 ps after the later edge at ss and the two sides agree within 2.3 ps: mean − 3σ is 103 to 136 ps and mean + 3σ at most 182.5 ps at the three corners and the four crossings.

## Controller

- **Watchdog too slow** (logic bench, `reference_stopped_low`). Four quiet samples behind a two-flop falling-edge synchroniser fired 5.5 to 6.1 feedback cycles after the first missing reference edge, and the held output moved 1.9%. The second synchroniser stage now takes the rising edge and the watchdog fires on the second quiet sample, 3.3 cycles after the missing edge.
- **Phase window blind to a leading feedback edge** (logic bench, `drift_small_error_high_from_release`). A leading feedback edge's down pulse ends a reset time after the reference edge, before ref_late samples it, so a loop 0.25% fast qualified lock. The PFD outputs are now sampled on both edges of ref_late.
- **Phase window open to a leading feedback edge up to 7/16 of a cycle** (logic bench, `drift_0.1_percent_high_from_release`). Sampled on both edges of ref_late, the window caught a leading edge only when the falling sample found pfd_dn still high, beyond 7/16 of a cycle. A loop 0.1% high (4 ps a cycle at 250 MHz) stayed clean for both 128-cycle windows and showed lock 2442 cycles after reset release, and 0.1% low at 2312. The PFD outputs are now sampled on the rising edges of ref_late and of fb_late, fb_clk through a matched lock_delay cell, so the window is the delay less the reset pulse on each side. Both samples reach ref_clk through one two-bit synchroniser, so a lead miss arrives with the lag sample of its reference edge or one edge earlier. The falling ref_late sample is gone: the two rising samples catch all that it did. Neither 0.1% case shows lock now.
- **Calibration failed between bands at ss with the passives at 0.8** (`vco` bench at that crossing, `calibration_gap` 33.5 MHz on 05fb10e). A band was taken only when its tap count cleared 256 by the guard, so adjacent bands had to overlap by (256 + g)/(256 − g), 3.2% at g = 4, between their taps. There Kvco between the taps is the lowest of any point (2.09 GHz/V) while the band step stays near 10%, and bands 9/10 and 10/11 overlap by 3.0 and 2.5%: targets of 3.770 to 3.776 and 4.117 to 4.143 GHz could end in CAL_ERROR 0x04, and the `model` bench, which calibrated only at 3.5, 4.0 and 4.5 GHz, never met one. Where neither band meets the guard the sequencer now takes the band whose count stands further from 256, if the target lies strictly between that band's taps, with no further count. BETWEEN_BANDS is left for a target outside both bands' taps. The `model` bench now sweeps each band over the span that calibration may settle in it, and measures every band whose tap count the decision reads: with only the landed band measured, a fitted band 11 that ran 4.6% low at its upper tap sent 4.5 GHz to band 12 as the nearer band, where the measured band 11 meets its guard (`model` bench at that crossing).
- **code_manual skipped the trim.** Setting it during calibration bypassed the trim search and left cp_trim at its reset value. The sequencer now always passes through the 32-cycle return.
- **Feedback-stop loss at its limit** (logic bench, `feedback_stopped`). An extra register in the count sampler put the loss at 5 cycles; without it, 4.
- **Self-test lost after an abort** (logic bench, `self_test_aborted_by_code_manual`). The automatic start was disarmed when the test launched, so a test aborted by code_manual never ran again. It is now disarmed only when a self-test completes.
- **Gray crossing untimed in the flow.** OpenSTA drops a `set_max_delay` between clocks in different asynchronous groups, so the Gray count's crossing reported no path. ref_clk and fb_clk now share a group, each other crossing between them is a named false path, and ref_late has a group of its own.
- **The flow ran 21 minutes on one thread**, 16 of them in detailed routing. Two threads and a placement density of 0.45 (from 0.60) bring it to about 14 minutes.
- **The logic bench ran 4 minutes in one simulation**, and its planted fault reruns it alone after every other check. Its scenarios share nothing, so they run as four simulations side by side, each with its own build and every fourth scenario; the bench takes 1.3 minutes and gives the same verdicts.

## Noise estimate

- **Kick shifts read wrong against one fitted period** (`oscillator_noise`, tt, 4 GHz). The free-running frequency creeps by about 0.15% over the 36 ns of kicks, and the per-kick steps absorbed the creep. Each kicked run is now compared edge for edge with a twin that carries the same kick sources at zero charge; the scatter about the fitted ISF fell to 0.5 to 5 fs.
- **The kick sources moved the phase at zero charge** by 0.01 to 0.025 ps each at a 5 ps step, so both runs carry them.
- **A 74° gap in the folded kick phases** when the kicks were planned from a short first run, for the same creep. Each kick's node is now picked from the twin's measured node phases, and the largest gap is about 20°.
- **Kvco off by 2% from a centred difference** over the creeping run. It is taken from three equally spaced windows, which cancels a linear creep.
- **`.noise` stopped with "ac input not found"** until the input source carried `ac 1`.
- **No static switching point for the PFD and divider.** The PFD's DC transfer from ref_clk to up snaps through its keeper, and the divider's operating point fails with i_tap at mid-rail, so `.noise` at a trip point covers the reference buffer alone.
- **Six pumps in one `.noise` deck found no operating point** (`model` bench, tt, CI run), though each converges alone. Each case has a deck of its own.

## Benches

- **A wire_scale given to signoff had no effect.** ngspice keeps the last `.param` of a name, and the decks included the globals, with wire_scale = 1, after the corner header. The globals now come first, and a test runs ngspice with a header at 0.5, 1 and 2.
- **Benches that start several simulations ran past their 30-minute limit** when the machine carried about three times as many simulations as cores (`iq` at wire_scale 2). The wire-load sweep runs one bench's three corners at a time on an otherwise quiet machine.
- **A mid-run change of a shared level file mixed two netlists** (`model` bench at wire_scale 2): the cells are copied into the run folder, but qvco.sp is included from the tree. Runs are made on a tree that does not change under them.
- **A band deck of the model bench exited 1 in one fault run and passed in the next.** The model bench measures several bands side by side in one folder, and every deck rewrote the folder's `.spiceinit` in place, so an ngspice that started at the wrong moment could read it empty and run without the BSIM-CMG models. `.spiceinit` is now written to a file of the thread's own and renamed over the old one, and it is left alone when its text is already right.
- **The settling run stalled at ss with every wire load doubled**, at 5 ps and again at the 2 ps retry, naming ref_in. The detector's reset pulse had grown to 260 ps, and its reset chain still switched about 510 ps after the feedback edge, 60 ps past the 450 ps pacing window, so the solver crossed it at the quiet step. The retry now also widens the window after a feedback edge to 700 ps. At ss with the wire doubled the run then stalls once at 5 ps and passes at 2 ps.
- **The model's lock-time run found no lock at ss with every wire load doubled.** The controller's bench put ref_late 1/16 of a period (250 ps) after the reference edge, shorter than the 264 ps reset pulse there, so the phase window never passed. The model bench now measures lock_delay at its corner (341 ps at ss with the wire doubled) and the bench takes ref_late from the fit; the controller's own scenarios keep the plan's 1/16.
- **Calibration found no band for 4.5 GHz at ss with every wire load doubled** (`model` bench, CAL_ERROR 0x4, target between bands). The table that calibration ran on carried the band fit's rows for the four fit bands (0, 5, 10 and 15) as well as for the bands it had not measured, and the fit put band 15 5% high at its lower tap (4.62 against 4.40 GHz measured), so band 15 failed its guard at 263 counts where its measurement gives 250 against the 252 allowed. The fit bands now keep their measured rows, and the fit is used only for the bands that are not measured.
