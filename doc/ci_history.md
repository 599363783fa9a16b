# CI history

CI is `.ci/run` on a clean clone. It installs make and Icarus if they are missing, checks that ngspice, signoff, Python, Icarus, Yosys, OpenROAD and OpenSTA are installed and that `PDK_ROOT` and `FLOW_HOME` hold the kit and the stock flow, and runs `make test`. We run it with `../shared` beside the clone, an empty HOME and CI=true, on the 8 cores of one machine, and record each run here with its commit. The README's results table, the datasheet and the section tables of the bench methods note are of the run on 5350b09, and the plots of the run on a5d6d7b.

## Runs

| Commit | Wall time | Last line | Bench jobs | Planted faults |
|---|---|---|---|---|
| 4a5ed25 | 21.7 minutes | SIGNOFF PASS | 25 of 25 items in 981 s, 117 CPU minutes | 4 of 4 in 286 s |
| 2740c27 | 22.6 minutes | SIGNOFF PASS | every printed figure but the times as on 4a5ed25 | |
| 34bcf8c | 34.2 minutes | SIGNOFF PASS | 25 of 25 items in 1648 s, 157 CPU minutes | 4 of 4 in 358 s |
| 38ef2ae | 28.0 minutes | SIGNOFF OPEN | 26 of 27 items in 1338 s | 4 of 4 in 311 s |
| 24230dc | 46.6 minutes, machine shared | SIGNOFF FAIL | 27 of 32 items in 2163 s | 4 of 4 in 580 s |
| a5d6d7b | 27.8 minutes | SIGNOFF PASS | 33 of 33 items in 1306 s, 169.2 CPU minutes | 4 of 4 in 323 s |
| 8a5fb1c | 34.6 minutes | SIGNOFF PASS | 33 of 33 items in 1637 s, 214.1 CPU minutes | 4 of 4 in 393 s |
| 5350b09 | 31.8 minutes | SIGNOFF PASS | 34 of 34 items in 1482 s, 191.4 CPU minutes | 4 of 4 in 389 s |
| 513371e | 36.6 minutes | SIGNOFF PASS | 34 of 34 items in 1717 s, 223.3 CPU minutes | 4 of 4 in 428 s |

- **4a5ed25.** 1301 s from the start of `.ci/run` to its end, about a minute of it set-up and the unit tests. The plots in the bench methods note come from its settle, vco and noise runs. Every printed figure of the benches was the same when a bench ran twice at one corner, because each thread and each job keeps its own step ladder.
- **34bcf8c.** 2050 s from the start of `.ci/run` to its end, with 807 unit tests passed, over the 30-minute aim. The machine was not quiet: a three-thread `monitor` run and short XOR runs shared it for the first ten minutes, and the three-corner `monitor` run of the wire-load sweep (nine threads) for the last four. Against the run on 4a5ed25 the benches printed 157 CPU minutes where they had printed 117. The junction capacitance slows every transient a little, and the `monitor` bench went from 9 to 10.6 to 13 to 15 CPU minutes a corner with the larger XOR and chopper and the extra late reads near threshold.
- **38ef2ae.** 28.0 minutes (11:34:55 to 12:02:56 from the start of `.ci/run` to its end) with nothing else running. The open item is `model_settling` at ss (13.05% against 10%), which is in `signoff/pending`. Every other row was met at every corner, including `static_phase_offset` (2.61 / 4.61 / 0.46 ps at tt / ss / ff) and the two lock-window rows (least 109.2 / 131.8 / 100.9 ps, widest 143.5 / 178.2 / 128.6 ps). The README's results table is still from the run on 34bcf8c.

- **24230dc.** 2794 s from the start of `.ci/run` to its end, on a machine that also carried the three-corner `make loop-full` (three threads) and, for its first ten minutes, four `pump` runs of `make crossings`, so the time says nothing of CI's own. The run failed: the `settle` bench at ff stopped with a reference edge that had no feedback edge within half a period. The settling run is 130 reference periods long, so its last reference edge falls at its end, and with the new detector the feedback edge at ff comes after it. 2cc2dbd leaves such an edge out of the figures. Every other row was met at every corner. Figures of this run (tt / ss / ff): model_settling 4.89 / 2.86 / not run, settling_run_length 0.26 / 0.67 / not run, static_phase_offset 1.83 / 2.17 / not run ps, bandwidth 6.95 to 9.10 MHz, margin at least 63.2°, lock at most 8.85 µs, jitter 1.92 / 1.87 / 1.50 ps, iq 1.65 / 1.93 / 1.32°, monitor 0.83 / 0.80 / 0.80°, power 8.49 mW. The benches printed these CPU minutes a corner: vco 4.4 / 5.2 / 5.2, iq 7.3 / 7.0 / 10.0, starts 2.4 / 2.5 / 2.7, monitor 15.7 / 16.4 / 14.1, model 7.0 / 6.9 / 6.4, noise 8.6 / 8.2 / 8.1, settle 6.0 / 5.3, loop 7.4 / 5.1. The tables below and the README's results are still of 34bcf8c.
- **a5d6d7b.** 1670 s from the start of `.ci/run` to its end (02:15:18 to 02:43:08), with nothing else running, and 1038 unit tests passed. Every row was met at every corner, the stretch rows included, and the pending list held only the project's own key `crossing_pump_charge_gain`. The benches printed 169.2 CPU minutes (table below), against the 150 that we aim at; at the scale of the two-core run on 6ecd17a (98.5 minutes for 146 printed CPU minutes) this run would take about 110 minutes on two cores, which has not been run. The results table, the datasheet, the section tables and the plots were written from this run.
- **8a5fb1c.** 2077 s from the start of `.ci/run` to its end (04:09:54 to 04:44:31), with nothing of ours running beside it, and 1040 unit tests passed. Since a5d6d7b only documents, table generators and comments changed, and every row's figure is the same as on a5d6d7b (values.csv of the two runs agree). The same decks printed 214.1 CPU minutes where they had printed 169.2, so the machine ran about a quarter slower in this run, and the wall time missed the 30-minute aim.
- **5350b09.** 1910 s from the start of `.ci/run` to its end (16:46:29 to 17:18:19), run with an empty HOME and without CI=true, with nothing else running, and 1052 unit tests passed. Every row was met at every corner, the new `calibration_gap` at 0 MHz, and every other figure is that of a5d6d7b at the results table's precision but `flow_slack_slow` (0.044 ns against 0.048 ns, after the sequencer's nearer-band step). The benches that the commits since a5d6d7b leave alone printed 12 to 15% more CPU time (`monitor` 47.4 against 41.2 minutes, `iq` 21.3 against 19.0), and the `model` and `vco` benches 16% and 13% more, so the machine ran slower in this run and the wall time missed the 30-minute aim. The results table, the datasheet and the section tables are written from this run.
- **513371e.** 2194 s from the start of `.ci/run` to its end (17:55:18 to 18:31:52), with `../shared` beside the clone, an empty HOME and CI=true, nothing of ours running beside it, and 1052 unit tests passed. Since 5350b09 only documents and the place of some unit tests changed, and every row's figure is the same as on 5350b09 (values.csv of the two runs agree). The same decks printed 223.3 CPU minutes where they had printed 191.4, so the machine ran slower again, and the wall time missed the 30-minute aim. The tables are still written from the run on 5350b09.

