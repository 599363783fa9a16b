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
     - Every bandwidth is the closed-loop −3 dB figure. The filter is sized by ``model/linear_loop.py`` from the measured Kvco, with the half-period sampling delay; it reproduces the failing case (2.43 MHz, 41°).
     - ``model/linear_loop.py`` sizing run; model bench rows not built yet
   * - R2
     - Coupling crossed on ring A's side makes Q lead in every start.
     - serious
     - Ring A takes ring B directly, ring B takes ring A crossed, both from the tap at the core input's position.
     - ``vco`` bench prints the I-to-Q phase (+90° expected); starts bench not built yet
   * - R3
     - Binary band search keeps the band below the target, and the lock point falls outside the control window for 41% of targets.
     - serious
     - Nearest-band step over the chosen band and its upper neighbour, 35% band overlap by design, cal_error when the predicted lock point is outside the window.
     - ``vco`` bench (overlap_pct); controller not built yet
   * - R4
     - Gain trim too coarse and tied to the reference, leaving more than ±20% loop-gain error.
     - serious
     - Trim taps at VDD/3 and 2·VDD/3, 512-cycle counts, ±10% loop-gain budget, reference dependence carried in the loop design.
     - ``vco`` bench (Kvco at the taps, flatness); ``model/linear_loop.py`` spread; controller not built yet
   * - R5
     - Reference lost in lock leaves lock asserted while vtune runs to the rail.
     - serious
     - fb_clk watchdog clears lock asynchronously and holds the PFD; vco_bias has a floor current; loss_of_lock stays set until lock qualifies again.
     - PFD hold in the ``pump`` bench; the floor current is in the vco_bias schematic but not benched at vtune = 0 V; controller not built yet
   * - R6
     - A loop slipping two cycles per window never reaches the loss threshold and can requalify.
     - serious
     - Running fb_clk − ref_clk difference from lock, loss at ±2.
     - not built yet (controller)
   * - R7
     - The benched start is not the real one: at power-up the ring starts at its lowest bias.
     - serious
     - Forcing at ladder code 16 from reset release, vco_en after the bias settles; starts bench adds the reset start and bands 0 and 15 at their lowest bias.
     - ``ladder`` bench (forcing settles the filter); starts bench not built yet
   * - R8
     - Output-buffer first stage of 8 fins gives 1.8 to 2.6° of I/Q error alone.
     - serious
     - First stage of at least 50 fins a device, its load in the band plan.
     - ``outbuf`` bench; iq bench not built yet
   * - R9
     - The comparator's input swap cannot cancel the XOR's own edge asymmetry (1.62°/ps at 4.5 GHz).
     - serious
     - Chop at the XOR inputs (port swap, Q inversion), four readings averaged, rail-to-rail XOR, 1.25° ladder codes over 70° to 108.75°.
     - ``monitor_dc`` bench (each chop state); monitor bench not built yet
   * - R10
     - CPU budgets did not close (monitor bench 37 minutes a corner against 10).
     - serious
     - Ladder stepped near the threshold, chop states as short runs with the average preset, 0.7 µs loop run, faults in the CPU table.
     - CPU time of the ``loop`` bench recorded in the README
   * - m1
     - The forced control voltage cannot settle through R1 into C1 in 64 cycles.
     - minor
     - The force buffer drives the pump node and, through a switch across R1, the top of C1.
     - ``ladder`` bench (settling of vtune and the top of C1)
   * - m2
     - The fb_clk domain has no clock during reset.
     - minor
     - Asynchronous reset in the fb_clk domain.
     - not built yet (controller, logic_reset)
   * - m3
     - Dynamic nodes of the PFD and divider leak most at ff, 110 °C, 0.665 V.
     - minor
     - Hold checked at that crossing.
     - ``divider`` bench run at the crossing, outside CI
   * - m4
     - The flicker estimate has no noise parameters in the ASAP7 cards.
     - minor
     - BSIM-CMG defaults, stated, and also reported with flicker raised tenfold.
     - not built yet (model)
   * - m5
     - The pump swings about 0.24 V from vtune during acquisition.
     - minor
     - The model clips the pump at its compliance.
     - not built yet (model)
   * - L1
     - The lock flag cycles while the loop is out of range with a small frequency error: at 0.4% low, 127.5 counts in 128 cycles match within ±1, two windows assert lock, the running difference reaches −2 only after about 500 cycles, and lock requalifies 256 cycles later, high for up to two thirds of the time while the clock slips every 250 cycles.
     - serious
     - Lock also needs the reference-to-feedback edge offset within 1/16 of a reference cycle at every edge of both windows, and after a slip a slip-free interval of 1024 cycles before it can qualify again (controller notes, Lock detector).
     - not built yet (controller; logic bench case ``drift_out_of_range``)
