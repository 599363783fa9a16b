# agoquadringpll

agoquadringpll is an integer-N charge-pump PLL that multiplies a 218.75 to 281.25 MHz reference by 16 and drives differential I and Q at 3.5 to 4.5 GHz into four lane buffers each, for a four-lane receiver. It is a pre-layout design on ASAP7 at 0.7 V. The oscillator is two identical three-stage differential inverter rings coupled as in the Rofougaran QVCO: ring A takes ring B directly and ring B takes ring A crossed, so I leads Q. Sixteen switched-capacitor bands set the coarse frequency and current starving tunes within a band. The controller `pll_ctrl` brings the loop up by itself: it picks the band by counting, trims the pump current to hold the loop gain, flags lock and loss of lock, and reads the I/Q error through an XOR monitor against a resistor ladder.

- **Oscillator.** Each ring node carries 60 fF fixed and four binary-weighted switched capacitors of 23 to 184 fF, which set sixteen bands; vco_bias turns vtune into the rings' starving current. Two output buffers drive ip/in and qp/qn, and the divider and the monitor take the I and Q taps.
- **Pump and filter.** The pump gives (16 + code) × 1.25 µA at tt for a 6-bit code of 0 to 63, 40 µA at code 16, from a k·VDD/R bias, so Icp·R1 does not move with res_scale. The specification names a 4-bit current trim; the datasheet gives the reason for six bits. The filter is R1 3.9 kΩ, C1 36 pF, C2 0.37 pF, R3 1.2 kΩ and C3 0.9 pF.
- **Bring-up.** From reset the controller forces the filter to mid-window, starts the ring, searches the band in four binary steps, accepts a band whose counts at the VDD/3 and 2·VDD/3 taps bracket the target (by a guard where two bands overlap enough, otherwise the nearer of the two), trims the pump so that (16 + code)·D comes nearest 16·TRIM_TARGET, D being the difference of the band's counts at the two taps, and releases the loop with the pump enabled before the PFD hold falls.
- **Lock.** Lock needs two 128-cycle windows with the count within ±1 and the PFD quiet at the rising edges of ref_late and fb_late; after a loss it also needs 1024 slip-free cycles. The watchdog clears lock and holds the PFD within 4 feedback cycles of a lost reference.
- **Monitor.** A chopper, an XOR, an RC average and a StrongARM comparator against the ladder's fine window read the I-to-Q phase in 0.3125° steps. When lock first qualifies after a calibration, and on request, the controller runs the monitor's self-test.

```
 ref_in ──► refbuf ──► ref_clk ─────────────────────────────────────────► pll_ctrl ◄── rst_n, register port
   (50 Ω source)          │ └──► lock_delay ──► ref_late ─────────────────►   │  band, cp_trim[5:0], cp_en, pfd_hold,
                          ▼                                                   │  force, ladder_code, trim_tap, vco_en, mon_*
                         pfd ──up/dn──► cp ──► lpf ──vtune──► vco_bias ──► qvco ──► outbuf ×2 ──► ip in qp qn
                          ▲  └── up, dn to pll_ctrl ▲ forcing                ring A (I)   │           (four lane buffers each)
                          │            bias   ladder ◄── codes              ring B (Q)   │
                          └──── fb_clk ◄── div16 ◄──── I tap (Q tap: equal dummy) ───────┤
                                 fb_clk ──► lock_delay ──► fb_late ──► pll_ctrl
                                                   monitor: chopper ─► XOR ─► RC average ─► StrongARM ◄── ladder ──► mon_out
```

## Results

The table is written by `doc/datasheet.py` from the bench jobs of the CI run on a clean clone of commit 5350b09 (`signoff run signoff/agoquadringpll.toml`, as `.ci/run` runs it), which ended SIGNOFF PASS after 31.8 minutes on 8 cores (CI history). The release check last ran on a5d6d7b, whose figures are those of this run but for `flow_slack_slow` and the new `calibration_gap`. The source column says whether a row is judged on the schematic (transistor benches), on the model fitted to them, on the RTL or on the routed netlist, and which bench made it.

