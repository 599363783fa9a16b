# Bench methods

How each bench measures, with the section tables that `doc/datasheet.py --benches doc/benches.md` writes from the bench logs of the CI run on a clean clone of 5350b09, the run of the README's results table. Each table sits between markers of its own, and the margin and coverage tables come from the wire-load sweep that they name; a figure in the prose that comes from another run names it.

The plots are made by `doc/plots.py` from the settle run at tt, the vco runs and the noise run at tt of the CI run on a clean clone of a5d6d7b (schematic, and the model for the phase noise).

## Oscillator

The table is the `vco` bench's: 16 bands at five vtune points inside the control window (0.20 V to VDD − 0.20 V), each band in one transient, with the taps loaded by the divider and by the monitor's chopper and XOR, and each output by its four lanes and their next stage. Each vtune point is measured over three periods at 0.8 of the next band's frequency at that point (band 15 over 1 ns). On its own table the bench then runs calibration, as `model/calibration.py` has the controller's rules, for every target from 3.5 to 4.5 GHz on a 0.5 MHz grid at a sixteenth of it, with each count reading its floor or one more, and prints the width of the range that can end in CAL_ERROR (`calibration_gap`, a row of our own) and the least overlap of adjacent bands between their taps.

<!-- oscillator table begin: written by doc/datasheet.py, do not edit -->
| Corner | fmin (band 0) | fmax (band 15) | least overlap | band for 4 GHz | Kvco between the taps | inner segments against the secant | I to Q | qvco, bias and buffers |
|---|---|---|---|---|---|---|---|---|
| tt | 1.823 GHz | 7.802 GHz | 55.0% | 10 | 4.08 GHz/V | 0.98 / 1.02 | +90.17° | 7.62 mW |
| ss | 1.210 GHz | 5.096 GHz | 37.2% | 13 | 2.76 GHz/V | 1.01 / 0.99 | +90.39° | 5.46 mW |
| ff | 2.924 GHz | 11.597 GHz | 63.5% | 3 | 3.84 GHz/V | 1.01 / 0.99 | +90.06° | 11.04 mW |
<!-- oscillator table end -->

![Tuning curves](tuning_curves.png)

The ring sets most of the I/Q error, so every ring device, band capacitor and starving device is twice the size that the frequency alone needs (192-fin core and 64-fin coupling inverters, m = 1/3, and 1400-fin starving devices), and the output buffers' first stage has 100 fins a device. Every device carries junction areas and perimeters from its fin count (`spice/globals.sp`), which add about 17 fF at zero bias to each ring node. The band capacitors are 60 fF fixed and 23 fF units a node, which puts the top of band 15 at ss 13.2% above 4.5 GHz and the bottom of band 0 at ff 16.5% below 3.5 GHz. vco_bias has a second, rvt branch that turns on near VDD/3 and holds the slope between the trim taps within 2% of the tap secant.

The I/Q error over 30 mismatch seeds (`iq` bench, |mean| + 3σ, rising and falling output edges judged apart) is in the results table. Each seed runs one deck a frequency, started from the whole node state that the sample without mismatch reaches after 4 ns at that band and vtune, so the operating point takes a few Newton iterations instead of about a thousand. The first seed is also run from a 4 ns start, and the short wait (0.3 ns) holds only where it lies within half the bench's settling limit of that run; a point that then drifts by more than half the limit runs again with a 1 ns wait. Every one of the 20 seeded starts settled with I leading at 3.5, 4.0 and 4.5 GHz, at the reset start and in bands 0 and 15 at vtune = 0 V, at every corner (`starts` bench). The starts run on the ring alone, vco_bias and qvco, with 13 fF stand-ins for the output buffers' first stages on the stage-0 nodes, at the band and vtune that the whole output sample needs for each target.

## Divider

The divider must count from the lowest frequency of band 0 with vtune at 0 V to the highest of band 15 with vtune at VDD, which is over 11.6 GHz at ff. The `divider` bench (a design bench, outside CI) drives the taps through 50 Ω with real edges and fails on any output period that does not hold exactly 16 input edges, on too few edges, and on a power-up state that does not divide (six seeded states at 4 GHz). It ran on commit 61c8198, whose div16 is that of the run on 34bcf8c:

| Corner | ratio at 1.5 / 4 / 9 / 12.5 / 13 GHz | divider at 4 GHz | refbuf delay rise / fall | start states dividing | CPU minutes |
|---|---|---|---|---|---|
| tt | 16 / 16 / 16 / 16 / 16 | 7.4 µW | 18.9 / 20.6 ps | 6 of 6 | 3.0 |
| ss | 16 / 16 / 16 / 16 / 16 | 7.1 µW | 24.7 / 26.1 ps | 6 of 6 | 2.9 |
| ff | 16 / 16 / 16 / 16 / 16 | 8.1 µW | 14.9 / 16.8 ps | 6 of 6 | 3.0 |
| ff, 110 °C, 0.665 V | 16 / 16 / 16 / 16 / 16 | 6.8 µW | 17.2 / 18.8 ps | 6 of 6 | 2.8 |

Runs outside the bench (seed 5) found the count holding at ss up to 21 GHz (at 22 GHz div2 swings only 0.03 to 0.50 V and the second stage stops), and at ff, 110 °C, 0.665 V from 0.5 GHz, where leakage is worst, up to 24 GHz.

## Loop gain, calibration and the model

The pump gives (16 + code) × 1.25 µA at tt with a 6-bit trim, code 0 to 63 and 40 µA at code 16, from a k·VDD/R bias, so Icp·R1 does not move with res_scale. The specification names a 4-bit current trim. We depart from it because Kvco at the lock point follows res_scale against the transistors, so the loop gain that the trim must restore spans a ratio of about 3.4 over the corners and crossings (`model` bench with the 6-bit pump, controller description, "Gain trim"); sixteen codes over that span would step by 8% or more, against the 7% that the loop-gain budget allows, and the (16 + code) law keeps every step at 6.25% or less. The filter is R1 3.9 kΩ, C1 36 pF, C2 0.37 pF, R3 1.2 kΩ and C3 0.9 pF; C1 went from 30 to 36 pF for phase margin at ff. The controller counts fb_clk over 512 reference cycles at the VDD/3 and 2·VDD/3 taps and picks the code that holds (16 + code)·D at 16·TRIM_TARGET, where TRIM_TARGET is written for the reference (212 at 250 MHz); this holds Icp·Kvco whatever the reference. A band is accepted only when the target lies between its counts at the two taps, with a guard where adjacent bands overlap enough for one and as the nearer of the two where they do not.

