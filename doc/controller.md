# Controller

The controller `pll_ctrl` is synthesisable SystemVerilog on ref_clk, with a small fb_clk domain for the feedback counter and the watchdog. It brings the loop up from reset, picks the band, trims the pump, flags lock and loss of lock, and runs the I/Q monitor. It is not built yet; the closed-loop bench stands in for it with fixed codes and a release of the PFD hold. This note holds the rules that the RTL and its bench must keep.

## Start-up and calibration

We follow the plan's sequence: forcing at ladder code 16 from reset release, vco_en once the bias has settled, a four-step binary band search, the nearest-band step over the chosen band and its upper neighbour, gain trim by counts at the VDD/3 and 2·VDD/3 taps, return to code 16, and release of forcing with the PFD held until a reference edge. cp_en is raised at least 100 ns before the PFD hold is released, because the pump's down gate needs an estimated 50 to 80 ns to recover after the pump has been disabled (from its 2 pF and the amplifier's current, not simulated). cal_error is raised when the search ends on band 0 or 15 with the count still off by more than a band step, when the predicted lock point lies outside the control window, or when the trim difference is not positive or out of the trim range.

## Lock detector

Lock qualifies only when all of these hold:

- the fb_clk count matches the reference count within ±1 in two consecutive 128-cycle windows;
- at every reference edge of both windows, the reference-to-feedback edge offset is within 1/16 of a reference cycle (the PFD's up and down pulses are sampled by a reference edge delayed by that much);
- no cycle slip has been seen in the last 1024 reference cycles.

Once lock is declared, a running difference of fb_clk and ref_clk edges is kept, and lock is lost when it reaches ±2. A watchdog in the fb_clk domain raises loss_of_lock when no reference edge arrives in 64 feedback cycles, clears lock asynchronously and holds the PFD in reset. loss_of_lock stays set until lock qualifies again.

The phase condition and the slip-free interval exist for a loop that has drifted out of range with a small frequency error. At 0.4% low the count in a window reads 127 or 128 and passes the count test, but the edge offset walks through a whole reference cycle in 250 cycles, so it leaves the 1/16 window within 16 cycles of every pass, and lock stays low with loss_of_lock set.

## Bench cases

The logic bench closes the loops around the loop model and includes at least: calibration that cannot succeed, a target high in a band step, the reference stopped and restored, slow slips of 1 and 2 counts per window, and a loop drifted out of range at 0.4% low (`drift_out_of_range`), in which lock must never assert.
