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

Every figure below comes from one run of CI on a clean clone (`signoff run signoff/agoquadringpll.toml`, as `.ci/run` runs it), which ended SIGNOFF OPEN with every failed item on the pending list. The source column says whether a row is judged on the schematic (transistor benches) or on the model fitted to them, and which bench made it.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| coverage_low | at most 3.5 GHz | 1.976 | 1.303 | 3.189 | schematic, `vco` | met |
| coverage_high | at least 4.5 GHz | 7.600 | 4.842 | 11.637 | schematic, `vco` | met |
| band_overlap | at least 15% | 57.6 | 37.8 | 65.8 | schematic, `vco` | met |
| iq_phase_error | at most 2.5° | 2.13 | 2.49 (2.4895) | 1.84 | schematic, `iq` | met, 0.4% margin at ss |
| i_leads_q | 20 of 20 | 20 | 20 | 20 | schematic, `starts` | met |
| monitor_error | at most 2° | | | | schematic, `monitor` | not built, pending |
| bandwidth_low | at least 5.5 MHz | 7.15 | 7.18 | 7.46 | model, `model` | met |
| bandwidth_high | at most 11 MHz | 9.02 | 8.94 | 9.31 | model, `model` | met |
| phase_margin | at least 55° | 63.8 | 63.5 | 60.0 | model, `model` | met |
| lock_time | at most 12 µs | 8.67 | 9.51 | 8.55 | model and RTL, `model` | met |
| jitter | at most 3 ps | | | | model estimate | not built, pending |
| jitter_stretch, reference_spur (stretch) | 2.5 ps, −35 dBc | | | | model | not built |
| lock_typical_phase, lock_phase | at most 5 ps | 1.13 | 1.66 | 0.76 | settling run, `settle` | met |
| lock_typical_frequency, lock_frequency | at most 100 ppm | 28.7 | 40.1 | 0.8 | settling run, `settle` | met |
| static_phase_offset (stretch) | at most 10 ps | 5.75 | 12.21 | 3.32 | settling run, `settle` | met at tt and ff |
| lock_count | at most 0 cycles | 0 | 0 | 0 | schematic, `loop` | met |
| lock_correction | at least 1 ps | 53.6 | 51.5 | 57.5 | schematic, `loop` | met |
| model_overshoot | at most 20% | 2.79 | 3.38 | 1.92 | model against the settling run, `settle` | met |
| model_settling | at most 10% | 1.75 | 1.95 | 1.24 | model against the settling run, `settle` | met |
| power | at most 35 mW at tt | 4.47 | (3.13) | (6.29) | schematic, `loop` | met |
| logic_bench | 0 failed cases | 0 of 82 | | | RTL, `logic` | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL, `logic` | met |
| flow_routing, flow_slack_slow, flow_slack_fast | 0 violations, no negative slack | | | | flow | not built, pending |

Power is judged at tt; the ss and ff figures in brackets are printed by the same bench. The planted logic fault (`tests/faults/lock_phase_window.patch`, the lock detector without its phase window) is caught by the logic bench's `drift_out_of_range` case in the same run.

## Oscillator

The figures are from the `vco` bench in the CI run above: 16 bands at five vtune points inside the control window (0.20 V to VDD − 0.20 V), each band in one transient, with the taps loaded by the divider and by the monitor's chopper and XOR, and each output by its four lanes and their next stage.

| Corner | fmin (band 0) | fmax (band 15) | least overlap | band for 4 GHz | Kvco between the taps | inner segments against the secant | outer halves against the secant | I to Q | qvco, bias and buffers |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.976 GHz | 7.600 GHz | 57.6% | 9 | 3.64 GHz/V | 0.99 / 1.01 | 0.94 | +90.10° | 4.16 mW |
| ss | 1.303 GHz | 4.842 GHz | 37.8% | 14 | 2.59 GHz/V | 1.02 / 0.98 | 0.95 | +90.24° | 3.09 mW |
| ff | 3.189 GHz | 11.637 GHz | 65.8% | 1 | 3.65 GHz/V | 1.02 / 0.98 | 0.91 | +89.95° | 5.89 mW |

