# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in. Figures name the bench and corner that showed them; all come from the schematic.

## Pump, detector and bias

- **Up/down mismatch of ±16% at the window edges.** The pump's output resistance let the two currents drift apart with vcp, and a longer NMOS did not help (13% drift at 42 nm and at 84 nm). A replica branch held at vcp by its own amplifier now sets the down-source gate, and the mismatch is under 0.2% over the window at every corner (`pump` bench).
- **Replica amplifier out of range at vcp = VDD − 0.2 V.** An NMOS-input amplifier loses gain when its output sits below about vcp − 0.2 V. Down sources of rvt put that gate near 0.4 V.
- **Up current drifting 13% over the window at ss.** 84 nm up sources and 16-fin steering switches brought it to 7%, which is still above the ±3% line of the loop-gain budget (listed in the model's pending rows).
- **Forcing left 134 mV after 64 ns at ss.** At 0.665 V both devices of a mid-rail transmission gate have about 0.33 V of drive. The forcing switches in the filter grew from 24 fins (270 to 420 Ω each, found by the `ladder` bench) to 256-fin lvt and 192-fin slvt gates, about 45 Ω each.
- **cp_en leaked 60 nA of down current.** A 2-fin pull-up could not lift ibias against the 40 µA sink; 8 fins bring the disabled current to 1 to 30 nA.
- **Transient operating point failed at ff** with the PFD hold low at t = 0, because the PFD then has more than one DC solution. Every bench starts with the PFD held, as the controller does.
- **Timestep too small with reference and feedback edges 5 ps apart.** Gate-charge noise on the source currents failed the default 1 pA abstol. The pump and loop benches run with abstol = 1 nA.

## Ladder and force buffer

- **Force buffer latched to VDD.** The feedback went to the wrong side of the first stage, which with the inverting PMOS output stage made positive feedback. Feedback now goes to the mirror-side input.
- **Device budget.** A transmission-gate tree would take 124 transistors. The fine window stays below 0.45 V, so single NMOS switches keep at least 0.26 V of drive at ss, for 62.
- **Buffer input range.** An lvt NMOS pair left its tail no headroom at VDD/3 at ss, and a PMOS pair had the same problem at 2·VDD/3. A weak-inversion slvt pair with slvt loads keeps the tail and the pair in saturation from 0.22 to 0.49 V.

## Reference buffer and divider

- **Random start states would not converge** when an operating point was held at them, because the held voltages on the dynamic nodes conflict. The divider bench starts with `uic` from its storage nodes only, and the loop bench gives the divider's storage nodes a consistent state.
- **A 13 ps maximum step stalled trap** at the 50 Ω node of each tap driver. Every bench keeps the maximum step at 3 ps or less.
- **28 ps rise at ss** from a 4-fin refbuf output stage. 3-fin and 8-fin stages give 16 ps and 22 ps of delay at ss.

## Closed loop

- **Timestep too small at feedback edges in the transistor loop.** The stand-in controller clock pins in the loop deck had outputs with no capacitance of their own. With 0.15 fF of local wire on each, as every other local net has, the loop runs through.
- **A 5 ps maximum step fails at the first nanosecond** of the transistor loop, while 3 ps runs through, so the loop runs at 3 ps.
- **The operating point of the whole loop failed** at the divider's dynamic nodes. The loop deck sets them to one consistent divider state with `.ic`, and the ring nodes to a fixed start.
