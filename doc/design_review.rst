Design review
=============

The plan was reviewed before design by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the controller's sequences, CPU time). Each finding below was shown with a failing case, and the plan was fixed before any circuit was drawn. A second reading of the plan added the lock-detector case L1. The last column names the run or test that covers the fix, or says that it is not built yet; everything not built yet is also in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop gain taken without the 2π of the pump, and the crossover taken as the bandwidth: 40 µA, 1.5 kΩ, 70 pF at 2 GHz/V give 2.4 MHz closed-loop and 42°.
     - serious
     - Every bandwidth is the closed-loop −3 dB figure. The filter is sized with the sampled loop model (``model/zdomain.py``) from the measured Kvco spread of every corner.
     - ``model`` bench (bandwidth_low, bandwidth_high, phase_margin) at every corner
   * - R2
     - Coupling crossed on ring A's side makes Q lead in every start.
     - serious
     - Ring A takes ring B directly, ring B takes ring A crossed, both from the tap at the core input's position.
     - ``starts`` bench (i_leads_q) at every corner; ``vco`` bench prints the I-to-Q phase
   * - R3
     - Binary band search keeps the band below the target, and the lock point falls outside the control window for 41% of targets.
     - serious
     - Nearest-band step over the chosen band and its upper neighbour, 35% band overlap by design, cal_error when the predicted lock point is outside the window.
     - ``vco`` bench (overlap_pct); logic bench cases with targets high and low in a band step; ``model`` bench
   * - R4
     - Gain trim too coarse and tied to the reference, leaving more than ±20% loop-gain error.
     - serious
     - Trim taps at VDD/3 and 2·VDD/3, 512-cycle counts, ±10% loop-gain budget, reference dependence carried in the loop design.
     - ``vco`` bench (Kvco at the taps, flatness); ``model`` bench; logic bench (trim rule)
   * - R5
     - Reference lost in lock leaves lock asserted while vtune runs to the rail.
     - serious
     - fb_clk watchdog clears lock asynchronously and holds the PFD; vco_bias has a floor current; loss_of_lock stays set until lock qualifies again.
     - logic bench cases with the reference stopped high and stopped low; ``starts`` bench runs bands 0 and 15 at vtune = 0 V on the floor current
   * - R6
     - A loop slipping two cycles per window never reaches the loss threshold and can requalify.
     - serious
     - Running fb_clk − ref_clk difference from lock, loss at ±2.
     - logic bench cases ``slip_1_count_slow``, ``slip_2_counts_slow`` and their fast twins
   * - R7
     - The benched start is not the real one: at power-up the ring starts at its lowest bias.
     - serious
     - Forcing at ladder code 16 from reset release, vco_en after the bias settles; starts bench adds the reset start and bands 0 and 15 at their lowest bias.
     - ``ladder`` bench (forcing settles the filter); ``starts`` bench (reset start and bands 0 and 15 at their lowest bias)
   * - R8
     - Output-buffer first stage of 8 fins gives 1.8 to 2.6° of I/Q error alone.
     - serious
     - First stage of at least 50 fins a device, its load in the band plan.
     - ``iq`` bench at every corner
   * - R9
     - The comparator's input swap cannot cancel the XOR's own edge asymmetry (1.62°/ps at 4.5 GHz).
     - serious
     - Chop at the XOR inputs (port swap, Q inversion), four readings averaged, rail-to-rail XOR, 1.25° ladder codes over 70° to 108.75°.
     - ``monitor`` bench at every corner (four chop states, both swap states, 10 seeds, skews of −10 to +10°)
   * - R10
     - CPU budgets did not close (monitor bench 37 minutes a corner against 10).
     - serious
     - Ladder stepped near the threshold, chop states as short runs with the average preset, 0.7 µs loop run, faults in the CPU table.
     - CPU time of every bench recorded in the CI history note; the ``monitor`` bench cost 42 to 57 CPU minutes a corner then, over its budget
   * - m1
     - The forced control voltage cannot settle through R1 into C1 in 64 cycles.
     - minor
     - The force buffer drives the pump node and, through a switch across R1, the top of C1.
     - ``ladder`` bench (settling of vtune and the top of C1)
   * - m2
     - The fb_clk domain has no clock during reset.
     - minor
     - Asynchronous reset in the fb_clk domain.
     - logic bench reset test (logic_reset), with fb_clk running and stopped
   * - m3
     - Dynamic nodes of the PFD and divider leak most at ff, 110 °C, 0.665 V.
     - minor
     - Hold checked at that crossing.
     - ``divider`` bench run at the crossing, outside CI
   * - m4
     - The flicker estimate has no noise parameters in the ASAP7 cards.
     - minor
     - BSIM-CMG defaults, stated, and also reported with flicker raised tenfold.
     - not built yet (model noise estimate)
   * - m5
     - The pump swings about 0.24 V from vtune during acquisition.
     - minor
     - The model clips the pump at its compliance.
     - the plant and the sampled model clip the pump at its measured compliance (``model`` bench, logic bench)
   * - L1
     - The lock flag cycles while the loop is out of range with a small frequency error: at 0.4% low, 127.5 counts in 128 cycles match within ±1, two windows assert lock, the running difference reaches −2 only after about 500 cycles, and lock requalifies 256 cycles later, high for up to two thirds of the time while the clock slips every 250 cycles.
     - serious
     - Lock also needs the reference-to-feedback edge offset within 1/16 of a reference cycle at every edge of both windows, and after a slip a slip-free interval of 1024 cycles before it can qualify again (controller notes, Lock detector).
     - logic bench case ``drift_out_of_range``; the planted fault that removes the phase window is caught by it

