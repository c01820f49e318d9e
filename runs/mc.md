Written by `python -m modalvref.mc` at commit 7e6fcd7, from the figures of that run.

# Mismatch spread of VREF

VREF of `vref_bandgap` was simulated in 300 mismatch samples (seeds 1 to 300) at tt, 27 C and 1.8 V. The netlists are written from design/vref_bandgap.toml at commit 7e6fcd7. A sample is the pair of the mc and temp testbenches run with one seed, so that the mismatch section of the model library draws the same devices in both. The mc testbench gives VREF at the operating point, and the temp testbench gives the peak-to-peak VREF from 0 C to 100 C. The 600 runs took 564 s on 4 ngspice processes of one thread each.

A testbench prints nan when VREF lies outside 0.5 V to 1.2 V, where the reference is dead or latched. Such a sample is counted in the table and left out of every statistic, and it counts as a miss of the drift count. Sigma is taken with ddof 1.

signoff judges the spread and drift_mismatch rows over seeds 1 to 40 at tt, so those samples are also given apart.

## Figures at tt

| Figure | Seeds 1 to 40 | Seeds 1 to 300 | Row |
|---|---|---|---|
| samples | 40 | 300 |  |
| dead or latched in the mc bench | 0 | 0 |  |
| dead or latched in the temp bench | 0 | 0 |  |
| mean VREF | 1.0330 V | 1.0364 V |  |
| sigma of VREF | 20.14 mV | 21.83 mV |  |
| sigma over mean | 1.950%, missed | 2.107%, missed | spread, at most 1.3333% |
| lowest VREF | 0.9958 V (seed 21) | 0.9699 V (seed 101) |  |
| highest VREF | 1.0726 V (seed 26) | 1.0958 V (seed 272) |  |
| median drift | 4.79 mV | 4.55 mV |  |
| worst drift | 14.81 mV (seed 17) | 25.94 mV (seed 41) |  |
| drift within 3 mV | 13 of 40, missed | 90 of 300, missed | drift_mismatch, at most 3 mV in every sample |
| sigma predicted by the mismatch budget |  | 22.44 mV, +2.8% against the sigma of this run, within 25% |  |

## Histograms

![VREF of every sample](mc_vref.png)

![Drift of every sample](mc_drift.png)

The figures of every sample are in mc_samples.csv. `python -m modalvref.mc --plot-only` draws both histograms again from that file without simulating.
