# pll_ctrl through the stock OpenROAD flow

We take `pll_ctrl` through the stock OpenROAD flow's asap7 platform with `config.mk`, `pll_ctrl.sdc` and `post_cts.tcl`. The flow reads every file of `rtl/` as it stands at run time, through Yosys's built-in `read_slang`. The flow itself stays read-only in `$FLOW_HOME`, and a run works in a folder of its own.

`benches/flow.py` is the driver and the bench. It runs the flow to the final report, times the routed netlist with OpenSTA at each corner, and prints the figures. make stops at the final report's log (`6_report.log`), short of the GDS merge of `make finish`, which nothing here reads. `signoff sim signoff/agoquadringpll.toml flow --out build/flow/NAME` runs it; the flow's files land under `build/flow/NAME/.../orfs`.

## Constraints

The SDC is in ps and fF, the units of the kit's Liberty.

| Clock | Port | Period | Source |
|---|---|---|---|
| ref_clk | ref_clk | 3556 ps | the highest reference, 281.25 MHz |
| fb_clk | fb_clk | 1250 ps | 800 MHz, above the 771.5 MHz that the highest band-15 frequency over the corners (12.344 GHz, ff, vtune at VDD) gives over 16 |
| ref_late | ref_late | 3556 ps | ref_clk delayed about 1/16 of a cycle by lock_delay |
| fb_late | fb_late | 1250 ps | fb_clk delayed by a second lock_delay cell, so as fast as fb_clk |

- ref_late and fb_late are asynchronous to every other clock (`set_clock_groups -asynchronous`, a group each). Their phase samples reach ref_clk through two flops.
- fb_clk and ref_clk are asynchronous as well, but they share a clock group. OpenSTA drops a `set_max_delay` between clocks in different groups, and the Gray count needs one. Each crossing between them is therefore written out:
  - the Gray count, registered in fb_clk and sampled on the falling ref_clk edge: `set_max_delay` of one fb_clk period with `-ignore_clock_latency`, and no hold check. Bits that arrive within one fb_clk period of one another leave at most one bit in flight at a sample;
  - ref_clk into fb_clk (reference toggle and lock into the watchdog, two flops each): false path;
  - the watchdog flag into ref_clk (its synchroniser and the gating of lock, loss_of_lock and pfd_hold, which must act while ref_clk is stopped): false path.
- Any other path between fb_clk and ref_clk is timed as synchronous, so a crossing added to the RTL without a constraint shows as a slack miss rather than passing unseen.
- `set_timing_derate -early 0.95` and `-late 1.05` sit in the SDC.
- The register port (reg_we, reg_addr, reg_wdata) and every output have 20% of the reference period as the maximum delay outside and 0 as the minimum, counted from the mean clock arrival at the registers (`at_mean_arrival` of the sign-off tool's `sdc.tcl`).
- rst_n, pfd_up, pfd_dn and mon_out are asynchronous inputs into synchronisers and are false paths.
- Outputs carry 5 fF, band 30 fF: band drives the switches of all twelve ring stages.

## Flow settings

| Setting | Value | Why |
|---|---|---|
| CORNER | WC | synthesis maps at the slow corner; the platform's default is the fast one |
| CORNERS | slow fast, with the platform's WC and BC NLDM lists | timing repair sees both corners |
| HOLD_SLACK_MARGIN | 20 ps | hold repair leaves room for the derate and the corner spread |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 40%, 1, 2 µm | routes with no violation |
| PLACE_DENSITY | 0.45 | spread wider than at 0.60, the router has fewer violations to clear and finishes sooner |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 site | with a free site beside each cell, pin access in global and in detailed routing has far fewer abutting pairs to analyse (about 14 CPU seconds instead of 45 in each) |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `post_cts.tcl` | the port delays count from the built tree, so the SDC is read again after the tree and timing is repaired against it |
| DETAILED_ROUTE_END_ITERATION | 20 | the router is clean after three to six iterations; a layout that is not clean after 20 ends with its violations counted rather than running on to the stock 64 |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | the final report skips its IR drop analysis, which no row reads |
| NUM_CORES | 4, set by the bench | the detailed router takes most of the flow's time and spreads it over the threads |
| OMP_WAIT_POLICY | passive, set by the bench | idle OpenMP threads sleep rather than spin; on a loaded machine the spinning starved the working threads, and global placement took eight times as long on four threads as on one |

The flow carries the derate through every step's SDC, so its timing repair works against it too. The bench reads `pll_ctrl.sdc` itself rather than the flow's copy.

The flow's `make lvs` fails as installed, and we neither run it nor rely on it.

## Run time

On four threads, on the shared 8-core machine at a load of 4 to 8, the flow takes about 4 wall minutes and 7.6 CPU minutes. Each step's log in the run folder ends with its elapsed and CPU time.

| Steps | Wall | CPU |
|---|---|---|
| synthesis | 12 s | 12 s |
| floorplan, tap cells, power grid | 17 s | 17 s |
| global placement, both passes | 16 s | 18 s |
| pin placement, resizing, detailed placement | 17 s | 18 s |
| clock tree and timing repair | 12 s | 14 s |
| global route, with pin access and repair | 18 s | 28 s |
| detailed route | 111 s | 315 s |
| fill | 7 s | 7 s |
| final report | 10 s | 11 s |

The detailed router is clean after three iterations (498, 31 and 0 violations), the first two of which take 270 of its CPU seconds. The iteration count follows the layout: with the planted fault's extra repair the router took six, the last a wider search of 84 CPU seconds for four violations.

## What the bench prints

| Figure | Source |
|---|---|
| violations | drc_violations plus antenna_violations |
| drc_violations | DRC violations after detailed routing: the metric `detailedroute__route__drc_errors`, which must equal the entries of `5_route_drc.rpt` |
| antenna_violations | nets with antenna violations after detailed routing (`detailedroute__antenna__violating__nets`) |
| setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns | OpenSTA on `6_final.v` with the flow's OpenRCX SPEF `6_final.spef`, one corner's Liberty at a time, `pll_ctrl.sdc` with the derate, clocks propagated, recovery and removal checks included |
| slack_slow_ns, slack_fast_ns | the worse of setup and hold at the corner |
| cells, area_um2 | cells of the routed netlist `6_final.v` and their Liberty area; the flow writes it without fill, tap and other physical-only cells |
| power_mw | the flow's final report_power at the slow corner, with OpenSTA's default switching activity |
| flow_wall_minutes, flow_cpu_minutes | the flow's wall and CPU time |
| cpu_minutes | the CPU time of the flow and the timing runs |

A missing report or metric, a section or row that doesn't parse, an SDC name that matches nothing, a timing run that doesn't reach its end or a flow that stops early ends the bench with an error.

## Planted fault

`tests/faults/feedback_period_in_ns.patch` writes the fb_clk period as 1.25, in ns, in this ps SDC. Every fb_clk path and the Gray count's bound then fail setup, and `flow_slack_slow` catches it.