Review of the first loop
------------------------

The first transistor loop was reviewed in the same way, with its netlists, benches and lock transient, and the oscillator bench was run again at two crossings. B1 to B6 come from working cases through the revised plan; D1 to D8 come from reading the landed design and from the crossing runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Kvco above the upper trim tap runs at 0.59 to 0.70 of the tap secant, and the nearest-band step could leave the lock point there: at ss, 3.5 GHz from 218.75 MHz, the bandwidth would fall to about 3.6 MHz.
     - serious
     - A band is accepted only when the target lies between its counts at the two taps, with a guard register (BAND_GUARD); the trim target is a register (TRIM_TARGET) set for the reference; vco_bias and the pump flattened; the trim re-centred and widened.
     - ``model`` bench (bandwidth_low, bandwidth_high, phase_margin, targets swept across the chosen band at both reference ends); logic bench cases with the target just under the upper tap count
   * - B2
     - The two-run metrics read a working loop as failing: a static offset or a small fit error turns a ten-cycle run at ±20 ps into a wrong-signed correction, and a 2 ps residual moves a 5 ps settling time by 14%.
     - serious
     - Ten-cycle runs at ±θ with θ of at least 50 ps, correction taken as θ less half the difference of the two runs; settling taken about each run's own final value.
     - ``loop`` bench (lock_correction); ``settle`` bench (model_settling)
   * - B3
     - The CI budget does not close when benches share a fit or run one point a transient.
     - serious
     - Benches share no results; the settling run and the ten-cycle runs are two benches; the oscillator benches step band and vtune in one transient. Later, after CI ran 42 and 52 minutes: the seeded starts run on the ring alone, every transient takes the coarsest step that the solver allows, the settling run paces its step, and the two ten-cycle runs and the logic scenarios run side by side.
     - CI wall time (24 minutes) and each bench's CPU minutes in the CI history note
   * - B4
     - Trim resolution is ±6.3%, not ±3%.
     - minor
     - Carried in the loop-gain error; with the 5-bit law the step at the lowest code needed is 5.1%.
     - ``model`` bench
   * - B5
     - A 64-cycle watchdog lets the pump's down current drop vtune about 0.2 V after the reference stops.
     - serious
     - Watchdog of 4 feedback cycles, armed in lock, sampling a ref_clk-domain toggle on the falling fb_clk edge.
     - logic bench cases with the reference stopped high and stopped low
   * - B6
     - The settling run as first planned left refbuf out.
     - minor
     - refbuf is a transistor block of the settling run, driven through 50 Ω with real edges.
     - ``settle`` bench deck
   * - D1
     - The pump trim cannot reach the loop gain at ss (code 17.6 of 15 needed).
     - serious
     - The trim is widened to 5 bits, (16 + code) × 1.6 µA at tt; the lock points of every corner and of the ff 110 °C 0.665 V crossing need codes 3.5 to 24.6 of 0 to 31.
     - ``pump`` bench at every corner; ``model`` bench (trim codes needed, printed at every corner; crossing run outside CI)
   * - D2
     - Static phase offset of 12.5 ps at tt and 26 ps at ss from leakage of the idle force node into vcp.
     - minor
     - The idle force node is held at a buffered copy of vcp.
     - ``settle`` bench (static_phase_offset); ``ladder`` bench (leakage into vcp)
   * - D3
     - The pump's up current drifts 5.5 to 7% over the control window.
     - serious
     - Higher output resistance of the up source inside the window's headroom.
     - ``pump`` bench across the window at every corner
   * - D4
     - vref_mon settling unchecked with the monitor's 100 fF, and the oscillator benches load the taps without the XOR.
     - minor
     - Both benches carry their real next stage.
     - ``monitor`` bench (vref_mon steps with the hold capacitor: 51.7 ns for a full window at ss, one-code steps 17 ns); ``vco`` and ``outbuf`` benches
   * - D5
     - XOR gain error of 4.9% at ss, cause open.
     - minor
     - The 2-fin XNOR core could not settle between an I and a Q edge at ss; 4-fin core and complements give 1.7% at ss.
     - ``monitor`` bench (``xor_gain_error_pct`` at every corner)
   * - D6
     - Coverage margins near 8% at both ends before the wire loads double.
     - minor
     - A wider band-capacitor ratio (72 fF fixed, 23 fF units) on a doubled ring. Every binding row's margin is reported at wire_scale 1 and 2, and margins under 10% were widened where nothing else eased.
     - ``make wireload`` (``doc/wire_loads.md``); ``vco`` bench at every corner
   * - D7
     - Mismatch is tight against the I/Q row (six seeds gave about 2.1° against 2.5°).
     - serious
     - The iq bench with 30 seeds at every corner decides. It gave 2.49° at ss, so the ring, the output buffers' first stage and their drivers were doubled.
     - ``iq`` bench at every corner, at wire_scale 1 and 2
   * - D8
     - The quadrature phase settles slowly from an arbitrary start.
     - minor
     - The starts bench judges the sign after settling, and the iq bench measures after settling.
     - ``starts`` and ``iq`` benches