![Tuning curves](doc/tuning_curves.png)

vco_bias now has a second, rvt branch that turns on near VDD/3, which holds the slope between the trim taps within 2% of the tap secant at every corner (it was 0.86 to 1.14). The margins at the ends of the range are still thin: the top of band 15 at ss is 7.6% above 4.5 GHz and the bottom of band 0 at ff 8.9% below 3.5 GHz.

The I/Q error over 30 mismatch seeds (`iq` bench, |mean| + 3σ, rising and falling output edges judged apart) is 2.13° at tt, 2.49° at ss and 1.84° at ff against 2.5°, above the plan's 1.9° budget at tt and ss. The ring dominates it: seeding the ring alone at ss gave σ of 0.57 to 0.73°, against about 0.25° for the buffers and loads. Every one of the 20 seeded starts settled with I leading at 3.5, 4.0 and 4.5 GHz, at the reset start and in bands 0 and 15 at vtune = 0 V, at every corner (`starts` bench). The starts run on the ring alone, vco_bias and qvco with the 6.5 fF stand-ins for the output buffers' first stages on the stage-0 nodes, at the band and vtune that the whole output sample needs for each target: nothing behind a stage-0 node feeds back into the ring except through that charge. Against the whole sample, the lag of a start moved by 0.4° at most (tt, 18 starts).

## Loop gain, calibration and the model

The pump gives (16 + code) × 1.6 µA at tt with a 5-bit trim, from a k·VDD/R bias, so Icp·R1 does not move with res_scale. The filter (R1 3.9 kΩ, C1 30 pF, C2 0.37 pF, R3 1.2 kΩ, C3 0.9 pF) was sized with the sampled model across the three corners' fits, for 8.0 MHz and 64° at 40 µA and 3.56 GHz/V. The controller counts fb_clk over 512 reference cycles at the VDD/3 and 2·VDD/3 taps and picks the code that holds (16 + code)·D at 16·TRIM_TARGET, where TRIM_TARGET is written for the reference (166 at 250 MHz); this holds Icp·Kvco whatever the reference. A band is accepted only when the target lies between its counts at the two taps, with a guard.