The `model` bench measures the blocks at its own corner (bands 0, 5, 10, 15 at seven vtune points, then the bands whose tap counts decide calibration over that table until none is new, the pump's up and down currents against vtune at the codes used, the PFD reset and the divider delay), runs calibration in Python with the controller's rules, sweeps targets across the span that calibration may settle in the band chosen for 3.5 GHz at 218.75 MHz, 4.0 GHz at 250 MHz and 4.5 GHz at 281.25 MHz, and computes bandwidth and margin at each lock point with the local Kvco. It then runs `pll_ctrl` in Icarus around the fitted plant from reset to the lock flag. A lock point on a band that the bench did not measure directly fails the bench. The measuring code that it shares with the `noise` bench is `benches/corner_fit.py`; the two benches share no results.

The trim codes are of the 6-bit law, (16 + code) × 1.25 µA at tt, with TRIM_TARGET 212 at 250 MHz.

<!-- calibration table begin: written by doc/datasheet.py, do not edit -->
| Corner | bands at 3.5 / 4.0 / 4.5 GHz | trim codes | codes needed over the sweep | loop gain against design | bandwidth | margin | lock |
|---|---|---|---|---|---|---|---|
| tt | 8 / 9 / 11 | 18 / 15 / 9 | 9.1 to 18.5 | 0.89 to 1.11 | 6.95 to 8.72 MHz | 66.3° | 8.80 µs |
| ss | 12 / 13 / 14 | 30 / 27 / 27 | 25.7 to 31.2 | 0.92 to 1.09 | 7.26 to 8.82 MHz | 64.8° | 8.85 µs |
| ff | 0 / 3 / 5 | 17 / 12 / 9 | 8.6 to 17.9 | 0.88 to 1.14 | 7.17 to 9.10 MHz | 63.2° | 8.61 µs |
<!-- calibration table end -->

The band fit (1/f linear in the switched capacitance, from bands 0, 5, 10 and 15) is about 5% off in frequency and −12% in slope at tt (`vco_fit_error_pct` and `vco_fit_kvco_error_pct` in the bench's log), so the lock points use directly measured bands only.

## Noise and spur

ngspice's devices are silent in transient, so the random jitter is an estimate from simulated sensitivities and device noise, and it says so. The `noise` bench makes it at every corner, at the lock point that calibration chooses for 3.5 GHz at 218.75 MHz, 4.0 GHz at 250 MHz and 4.5 GHz at 281.25 MHz, and `jitter_ps` is the worst of the three, integrated from 10 kHz to 100 MHz. It measures its own bands, pump currents at calibration's codes, reset pulse and divider delay, as the `model` bench does for the loop, and each ring and spur run keeps a step ladder of its own, so that no figure depends on which thread ran first.

- **Ring nodes** (`benches/oscillator_noise.py`). The ring alone (vco_bias and qvco with the buffer stand-ins) runs at the lock point's band and vtune with 36 charge kicks of 2% of q_max spread over the twelve ring nodes, two to six a node, against a twin run that carries the same sources at zero charge. Each kick's shift of the common I/Q edge, folded onto its node's own phase, gives one impulse sensitivity function for every node by symmetry, and the scatter about its fitted Fourier series checks that symmetry. `.noise` at 16 instants of one cycle, with every ring node and rail held at its instantaneous voltage, gives each device's noise current into its node. White noise goes through the rms of h·α, flicker through its DC part, device by device.
- **vco_bias and the starving devices** are referred to vtune by `.noise` with the rails held, and go through the local Kvco.
- **Pump**: `.noise` of the pump into vcp held at the lock vtune, with both currents on and both off, weighted by the reset pulse's share of the cycle. The flicker part is weighted the same way, which reads high.
- **Filter**: 4kTR of R1 and R3 through the filter to vtune.
- **Reference side**: refbuf's edge jitter from `.noise` at its trip point over the slope of its output edge, and the PFD's and divider's from kT/C at every switching node of their edge paths over the node's slope (their DC transfers have no static trip point for `.noise`).

Each source is shaped by the sampled loop at the lock point (oscillator sources by 1 − H, reference-side sources by N·H, the pump through 2π/Icp). The ASAP7 model cards carry no noise parameters, so the flicker noise is BSIM-CMG's default; the bench also prints the jitter with the flicker raised tenfold (`jitter_flicker10_ps`), which no row judges. The reference spur comes from the detector and pump with the filter in lock (refbuf, pfd, cp, bias, lpf as transistors, reference and feedback through 50 Ω), as the fundamental of the vtune ripple at fref through the local Kvco.

<!-- noise table begin: written by doc/datasheet.py, do not edit -->
| Corner | worst of 3.5 / 4.0 / 4.5 GHz | ring nodes | vco_bias and starving | pump | filter | reference side | flicker raised tenfold | spur | L(1 MHz), free-running at 4 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.92 ps (1.78 / 1.65 / 1.92) | 0.58 ps | 1.52 ps | 0.58 ps | 0.82 ps | 0.11 ps | 2.64 ps | −69.4 dBc | −85.9 dBc/Hz |
| ss | 1.87 ps (1.87 / 1.71 / 1.52) | 0.83 ps | 1.36 ps | 0.58 ps | 0.76 ps | 0.27 ps | 2.55 ps | −71.3 dBc | −86.1 dBc/Hz |
| ff | 1.50 ps (1.43 / 1.50 / 1.50) | 0.40 ps | 1.17 ps | 0.50 ps | 0.67 ps | 0.15 ps | 1.99 ps | −65.8 dBc | −86.5 dBc/Hz |
<!-- noise table end -->

The parts are each source's jitter alone at the worst target. vco_bias and the starving devices are the largest source at every corner, about four times the plan's 0.4 ps share, and most of it is the mirror diodes' noise carried into the starving current by the 29:1 mirror; the ring nodes alone give −94.3 dBc/Hz at 1 MHz at tt (`l_1mhz_ring_dbc`). Filtering the bias lines or longer mirror devices would bring it down, at a cost in the tuning path's bandwidth or in headroom, and was not done. Edge jitter on the reference side is 276, 134 and 209 fs per edge at tt for refbuf, the detector and the divider (`refbuf_edge_fs`, `pfd_edge_fs`, `divider_edge_fs`). The pump part weights the flicker noise by the reset pulse's share of the cycle, which reads high.

![Phase noise by source](phase_noise.png)

## Closed loop

The closed loop runs in two forms in CI, because the whole transistor loop takes 23 CPU minutes at tt on an idle machine and about twice that beside other jobs.

- `settle`: refbuf, pfd, cp, bias, lpf and ladder as transistors, with the reference through 50 Ω, and the oscillator and divider as B-sources fitted at the corner to the bench's own transistor measurement of the chosen band (frequency against vtune through vco_bias, ring-to-fb_clk delay). It starts from the calibrated preset with a 250 ps phase error, runs 520 ns, and judges the lock rows on the last 20 reference cycles. The detector and pump's gain in the model is the charge per cycle against offset, measured by the bench at its own lock point and code (`pump_gain_ratio` in its log). The sampled model runs the same step with the bench's own fits. For that comparison the feedback edges are timed against the reference source's grid, the buffered reference edges' mean place on a grid of the reference period, because the buffered edge wanders by up to 1 ps a cycle with the solver's steps; the run is judged about its static offset, the mean of its last 20 cycles less the model's mean there, and the same comparison on the run cut by 15 cycles gives `settling_run_length`. The run paces its step: 5 ps (3 ps at ff) in windows around every reference edge, feedback edge and the hold release, and up to 100 ps between them; the bench fails if an edge falls less than 50 ps inside a window (`window_clearance_ps` in its log).
- `loop`: every block as transistors, the monitor running and the lane loads on the outputs, two ten-cycle runs started in lock with the reference at +60 ps and −60 ps from the feedback edge, side by side, at 3 ps at tt, 5 ps at ss and 2.5 ps at ff. Each is the coarsest step that runs through at its corner: every coarser one stalls, at tt on the start at 45 ps and at ff on the hold release or a few ns later, and a stalled attempt costs a rerun.

<!-- closed_loop table begin: written by doc/datasheet.py, do not edit -->
| Corner | band, vtune, trim | settled phase | static offset | frequency error | overshoot, settling (transistors) | overshoot, settling (model) | count error | correction (model) | power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 0.410 V, 15 | 1.22 ps | 1.90 ps | 18.0 ppm | 14.5%, 248 ns | 13.9%, 241 ns | 0 | 51.2 ps (53.1) | 8.49 mW |
| ss | 13, 0.384 V, 27 | 1.16 ps | 2.20 ps | 18.7 ppm | 12.1%, 265 ns | 11.8%, 266 ns | 0 | 48.8 ps (50.2) | 6.03 mW |
| ff | 3, 0.368 V, 12 | 0.71 ps | 1.20 ps | 5.6 ppm | 18.0%, 205 ns | 17.5%, 199 ns | 0 | 54.9 ps (56.7) | 11.34 mW |
<!-- closed_loop table end -->

Settling is taken to 5% of the step, the model's about zero and the run's about its static offset. The idle force node is held at a buffered copy of vcp, which removed its leakage into vcp (`ladder` bench). The static offset is 1.2 to 2.2 ps at every corner, against the 10 ps stretch row; it was 11.5 and 16.7 ps at tt and ss in the run on 34bcf8c, before the reset delay was built from gate loads and the pump's charge at zero offset balanced (design notes, "Pump, detector and bias"). The transistor run overshoots and settles within 4% of the model at every corner, with the model's gain from the bench's pulsed measurement.

The whole transistor loop (`make loop-full`, outside CI) and its comparison with the model on the same step are in [the whole-loop note](loop_full.md).

![Lock transient](lock_transient.png)

## Monitor

The monitor reads the I/Q error from the I and Q taps: a chopper that reaches each XOR port from each tap through one slvt transmission gate (port swap, Q inversion, and `mon_test`, which puts I, qp or qn on both XOR inputs), a rail-to-rail CMOS XOR with buffered ports, an slvt core and two inverters to the average, a two-pole RC average, and a StrongARM comparator with an input swap against the ladder's fine window (codes 0 to 31 span 70° to 108.75° of XOR duty). The controller searches the ladder in each of the four chop states and both swap states and reports MONITOR in 0.3125° steps.

The `monitor` bench runs at every corner with mismatch on every device, 10 seeds, and skews of −10, −5, 0, +5 and +10° at 4 GHz. I and Q come from real edges through 50 Ω into copies of the output buffer's 8-fin tap drivers, with the divider's input load on the p taps. The ladder, bias and filter are the real cells, every controller pin is driven through a 2-fin inverter, and vref_mon carries the 100 fF hold capacitor. Each chop state is a short run with the average preset near its settled value; each decision is one clocked run, stepped one code at a time from the expected code until the decision changes, in each swap state, and the controller's arithmetic gives the reading. The reference is the I-to-Q phase measured from the waveforms at the monitor's pins.

A decision run costs about 0.3 to 0.5 s of CPU, against 2.5 s before:
- The first decision run of a chop state solves its operating point by source stepping. Every later one starts Newton from the last run's operating point, with the code and swap logic nodes moved to their new levels, and converges in 7 to 10 iterations; from the old point alone Newton failed.
- The comparator is clocked 0.1 ns into the run, its clock stays high for 1 ns, and it is read 0.11 ns after the clock; where its two outputs have not split by then, the run goes on to 0.15 and 0.3 ns, and the later read holds for the rest of the reading. A decision still open at 0.3 ns, which happens near the threshold at ss, is read once more at 0.9 ns, for that decision alone. The bench's clock used to fall 0.2 ns after its edge, before the last read, which therefore could never succeed.
- The bench fails when the average is more than 0.1 code from its settled value at the clock, when vref_mon has moved more than 0.1 code from its operating point by the clock, or when the comparator's outputs have not split by the last read.
- At ff one decision run early in nearly every reading stalls at 4 ps at node gip. The first reading runs alone, and every other reading starts at the step and read time where the first one ended, so the figures do not depend on thread timing.

<!-- monitor table begin: written by doc/datasheet.py, do not edit -->
| Corner | error_deg, worst skew | per skew −10 / −5 / 0 / +5 / +10° | XOR duty gain error | largest chop spread | vref_mon full-window step | self-test healthy / stuck | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 0.81° at −5° | 0.60 / 0.81 / 0.64 / 0.76 / 0.68 | 0.56% | 10 half codes | 34.1 ns | code 0, pass / code 2, fail | 15.0 |
| ss | 0.80° at −10° | 0.80 / 0.66 / 0.66 / 0.73 / 0.59 | 1.16% | 16 half codes | 50.1 ns | code 0, pass / code 2, fail | 17.3 |
| ff | 0.84° at +5° | 0.60 / 0.75 / 0.77 / 0.84 / 0.74 | 0.35% | 6 half codes | 18.7 ns | code 0, pass / code 2, fail | 15.1 |
<!-- monitor table end -->

The mean error over the seeds is −0.15 to +0.04° at every skew and corner, and the bench makes 842 to 874 decision runs a corner.

With junction capacitance on every device, the monitor read 3.37° at ss (XOR duty gain error 7.9%, σ up to 0.74°): the chopper's series switches left the XOR's ports with slow tails and their mismatch unchopped, and the XNOR core could not settle between an I and a Q edge. Each tap now reaches each XOR port through one slvt transmission gate, each port drives a buffer, the core is slvt and a chain of inverters drives the average (design notes, "Monitor"). Before the junctions, in the CI run on 4a5ed25, it read 1.04, 1.72 and 1.13°.

- The XOR's duty gain error is 0.56, 1.16 and 0.35% at tt, ss and ff (monitor table).
- vref_mon takes longer than the controller's 12-cycle wait for a full-window step at ss; the steps that decide a reading settle within it (design notes, "Monitor").
- The same bench runs the controller's self-test rule on transistors: the ends in chop state 0, code 0 under mon_test with I, qp and qn on both XOR inputs in turn, each in both swap states, and the reading's window and agreement checks. Only these self-test runs take the mon_test states, not the 50 readings. On the healthy monitor (seed 1, skews −10, 0 and +10°) the fault code is 0 at every corner. In copies of the netlist at 0° of skew it is 2 (XOR inputs) with the XOR's port_a tied to vss, 7 with the comparator stuck at one, and 2 with the switch from qp to port_a stuck open, which only the qp state sees, at tt, ss and ff. The largest healthy chop spread over all seeds and skews is 10 half codes at tt, 16 at ss and 6 at ff, within the self-test's limit of 24 (controller description, "Monitor self-test").

## Controller

The logic bench (`benches/logic.py`, cocotb on Icarus) closes the controller's loops around the model's plant in 107 scenarios: every start band, targets high and low in a band step and at the tap guard, bands that overlap between their taps by less than two guards (tuning compressed to 0.45) and a guard wider than the overlap, calibration that can't succeed above band 15, below band 0 and in a gap between two bands' taps, both reference ends, the reference stopped high and low and restored, resets during calibration, slips of 1 and 2 counts a window, a loop drifted 0.4% out of range, a loop 0.1% high and 0.1% low at its first acquisition, register writes in lock, monitor readings, and the self-test on a healthy monitor at 80, 90 and 100°, with an XOR input stuck, a Q chopper switch (qp or qn to port_a) open, the comparator's output stuck at 0 and at 1, a phase outside the window, chop spreads of 6, 8 and 10 half codes, and its aborts. Its reset test counts X and Z on every output with fb_clk running and stopped. The scenario list with pass conditions is written to `scenarios.md` in the bench's run folder.

`pll_ctrl` goes through the kit's stock OpenROAD flow by one script, `benches/flow.py`, with `flow/config.mk`, `flow/pll_ctrl.sdc` and `flow/post_cts.tcl`; `flow/README.md` gives the constraints and settings, and the flow's own `make lvs`, which fails as installed, is not used. Synthesis maps at the slow corner, timing repair sees the slow and fast corners, and the core is 40% utilised, with one free site beside each cell in detailed placement, which cuts the routers' pin access from about 45 to 14 CPU seconds. The detailed router stops after 20 iterations (the stock flow allows 64; our runs are clean after three to six), and make stops at the final report, without the GDS merge or the IR drop analysis that no row reads. Idle OpenMP threads sleep: spinning, they starved the working threads on a loaded machine, and global placement took 33 s on four threads against 4 s on one. ref_clk is constrained at 281.25 MHz, fb_clk at 800 MHz (above the 725 MHz that band 15 gives over 16 at the top of the control window at ff (11.6 GHz); the divider itself is checked to 13 GHz) and ref_late and fb_late as clocks of their own. The Gray count's crossing is held to one fb_clk period, the other crossings are false paths, and a 5% derate applies. In the flow bench of the CI run on 5350b09, with the sequencer's nearer-band step, the routed block has 3261 cells in 401.5 µm² of standard cells and no routing or antenna violation (3141 cells and 384.7 µm² on 52c4507, before that step). OpenSTA on the routed netlist with the flow's extracted parasitics, one corner at a time, gives a worst slack of 0.044 ns at the slow corner (setup 0.460 ns, hold 0.044 ns) and 0.019 ns at the fast corner (setup 0.552 ns, hold 0.019 ns). The flow's power report gives 0.332 mW at the slow corner with OpenSTA's default switching activity, against the plan's 2 mW. The flow took 3.9 minutes and 7.6 CPU minutes on four threads there, at a load of 4 to 8, against 6.9 and 12.4 before these settings on the same machine.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project; its first lines say that it is a deliberate test bug. A fault reruns its row at every corner. All four were caught in the CI run on a5d6d7b (faults 4 of 4 in 323 s, SIGNOFF PASS), with the figures below.

| Patch | Slip | Caught by |
|---|---|---|
| `lock_phase_window.patch` | the lock detector ignores its phase window | `logic_bench`: 6 failed cases, `drift_out_of_range` and both first-acquisition cases 0.1% off frequency among them |
| `coupling_crossed.patch` | the coupling crossing on ring A's side instead of ring B's, so the mode with Q leading grows | `i_leads_q`: 0 of 20 starts at tt, ss and ff |
| `trim_legs_reversed.patch` | the pump's six trim legs weighted from the wrong end (bit 0 carries 32 units) | `bandwidth_high`, because calibration picks its codes from counts and the current at the chosen code comes out wrong: 14.8 to 22.1 MHz, over 11 MHz at all three corners |
| `feedback_period_in_ns.patch` | the fb_clk period written in ns (1.25) in the ps SDC, so fb_clk is constrained at 800 GHz | `flow_slack_slow`: −0.668 ns at the slow corner, routing still clean |

## Margins and wire loads

On ASAP7 nothing analog is drawn, so doubled wire loads stand in for layout. `make wireload` runs every row bench at every corner with `signoff sim --at wire_scale=2`, and the `vco` bench at the four crossings (see "Crossings" in the README) with the wire doubled, and `doc/wire_loads.py` writes `doc/wire_loads.md` with each row's figure and margin at wire_scale 1 (a CI run, named there) and 2, and the change, and, with `--benches doc/benches.md`, the two tables below. The margin to a max limit is (limit − figure)/limit and to a min limit (figure − limit)/limit. The sweep ran in a clone of the repository, so that the tree did not change under it. Its `vco`, `iq`, `starts`, `settle` and `loop` runs are of commit 2359e25, before the monitor's chopper and XOR were redesigned at 34bcf8c; the redesign changed the load on the taps (each tap now meets two 4-fin slvt switches where it met one 4-fin lvt switch), which the output buffers' tap drivers carry, and it moved `iq_phase_error` at wire_scale 1 by under 0.001°. The `model` and `noise` runs are of 4e861af, which only adds the band-table fix to 2359e25. The sweep predates the `calibration_gap` row, which it does not show.

<!-- margins table begin: written by doc/wire_loads.py, do not edit -->
Margins at wire_scale 1 (build/ci_34bcf8c/values.csv, commit 34bcf8c) and 2 (`make wireload` under build/wireload, commits 2359e25 (vco), 2359e25 (iq), 2359e25 (starts), 34bcf8c (monitor), 4e861af (model), 4e861af (noise), 2359e25 (settle), 2359e25 (loop)).

| Row | Limit | tt ×1 | tt ×2 | ss ×1 | ss ×2 | ff ×1 | ff ×2 | Least at ×2 | Under 10% |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| coverage_low | at most 3.5 GHz | 47.9% | 48.0% | 65.4% | 65.5% | 16.5% | 16.6% | 16.6% at ff |  |
| coverage_high | at least 4.5 GHz | 73.4% | 71.8% | 13.2% | 12.1% | 157.7% | 155.8% | 12.1% at ss |  |
| band_overlap | at least 15 % | 266.5% | 270.2% | 148.1% | 152.5% | 323.4% | 326.6% | 152.5% at ss |  |
| iq_phase_error | at most 2.5 deg | 34.1% | 36.8% | 22.8% | 24.9% | 47.1% | 48.9% | 24.9% at ss |  |
| i_leads_q | at least 20 starts | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% at tt | tt ×1, tt ×2, ss ×1, ss ×2, ff ×1, ff ×2 |
| monitor_error | at most 2 deg | 58.7% | 56.4% | 59.9% | 45.4% | 60.1% | 55.0% | 45.4% at ss |  |
| bandwidth_low | at least 5.5 MHz | 29.3% | 27.8% | 31.1% | 33.6% | 31.6% | 32.0% | 27.8% at tt |  |
| bandwidth_high | at most 11 MHz | 19.5% | 19.8% | 19.8% | 20.1% | 17.6% | 17.6% | 17.6% at ff |  |
| phase_margin | at least 55 deg | 20.5% | 20.4% | 17.9% | 17.8% | 15.1% | 15.0% | 15.0% at ff |  |
| lock_time | at most 12 us | 26.7% | 26.7% | 25.5% | 25.3% | 28.6% | 28.3% | 25.3% at ss |  |
| jitter | at most 3 ps | 35.5% | 32.9% | 34.7% | 34.3% | 50.0% | 49.9% | 32.9% at tt |  |
| lock_typical_phase | at most 5 ps | 69.2% | 67.5% | — | — | — | — | 67.5% at tt |  |
| lock_typical_frequency | at most 100 ppm | 59.4% | 59.7% | — | — | — | — | 59.7% at tt |  |
| lock_phase | at most 5 ps | 69.2% | 67.5% | 66.3% | 59.1% | 88.9% | 91.8% | 59.1% at ss |  |
| lock_frequency | at most 100 ppm | 59.4% | 59.7% | 56.3% | 47.9% | 91.6% | 92.4% | 47.9% at ss |  |
| lock_count | at most 0 cycles | 0 cycles | 0 cycles | 0 cycles | 0 cycles | 0 cycles | 0 cycles | 0 cycles at tt |  |
| lock_correction | at least 1 ps | 5077.2% | 5033.0% | 4823.9% | 4722.1% | 5511.1% | 5505.2% | 4722.1% at ss |  |
| model_overshoot | at most 20 % | 67.9% | 65.2% | 74.5% | 67.7% | 72.4% | 63.8% | 63.8% at ff |  |
| model_settling | at most 10 % | 55.4% | 48.8% | 32.1% | 21.5% | 60.3% | 57.8% | 21.5% at ss |  |
| power | at most 35 mW | 75.8% | 74.6% | — | — | — | — | 74.6% at tt |  |
| logic_bench | at most 0 cases | 0 cases | not run | — | — | — | — |  |  |
| logic_reset | at most 0 outputs | 0 outputs | not run | — | — | — | — |  |  |
| flow_routing | at most 0 violations | 0 violations | not run | — | — | — | — |  |  |
| flow_slack_slow | at least 0 ns | 0.046 ns | not run | — | — | — | — |  |  |
| flow_slack_fast | at least 0 ns | 0.0195 ns | not run | — | — | — | — |  |  |
<!-- margins table end -->

Coverage must keep 10% of margin at every corner and at every crossing with the wire doubled. Every device carries its junction capacitance, which adds about 17 fF at zero bias to each ring node, and the ring's fixed load is 60 fF against 72 fF before the junctions were in, so that band 15 at ss reaches 5.10 GHz again. The tightest points are the top of band 15 at ss and the bottom of band 0 at ff:

<!-- coverage table begin: written by doc/wire_loads.py, do not edit -->
Coverage at wire_scale 2 from the vco runs of `make wireload` under build/wireload, at the corners and at each crossing (commits 2359e25 (vco), 2359e25 (ss 0 °C), 4e861af (ff 110 °C 0.665 V), 4e861af (ss passives 0.8), 4e861af (ff passives 1.2)).

| Point | fmin (GHz) | fmax (GHz) | least overlap (%) | coverage_low margin | coverage_high margin | band_overlap margin | Under 10% or under the limit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.8196 | 7.7318 | 55.53 | 48.0% | 71.8% | 270.2% |  |
| ss | 1.2081 | 5.0452 | 37.881 | 65.5% | 12.1% | 152.5% |  |
| ff | 2.9199 | 11.509 | 63.99 | 16.6% | 155.8% | 326.6% |  |
| ss 0 °C | 1.1367 | 5.3176 | 50.946 | 67.5% | 18.2% | 239.6% |  |
| ff 110 °C 0.665 V | 2.6958 | 9.3654 | 40.747 | 23.0% | 108.1% | 171.6% |  |
| ss passives 0.8 | 1.9034 | 6.5626 | 19.919 | 45.6% | 45.8% | 32.8% |  |
| ff passives 1.2 | 1.6958 | 8.637 | 68.401 | 51.5% | 91.9% | 356.0% |  |
| Least |  |  |  | 16.6% at ff | 12.1% at ss | 32.8% at ss passives 0.8 |  |
<!-- coverage table end -->

Inside the trim taps, which is where calibration accepts a band, bands 14 and 15 at ss with the wire doubled overlap by 164 MHz (band 14 reaches 4.565 GHz at 2·VDD/3 and band 15 starts at 4.401 GHz at VDD/3), against the 140 MHz that the two guards of 4 counts take at 4.5 GHz, so 4.5 GHz at 281.25 MHz is accepted in band 15 with 2 counts to spare (`model` bench log, ss, wire_scale 2).