Review of the complete design
-----------------------------

The whole specification was built and signed off at tt, ss and ff, and then read again: every cell against the specification's rules with short ngspice checks, every row bench for where its figures come from, and the controller against scenarios with an independent plant. E1 to E8 are the findings. F4 comes from the review of the revised plan; its phase-window part is built and listed here with them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - No device carried junction areas, and BSIM-CMG's area defaults are zero, so every junction capacitance was zero. With them, band 15 at ss falls from 5.22 to 4.64 GHz, 3% above 4.5 GHz.
     - serious
     - Junction areas and perimeters on every device from ``junction_area`` and ``junction_perimeter`` of its fin count in ``spice/globals.sp`` (27 nm fin pitch, 34 nm gate space, no region shared). The ring's fixed load went from 72 to 60 fF.
     - every row bench at every corner; ``vco`` bench at the four crossings with the wire doubled (``make wireload``, coverage table); ``tests/test_faults.py`` checks the junctions of the pump's trim legs
   * - E2
     - The PFD's reset delay is two capacitors that follow cap_scale, so the pulse spreads from about 99 ps at ff to 255 ps at ss, the static offset at ss misses its stretch row, and the phase window after the pulse is narrow at ss and one-sided.
     - serious
     - The reset gate reads the flops' own nodes and one 1-fin slvt inverter drives 52 fins of gate each way: 73.7, 86.5 and 110 ps at ff, tt and ss (``pump`` bench, 1.49 times). A second lock_delay cell gives fb_late, and the controller samples the detector's outputs on the rising edges of ref_late and fb_late, so the window is the delay less the pulse on both sides. The static offset did not follow the pulse (design notes, "Pump, detector and bias").
     - ``lock_window_least`` and ``lock_window_widest`` (rows of our own, ``lock_window`` bench, 30 seeds, every corner in CI and every crossing in ``make crossings``); ``pump`` bench (reset width, gain near zero offset); ``settle`` bench (``static_phase_offset``)
   * - E3
     - Calibration fails at ss with passives at 0.8 and at ff with passives at 1.2: the 5-bit trim does not reach the loop gain there, and the pump drifts 4.84% with passives at 0.8.
     - serious
     - A 6-bit trim, (16 + code) × 1.25 µA at tt with code 0 to 63 and steps of at most 6.25%, and a pump sized for 112 µA at code 63 (ss, passives at 0.8): the ``model`` bench needs codes 3.3 to 48.5 over the seven points and the worst drift is 2.10%.
     - ``make crossings`` (``model`` and ``pump`` benches at the four crossings, ``doc/crossings.md``); ``pump`` and ``model`` benches at every corner in CI; ``tests/test_calibration.py`` and ``tests/test_logic.py`` (the 64-code rule and its range test)
   * - E4
     - ref_clk, fb_clk and the static control nets carried no wire load in ``pll.sp``; the benches added the clock loads themselves.
     - minor
     - Every port of ``pll.sp`` but the four outputs (whose wire is the lane load) and the supplies carries its 1 fF in ``pll.sp``, and the settling and loop decks fail on a controller pin without one.
     - ``tests/test_settle.py`` (every port of ``pll`` wired, pin loads refuse a bare net); ``settle`` and ``loop`` benches
   * - E5
     - The divider's bench stopped at 9 GHz while band 15 at ff reaches over 11 GHz, and two size reasons in ``div16.sp`` cited a 9 GHz top.
     - minor
     - The bench checks 12.5 and 13 GHz as well, and fails on any count other than 16. It divides by 16 at both at tt, ss, ff and ff at 110 °C and 0.665 V; at ss the first stage's count holds up to 21 GHz.
     - ``divider`` bench at every corner and at ff, 110 °C, 0.665 V
   * - E6
     - About 40 devices of the PFD, bias amplifier, pump dump buffer and replica amplifier and the filter's hold devices had no size reason.
     - minor
     - A reason beside each, from the netlists' benches or from short operating-point and transient runs at tt.
     - the netlists
   * - E7
     - README tables credited to one CI run carried figures of an earlier run.
     - minor
     - Every results table is written by ``doc/datasheet.py`` from the bench logs of the run that it names, and the margin and coverage tables by ``doc/wire_loads.py``.
     - ``tests/test_datasheet.py``, ``tests/test_wire_loads.py``
   * - E8
     - The model, oscillator-noise and spur runs shared step ladders between threads, and the model bench did not fail on a lock point in a band that it had only fitted.
     - minor
     - One ladder a thread or job; a lock point on an unmeasured band fails the bench, and the four fit bands keep their measured rows in the table that calibration runs on.
     - the same bench run twice at one corner gives identical figures; ``tests/test_model.py`` and ``tests/test_corner_fit.py``
   * - F4
     - The phase sampler catches a leading feedback edge only beyond about 7/16 of a cycle, so a loop 0.1% off frequency qualifies lock at its first acquisition.
     - serious
     - The detector's outputs are also sampled on fb_late, fb_clk through a matched lock_delay cell; the falling ref_late sample is gone. Standby and fast relock, the rest of this finding, are not built yet.
     - logic bench cases ``drift_0.1_percent_high_from_release`` and ``drift_0.1_percent_low_from_release`` (both showed lock before the change); the phase sampler's tests in ``tests/test_rtl.py``; ``lock_window`` bench