<!-- results begin: written by doc/datasheet.py, do not edit -->
| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| coverage_low | at most 3.5 GHz | 1.82 | 1.21 | 2.92 | schematic, `vco` | met |
| coverage_high | at least 4.5 GHz | 7.80 | 5.10 | 11.6 | schematic, `vco` | met |
| band_overlap | at least 15 % | 55.0 | 37.2 | 63.5 | schematic, `vco` | met |
| iq_phase_error | at most 2.5 deg | 1.65 | 1.93 | 1.32 | schematic, `iq` | met |
| i_leads_q | at least 20 starts | 20 | 20 | 20 | schematic, `starts` | met |
| monitor_error | at most 2 deg | 0.809 | 0.802 | 0.841 | schematic, `monitor` | met |
| bandwidth_low | at least 5.5 MHz | 6.95 | 7.26 | 7.17 | model, `model` | met |
| bandwidth_high | at most 11 MHz | 8.72 | 8.82 | 9.10 | model, `model` | met |
| phase_margin | at least 55 deg | 66.3 | 64.8 | 63.2 | model, `model` | met |
| lock_time | at most 12 us | 8.80 | 8.85 | 8.61 | model, with the controller RTL, `model` | met |
| jitter | at most 3 ps | 1.92 | 1.87 | 1.50 | model, noise estimate, `noise` | met |
| jitter_stretch (stretch) | at most 2.5 ps | 1.92 | 1.87 | 1.50 | model, noise estimate, `noise` | met (stretch) |
| reference_spur (stretch) | at most −35 dBc | −69.4 | −71.3 | −65.8 | model, with the detector and pump on the schematic, `noise` | met (stretch) |
| lock_typical_phase | at most 5 ps | 1.22 |  |  | schematic, settling run, `settle` | met |
| lock_typical_frequency | at most 100 ppm | 18.0 |  |  | schematic, settling run, `settle` | met |
| lock_phase | at most 5 ps | 1.22 | 1.16 | 0.712 | schematic, settling run, `settle` | met |
| static_phase_offset (stretch) | at most 10 ps | 1.90 | 2.20 | 1.20 | schematic, settling run, `settle` | met (stretch) |
| lock_frequency | at most 100 ppm | 18.0 | 18.7 | 5.64 | schematic, settling run, `settle` | met |
| lock_count | at most 0 cycles | 0 | 0 | 0 | schematic, `loop` | met |
| lock_correction | at least 1 ps | 51.2 | 48.8 | 54.9 | schematic, `loop` | met |
| model_overshoot | at most 20 % | 3.99 | 3.06 | 2.90 | model against the settling run, `settle` | met |
| model_settling | at most 10 % | 2.67 | 0.236 | 2.89 | model against the settling run, `settle` | met |
| power | at most 35 mW | 8.49 |  |  | schematic, `loop` | met |
| logic_bench | at most 0 cases | 0 |  |  | RTL, `logic` | met |
| logic_reset | at most 0 outputs | 0 |  |  | RTL, `logic` | met |
| flow_routing | at most 0 violations | 0 |  |  | routed netlist, `flow` | met |
| flow_slack_slow | at least 0 ns | 0.044 |  |  | routed netlist, `flow` | met |
| flow_slack_fast | at least 0 ns | 0.019 |  |  | routed netlist, `flow` | met |
| calibration_gap (own) | at most 0 MHz | 0 | 0 | 0 | schematic, `vco` | met |
| lock_window_least (own) | at least 50 ps | 88.2 | 108 | 80.0 | schematic, `lock_window` | met |
| lock_window_widest (own) | at most 222 ps | 120 | 149 | 106 | schematic, `lock_window` | met |
| settling_run_length (own) | at most 1 % | 0.136 | 0.092 | 0.086 | schematic, settling run, `settle` | met |
| self_test_limit_margin (own) | at least 0 half codes | 10.2 | 3.74 | 15.7 | schematic, `monitor` | met |
| self_test_healthy_readings (own) | at most 0 readings | 0 | 0 | 0 | schematic, `monitor` | met |
| self_test_xor_stuck (own) | at least 1 caught | 1 | 1 | 1 | schematic, `monitor` | met |
| self_test_comparator_stuck (own) | at least 1 caught | 1 | 1 | 1 | schematic, `monitor` | met |
| self_test_switch_open (own) | at least 1 caught | 1 | 1 | 1 | schematic, `monitor` | met |
<!-- results end -->

