# Controller

The controller `pll_ctrl` is synthesisable SystemVerilog in `rtl/`, one module a file. Almost all of it runs on ref_clk. It brings the loop up from reset by itself: it forces the filter to mid-window, starts the ring, picks the band by counting fb_clk, trims the pump current to hold the loop gain and then releases the loop. Once the loop runs, it flags lock and loss of lock, and on request it reads the I/Q phase error through the monitor. After every calibration, and on request, it runs a self-test of the monitor. A small fb_clk domain holds the feedback counter and the reference watchdog, and a flop on ref_late and one on fb_late sample the PFD for the lock detector's phase window.

| Module | Function |
|---|---|
| pll_ctrl | top level, output gating by the watchdog |
| pll_ctrl_registers | register file and read-back |
| pll_ctrl_sequencer | start-up, band search, nearest band, gain trim, release, manual modes |
| pll_ctrl_lock_detector | lock qualification, running slip count, loss of lock, PFD hold after the watchdog |
| pll_ctrl_monitor | mon_clk, chop states, the ladder threshold search and the self-test's steps |
| pll_ctrl_self_test | self-test launch and its fault code |
| pll_ctrl_gray_counter | fb_clk edge count in Gray code (fb_clk domain) |
| pll_ctrl_watchdog | reference watchdog (fb_clk domain) |
| pll_ctrl_count_sampler | Gray count into ref_clk, Gray to binary |
| pll_ctrl_phase_sampler | PFD samples on ref_late and fb_late, into ref_clk |
| pll_ctrl_synchroniser, pll_ctrl_reset_synchroniser | two-flop data and reset synchronisers |

## Ports

`force` is a reserved word in SystemVerilog, so the port is declared as the escaped identifier `\force `. Its name is `force` in the netlist and in cocotb (`dut.force`).

<!-- ports table begin: written by doc/register_tables.py, do not edit -->
Written by `doc/register_tables.py` from `rtl/pll_ctrl.sv`, with the reset values that Icarus reads with rst_n held low.

| Port | Dir | Width | Reset | Function |
|---|---|---|---|---|
| ref_clk | in | 1 |  | reference from refbuf, 218.75 to 281.25 MHz |
| fb_clk | in | 1 |  | divider output, equal to fref in lock |
| rst_n | in | 1 |  | asynchronous reset, active low, released through a synchroniser in each clock domain |
| reg_we | in | 1 |  | register write strobe, taken on the rising ref_clk edge |
| reg_addr | in | 4 |  | register address |
| reg_wdata | in | 8 |  | write data |
| reg_rdata | out | 8 |  | read data of reg_addr, combinational from the registers |
| pfd_up | in | 1 |  | PFD up output, sampled on the rising edges of ref_late and fb_late |
| pfd_dn | in | 1 |  | PFD down output, sampled on the rising edges of ref_late and fb_late |
| ref_late | in | 1 |  | ref_clk delayed by about 1/16 of a cycle (lock_delay) |
| fb_late | in | 1 |  | fb_clk delayed by a second lock_delay cell, matched to ref_late's |
| mon_out | in | 1 |  | monitor comparator decision, 1 when the XOR average is above vref_mon with mon_swap = 0 |
| band | out | 4 | 8 | oscillator band, 0 slowest |
| cp_trim | out | 6 | 16 | pump current trim, (16 + code) × 1.25 µA at tt |
| cp_en | out | 1 | 0 | pump enable |
| pfd_hold | out | 1 | 1 | holds both PFD flops reset |
| force | out | 1 | 1 | filter driven from the force buffer |
| ladder_code | out | 5 | 16 | fine window code, 16 at VDD/2, VDD/144 a step |
| trim_tap | out | 2 | 0 | 01 selects the VDD/3 tap, 10 the 2·VDD/3 tap, 00 the fine window |
| vco_en | out | 1 | 0 | oscillator enable |
| mon_en | out | 1 | 0 | monitor enable, high only during a reading or a self-test |
| mon_chop | out | 2 | 0 | bit 0 swaps the XOR ports, bit 1 inverts Q |
| mon_test | out | 1 | 0 | puts one tap on both XOR inputs, I with mon_chop[0] low and Q with it high, high only in the self-test's XOR-input steps |
| mon_swap | out | 1 | 0 | comparator input swap, which inverts the decision |
| mon_clk | out | 1 | 0 | comparator clock, ref_clk / 8 from a counter |
| lock | out | 1 | 0 | lock flag |
| loss_of_lock | out | 1 | 0 | set by a loss of lock, cleared when lock qualifies again or calibration restarts |
<!-- ports table end -->