The `model` bench measures the blocks at its own corner (bands 0, 5, 10, 15 and the bands calibration uses at seven vtune points, the pump's up and down currents against vtune at the codes used, the PFD reset and the divider delay), runs calibration in Python with the controller's rules, sweeps targets across the band chosen for 3.5 GHz at 218.75 MHz, 4.0 GHz at 250 MHz and 4.5 GHz at 281.25 MHz, and computes bandwidth and margin at each lock point with the local Kvco. It then runs `pll_ctrl` in Icarus around the fitted plant from reset to the lock flag. All figures are from the CI run.

| Corner | bands at 3.5 / 4.0 / 4.5 GHz | trim codes | codes needed over the sweep | loop gain against design | bandwidth | margin | lock |
|---|---|---|---|---|---|---|---|
| tt | 7 / 9 / 10 | 13 / 9 / 7 | 6.2 to 13.0 | 0.89 to 1.13 | 7.15 to 9.02 MHz | 63.8° | 8.67 µs |
| ss | 13 / 14 / 15 | 22 / 20 / 20 | 19.0 to 22.2 | 0.90 to 1.11 | 7.18 to 8.94 MHz | 63.5° | 9.51 µs |
| ff | 0 / 1 / 4 | 8 / 7 / 4 | 3.5 to 8.7 | 0.88 to 1.13 | 7.46 to 9.31 MHz | 60.0° | 8.55 µs |

Outside CI, the same bench at the ff 110 °C 0.665 V crossing, run before the lane outputs carried their next stage, needed codes 14.8 to 24.6 and gave 7.35 to 9.22 MHz, 59.7° and 8.55 µs; with the 4-bit trim of the first cut it could not calibrate there. The oscillator fit's error against a directly measured band is 3.0% in frequency and −7.7% in slope at tt; the lock points use directly measured bands.

## Closed loop

The closed loop runs in two forms in CI, because the whole transistor loop takes 42 to 51 CPU minutes at tt.

- `settle`: refbuf, pfd, cp, bias, lpf and ladder as transistors, with the reference through 50 Ω, and the oscillator and divider as B-sources fitted at the corner to the bench's own transistor measurement of the chosen band (frequency against vtune through vco_bias, ring-to-fb_clk delay). It starts from the calibrated preset with a 250 ps phase error, runs 420 ns, and judges the last 20 reference cycles. The sampled model runs the same step with the bench's own fits. The run paces its step: 5 ps (3 ps at ff) in windows around every reference edge, feedback edge and the hold release, and up to 100 ps between them; the bench fails if an edge falls less than 50 ps inside a window (the least clearance was 93 ps, at ss).
- `loop`: every block as transistors, the monitor running and the lane loads on the outputs, two ten-cycle runs started in lock with the reference at +60 ps and −60 ps from the feedback edge, side by side, at 5 ps steps at tt and ss and 3 ps at ff.

| Corner | band, vtune, trim | settled phase | static offset | frequency error | overshoot, settling (transistors) | overshoot, settling (model) | count error | correction (model) | power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 0.377 V, 8 | 1.13 ps | 5.75 ps | 28.7 ppm | 15.7%, 217 ns | 15.3%, 213 ns | 0 | 53.6 ps (54.1) | 4.47 mW |
| ss | 14, 0.298 V, 20 | 1.66 ps | 12.21 ps | 40.1 ppm | 12.0%, 209 ns | 11.6%, 204 ns | 0 | 51.5 ps (52.0) | 3.13 mW |
| ff | 1, 0.389 V, 7 | 0.76 ps | 3.32 ps | 0.8 ppm | 20.5%, 188 ns | 20.1%, 186 ns | 0 | 57.5 ps (58.0) | 6.29 mW |

Settling is taken to 5% of the step about each run's own final value. The idle force node is now held at a buffered copy of vcp, which removed its leakage into vcp (about 110 nA at ss before, under 1 nA after, `ladder` bench). The static offset that remains grows with the PFD's reset pulse (134, 222 and 86 ps at tt, ss and ff) and part of it is the R1·C1 tail still settling in the judged window; at ss it misses the 10 ps stretch row. The paced step adds 0.1 to 0.2 ps rms of cycle-to-cycle scatter to the edge offset, against 0.04 ps at a fixed step; at ff it sets the settled phase (0.76 ps, against 0.17 ps at a fixed 3 ps step).

The whole transistor loop (`make loop-full`, outside CI) ran once at tt before the trim went to five bits and before the lane outputs and controller pins carried their next stage, on the present filter, vco_bias, pump cascode and force-node hold, with the 4-bit pump at code 4 (40 µA): 0.72 ps settled phase, 6.42 ps static offset, 14.8 ppm, +90.00° I to Q, 4.47 mW, 42.3 CPU minutes. The settling run gives 1.13 ps and 5.75 ps at tt, and the model overshoot and settling for the same step are in the table above.

![Lock transient](doc/lock_transient.png)

## Controller

`pll_ctrl` runs on ref_clk, with a small fb_clk domain for the Gray-coded feedback counter and the reference watchdog. From reset it forces the filter to mid-window, starts the ring, searches the band (four binary steps), accepts the nearest band whose tap counts bracket the target, trims the pump, and releases the loop with the pump enabled at least 100 ns before the PFD hold falls. Lock needs two 128-cycle windows with the count within ±1 and the PFD quiet on both edges of ref_late at every reference edge; after a loss it also needs 1024 slip-free cycles. The watchdog clears lock and holds the PFD within 4 feedback cycles of a lost reference. Yosys maps it to 1976 generic cells, 319 of them flops, all with asynchronous reset. Its ports, registers and rules are in `doc/controller.md`.

The logic bench (`benches/logic.py`, cocotb on Icarus) closes the controller's loops around the model's plant in 82 scenarios: every start band, targets high and low in a band step and at the tap guard, calibration that can't succeed above band 15 and below band 0, both reference ends, the reference stopped high and low and restored, resets during calibration, slips of 1 and 2 counts a window, a loop drifted 0.4% out of range, register writes in lock and monitor readings. Its reset test counts X and Z on every output with fb_clk running and stopped. The scenario list with pass conditions is written to `scenarios.md` in the bench's run folder.

## CI time

The CI run above took 24 minutes on 8 cores of this machine: about a minute for the Python set-up and 359 unit tests, 21.6 minutes of bench jobs and 1.3 minutes for the planted fault. The bench jobs add to 154 CPU minutes. signoff starts them in the order of the locked rows, so the `loop` jobs start last, 13.5 to 15 minutes in, and the one at ff ended the bench jobs at 22.6 minutes; the bench therefore runs its two ten-cycle runs side by side, one single-threaded ngspice each, and the logic bench runs its 82 scenarios as four simulations side by side. Both take more cores than the one that signoff counts for them, for a few minutes each.

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 5.9 | 8.3 | 7.2 |
| iq | 12.6 | 14.5 | 16.6 |
| starts | 4.4 | 5.0 | 4.4 |
| model | 7.4 | 6.0 | 6.8 |
| settle | 7.1 | 7.3 | 8.3 |
| loop | 8.9 | 8.3 | 11.4 |
| logic | 4.0 | | |

CPU minutes a corner, as each bench printed them in the CI run. The cuts from the two earlier clean-clone runs (42 and 52 minutes, 229 CPU minutes in the first):

- Every oscillator deck takes the coarsest step that the solver allows and drops to a finer one for the rest of the run after a stall: 4 ps at tt and ss and 3 ps at ff in the vco and model benches, 3 ps in the iq bench (2 ps at ff, where 3 ps leaves 0.23° of grid error in the settling check), 5 ps in the ten-cycle runs at tt and ss. The stalls that held them at 2 ps were NaN from BSIM-CMG at nodes with almost no capacitance; the lane outputs now carry their next stage (design notes, "Oscillator mismatch benches").
- The seeded starts run on the ring alone, and the reset start's operating point is solved once a corner.
- The settling run paces its step around the edges.
- The iq bench waits 1.0 and 0.6 ns instead of 1.5 and 1.0 ns where its first seed shows that this settles within half of its settling limit (tt and ff).

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 or newer, Icarus Verilog 13, Yosys with its built-in slang front end, GNU make, and the sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. Python packages (numpy, pytest, matplotlib, cocotb) are installed from PyPI into `build/venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | the main job, about 15 minutes on three cores: calibration and lock at tt through the RTL and the model (`model` bench), the settling run and the ten-cycle runs at tt, and the lock transient plot |
| `make test` | what CI runs: the unit tests, then `signoff run signoff/agoquadringpll.toml` whole, and the pending list |
| `make vco` | the tuning curves at the three corners and their plot |
| `make logic` | the controller's bench alone |
| `make loop-full` | the whole transistor loop at tt, outside CI |
| `signoff sim signoff/agoquadringpll.toml BENCH --corner tt` | one bench at one corner while designing |

The benches are Python scripts in `benches/` that build their decks from the corner header and the cells that signoff hands them. `doc/lock_transient.png` and `doc/tuning_curves.png` are generated by `doc/plots.py` from the settle run at tt and from the vco runs. `benches/behavioural.sp` holds the behavioural twins; the settling run uses its fitted oscillator and divider, and the others are a bench aid.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, each with its reason; CI prints it. Beyond it:

- iq_phase_error stands at 2.4895° against 2.5° at ss, a 0.4% margin, and above the 1.9° design budget at tt and ss. Any change of a device in vco_bias, qvco, outbuf or the tap cells re-draws every mismatch sample, so the row can move by about the 13% uncertainty of σ from 30 seeds. The levers are the ring's core and coupling sizes and the coupling ratio.
- CI has 6 minutes in hand against its 30. The iq bench at ff (16.6 CPU minutes) and the loop bench are the long jobs; the monitor bench, the flow and three more faults are still to come.
- The lock-window delay runs 215 to 311 ps over the corners, 1/21 to 1/11 of the reference period, and with the PFD's 229 ps reset pulse at ss only about ±40 ps of edge offset passes the phase window there.
- The static phase offset misses its 10 ps stretch row at ss.

The design review's findings and what covers each are in `doc/design_review.rst`, and the failures met while designing are in `doc/design_notes.md`.