Power is judged at tt. Rows marked (own) are the project's own, each beside the part that it guards in `signoff/agoquadringpll.toml`. The four planted faults in `tests/faults/` were caught in the same run (bench methods, "Planted faults"), and every CI run is in the CI history.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 or newer, Icarus Verilog 13, Yosys with its built-in slang front end, OpenROAD and OpenSTA with the stock OpenROAD flow under `$FLOW_HOME`, and GNU make. Python packages (numpy, pytest, matplotlib, cocotb) are installed from PyPI into `build/venv` by the Makefile.

Every row of the specification is judged by the installed sign-off command, `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list; `make test` exits 0 on it too, so read the last line.

| Command | What it does |
|---|---|
| `.ci/run` | what CI runs on a clean clone: checks the tools, `PDK_ROOT` and `FLOW_HOME`, then `make test` |
| `make test` | the unit tests, then `signoff run signoff/agoquadringpll.toml` whole, then the pending list |
| `make` | the main job at tt: calibration and lock through the RTL and the model, the noise estimate, the settling run and the ten-cycle runs, and the lock transient and phase noise plots |
| `make vco` | the tuning curves at the three corners and their plot |
| `make logic` | the controller's bench alone |
| `make flow` | the controller through the stock OpenROAD flow and OpenSTA |
| `make wireload` | every row bench at every corner with each wire load doubled, and the wire-load document, outside CI |
| `make -j4 crossings` | each block's shortest bench and the `model` bench at the four crossings, the crossings document and the table below, outside CI |
| `make loop-full` | the whole transistor loop at tt, ss and ff beside the model on the same step, outside CI |
| `signoff sim signoff/agoquadringpll.toml BENCH --corner tt` | one bench at one corner while designing |

The generated tables each sit between markers that name their generator:

| Generator | Tables |
|---|---|
| `doc/datasheet.py SPEC --run RUN --readme README.md --benches doc/benches.md --history doc/ci_history.md` | the datasheet, the results table above, the bench methods' section tables and the CPU table, from a sign-off run's spec folder |
| `doc/register_tables.py` | the pin, port and register tables of the datasheet and the controller description, from the RTL; `make test` fails when they differ from it |
| `doc/wire_loads.py BASE --wireload build/wireload --benches doc/benches.md` | the wire-load document, and the margin and coverage tables of the bench methods |
| `doc/crossings.py build/crossings --readme README.md` | the crossings document and the README's crossings table |

## Documents

Every analog block is a hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device. The controller is synthesisable SystemVerilog in `rtl/`. The loop model in `model/` is sampled once a reference cycle and fitted at each corner to the block benches. The benches in `benches/` are Python scripts that build their decks from the corner header and the cells that signoff hands them; `benches/behavioural.sp` holds the behavioural twins that the settling run and some benches use.

| Document | What it holds |
|---|---|
| [Datasheet](doc/datasheet.md) | pins, registers, operating conditions and every row at each corner, marked model or schematic |
| [Controller](doc/controller.md) | the controller's ports, registers, start-up, lock detector, watchdog, monitor reading and self-test |
| [Blocks and their ports](doc/blocks.md) | every block's ports, and the wire-load, junction and mismatch conventions |
| [Bench methods](doc/benches.md) | how each bench measures, the section tables of the CI run, the planted faults, and the margins with the wire doubled |
| [CI history](doc/ci_history.md) | every clean-clone CI run and the release run, with their wall and CPU times |
| [Wire loads doubled](doc/wire_loads.md) | every row at wire_scale 1 and 2, written by `make wireload` |
| [Crossings](doc/crossings.md) | each block's shortest bench and the `model` bench at the four crossings, written by `make crossings` |
| [Whole transistor loop](doc/loop_full.md) | every block as transistors at tt, ss and ff beside the model on the same step |
| [Design notes](doc/design_notes.md) | each failure met while designing, with its cause and fix |
| [Design review](doc/design_review.rst) | the review's findings and what covers each |

## Crossings

Beyond the three corners the specification's ranges allow four crossings: ss at 0 °C, ff at 110 °C and 0.665 V, ss with the passives at 0.8 and ff with the passives at 1.2. `make -j4 crossings` runs each block's shortest bench and the `model` bench at each of them, and `doc/crossings.py` writes the table below, of the figures that a row or a bench's own check holds, and [the crossings document](doc/crossings.md) with every figure, each run's commit and its CPU time. Calibration covers 3.5 to 4.5 GHz at every crossing (`calibration_gap`, on each crossing's `vco` table). At ss with the passives at 0.8 bands 9 to 11 overlap between their trim taps by only 2.5 to 3.0%, less than two band guards take, and a target there lands on the nearer of the two bands (controller description, "Band acceptance"). At ss 0 °C the pump bench misses its own charge-per-cycle check at code 3, a code that calibration does not use there (`signoff/pending`).

<!-- crossings table begin: written by doc/crossings.py, do not edit -->
| Bench | Figure | ss 0 °C | ff 110 °C 0.665 V | ss passives 0.8 | ff passives 1.2 | Bound | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `vco` | lowest frequency, band 0 (GHz) | 1.1386 | 2.7 | 1.9067 | 1.6982 | at most 3.5 GHz (coverage_low) | met |
| `vco` | highest frequency, band 15 (GHz) | 5.3717 | 9.4369 | 6.6174 | 8.7186 | at least 4.5 GHz (coverage_high) | met |
| `vco` | least band overlap (%) | 50.367 | 39.942 | 19.019 | 67.974 | at least 15 % (band_overlap) | met |
| `vco` | output range where calibration can fail (MHz) | 0 | 0 | 0 | 0 | at most 0 MHz (calibration_gap) | met |
| `starts` | starts with I leading (of 20) | 20 | 20 | 20 | 20 | at least 20 of 20 (i_leads_q) | met |
| `pump` | PFD reset pulse (ps) | 107.8 | 97.1 | 115.6 | 85.8 | at least 60 ps (pump bench) | met |
| `pump` | reset overlap, least mean - 3 sigma (ps) | 91.326 | 81.364 | 97.868 | 72.228 | at least 60 ps (pump bench) | met |
| `pump` | charge per cycle against Icp times offset, worst (%) | 3.668 (missed) | 1.2994 | 0.91066 | 1.423 | at most 3 % (pump bench) | missed at ss 0 °C |
| `pump` | up current drift over the window (%) | 0.81855 | 1.6401 | 2.113 | 1.191 | at most 3 % (pump bench) | met |
| `pump` | up/down mismatch (%) | 0.10037 | 1.2366 | 0.49026 | 0.76143 | at most 10 % (pump bench) | met |
| `lock_window` | phase window, least side at 3 sigma (ps) | 94.165 | 90.654 | 107.48 | 79.77 | at least 50 ps (lock_window_least) | met |
| `lock_window` | phase window, widest side at 3 sigma (ps) | 132.97 | 124.84 | 148.62 | 106.37 | at most 222 ps (lock_window_widest) | met |
| `model` | least bandwidth (MHz) | 6.8971 | 7.2921 | 7.1096 | 6.4188 | at least 5.5 MHz (bandwidth_low) | met |
| `model` | greatest bandwidth (MHz) | 8.9978 | 8.7904 | 8.5867 | 9.4886 | at most 11 MHz (bandwidth_high) | met |
| `model` | least phase margin (deg) | 64.716 | 63.248 | 63.069 | 64.388 | at least 55 deg (phase_margin) | met |
| `model` | lock time (us) | 8.9308 | 8.6628 | 8.6348 | 8.9628 | at most 12 us (lock_time) | met |
<!-- crossings table end -->

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, each with its reason, and CI prints it. It holds two items of our own:

- `crossing_pump_charge_gain`: at ss 0 °C the pump bench's charge per cycle at code 3 reads 3.67% against its 3% (see "Crossings").
- `bench_cpu_minutes`: the benches printed 169.2 CPU minutes on a5d6d7b and 191.4 on 5350b09 against the 150 we aim at ([CI history](doc/ci_history.md)); CI took 27.8, 34.6 and 31.8 minutes on 8 cores on a5d6d7b, 8a5fb1c and 5350b09, and two cores have not been tried.

Beyond it:

- With mon_en low, the XOR's rest device drains its input buffers through the shared footer: the idle monitor draws about 34 µW at ss against 2.3 µW with the earlier XOR (`monitor_dc` bench at ss, schematic, a design run on the XOR of 34bcf8c). Footers of their own for the buffers are not built yet.
- vco_bias carries most of the random jitter (bench methods, "Noise and spur").
- vref_mon's full-window step at ss is longer than the controller's code wait (design notes, "Monitor").
- The flow's hold slack at the fast corner is 19 ps (results table).
- The coupling-ratio trim and the receiver's modes (a low-power mode with the monitor and spare bands off) are not built.