## Registers

The registers are 8 bits wide and are written on ref_clk, so nothing can be written while the reference is stopped. Bits not listed read 0.

<!-- registers table begin: written by doc/register_tables.py, do not edit -->
Written by `doc/register_tables.py` from `rtl/pll_ctrl_registers.sv` and its connections in `rtl/pll_ctrl.sv`, with the reset values that Icarus reads with rst_n held low.

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x00 | [0] start, a write of 1 restarts calibration and reads back 0; [1] band_manual, use BAND_SET and skip the search; [2] trim_manual, use TRIM_SET and skip the trim; [3] code_manual, hold forcing at CODE_SET with the loop open; [4] monitor_start, a write of 1 starts a reading and reads back 0; [5] self_test_start, a write of 1 starts a self-test and reads back 0 |
| 0x1 | BAND_SET | rw | 0x08 | [3:0] band for band_manual |
| 0x2 | TRIM_SET | rw | 0x10 (16) | [5:0] pump trim for trim_manual, (16 + code) × 1.25 µA at tt |
| 0x3 | CODE_SET | rw | 0x10 (16) | [4:0] ladder code for code_manual |
| 0x4 | TRIM_TARGET | rw | 0xD4 (212) | [7:0] loop-gain target / 16 of the trim rule |
| 0x5 | BAND_GUARD | rw | 0x04 | [7:0] band acceptance guard in counts of a 256-cycle count |
| 0x6 | STATUS | ro | 0x00 | [0] lock; [1] loss_of_lock; [2] cal_done; [3] cal_error; [4] monitor_valid; [5] monitor_busy |
| 0x7 | CAL_ERROR | ro | 0x00 | [4:0] cause of cal_error, one bit set (controller description, "Calibration errors") |
| 0x8 | BAND | ro | 0x08 | [3:0] band output |
| 0x9 | COUNT_LOW | ro | 0x00 | [7:0] N_low[7:0] |
| 0xA | COUNT_HIGH | ro | 0x00 | [7:0] N_high[7:0] |
| 0xB | COUNT_MSB | ro | 0x00 | [1:0] N_low[9:8]; [3:2] N_high[9:8] |
| 0xC | MONITOR | ro | 0x00 | [6:0] last monitor reading, 64 at 90°, 0.3125° a step |
| 0xD | CODE | ro | 0x10 (16) | [4:0] ladder_code output |
| 0xE | TRIM | ro | 0x10 (16) | [5:0] cp_trim output |
| 0xF | SELF_TEST | ro | 0x00 | [3:0] fault code of the last self-test (controller description, "Monitor self-test"); [4] done; [5] pass; [6] busy |
<!-- registers table end -->

STATUS bits 0 and 1 are the lock and loss_of_lock pins, so they follow the watchdog without waiting for ref_clk. monitor_busy is also set while a self-test runs. N_low and N_high are the trim counts of the last calibration. They are cleared at the start of a calibration and stay 0 under trim_manual. Counts of 1024 to 2047 read 1023, and the 11-bit counter cannot represent more.

## Start-up and calibration

The sequence runs from the release of the synchronised reset, two reference cycles after rst_n rises, and again from every write of CONTROL.start. Cycle counts are fixed in reference cycles, so the times below scale with 250 MHz / fref.

| Step | Reference cycles | At 250 MHz |
|---|---|---|
| power-up with force = 1, ladder code 16, trim_tap 00, pfd_hold = 1, cp_en = 0 and band 8, vco_en rising at cycle 64 | 125 | 0.50 µs |
| band search, four steps of 16 settling and 64 counted cycles at code 16 | 320 | 1.28 µs |
| nearest band, one or two counts of 16 + 256 cycles at a trim tap | 272 or 544 | 1.09 or 2.18 µs |
| gain trim, counts at VDD/3 and 2·VDD/3, 32 + 512 cycles each | 1088 | 4.35 µs |
| back to code 16 at trim_tap 00 with cp_en = 1, then force = 0 and pfd_hold = 0 on one reference edge | 48 | 0.19 µs |
| calibration, longest path | 2125 | 8.50 µs |
| acquisition from mid-window with the pump clipped (plan estimate) | about 250 | 1.0 µs |
| lock detector, two 128-cycle windows | 256 | 1.02 µs |
| reset release to lock | about 2631 | 10.5 µs against 12 µs |