## Time of the run on 5350b09

CPU minutes a corner, as each bench printed them:

<!-- cpu table begin: written by doc/datasheet.py, do not edit -->
| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 4.1 | 4.6 | 4.6 |
| iq | 6.5 | 6.1 | 8.7 |
| starts | 2.2 | 2.3 | 2.3 |
| monitor | 15.0 | 17.3 | 15.1 |
| model | 7.2 | 6.6 | 6.6 |
| noise | 9.2 | 8.9 | 8.5 |
| settle | 5.4 | 4.7 | 6.7 |
| loop | 6.2 | 4.3 | 7.7 |
| lock_window | 2.9 | 2.7 | 3.2 |
| logic | 2.4 |  |  |
| flow | 9.4 |  |  |
| all benches | 191.4 | | |
<!-- cpu table end -->

### CPU against the aim

The benches printed 169.2 CPU minutes on a5d6d7b and 191.4 on 5350b09 against the 150 that we aim at (`bench_cpu_minutes` in `signoff/pending`). Three studies on scratch copies, none built:

- The pulsed charge-gain deck, run seven times a corner: a step held at 10 ps only around the edges saved 5.5% of its CPU; a 100 ps step between edges saved 30% but moved the gain near zero offset by up to 9% at ff.
- The `monitor` bench at tt: decision transients 58%, settling runs 20%, the self-test 14%, the vref_mon deck 5%. Saving only the probed nodes, a shorter read margin and settling stop, operating points carried from the seed's previous skew and one decision deck that runs on to a later read save 2.5 / 3.2 / 2.2 CPU minutes at tt / ss / ff with every threshold, search result and reading unchanged.
- The `noise` and `model` benches at tt and `iq` at ff: shorter delay, edge, reset and spur runs and the pump tables as DC sweeps save about 1.2 CPU minutes a corner with every row figure unchanged; charge-gain decks of 10 cycles read over their last 4 save 2.7 more and move bandwidth by at most 0.0034 MHz at ff. No `iq` cut left its figure unchanged.

Together these come to about 150.

### Wall minutes a job, run on 34bcf8c

signoff starts the jobs in the order of the configuration, eight at a time. Wall minutes of each job in the run on 34bcf8c, read from the times of its files (the job's command file to its log's last write); the `monitor` jobs ran three threads each on a machine that carried more threads than cores, which stretched every job:

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 7.0 | 8.8 | 8.8 |
| iq | 6.5 | 6.3 | 11.2 |
| starts | 2.8 | 2.7 | 2.7 |
| monitor | 12.6 | 14.9 | 13.3 |
| model | 6.4 | 7.8 | 6.8 |
| noise | 8.1 | 7.5 | 5.9 |
| settle | 8.0 | 7.3 | 9.4 |
| loop | 7.9 | 5.8 | 7.9 |
| logic | 2.0 | | |
| flow | 7.1 | | |

## Release check

`signoff run signoff/agoquadringpll.toml --release` ran on the clean clone of a5d6d7b right after its CI run, with a three-thread `monitor` run and up to two short deck runs beside it. It ended SIGNOFF PASS (exit 0) after 31.1 minutes (02:46:22 to 03:17:25): 33 of 33 items in 1502 s and the faults 4 of 4 in 357 s, with every row's figure as in the CI run (values.csv of the two runs agree). Nothing stood in its way:
- a stretch row is printed and gates nothing in a release run either; all three were met;
- the pending list held only the project's own keys (`crossing_pump_charge_gain` and `bench_cpu_minutes`), which signoff prints but does not judge, so they did not stop the release. They stay open as our own items all the same.

The release check before it ran on a clean clone of 4a5ed25 and ended SIGNOFF PASS after 27.2 minutes.
