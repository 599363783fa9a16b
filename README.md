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

RESULTS_TABLE

## Oscillator spread

SPREAD_TABLE

The spread is far wider than the ±30% that the plan assumed, so each band tunes about 25% and Kvco is about 3.5 GHz/V rather than 2 GHz/V. The loop filter was sized from the measured tt value with `model/linear_loop.py` (R1 = 3.5 kΩ, C1 = 51 pF, C2 = 0.64 pF, R3 = 1.2 kΩ, C3 = 0.9 pF, for 7.5 MHz closed-loop bandwidth and 65° of margin with the half-period sampling delay), and the pump trim holds Icp·Kvco at the other corners.

## Closed loop

LOOP_TEXT

![Lock transient](doc/lock_transient.png)

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 or newer, GNU make, and the sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. Python packages (numpy, pytest, matplotlib) are installed from PyPI into `build/venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | the main job: the closed loop on transistors at tt, with its figures, and the plots in `doc/` |
| `make test` | what CI runs: the measurement code's tests, then `signoff run signoff/agoquadringpll.toml` whole, and the pending list |
| `signoff sim signoff/agoquadringpll.toml BENCH --corner tt` | one bench at one corner while designing |

The benches are Python scripts in `benches/` that build their decks from the corner header and the cells that signoff hands them. `benches/behavioural.sp` holds behavioural twins of the blocks, port for port; the `loop_behavioural` bench closes the loop on them and is a bench aid only.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, each with its reason; CI prints it. The design review's findings and what covers each are in `doc/design_review.rst`, and the failures met while designing are in `doc/design_notes.md`.