Every count is of fb_clk rising edges between two samples of the Gray counter taken the stated number of reference cycles apart, so a count reads the edge rate times the window or one more.

### Band search

The search is a four-step binary search at code 16. Each step sets the band to the bits kept so far plus the next bit (8, 4, 2, 1), waits 16 cycles and counts 64. The bit is kept when the count is 64 or less, so the search ends on the highest band whose mid-window frequency is at or below the target. With band_manual set, the band is BAND_SET and the search and the nearest-band step are skipped.

### Band acceptance

A band is taken when the target lies between its counts at the two trim taps, by a guard (BAND_GUARD, g) where the bands overlap enough for one:

- N_low(b) ≤ 256 − g at VDD/3, and N_high(b) ≥ 256 + g at 2·VDD/3, both over 256 cycles.
- The search band b is counted at 2·VDD/3. Its mid count was at or below the target, so its low side holds, and b is accepted when N_high(b) ≥ 256 + g.
- Band 0 is an exception. The search never counts band 0 at mid-window, so when b = 0 passes at 2·VDD/3 it is also counted at VDD/3 and accepted only if N_low(0) ≤ 256 − g.
- When b fails at 2·VDD/3, b + 1 is counted at VDD/3 and accepted when N_low(b+1) ≤ 256 − g. Its mid count was above the target in the search, so its high side holds.
- When b + 1 fails too, the nearer band is taken: b + 1 when 256 − N_low(b+1) > N_high(b) − 256, otherwise b, as long as that band's count leaves the target strictly between its taps (N_high(b) ≥ 257, or N_low(b+1) ≤ 255). No further count is needed.

The guard keeps the lock point away from the taps where it can, and the nearer band keeps it between them, where the trim has measured the gain. Two guards of 4 counts need adjacent bands to overlap by 3.2% between their taps. At ss with the passives at 0.8 bands 9 to 11 overlap by only 2.5 to 3.0% there (`vco` bench on the schematic, 05fb10e), and a target in that overlap lands on the nearer band, at least half the overlap inside its taps.

### Gain trim

The accepted band is counted at VDD/3 (N_low) and at 2·VDD/3 (N_high), 32 + 512 cycles each, and D = N_high − N_low. The pump current scales with VDD and D with Kvco·VDD/fref, so the loop gain goes as (16 + code)·D·fref. The trim code is the c in 0 to 63 that minimises |(16 + c)·D − 16·TRIM_TARGET|, the lower c on a tie. The sequencer tries two candidates a cycle, the even one first so that the lower code keeps a tie, in the first 32 cycles of the return to code 16 while the PFD is still held, and cp_trim takes the result at cycle 32. The pump then has 16 cycles at its new current before the release. With trim_manual set, cp_trim is TRIM_SET and the trim counts are skipped.

The trim is 6 bits, where the specification names a 4-bit current trim. Kvco at the lock point follows res_scale against the transistors, while the pump's k·VDD/R current holds Icp·R1, so the loop gain that the trim must restore spans a ratio of about 3.4 over the corners and crossings (ss with passives at 0.8 the highest, ff with passives at 1.2 the lowest). With 16 units at code 0 the largest step is 6.25%, under the 7% that the loop-gain budget allows, and (16 + code) must reach about 3.4 × 16, plus a code at each end, so a 5-bit code (up to 47) falls short. Sixteen codes spread evenly over the same span would step by 8% or more, so a 4-bit trim cannot hold the step either. We keep the (16 + code) law with a 6-bit code and a 1.25 µA unit, 40 µA at code 16:

| Trim | Unit at tt | Range, (16 + code) | Largest step | Codes at the ends, needed |
|---|---|---|---|---|
| 6 bits, code 0 to 63 | 1.25 µA | 16 to 79, ratio 4.9 | 6.25%, at code 0 | 3.3 (ff, passives at 1.2) to 48.8 (ss, passives at 0.8) |

The needed codes come from the `model` bench (model, fitted to the schematic) with the 6-bit pump, at the three corners in the CI run on 5350b09 and at the four crossings in `make crossings` on 84cfd59, and leave 3 codes spare at the bottom and 14 at the top:

| Point | Codes needed | Bandwidth | Margin | Lock |
|---|---|---|---|---|
| tt | 9.1 to 18.5 | 6.95 to 8.72 MHz | 66.3° | 8.80 µs |
| ss | 25.7 to 31.2 | 7.26 to 8.82 MHz | 64.8° | 8.85 µs |
| ff | 8.6 to 17.9 | 7.17 to 9.10 MHz | 63.2° | 8.61 µs |
| ss, 0 °C | 11.9 to 17.0 | 6.90 to 9.00 MHz | 64.7° | 8.93 µs |
| ff, 110 °C, 0.665 V | 21.9 to 35.7 | 7.29 to 8.79 MHz | 63.2° | 8.66 µs |
| ss, passives at 0.8 | 35.5 to 48.8 | 7.11 to 8.59 MHz | 63.1° | 8.63 µs |
| ff, passives at 1.2 | 3.3 to 7.9 | 6.42 to 9.49 MHz | 64.4° | 8.96 µs |

Over the control window the up and down currents drift at most 2.1% at any code, at ss with passives at 0.8 (`pump` bench, schematic, every corner and crossing).

The reset value of TRIM_TARGET, 212, holds the design loop gain at a 250 MHz reference, 40 µA at code 16 with the tt secant. For another reference we write round(212 × 250 MHz / fref):

| fref | TRIM_TARGET |
|---|---|
| 218.75 MHz | 242 |
| 250 MHz | 212 |
| 281.25 MHz | 188 |

The trim fails when D ≤ 0, or when the best code without the 0 to 63 limit lies outside it. In integers the bound tests are 159·D < 32·TRIM_TARGET (best code above 63, cp_trim clamped to 63) and 31·D > 32·TRIM_TARGET (best code below 0, cp_trim clamped to 0).

### Release

cp_en rises at the start of the 48 cycles at code 16, 192 ns before the hold is released at 250 MHz and 171 ns at 281.25 MHz. We keep at least 100 ns because the pump's down gate needs an estimated 50 to 80 ns to recover after the pump has been disabled (from its 2 pF and the amplifier's current, not simulated). force and pfd_hold then fall together, just after a reference edge, and cal_done is set.

### Manual modes

- band_manual and trim_manual are read when the sequence reaches the search and the trim.
- code_manual holds force = 1 at ladder code CODE_SET, with pfd_hold = 1 and cp_en = 0, in place of the release at the end of calibration. Setting it while the loop runs goes to the same hold and clears lock without a loss. Clearing it runs the 48 cycles at code 16 and releases the loop again, without a new calibration.

## Calibration errors

On any of these the sequencer stops with force = 1 at code 16, trim_tap 00, pfd_hold = 1 and cp_en = 0, and sets cal_error with the cause in CAL_ERROR. lock stays low. Only CONTROL.start or a reset leaves this state.

| CAL_ERROR bit | Cause | Test that sets it |
|---|---|---|
| 0 | target above band 15 | search ends on band 15 and N_high(15) < 256 + g |
| 1 | target below band 0 | search ends on band 0, N_high(0) passes and N_low(0) > 256 − g |
| 2 | target between two bands | both guards missed, N_high(b) ≤ 256 and N_low(b+1) ≥ 256 |
| 3 | trim difference not positive | D ≤ 0 |
| 4 | trim code out of range | best code above 63 or below 0 by the bound tests above |

## Lock detector

The detector runs while the loop is released. Lock qualifies when both of two consecutive 128-cycle windows pass:

- the fb_clk count of the window is 127, 128 or 129;
- at every reference edge of the window, pfd_up and pfd_dn are both low at the ref_late sample and at the fb_late sample.

A phase-window miss restarts the windows at once, and a window that fails the count test clears the first pass. The lock flag rises at the end of the second window.

Two matched lock_delay cells give ref_late and fb_late, the reference and the feedback clock each delayed by about 1/16 of a cycle. Each samples pfd_up | pfd_dn on its rising edge, and a miss at either sample counts:

- A lagging feedback edge leaves pfd_up high until a reset pulse after it. ref_late finds it high when the lag exceeds the delay less the PFD's reset pulse, and when the feedback edge is missing.
- A leading feedback edge sets pfd_dn, which ends a reset pulse after the reference edge, before ref_late rises. fb_late finds it still high when the feedback edge leads by more than the same delay less the reset pulse.