Review of the design at the crossing work
-----------------------------------------

The design as landed at the crossing work ended SIGNOFF OPEN with ``model_settling`` missed at ss. Its changed cells were read against their size reasons with short ``pump`` bench runs, the settling miss was traced with charge-per-cycle runs at the lock point, the monitor was run on mismatch seeds outside the bench's set, and the documents were read against the RTL. G1 to G5 are the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The detector and 6-bit pump deliver 0.91 to 0.94 of the pump's DC current per unit of phase offset at the lock point, while the model, noise and settle benches took the DC current as the loop gain. The dump follower's 10 µA tail lets dump trail vcp at each steering change, and the pump's source nodes carry that step onto vcp.
     - serious
     - The settle, model and noise benches take Icp from the charge per reference cycle against offset at their own lock point and code, measured after 24 cycles at each offset with vcp held (``benches/charge_gain.py``). The dump follower is redesigned so that the charge per cycle is within 3% of Icp times the offset.
     - ``pump`` bench (charge per cycle at ±5, ±20 and ±100 ps, both trim taps, codes 3 and 49, every corner); ``pump_gain_ratio`` printed by the ``settle``, ``model`` and ``noise`` benches; ``tests/test_charge_gain.py``, ``tests/test_corner_fit.py`` and ``tests/test_model.py`` (an ideal pump's slope, a factor of 2 and a swapped sign)
   * - G2
     - The settling run judged 5% settling about the mean of its last 20 cycles while the R1·C1 tail still moved: the model's own settling read 197.8 ns on the 420 ns run and about 260 ns on a longer one.
     - serious
     - The run is 520 ns. The model is judged about zero, its exact final value, and the transistor run about its static offset, the mean of its last 20 cycles less the model's tail over the same cycles. The bench prints how far cutting the run by 15 cycles moves the figure.
     - ``settling_run_length`` (a row of our own, ``settle`` bench, every corner); ``model_settling``; ``tests/test_settle.py`` and ``tests/test_zdomain.py``
   * - G3
     - The PFD's reset overlap on the landed netlist is 65.8, 75.9 and 93.2 ps at ff, tt and ss, not the figures of its size reasons, and 59.9 ps at ff with vcp at 2·VDD/3 and code 48, under the 60 ps floor before mismatch.
     - serious
     - The overlap at 60 ps or more at mean − 3σ over mismatch seeds at every corner, crossing, trim tap and end code, measured by the ``pump`` bench there.
     - ``pump`` bench at every corner and in ``make crossings``
   * - G4
     - The monitor's self-test failed healthy dies: the chop spread reached 16 half codes at ss against an agreement limit of 8, because each chopper switch carries one signal in one chop state and its mismatch is not chopped away.
     - serious
     - The agreement limit is 24 half codes, from the healthy spread's mean + 3σ (13.7, 20.3 and 8.3 half codes at tt, ss and ff over the bench's seeds and skews). A stuck XOR input and a stuck comparator are still caught on transistors. A Q chopper switch stuck open left its XOR port floating and read about 90° whatever the phase, so no agreement limit saw it; the self-test now also decides with qp and with qn on both XOR inputs, where a healthy XOR rests low, and catches it at every corner.
     - ``self_test_limit_margin``, ``self_test_healthy_readings``, ``self_test_xor_stuck``, ``self_test_comparator_stuck`` and ``self_test_switch_open`` (rows of our own, ``monitor`` bench, every corner); ``tests/test_monitor.py`` and ``tests/test_logic.py`` (the RTL's limit equals the bench's, and the qp and qn switches open in the logic bench)
   * - G5
     - The datasheet's register table was of the 5-bit trim (TRIM_SET [4:0], reset 0x09, TRIM_TARGET 166) while the RTL has 6 bits, 16 and 212; the results tables were of an older commit; two documents named a folder of the build machine; the README had grown to 351 lines of bench method and run history; the whole transistor loop was preset from a fit with stand-in loads and not compared with the model.
     - minor
     - Pin, port and register tables generated from the RTL by ``doc/register_tables.py``; the results tables written from the CI run of the submitted head; a short README with the bench methods and run history in notes; the whole loop preset at a vtune measured on the whole ring and compared with the model on the same step.
     - ``tests/test_register_tables.py`` (a changed width or reset, a missing or garbled register block); ``doc/datasheet.py``; ``make loop-full`` (``doc/loop_full.md``)

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ss with the passives at 0.8 adjacent bands overlap between their taps by less than two guards, so calibration fails for some targets.
     - serious
     - Where neither band meets the guard, the nearer band is taken.
     - ``calibration_gap`` (``vco`` bench); logic bench narrow-overlap cases
