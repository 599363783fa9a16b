# agoquadringpll

agoquadringpll is an integer-N charge-pump PLL that multiplies a 218.75 to 281.25 MHz reference by 16 and drives differential I and Q at 3.5 to 4.5 GHz into four lane buffers each, for a four-lane receiver. It is a pre-layout design on ASAP7 at 0.7 V. The oscillator is two identical three-stage differential inverter rings coupled as in the Rofougaran QVCO: ring A takes ring B directly and ring B takes ring A crossed, so I leads Q. Sixteen switched-capacitor bands set the coarse frequency and current starving tunes within a band. An XOR monitor reads the I/Q phase error against a resistor ladder.

```
 ref_in ──► refbuf ──► ref_clk ────────────────────────────────────────► controller (stand-in)
   (50 Ω source)          │                                                 band, trim, force, codes
                          ▼
                         pfd ──up/dn──► cp ──► lpf ──vtune──► vco_bias ──► qvco ──► outbuf ×2 ──► ip in qp qn
                          ▲             ▲       ▲ forcing                   ring A (I)   │           (four lane buffers each)
                          │            bias   ladder ◄── codes              ring B (Q)   │
                          └──── fb_clk ◄── div16 ◄──── I tap (Q tap: equal dummy) ───────┤
                                                   monitor: chopper ─► XOR ─► RC average ─► StrongARM ◄── ladder ──► mon_out
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device; `doc/blocks.md` lists the ports and the wire-load and mismatch conventions. The controller is not built yet, and the closed-loop bench stands in for it with fixed codes and a release of the PFD hold.

## Results

Every figure here is from the schematic, made in the sign-off run on a clean clone (`signoff run signoff/agoquadringpll.toml`, as CI runs it): the `vco` bench for the oscillator rows and the `loop` bench for the closed loop. No figure comes from the model yet.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| coverage_low, fmin | at most 3.5 GHz | 1.98 | 1.31 | 3.20 | met |
| coverage_high, fmax | at least 4.5 GHz | 7.61 | 4.85 | 11.62 | met |
| band_overlap | at least 15% | 56.8 | 36.5 | 64.8 | met |
| lock_typical_phase, lock_phase | at most 5 ps | 1.61 | 1.12 | 1.32 | met at every corner |
| lock_typical_frequency, lock_frequency | at most 100 ppm | 40.7 | 28.1 | 29.4 | met at every corner |
| static_phase_offset (stretch) | at most 10 ps | 12.5 | 26.3 | 6.81 | met at ff only |
| power, locked at 4 GHz, monitor running | at most 35 mW at tt | 4.47 | 3.13 | 6.30 | met |

The other rows (I/Q phase error, I-leads-Q starts, monitor error, bandwidth, phase margin, lock time, jitter, the model's agreement, the controller's bench, reset test and flow) have no bench yet and stand in `signoff/pending`.

## Oscillator spread

All figures below are from the schematic, made by the `vco` bench in the sign-off run on a clean clone (`signoff run signoff/agoquadringpll.toml`, the run that CI makes).

| Corner | fmin (band 0, 0.20 V) | fmax (band 15, VDD − 0.20 V) | least overlap | band for 4 GHz | Kvco between the trim taps | Kvco low / high half | flatness | I to Q | qvco, bias and buffers |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.98 GHz | 7.61 GHz | 56.8% | 9 | 3.56 GHz/V | 3.79 / 3.03 GHz/V | 0.85 | +90.09° | 4.25 mW |
| ss | 1.31 GHz | 4.85 GHz | 36.5% | 14 | 2.54 GHz/V | 2.76 / 2.20 GHz/V | 0.87 | +90.23° | 3.14 mW |
| ff | 3.20 GHz | 11.62 GHz | 64.8% | 1 | 3.50 GHz/V | 3.81 / 2.83 GHz/V | 0.81 | +90.00° | 6.05 mW |

![Tuning curves](doc/tuning_curves.png)

The spread is far wider than the ±30% that the plan assumed: band 15 at the top of the window runs at 0.63 of tt at ss and 1.53 at ff. The band plan therefore spans 2 to 7.6 GHz at tt, each band tunes about 25%, and Kvco is about 3.5 GHz/V rather than 2 GHz/V. We sized the loop filter from the tt value with `model/linear_loop.py`: R1 = 3.5 kΩ, C1 = 51 pF, C2 = 0.64 pF, R3 = 1.2 kΩ and C3 = 0.9 pF give 7.5 MHz of closed-loop bandwidth and 65° of margin with the half-period sampling delay (linear model, tt values). The pump trim holds Icp·Kvco at the other corners, except that ss would need code 17.6 of 15; at code 15 the loop gain there is 8% low.

## Closed loop

The `loop` bench builds the whole transistor deck from the corner's header and cells: every analog block as transistors, the supply, the reference from a 0 to VDD pulse with 50 ps edges behind 50 Ω, and, standing in for the controller, DC levels for the codes, a step on the PFD hold and a 31.25 MHz clock with real edges for the monitor's comparator. The monitor runs, so it loads I and Q and counts in the power. Each output drives 50 fF of wire and four lane-buffer inputs.

The bench first picks the band and vtune for 4.0 GHz at a 250 MHz reference from a short oscillator measurement (a four-step band search at mid-window, then three points in the nearest band), and the pump trim from the measured Kvco. It then runs the loop with the PFD held for 16 ns to find the feedback edges, and again with the reference placed 250 ps ahead of a feedback edge and the hold released just before it. The settling run lasts 420 ns after that edge. Over the last 20 reference cycles it reports the largest deviation of the ref_clk-to-fb_clk edge offset from its mean, the absolute mean, the output frequency against 16 times the reference, and the mean supply power.

| Corner | band, vtune, trim | settled phase | static offset | frequency error | I to Q | power | CPU |
|---|---|---|---|---|---|---|---|
| tt | 9, 0.362 V, 8 | 1.61 ps | 12.5 ps | 40.7 ppm | +90.00° | 4.47 mW | 51.2 min |
| ss | 14, 0.284 V, 15 | 1.12 ps | 26.3 ps | 28.1 ppm | +90.00° | 3.13 mW | 49.8 min |
| ff | 1, 0.374 V, 8 | 1.32 ps | 6.81 ps | 29.4 ppm | +89.99° | 6.30 mW | 68.8 min |

The CPU time of the loop at tt is 51 minutes, over the 30 minutes a corner that the specification allows for the whole transistor loop, so the plan needs its two-run form (a settling run with behavioural oscillator and divider fitted at each corner, and ten reference cycles on transistors started in lock). That form is not built yet and is on the pending list. ff runs at a 2 ps step, because the solver stalls on the ring's bias there with larger steps.

The static offset comes from leakage into the filter node and from the slow tail of the settling, whose time constant is R1·C1 (178 ns). In the first loop run at ss (`signoff sim`, 500 ns of settling) it was 76.6 ps with lvt forcing gates, whose leakage from the floating force node into vcp the pump had to cancel; rvt gates brought it to 26.3 ps. It is a stretch row and gates nothing.

We closed the loop on the behavioural twins first and then swapped blocks to transistors in groups, with the qvco, its bias and the output buffers last: refbuf and pfd; then the pump, bias and filter; then the ladder and monitor; then the divider. Each of these runs (250 ns at tt, run outside signoff with `benches/loop.py --behavioural ...`) pulled the 250 ps error to within 32 ps and held the output within 150 ppm of 4 GHz; the whole transistor loop above then replaced them.

![Lock transient](doc/lock_transient.png)

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 or newer, GNU make, and the sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. Python packages (numpy, pytest, matplotlib) are installed from PyPI into `build/venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | the main job: the closed loop on transistors at tt, with its figures, and the plots in `doc/` |
| `make test` | what CI runs: the measurement code's tests, then `signoff run signoff/agoquadringpll.toml` whole, and the pending list; the sign-off run above took 71 minutes on 8 cores, most of it the ff loop |
| `signoff sim signoff/agoquadringpll.toml BENCH --corner tt` | one bench at one corner while designing |

The benches are Python scripts in `benches/` that build their decks from the corner header and the cells that signoff hands them. `doc/lock_transient.png` and `doc/tuning_curves.png` are generated by `doc/plots.py`, from the tt loop run and the vco runs of the sign-off run described above. `benches/behavioural.sp` holds behavioural twins of the blocks, port for port; the `loop_behavioural` bench closes the loop on them and is a bench aid only.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, each with its reason; CI prints it. The design review's findings and what covers each are in `doc/design_review.rst`, and the failures met while designing are in `doc/design_notes.md`.