The window is therefore the delay less the reset pulse on both sides. The bench's typical fit (1/16 of a cycle, 250 ps at 250 MHz, and a 100 ps pulse) leaves ±150 ps.

We sample on rising edges only. A sample on the falling ref_late edge, which catches a lead beyond 7/16 of a cycle where there is no fb_late, would find nothing that the rising samples miss: pfd_up high there was already high at the rising edge half a cycle before, and pfd_dn high there comes from a feedback edge that leads the next reference edge by more than 7/16 of a cycle, which fb_late catches for that edge. It would also tie the window to the reference's duty cycle.

Both samples reach ref_clk through one two-bit synchroniser:

- The ref_late sample of reference edge k enters the first stage on edge k + 1, leaves the second on edge k + 2, and the detector acts on it at edge k + 3.
- A miss of edge k on the leading side is taken on fb_late before edge k's ref_late rises, and the fb_late flop holds it for a whole feedback cycle. It is in the first stage on edge k + 1 with the lag sample of the same edge, and already on edge k when the feedback edge leads by more than the delay itself.

Each window is therefore judged on the phase samples of the edges three before its own (two for a lead beyond the delay), and the last three edges before the flag rises go unjudged. The edge offset at the flag therefore lies within the window plus three cycles' drift, 48 ps at 0.4%.

From lock on, the detector keeps a running difference of fb_clk and ref_clk edges, adding the count's step in each reference cycle and subtracting one. It stays within ±1 in phase lock, and lock is lost when it reaches ±2. A slow slip of one or two counts a window therefore ends lock although each window's count would still pass. A feedback clock that stops gives steps of zero, and lock falls within four reference cycles of its first missing edge.

After a loss, lock qualifies again only after 1024 consecutive slip-free reference cycles followed by the two windows. A slip-free cycle has a count step of exactly one and no phase-window miss, and any other cycle, also inside the windows, starts the 1024 again. The slip-free interval does not apply to the first acquisition after calibration, because it would add 4.1 µs to the lock time.

The phase condition and the slip-free interval exist for a loop that has drifted out of range with a small frequency error. At 0.4% low the count in a window reads 127 or 128 and passes the count test, but the edge offset walks through a whole reference cycle in 250 cycles. It leaves the 1/16 window within 16 cycles of every pass, so lock stays low, and after a loss the count step of zero every 250 cycles keeps the slip-free interval from completing. Drifting 0.4% high behaves the same way on fb_late's side. The window is at most 1/16 of a cycle on each side, so a loop off by x crosses it in at most 1/(8x) cycles: 31 at 0.4% and 125 at 0.1%, against the 256 that two windows need. A clean stretch can hold two windows only below about 0.05% either way (0.06 counts a window), or 0.03% with the bench's ±150 ps, and lock then holds until the running difference reaches ±2.

## Watchdog

The watchdog guards against a reference that stops while lock is set. ref_clk toggles a flop every cycle. The fb_clk domain takes the toggle on the falling fb_clk edge, half a cycle away from the rising edges that coincide in lock, and passes it through a second flop on the rising edge. While lock is set, two samples in a row without a change fire the watchdog. In lock that is four fb_clk cycles after the last reference edge and three after the first missing one. A single missing reference edge gives only one quiet sample and does not fire it. The flag then acts without ref_clk:

- lock falls at once (lock is the detector's flag gated by the watchdog);
- loss_of_lock rises;
- pfd_hold rises, so neither pump current runs and vtune stays where it was.

When the reference returns, the ref_clk domain sees the flag through its synchroniser, clears its own lock, sets loss_of_lock and holds the PFD itself. The fb_clk domain disarms once it sees lock low and clears the flag. The ref_clk domain then releases pfd_hold just after a reference edge, and lock requalifies under the rule for a loss.

## Monitor reading

mon_clk is bit 2 of a free-running three-bit counter on ref_clk. It rises in phase 4 of each eight-cycle slot, and the comparator's decision is read in phase 7 after a two-flop synchroniser, at the end of the slot in which it was made. Codes, chop state and swap change only at a slot's end.

A write of CONTROL.monitor_start starts a reading when the loop is released and no reading or self-test is running. It is ignored otherwise. The reading runs as follows:

- mon_en rises, and each of the four chop states is taken in turn, 0 to 3.
- In each chop state a five-step binary search over the ladder finds the highest code at which the average is above vref_mon, once with mon_swap = 0 and once with mon_swap = 1 (with the decision inverted). The two results r0 and r1 bracket the threshold from opposite sides of the comparator's offset, which cancels in their mean.
- A decision is taken 12 cycles after a code change, and at least 20 cycles after a chop change or the start.
- The chop state's threshold, in half codes, is h = r0 + r1 + 1. The two Q-inverted states (mon_chop[1] = 1) read 180° − φ and are mirrored as 64 − h.
- MONITOR is the sum of the four, halved and rounded up, saturating at 127. 64 is 90° and one step is 0.3125°.

A reading takes about 680 reference cycles (2.7 µs at 250 MHz). monitor_busy is set throughout, monitor_valid at the end. A restart of calibration or a loop that leaves the released state aborts the reading, and a restart also clears monitor_valid.

## Monitor self-test

The self-test checks the comparator, the ladder's ends, the XOR's inputs and the chopper with the loop running. It drives the monitor exactly like a reading, with the same slots, the same synchroniser and the same settle waits, and a change of mon_test, or of mon_chop under it, waits as long as a chop change, so the first decision after it comes 20 cycles later. The corrected decision below is mon_out XOR mon_swap, 1 when the average is above vref_mon.

1. Ends. In chop state 0 with mon_test = 0, the corrected decision must be 1 at ladder code 0 and 0 at code 31, each in both mon_swap states.
2. XOR inputs. mon_test rises at code 0, and the chopper puts one tap on both XOR inputs: I with mon_chop = 0, then qp with mon_chop = 1, then qn with mon_chop = 3. A healthy XOR then rests low and its average falls below code 0, so the corrected decision at code 0 must be 0 in both mon_swap states of each of the three. An XOR with an input stuck passes its other input, averages VDD/2 and looks like a 90° reading. So does a chopper switch stuck open, whose port floats. The three states carry each of ip, qp and qn through both of its switches.
3. Window. mon_test falls, mon_chop returns to 0, and a full reading follows, the four chop states with two searches each. Each of the eight search results r must lie in 1 to 30, because a search that ends on code 0 or 31 has run off the ladder.
4. Agreement. The four chop thresholds in half codes (h = r0 + r1 + 1, mirrored as 64 − h in the Q-inverted states) must span at most 24 half codes, 15° of XOR duty.

Each chopper switch carries one signal in one chop state, so its mismatch is not chopped away. It stays in that state's threshold, and a healthy die spreads its four thresholds by nearly the same amount at every skew. We set the limit from that spread over the `monitor` bench's 10 mismatch seeds and skews of −10 to +10° (schematic, each corner). At ss it clears mean + 3σ by about one sigma, for the uncertainty of a sigma from 10 seeds, and the bench fails when it does not clear mean + 3σ.

| Corner | Mean | Sigma | Mean + 3σ | Largest | Limit's margin |
|---|---|---|---|---|---|
| tt | 5.5 | 2.73 | 13.7 | 10 | 10.3 |
| ss | 9.1 | 3.72 | 20.3 | 16 | 3.7 |
| ff | 3.9 | 1.46 | 8.3 | 6 | 15.7 |

All figures are in half codes. No healthy reading of the 50 at any corner breaks the window or the agreement check.

Every step runs, and each failed check sets its bit of the fault code. The self-test passes when the code is 0 at the end.

| Fault bit | Check | Set when |
|---|---|---|
| 0 | ends | a corrected decision at code 0 reads 0, or one at code 31 reads 1 |
| 1 | XOR inputs | a corrected decision at code 0 under mon_test reads 1, with I, qp or qn on both inputs |
| 2 | window | a search result is 0 or 31 |
| 3 | agreement | the largest chop threshold exceeds the smallest by more than 24 half codes |

A fault usually sets more than one bit. In the logic bench the comparator model gives these codes:

| Monitor | SELF_TEST[3:0] |
|---|---|
| healthy, 80° to 100° | 0x0 |
| one XOR input stuck | 0x2 |
| switch from qp or from qn to port_a open, at 90° | 0x2 |
| comparator output stuck at 0 or at 1 | 0x7 |
| I-to-Q 115°, beyond the ladder in chop state 0 | 0x5 |
| XOR duty error of ±20° that the chop states keep | 0xD |
| XOR port skew of 7.75°, chop thresholds 25 half codes apart | 0x8 |

The `monitor` bench breaks a copy of the monitor's netlist in three ways and runs the self-test once on each, at seed 1 and 90° (schematic). The product's netlists carry no fault switch.

| Fault on transistors | SELF_TEST[3:0] at tt, ss and ff | Decisions under mon_test that read 1 |
|---|---|---|
| XOR's port_a tied to vss | 0x2 | all six |
| comparator stuck at 1, its input device on gate_p held on | 0x7 | mon_swap = 0 in each state |
| switch from qp to port_a stuck open | 0x2 | both with qp on both inputs |

A Q switch stuck open leaves its port floating in the one chop state that routes that tap there, and the XOR passes the other input, I, so that state reads 90° whatever the phase. Near quadrature it agrees with the other three, and no agreement limit can tell it apart. With qp or qn on both inputs the same switch leaves the XOR at VDD/2 instead of low, and the XOR-input steps catch it.

### Timing

The steps take 109 slots of 8 reference cycles. The launch falls anywhere in the first slot, so a self-test runs for 865 to 872 cycles (3.46 to 3.49 µs at 250 MHz) from the rise of mon_en to its fall.

| Step | Slots | Reference cycles | At 250 MHz |
|---|---|---|---|
| ends, four decisions at code 0 and 31 | 10, the first one short | 73 to 80 | 0.29 to 0.32 µs |
| XOR inputs, two decisions with mon_test = 1 in each of mon_chop 0, 1 and 3 | 15 | 120 | 0.48 µs |
| reading, four chop states | 84 | 672 | 2.69 µs |

### Launch and results

- The self-test is armed at reset release and by every CONTROL.start, and it launches when lock is set with the loop released and no reading running. It therefore starts when lock first qualifies after the release, and mon_en rises on the next reference edge. A reading that is still running when lock qualifies delays the self-test until the cycle after the reading ends.
- A write of CONTROL.self_test_start launches a self-test when the loop is released and the monitor is idle. It is ignored otherwise, as monitor_start is.
- A self-test that completes, requested or not, disarms the launch after calibration.
- If lock never comes (a calibration error, code_manual held, or a loop that never locks), the self-test after calibration does not run, and SELF_TEST keeps reading 0 after a restart.
- The reading of step 3 updates MONITOR and sets monitor_valid as a normal reading does, whatever the fault code. SELF_TEST.pass says whether the reading can be trusted. After calibration STATUS therefore reads 0x15 in lock.
- busy is set throughout, and done at the end, with pass when the fault code is 0. A launch clears done and the fault code. A monitor_start during the self-test is ignored.
- The self-test aborts on the events that abort a reading. A restart of calibration clears SELF_TEST and re-arms the self-test. A loop that leaves the released state (code_manual) leaves done at 0 and keeps the fault bits found so far. The self-test stays armed, so it runs again at the next lock.
- A loss of lock during the self-test does not abort it, as it does not abort a reading.

## Clock domains and crossings

| Domain | Clock | Contents |
|---|---|---|
| reference | ref_clk rising, one sampling stage on the falling edge | registers, sequencer, lock detector, monitor control |
| feedback | fb_clk rising, one sampling stage on the falling edge | 11-bit Gray counter, watchdog, their reset synchroniser |
| reference phase sample | ref_late rising | one flop |
| feedback phase sample | fb_late rising | one flop |

| Signal | From | To | Crossing |
|---|---|---|---|
| fb_clk edge count | fb_clk | ref_clk | 11-bit Gray code, registered at the source, sampled by a falling-edge flop and a rising-edge flop |
| reference toggle | ref_clk | fb_clk | a flop on the falling fb_clk edge, then one on the rising edge |
| lock, which arms the watchdog | ref_clk | fb_clk | a flop on the falling fb_clk edge, then one on the rising edge |
| watchdog flag | fb_clk | ref_clk | two flops; also gates lock, loss_of_lock and pfd_hold directly |
| PFD phase samples | ref_late, fb_late | ref_clk | one two-bit two-flop synchroniser |
| mon_out | comparator | ref_clk | two flops |
| rst_n | pin | ref_clk, fb_clk | asynchronous assertion, release through two flops in each domain |

The Gray count's first sampling stage takes the falling ref_clk edge, because in lock the fb_clk and ref_clk rising edges coincide and every count step would land on the sampling edge. The feedback domain has no clock while the ring is off, so it stays in reset until fb_clk runs.

Every flop has an asynchronous reset, and there are no latches and no initial blocks. The gating of lock, loss_of_lock and pfd_hold by the watchdog flag and the STATUS read of lock and loss_of_lock are intended paths from the fb_clk domain to outputs. The flow's constraints must declare fb_clk, ref_late and fb_late as clocks, with fb_clk asynchronous to ref_clk and the two delayed clocks asynchronous to every other.

## Checks

`tests/test_rtl.py` compiles `rtl/` with Icarus (`iverilog -g2012`), synthesises `pll_ctrl` with Yosys through read_slang and requires no latch and an asynchronous reset on every flop, and applies the planted fault `tests/faults/lock_phase_window.patch` to a copy of `rtl/` and compiles the result. It also drives the phase sampler alone from a tri-state PFD model with 250 ps delays and a 100 ps reset pulse: a feedback edge 140 ps early or late passes, one 160 ps early or late misses at every edge, as do a quarter-cycle lead and a missing edge, and a single miss reaches phase_miss two reference edges later (also one edge earlier for a lead of 300 ps). The fault removes the phase-window condition, so lock qualifies on the count alone. The self-checking logic bench closes the controller's loops around the loop model and carries the scenarios. It includes calibration that cannot succeed, a target high in a band step, the reference stopped and restored, slow slips of one and two counts a window, the loop drifted out of range at 0.4% low (`drift_out_of_range`), and a loop 0.1% high and 0.1% low at its first acquisition (`drift_0.1_percent_high_from_release`, `drift_0.1_percent_low_from_release`), in all of which lock must never assert. Scenarios that start in lock wait for the self-test after calibration to end.

`tests/test_register_tables.py` writes the port and register tables from the RTL as `doc/register_tables.py` does, with each reset value read from Icarus with rst_n held low, and fails when a table here or in the datasheet differs: a changed width, reset, access or address fails the unit tests until the tables are written again.

The bench's comparator model follows mon_test. Under it a healthy XOR averages 0 V, 56 codes below code 0, and one with an input stuck averages VDD/2. A switch from qp or qn to port_a held open floats the port in the chop state that routes that tap there, with mon_test or without, and the XOR then averages VDD/2. A stuck comparator output holds mon_out at 0 or 1. Each self-test case compares SELF_TEST with the fault code that the self-test's rule gives on the model's settled decisions, and checks done, pass and busy and the MONITOR reading. It requires mon_test high for the 120 cycles of the XOR-input steps alone, with mon_chop 0, 1 and 3 in turn and both mon_swap states in each, and 20 cycles between each change of mon_test or of mon_chop under it and the next decision.

| Scenario | Monitor or event | SELF_TEST |
|---|---|---|
| self_test_after_calibration_80_deg, _90_deg, _100_deg | healthy, with a comparator offset of 2.6 codes | 0x30, launched in the cycle after lock |
| self_test_xor_input_stuck | one XOR input stuck | 0x12 |
| self_test_qp_switch_open, _qn_switch_open | switch from that tap to port_a open, at 90° | 0x12 |
| self_test_comparator_stuck_0, _1 | comparator output stuck | 0x17 |
| self_test_phase_outside_window | I-to-Q 115° | 0x15 |
| self_test_duty_residual_plus_20_deg, _minus_20_deg | a duty error that the chop states keep, searches off one end of the ladder | 0x1D |
| self_test_port_skew_1.875_deg, _7.5_deg | chop thresholds 6 and 24 half codes apart | 0x30 |
| self_test_port_skew_7.75_deg | chop thresholds 25 half codes apart | 0x18 |
| self_test_on_request | request in lock at 95°, with a monitor_start during it | 0x40 while running, then 0x30, MONITOR at 95° |
| self_test_request_not_released | request during calibration | ignored, 0x30 after lock |
| self_test_after_reading | reading running when lock qualifies | launched in the cycle after the reading ends, 0x30 |
| self_test_aborted_by_restart | CONTROL.start in chop state 1, XOR input stuck | 0x00, then 0x12 after the new lock |
| self_test_aborted_by_code_manual | code_manual in chop state 2, XOR input stuck | 0x02, then 0x12 after the release |
