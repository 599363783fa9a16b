# The whole transistor loop

`make loop-full` runs every block as transistors at tt, ss and ff, side by side, outside CI. Each run presets the band and trim that calibration chooses for 4.0 GHz at 250 MHz. It then probes the free-running ring with the detector held and corrects vtune by the frequency error over the probed Kvco, until the output is within tolerance of 16 × 250 MHz. From that preset it releases the loop with a 250 ps reference phase step and runs 520 ns. The model runs on the same step, with Kvco from the oscillator fit, Icp from the charge per cycle at the run's code and lock vtune, and the reset pulse and divider delay of the run. The model is judged about zero and the transistors about their static offset, as in the `settle` bench.

The figures below come from the runs on 24230dc: transistors (schematic) and model. The ff run failed at its preset: with a free run of 61 ns (96 ns scaled by res_scale·cap_scale) the free-running output still moved −10.7 ppm from one half of the probe window to the other, against the 5 ppm the bench allows. The free run at ss and ff is now 80 ns; ff has not been run again.

| Figure | tt | ss |
|---|---|---|
| settled phase (ps) | 0.59 | 0.95 |
| static offset (ps) | 3.20 | 7.69 |
| frequency error (ppm) | 13.1 | 23.7 |
| overshoot, transistors / model (%) | 14.96 / 13.95 | 12.64 / 11.79 |
| overshoot error (%, at most 20) | 6.72 | 6.71 |
| 5% settling, transistors / model (ns) | 254.7 / 241.6 | 279.1 / 266.4 |
| settling error (%, at most 10) | 5.12 | 4.56 |
| settling change with the run 15 cycles shorter (%) | 0.37 | 0.73 |
| I to Q (deg) | 89.993 | 89.9996 |
| power (mW) | 8.50 | 6.04 |
| preset vtune from the fit, after the probes (V) | 0.4098, 0.4115 | 0.3839, 0.3853 |
| preset frequency error before the probes (ppm) | −1674 | −952 |
| probes | 2 | 2 |
| pulsed gain / DC current | 0.999 | 1.005 |
| CPU minutes | 55.8 | 63.4 |

With the preset probed on the whole ring the step is a phase step alone, and the loop overshoots 15.0% at tt against 2.0% when it was preset from the fit with stand-in loads. Overshoot and settling agree with the model within the specification's 20% and 10% at both corners.
