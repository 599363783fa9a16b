# The whole transistor loop

`make loop-full` runs every block as transistors at tt, ss and ff, side by side, outside CI. Each run presets the band and trim that calibration chooses for 4.0 GHz at 250 MHz. It then probes the free-running ring with the detector held and corrects vtune by the frequency error over the probed Kvco, until the output is within tolerance of 16 × 250 MHz. From that preset it releases the loop with a 250 ps reference phase step and runs 520 ns. The model runs on the same step, with Kvco from the oscillator fit, Icp from the charge per cycle at the run's code and lock vtune, and the reset pulse and divider delay of the run. The model is judged about zero and the transistors about their static offset, as in the `settle` bench.

The figures below come from runs on two commits, transistors (schematic) and model: tt and ss on 24230dc, and ff on d4b1c96, which changes the whole-loop bench's free run and the benches' edge pairing but no circuit of the loop. No whole-loop run has been made since the monitor's select logic changed at 6bae01e. The first ff run, on 24230dc, failed at its preset: with a free run of 61 ns (96 ns scaled by res_scale·cap_scale) the free-running output still moved −10.7 ppm from one half of the probe window to the other, against the 5 ppm the bench allows. With the free run at ss and ff now 80 ns, ff locks. The whole loop's model comparison times the feedback edges against the buffered reference edges, where the `settle` bench has used the reference source's grid since e5be804.

| Figure | tt | ss | ff |
|---|---|---|---|
| settled phase (ps) | 0.59 | 0.95 | 0.01 |
| static offset (ps) | 3.20 | 7.69 | 1.30 |
| frequency error (ppm) | 13.1 | 23.7 | 0.33 |
| overshoot, transistors / model (%) | 14.96 / 13.95 | 12.64 / 11.79 | 18.36 / 17.52 |
| overshoot error (%, at most 20) | 6.72 | 6.71 | 4.58 |
| 5% settling, transistors / model (ns) | 254.7 / 241.6 | 279.1 / 266.4 | 206.8 / 199.5 |
| settling error (%, at most 10) | 5.12 | 4.56 | 3.53 |
| settling change with the run 15 cycles shorter (%) | 0.37 | 0.73 | 0.16 |
| I to Q (deg) | 89.993 | 89.9996 | 89.9997 |
| power (mW) | 8.50 | 6.04 | 11.36 |
| preset vtune from the fit, after the probes (V) | 0.4098, 0.4115 | 0.3839, 0.3853 | 0.3679, 0.3691 |
| preset frequency error before the probes (ppm) | −1674 | −952 | −1242 |
| probes | 2 | 2 | 2 |
| pulsed gain / DC current | 0.999 | 1.005 | 0.998 |
| CPU minutes | 55.8 | 63.4 | 53.6 |

With the preset probed on the whole ring the step is a phase step alone, and the loop overshoots 15.0% at tt against 2.0% when it was preset from the fit with stand-in loads. Overshoot and settling agree with the model within the specification's 20% and 10% at all three corners.
