# agoquadringpll

agoquadringpll is an integer-N charge-pump PLL that multiplies a 218.75 to 281.25 MHz reference by 16 and drives differential I and Q at 3.5 to 4.5 GHz into four lane buffers each, for a four-lane receiver. It is a pre-layout design on ASAP7 at 0.7 V. The oscillator is two identical three-stage differential inverter rings coupled as in the Rofougaran QVCO: ring A takes ring B directly and ring B takes ring A crossed, so I leads Q. Sixteen switched-capacitor bands set the coarse frequency and current starving tunes within a band. The controller `pll_ctrl` brings the loop up by itself: it picks the band by counting, trims the pump current to hold the loop gain, flags lock and loss of lock, and reads the I/Q error through an XOR monitor against a resistor ladder.

```
 ref_in ──► refbuf ──► ref_clk ─────────────────────────────────────────► pll_ctrl ◄── rst_n, register port
   (50 Ω source)          │ └──► lock_delay ──► ref_late ─────────────────►   │  band, cp_trim[4:0], cp_en, pfd_hold,
                          ▼                                                   │  force, ladder_code, trim_tap, vco_en, mon_*
                         pfd ──up/dn──► cp ──► lpf ──vtune──► vco_bias ──► qvco ──► outbuf ×2 ──► ip in qp qn
                          ▲  └── up, dn to pll_ctrl ▲ forcing                ring A (I)   │           (four lane buffers each)
                          │            bias   ladder ◄── codes              ring B (Q)   │
                          └──── fb_clk ◄── div16 ◄──── I tap (Q tap: equal dummy) ───────┤
                                                   monitor: chopper ─► XOR ─► RC average ─► StrongARM ◄── ladder ──► mon_out
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device; `doc/blocks.md` lists the ports and the wire-load and mismatch conventions. The controller is synthesisable SystemVerilog in `rtl/`, described in `doc/controller.md`. The loop model in `model/` is a sampled (per reference cycle) model of the loop, fitted at each corner to the block benches.

## Results

Every figure below comes from one run of CI on a clean clone of commit ed7f22c (`signoff run signoff/agoquadringpll.toml`, as `.ci/run` runs it), which ended SIGNOFF OPEN with every failed item on the pending list. The source column says whether a row is judged on the schematic (transistor benches) or on the model fitted to them, and which bench made it.

<!-- results begin: written by doc/datasheet.py, do not edit -->
| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| coverage_low | at most 3.5 GHz | 1.84 | 1.21 | 2.97 | schematic, `vco` | met |
| coverage_high | at least 4.5 GHz | 8.14 | 5.22 | 12.3 | schematic, `vco` | met |
| band_overlap | at least 15 % | 54.2 | 36.5 | 61.7 | schematic, `vco` | met |
| iq_phase_error | at most 2.5 deg | 1.67 | 1.95 | 1.42 | schematic, `iq` | met |
| i_leads_q | at least 20 starts | 20 | 20 | 20 | schematic, `starts` | met |
| monitor_error | at most 2 deg | no figure | no figure | no figure | schematic, `monitor` | not measured, pending: the monitor mismatch bench over skews of -10 to +10 deg is not built yet |
| bandwidth_low | at least 5.5 MHz | 7.05 | 7.17 | 7.08 | model, `model` | met |
| bandwidth_high | at most 11 MHz | 8.89 | 8.79 | 8.97 | model, `model` | met |
| phase_margin | at least 55 deg | 66.3 | 64.9 | 63.1 | model, `model` | met |
| lock_time | at most 12 us | 8.75 | 8.99 | 8.57 | model, with the controller RTL, `model` | met |
| jitter | at most 3 ps | 2.07 | 2.03 | 1.48 | model, noise estimate, `model` | met |
| jitter_stretch (stretch) | at most 2.5 ps | 2.07 | 2.03 | 1.48 | model, noise estimate, `model` | met (stretch) |
| reference_spur (stretch) | at most −35 dBc | −72.3 | −72.3 | −70.6 | model, with the detector and pump on the schematic, `model` | met (stretch) |
| lock_typical_phase | at most 5 ps | 1.35 |  |  | schematic, settling run, `settle` | met |
| lock_typical_frequency | at most 100 ppm | 32.0 |  |  | schematic, settling run, `settle` | met |
| lock_phase | at most 5 ps | 1.35 | 1.60 | 0.553 | schematic, settling run, `settle` | met |
| static_phase_offset (stretch) | at most 10 ps | 7.08 | 12.4 | 3.52 | schematic, settling run, `settle` | missed (stretch) |
| lock_frequency | at most 100 ppm | 32.0 | 40.9 | 3.41 | schematic, settling run, `settle` | met |
| lock_count | at most 0 cycles | 0 | 0 | 0 | schematic, `loop` | met |
| lock_correction | at least 1 ps | 53.2 | 51.3 | 56.3 | schematic, `loop` | met |
| model_overshoot | at most 20 % | 2.76 | 2.60 | 2.64 | model against the settling run, `settle` | met |
| model_settling | at most 10 % | 1.48 | 2.92 | 1.39 | model against the settling run, `settle` | met |
| power | at most 35 mW | 8.13 |  |  | schematic, `loop` | met |
| logic_bench | at most 0 cases | 0 |  |  | RTL, `logic` | met |
| logic_reset | at most 0 outputs | 0 |  |  | RTL, `logic` | met |
| flow_routing | at most 0 violations | no figure |  |  | routed netlist, `flow` | not measured, pending: the controller's OpenROAD flow script is not built yet |
| flow_slack_slow | at least 0 ns | no figure |  |  | routed netlist, `flow` | not measured, pending: the controller's OpenROAD flow script is not built yet |
| flow_slack_fast | at least 0 ns | no figure |  |  | routed netlist, `flow` | not measured, pending: the controller's OpenROAD flow script is not built yet |
<!-- results end -->

Power is judged at tt; the ss and ff figures in brackets are printed by the same bench. The three planted faults are caught in the same run (see "Planted faults").

## Oscillator

The figures are from the `vco` bench in the CI run above: 16 bands at five vtune points inside the control window (0.20 V to VDD − 0.20 V), each band in one transient, with the taps loaded by the divider and by the monitor's chopper and XOR, and each output by its four lanes and their next stage.

| Corner | fmin (band 0) | fmax (band 15) | least overlap | band for 4 GHz | Kvco between the taps | inner segments against the secant | I to Q | qvco, bias and buffers |
|---|---|---|---|---|---|---|---|---|
| tt | 1.838 GHz | 8.137 GHz | 54.2% | 9 | 3.81 GHz/V | 0.98 / 1.02 | +90.10° | 7.54 mW |
| ss | 1.213 GHz | 5.222 GHz | 36.5% | 13 | 2.86 GHz/V | 1.00 / 1.00 | +90.37° | 5.47 mW |
| ff | 2.972 GHz | 12.344 GHz | 61.7% | 3 | 3.94 GHz/V | 1.01 / 0.99 | +90.05° | 10.99 mW |

![Tuning curves](doc/tuning_curves.png)

The ring sets most of the I/Q error, so every ring device, band capacitor and starving device is twice the size that the frequency alone needs (192-fin core and 64-fin coupling inverters, m = 1/3, and 1400-fin starving devices), and the output buffers' first stage has 100 fins a device. The band capacitors are 72 fF fixed and 23 fF units a node, which puts the top of band 15 at ss 16.0% above 4.5 GHz and the bottom of band 0 at ff 15.1% below 3.5 GHz. vco_bias has a second, rvt branch that turns on near VDD/3 and holds the slope between the trim taps within 2% of the tap secant.

The I/Q error over 30 mismatch seeds (`iq` bench, |mean| + 3σ, rising and falling output edges judged apart) is 1.67° at tt, 1.95° at ss and 1.42° at ff against 2.5°. Every one of the 20 seeded starts settled with I leading at 3.5, 4.0 and 4.5 GHz, at the reset start and in bands 0 and 15 at vtune = 0 V, at every corner (`starts` bench). The starts run on the ring alone, vco_bias and qvco, with 13 fF stand-ins for the output buffers' first stages on the stage-0 nodes, at the band and vtune that the whole output sample needs for each target.

## Loop gain, calibration and the model

The pump gives (16 + code) × 1.6 µA at tt with a 5-bit trim, from a k·VDD/R bias, so Icp·R1 does not move with res_scale. The filter is R1 3.9 kΩ, C1 36 pF, C2 0.37 pF, R3 1.2 kΩ and C3 0.9 pF; C1 went from 30 to 36 pF for phase margin at ff. The controller counts fb_clk over 512 reference cycles at the VDD/3 and 2·VDD/3 taps and picks the code that holds (16 + code)·D at 16·TRIM_TARGET, where TRIM_TARGET is written for the reference (166 at 250 MHz); this holds Icp·Kvco whatever the reference. A band is accepted only when the target lies between its counts at the two taps, with a guard.

The `model` bench measures the blocks at its own corner (bands 0, 5, 10, 15 at seven vtune points, then the bands that calibration lands on over that table until none is new, the pump's up and down currents against vtune at the codes used, the PFD reset and the divider delay), runs calibration in Python with the controller's rules, sweeps targets across the band chosen for 3.5 GHz at 218.75 MHz, 4.0 GHz at 250 MHz and 4.5 GHz at 281.25 MHz, and computes bandwidth and margin at each lock point with the local Kvco. It then runs `pll_ctrl` in Icarus around the fitted plant from reset to the lock flag. All figures are from the CI run.

| Corner | bands at 3.5 / 4.0 / 4.5 GHz | trim codes | codes needed over the sweep | loop gain against design | bandwidth | margin | lock |
|---|---|---|---|---|---|---|---|
| tt | 8 / 9 / 11 | 10 / 8 / 3 | 2.7 to 10.1 | 0.90 to 1.12 | 7.05 to 8.89 MHz | 66.3° | 8.75 µs |
| ss | 12 / 13 / 14 | 19 / 17 / 16 | 15.8 to 19.9 | 0.91 to 1.09 | 7.17 to 8.79 MHz | 64.9° | 8.99 µs |
| ff | 0 / 2 / 4 | 9 / 7 / 4 | 3.9 to 9.2 | 0.87 to 1.12 | 7.08 to 8.97 MHz | 63.1° | 8.57 µs |

The band fit (1/f linear in the switched capacitance, from bands 0, 5, 10 and 15) is 4.9% off in frequency and −12% in slope at tt and 6.3% and −14% at ss on the wider capacitor ratio, so the lock points use directly measured bands only.

## Noise and spur

ngspice's devices are silent in transient, so the random jitter is an estimate from simulated sensitivities and device noise, and it says so. The `model` bench makes it at every corner, at the lock point that calibration chooses for 3.5 GHz at 218.75 MHz, 4.0 GHz at 250 MHz and 4.5 GHz at 281.25 MHz, and `jitter_ps` is the worst of the three, integrated from 10 kHz to 100 MHz.

- **Ring nodes** (`benches/oscillator_noise.py`). The ring alone (vco_bias and qvco with the buffer stand-ins) runs at the lock point's band and vtune with 36 charge kicks of 2% of q_max spread over the twelve ring nodes, two to six a node, against a twin run that carries the same sources at zero charge. Each kick's shift of the common I/Q edge, folded onto its node's own phase, gives one impulse sensitivity function for every node by symmetry, and the scatter about its fitted Fourier series checks that symmetry. `.noise` at 16 instants of one cycle, with every ring node and rail held at its instantaneous voltage, gives each device's noise current into its node. White noise goes through the rms of h·α, flicker through its DC part, device by device.
- **vco_bias and the starving devices** are referred to vtune by `.noise` with the rails held, and go through the local Kvco.
- **Pump**: `.noise` of the pump into vcp held at the lock vtune, with both currents on and both off, weighted by the reset pulse's share of the cycle. The flicker part is weighted the same way, which reads high.
- **Filter**: 4kTR of R1 and R3 through the filter to vtune.
- **Reference side**: refbuf's edge jitter from `.noise` at its trip point over the slope of its output edge, and the PFD's and divider's from kT/C at every switching node of their edge paths over the node's slope (their DC transfers have no static trip point for `.noise`).

Each source is shaped by the sampled loop at the lock point (oscillator sources by 1 − H, reference-side sources by N·H, the pump through 2π/Icp). The ASAP7 model cards carry no noise parameters, so the flicker noise is BSIM-CMG's default; the bench also prints the jitter with the flicker raised tenfold (`jitter_flicker10_ps`), which no row judges. The reference spur comes from the detector and pump with the filter in lock (refbuf, pfd, cp, bias, lpf as transistors, reference and feedback through 50 Ω), as the fundamental of the vtune ripple at fref through the local Kvco.

| Corner | worst of 3.5 / 4.0 / 4.5 GHz | ring nodes | vco_bias and starving | pump | filter | reference side | flicker raised tenfold | spur | L(1 MHz), free-running at 4 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.07 ps (1.89 / 1.73 / 2.07) | 0.60 ps | 1.67 ps | 0.66 ps | 0.83 ps | 0.09 ps | 2.85 ps | −72.3 dBc | −85.3 dBc/Hz |
| ss | 2.03 ps (2.03 / 1.85 / 1.68) | 0.85 ps | 1.48 ps | 0.76 ps | 0.77 ps | 0.23 ps | 2.80 ps | −72.3 dBc | −85.6 dBc/Hz |
| ff | 1.48 ps (1.48 / 1.37 / 1.38) | 0.38 ps | 1.16 ps | 0.47 ps | 0.68 ps | 0.14 ps | 1.96 ps | −70.6 dBc | −87.2 dBc/Hz |

The parts are each source's jitter alone at the worst target. vco_bias and the starving devices are the largest source at every corner, about four times the plan's 0.4 ps share, and most of it is the mirror diodes' noise carried into the starving current by the 29:1 mirror; the ring nodes alone give −94.3 dBc/Hz at 1 MHz at tt. Filtering the bias lines or longer mirror devices would bring it down, at a cost in the tuning path's bandwidth or in headroom, and was not done. Edge jitter on the reference side is 241, 119 and 173 fs per edge at tt for refbuf, the detector and the divider. The pump part weights the flicker noise by the reset pulse's share of the cycle, which reads high.

![Phase noise by source](doc/phase_noise.png)

## Closed loop

The closed loop runs in two forms in CI, because the whole transistor loop takes 42 to 51 CPU minutes at tt.

- `settle`: refbuf, pfd, cp, bias, lpf and ladder as transistors, with the reference through 50 Ω, and the oscillator and divider as B-sources fitted at the corner to the bench's own transistor measurement of the chosen band (frequency against vtune through vco_bias, ring-to-fb_clk delay). It starts from the calibrated preset with a 250 ps phase error, runs 420 ns, and judges the last 20 reference cycles. The sampled model runs the same step with the bench's own fits. The run paces its step: 5 ps (3 ps at ff) in windows around every reference edge, feedback edge and the hold release, and up to 100 ps between them; the bench fails if an edge falls less than 50 ps inside a window (the least clearance was 100 ps, at ss).
- `loop`: every block as transistors, the monitor running and the lane loads on the outputs, two ten-cycle runs started in lock with the reference at +60 ps and −60 ps from the feedback edge, side by side, at 5 ps steps at tt and ss and 3 ps at ff.

| Corner | band, vtune, trim | settled phase | static offset | frequency error | overshoot, settling (transistors) | overshoot, settling (model) | count error | correction (model) | power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 0.387 V, 7 | 1.35 ps | 7.08 ps | 32.0 ppm | 12.8%, 216 ns | 12.4%, 212 ns | 0 | 53.2 ps (53.4) | 8.13 mW |
| ss | 13, 0.355 V, 17 | 1.60 ps | 12.44 ps | 40.9 ppm | 9.4%, 192 ns | 9.1%, 187 ns | 0 | 51.3 ps (51.7) | 5.75 mW |
| ff | 2, 0.400 V, 7 | 0.55 ps | 3.52 ps | 3.4 ppm | 18.0%, 202 ns | 17.5%, 199 ns | 0 | 56.3 ps (56.6) | 11.69 mW |

Settling is taken to 5% of the step about each run's own final value. The idle force node is held at a buffered copy of vcp, which removed its leakage into vcp (`ladder` bench). The static offset that remains grows with the PFD's reset pulse (135, 222 and 86 ps at tt, ss and ff), and part of it is the R1·C1 tail still settling in the judged window; at ss it misses the 10 ps stretch row. The paced step adds 0.1 to 0.2 ps rms of cycle-to-cycle scatter to the edge offset.

The whole transistor loop (`make loop-full`, outside CI) was last run at tt before the ring and buffers were doubled, the trim went to five bits and C1 to 36 pF, with the 4-bit pump at code 4 (40 µA): 0.72 ps settled phase, 6.42 ps static offset, 14.8 ppm, +90.00° I to Q, 4.47 mW, 42.3 CPU minutes. It has not been run on the present design.

![Lock transient](doc/lock_transient.png)

## Margins and wire loads

On ASAP7 nothing analog is drawn, so doubled wire loads stand in for layout. `make wireload` runs every row bench at every corner with `signoff sim --at wire_scale=2`, and `doc/wire_loads.py` writes `doc/wire_loads.md` with each row's figure and margin at wire_scale 1 (the CI run above) and 2, and the change. The margin to a max limit is (limit − figure)/limit and to a min limit (figure − limit)/limit.

Margins at wire_scale 1 (CI run of ed7f22c) and 2 (`make wireload` on the same circuits, the vco, starts, settle and loop benches from commit 7489aba and iq and model from ed7f22c), from `doc/wire_loads.py --margins`:

| Row | Limit | tt ×1 | tt ×2 | ss ×1 | ss ×2 | ff ×1 | ff ×2 | Least at ×2 | Under 10% |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| coverage_low | at most 3.5 GHz | 47.5% | 47.6% | 65.3% | 65.4% | 15.1% | 15.2% | 15.2% at ff |  |
| coverage_high | at least 4.5 GHz | 80.8% | 79.1% | 16.0% | 14.9% | 174.3% | 170.9% | 14.9% at ss |  |
| band_overlap | at least 15 % | 261.1% | 265.1% | 143.2% | 147.6% | 311.6% | 315.9% | 147.6% at ss |  |
| iq_phase_error | at most 2.5 deg | 33.3% | 33.6% | 22.0% | 23.4% | 43.0% | 45.8% | 23.4% at ss |  |
| i_leads_q | at least 20 starts | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% at tt | tt ×1, tt ×2, ss ×1, ss ×2, ff ×1, ff ×2 |
| monitor_error | at most 2 deg | not built | not built | not built | not built | not built | not built |  |  |
| bandwidth_low | at least 5.5 MHz | 28.1% | 27.0% | 30.4% | failed [1] | 28.7% | 32.6% | failed at ss |  |
| bandwidth_high | at most 11 MHz | 19.2% | 19.6% | 20.1% | failed [1] | 18.5% | 17.1% | failed at ss |  |
| phase_margin | at least 55 deg | 20.5% | 20.5% | 18.0% | failed [1] | 14.8% | 15.3% | failed at ss |  |
| lock_time | at most 12 us | 27.1% | 26.8% | 25.1% | failed [1] | 28.5% | 28.3% | failed at ss |  |
| jitter | at most 3 ps | 31.1% | 31.3% | 32.2% | failed [1] | 50.6% | 47.5% | failed at ss |  |
| lock_typical_phase | at most 5 ps | 72.9% | 71.5% | — | — | — | — | 71.5% at tt |  |
| lock_typical_frequency | at most 100 ppm | 68.0% | 69.3% | — | — | — | — | 69.3% at tt |  |
| lock_phase | at most 5 ps | 72.9% | 71.5% | 68.0% | failed [2] | 88.9% | 91.2% | failed at ss |  |
| lock_frequency | at most 100 ppm | 68.0% | 69.3% | 59.1% | failed [2] | 96.6% | 91.4% | failed at ss |  |
| lock_count | at most 0 cycles | 0 cycles | 0 cycles | 0 cycles | 0 cycles | 0 cycles | 0 cycles | 0 cycles at tt |  |
| lock_correction | at least 1 ps | 5217.9% | 5262.2% | 5034.4% | 4971.9% | 5525.1% | 5487.2% | 4971.9% at ss |  |
| model_overshoot | at most 20 % | 86.2% | 80.4% | 87.0% | failed [2] | 86.8% | 83.4% | failed at ss |  |
| model_settling | at most 10 % | 85.2% | 74.3% | 70.8% | failed [2] | 86.1% | 80.1% | failed at ss |  |
| power | at most 35 mW | 76.8% | 75.5% | — | — | — | — | 75.5% at tt |  |
| logic_bench | at most 0 cases | 0 cases | not run | — | — | — | — |  |  |
| logic_reset | at most 0 outputs | 0 outputs | not run | — | — | — | — |  |  |
| flow_routing | at most 0 violations | not built | not built | — | — | — | — |  |  |
| flow_slack_slow | at least 0 ns | not built | not built | — | — | — | — |  |  |
| flow_slack_fast | at least 0 ns | not built | not built | — | — | — | — |  |  |

- [1] model at ss: error: the lock-time run exited 1; see /work/main/build/wireload/model/spec/model/ss_wire_scale_2.0/lock_time.log
- [2] settle at ss: error: ngspice exited 1 on /work/main/build/wireload/settle/spec/settle/ss_wire_scale_2.0/settle/settle.sp; see /work/main/build/wireload/settle/spec/settle/ss_wire_scale_2.0/settle/settle.log

Three margins were under 10% before this work: coverage_high at ss (7.6%, 5.6% with the wire doubled), coverage_low at ff (8.9%) and iq_phase_error at ss (0.4%, and 2.93° against 2.5° with the wire doubled). phase_margin at ff stood at 9.1%. We widened each where nothing else eased:
- a wider band-capacitor ratio (72 fF fixed, 23 fF units), which costs band overlap at ss (37.8% to 36.5%);
- the ring, its band capacitors and starving devices at twice their size, and the buffers' first stage at 100 fins, which cost 3.4 mW at tt (the oscillator with bias and buffers draws 7.5 mW against 4.2) and twice the fins and capacitance of the oscillator;
- 64n/80p output drivers, so the lanes swing rail to rail with their wire doubled;
- C1 of 36 pF instead of 30 pF, which costs 0.3 MHz of bandwidth and 20% more filter capacitance.

With every wire load doubled each margin moves by 11 points at most (model_settling at tt, still 74% inside its row), and iq_phase_error at ss now improves (1.95 to 1.91°) where it rose from 2.49 to 2.93° before the output drivers were doubled. Two benches did not finish at ss in the sweep, [1] and [2] above. Both are mended, and both reran at ss with wire_scale 2 on commit db450ca (`signoff sim ... --corner ss --at wire_scale=2`); `doc/wire_loads.md` still records the sweep as it ran.
- `model`: the lock-time run found no lock, because its plant put ref_late 1/16 of the period (250 ps) after the reference edge, shorter than the 264 ps reset pulse. The model bench now measures lock_delay at its corner and the lock-time run takes it from the fit. Rerun: lock_delay 341 ps, lock in 8.90 µs, bandwidth 7.33 to 8.77 MHz, margin 64.8°, jitter 2.04 ps, spur −69.0 dBc.
- `settle`: the settling run stalled at 5 ps and again at the 2 ps retry, naming ref_in, because the detector's reset chain switched after the feedback window had closed. The retry now widens the window. Rerun: it stalls once at 5 ps and passes at 2 ps with 1.36 ps settled phase, 12.15 ps static offset (the stretch row misses, as at wire_scale 1), 34.9 ppm, and model errors of 3.9% in overshoot and 4.0% in settling.

## Crossings

Each block's shortest bench ran once, outside CI, at the four crossings that the specification's ranges allow, on the design of commit 7489aba (the circuits of the CI run above; the model bench then lacked the band search that now measures bands around a gap). lock_delay, divider and monitor_dc ran on commit 3c5cb21, and their cells have changed since only in comments. Figures are in the order ss 0 °C / ff 110 °C 0.665 V / ss with passives at 0.8 / ff with passives at 1.2.

| Crossing | Process | VDD | Temperature | res_scale, cap_scale |
|---|---|---|---|---|
| ss 0 °C | ss | 0.665 V | 0 °C | 1.2 |
| ff hot, low supply | ff | 0.665 V | 110 °C | 0.8 |
| ss, passives low | ss | 0.665 V | 110 °C | 0.8 |
| ff, passives high | ff | 0.735 V | 0 °C | 1.2 |

| Bench | Figures | Verdict |
|---|---|---|
| `vco` | fmin 1.141 / 2.746 / 1.942 / 1.702 GHz; fmax 5.506 / 10.044 / 7.118 / 8.882 GHz; least overlap 49.6 / 37.4 / 17.1 / 67.2%; Kvco between the taps 4.15 / 2.78 / 2.26 / 5.66 GHz/V | rows met; overlap 2.1 points above its limit with passives low (bands 14 and 15, above the output range) |
| `starts` | i_leads_q 20 of 20 in every set at every crossing | met |
| `outbuf` | least swing 0.679 / 0.680 / 0.679 / 0.751 V; slowest edge 16.2 / 8.4 / 13.3 / 9.9 ps; worst duty 47.32 / 47.76 / 47.64 / 46.46% | runs |
| divider end points | band 0 at vtune 0 V to band 15 at VDD: 1.101–5.857 / 2.583–10.492 / 1.879–7.337 / 1.601–9.521 GHz, ratio 16 at both ends and at 1.1 times the top | divides |
| `pump` | Icp at code 9 31.8 / 47.9 / 45.8 / 36.5 µA; law +0.7 / +1.6 / −4.5 / +4.5%; drift over the window 0.95 / 2.51 / **4.84** / 1.30% (line 3%); forcing error 1.85 / 0.01 / 0.14 / 0.41 mV (line 2 mV) | drift missed with passives low |
| `ladder` | forcing settles in 30.4 / 13.4 / 20.2 / 23.8 ns (limit 64 ns); vref_mon full step 74 / 20 / 33 / 27 ns; vcp leakage under 2.1 nA | runs |
| `lock_delay` | delay 281.5 / 248.5 / 300.7 / 220.6 ps; window left after the reset pulse 34.2 / 113.3 / 99.2 / 74.9 ps | runs |
| `monitor_dc` | worst XOR error over −10 to +10° 0.32 / 0.16 / 0.39 / 0.13°; no wrong comparator decision | runs |
| `model` | ss 0 °C: 7.05 to 9.08 MHz, 64.7°, 9.08 µs, jitter 2.27 ps, spur −72.1 dBc. ff hot: 7.10 to 8.72 MHz, 63.0°, 8.60 µs, 1.44 ps, −68.1 dBc. Passives low: codes 21.3 to 35.9 needed, every 3.5 GHz point above code 31. Passives high: codes −1.18 to 2.54 needed, every 4.5 GHz point below code 0 | rows met at the first two; **trim range missed** at the passives crossings |

Two failures are listed rather than mended:
- **Trim range at the passives crossings.** Kvco at the lock point moves with res_scale against the transistors, because vco_bias sets the ring's current through resistors against device thresholds, so the loop gain that the trim must restore spans (16 + code) from 14.8 to 51.9, a ratio of 3.5 against the 2.94 of the 5-bit law. With the code held at its end the loop still gives 6.82 to 8.37 MHz and 62.5° with passives low, and 7.07 to 9.97 MHz and 64.0° with passives high, inside the bandwidth and margin rows, but calibration raises cal_error and no lock time is measured. The mends are a 6-bit trim of (12 + code) units, or a vco_bias whose gain does not follow res_scale.
- **Pump drift of 4.84% with passives low** at code 31, where k·VDD/R gives 85 µA and the up source's top device keeps 54 mV at VDD − 0.2 V. A 1.5 times larger up side brings it to 2.73% but takes 12% of the detector's gain near zero offset at ff.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project; its first lines say that it is a deliberate test bug. A fault reruns its row at every corner. All three were caught in the CI run above.

| Patch | Slip | Caught by |
|---|---|---|
| `lock_phase_window.patch` | the lock detector ignores its phase window | `logic_bench`: 4 failed cases, `drift_out_of_range` among them |
| `coupling_crossed.patch` | the coupling crossing on ring A's side instead of ring B's, so the mode with Q leading grows | `i_leads_q`: 0 of 20 starts at tt, ss and ff |
| `trim_legs_reversed.patch` | the pump's five trim legs weighted from the wrong end (bit 0 carries 16 units) | `bandwidth_high`: 18.2 MHz at tt and over 11 MHz at two corners, because calibration picks its codes from counts and the current at the chosen code comes out wrong |

## Controller

`pll_ctrl` runs on ref_clk, with a small fb_clk domain for the Gray-coded feedback counter and the reference watchdog. From reset it forces the filter to mid-window, starts the ring, searches the band (four binary steps), accepts the nearest band whose tap counts bracket the target, trims the pump, and releases the loop with the pump enabled at least 100 ns before the PFD hold falls. Lock needs two 128-cycle windows with the count within ±1 and the PFD quiet on both edges of ref_late at every reference edge; after a loss it also needs 1024 slip-free cycles. The watchdog clears lock and holds the PFD within 4 feedback cycles of a lost reference. Yosys maps it to 1976 generic cells, 319 of them flops, all with asynchronous reset. Its ports, registers and rules are in `doc/controller.md`.

The logic bench (`benches/logic.py`, cocotb on Icarus) closes the controller's loops around the model's plant in 82 scenarios: every start band, targets high and low in a band step and at the tap guard, calibration that can't succeed above band 15 and below band 0, both reference ends, the reference stopped high and low and restored, resets during calibration, slips of 1 and 2 counts a window, a loop drifted 0.4% out of range, register writes in lock and monitor readings. Its reset test counts X and Z on every output with fb_clk running and stopped. The scenario list with pass conditions is written to `scenarios.md` in the bench's run folder.

## CI time

The CI run above took 41 minutes on 8 cores of this machine, over the 30 that CI aims at: about a minute for the Python set-up and 531 unit tests, 29.0 minutes of bench jobs and 10.3 minutes for the three planted faults, which signoff runs side by side after the bench jobs. The bench jobs add to 192 CPU minutes and the faults rerun the same benches, about 61 more. signoff starts the bench jobs in the order of the locked rows, so the `loop` jobs start last. The `loop`, `model`, `starts` and `logic` benches run their independent simulations side by side (two, three, three and four at a time, one single-threaded ngspice each), so they take more cores than the one that signoff counts for them.

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 7.1 | 9.6 | 8.4 |
| iq | 16.5 | 16.9 | 18.1 |
| starts | 5.2 | 6.7 | 4.7 |
| model | 13.4 | 13.7 | 13.7 |
| settle | 7.9 | 7.7 | 9.1 |
| loop | 9.6 | 8.5 | 11.5 |
| logic | 3.8 | | |

CPU minutes a corner, as each bench printed them in the CI run. Against the last record (24 minutes, 154 CPU minutes), the doubled ring costs 10 to 30% more in every oscillator deck, the noise estimate and the band search add about 6 CPU minutes a corner to the `model` bench, and the two circuit faults rerun `starts` and `model` at every corner. The overrun is on the pending list. The levers we see are the `model` bench's oscillator characterisation (seven bands at seven points, and three kicked runs with their twins) and the `iq` bench's settling waits at ss.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 or newer, Icarus Verilog 13, Yosys with its built-in slang front end, GNU make, and the sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. Python packages (numpy, pytest, matplotlib, cocotb) are installed from PyPI into `build/venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | the main job, about 15 minutes on three cores: calibration, lock and the noise estimate at tt through the RTL and the model (`model` bench), the settling run and the ten-cycle runs at tt, and the lock transient and phase noise plots |
| `make test` | what CI runs: the unit tests, then `signoff run signoff/agoquadringpll.toml` whole, and the pending list |
| `make vco` | the tuning curves at the three corners and their plot |
| `make logic` | the controller's bench alone |
| `make wireload` | every row bench at every corner with each wire load doubled, and `doc/wire_loads.md`, outside CI (about 165 CPU minutes) |
| `make loop-full` | the whole transistor loop at tt, outside CI |
| `signoff sim signoff/agoquadringpll.toml BENCH --corner tt` | one bench at one corner while designing |

The benches are Python scripts in `benches/` that build their decks from the corner header and the cells that signoff hands them. `doc/lock_transient.png`, `doc/tuning_curves.png` and `doc/phase_noise.png` are generated by `doc/plots.py` from the CI run's settle run at tt, its vco runs and its model run at tt. `benches/behavioural.sp` holds the behavioural twins; the settling run uses its fitted oscillator and divider, and the others are a bench aid.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, each with its reason; CI prints it. Beyond it:

- The trim does not reach the loop gain at the two passives crossings (see "Crossings").
- The lock-window delay runs 215 to 311 ps over the corners, and with the PFD's 222 ps reset pulse at ss only about ±40 ps of edge offset passes the phase window there (34 ps at ss 0 °C).
- The static phase offset misses its 10 ps stretch row at ss.
- vco_bias carries most of the random jitter.

The design review's findings and what covers each are in `doc/design_review.rst`, and the failures met while designing are in `doc/design_notes.md`.
