Written by `python -m modalvref.sizing.refine --report` from the results of `python -m modalvref.sizing.refine --trials 1000 --round 10 --jobs 8` (build/refine/results.json), with the benches run again on the recorded and the chosen sizing in 51 s.

# Refinement of the reference

Optuna's TPE sampler (seed 15) ran 1000 trials in rounds of 10, each round asked, simulated together and told before the next. Trial 0 is the recorded sizing. A trial whose loop does not solve with one clean falling crossing on the kit tables at every corner at 0 C and 100 C is not simulated. Every other trial runs the temp, line, psrr, noise and op benches at the five corners on the batch runner, one ngspice process a corner and bench, with the trial's sizes set by alterparam and the temperature by option temp after each reset.

## Run

| Figure | Value |
|---|---|
| trials | 1000 |
| wall time | 97.1 min on 8 processes of one thread |
| processor time | 585 min |
| trials per processor minute, whole run | 1.71 |
| trials at tt per processor minute, batch runner (5 processes a corner) | 4.11 |
| the same trials with one ngspice process a bench point (32 processes for 2 trials) | 0.95 |
| speed-up of the batch runner | 4.3 times |
| simulated (passed the screen on the tables) | 700 |
| missed (ngspice fault, guard nan or no start) | 117 |
| feasible | 0 |
| run through the ramp check | 24, 4 did not start |

The search leaves part of the sizing as recorded. The sink unit is never a stack, because the kit tables hold no stacked nfet_01v8 unit, so only its W and L are searched. Of the start-up devices only the lengths of S1, S2, S4 and S6 are searched (the injector, replica and pulldown units), so the counts of S1, S2, S3, S4, S5 and S6, the widths of S1, S2, S4, S5 and S6 and the length of S5 stay as recorded. S3 is drawn in the source unit, so its width and length move with M9, M10, M11, M12 and M13 and are not searched on their own. MC6 keeps its gate on R, because with its gate on VREF the reference did not start from a 10 us ramp (design review, finding DR-14), so its bias is not searched and moves only with its count and the sink unit.

## Convergence

| Trials | Best margin | Best feasible drift (mV) |
|---|---|---|
| 100 | -1.125 | - |
| 200 | -0.855 | - |
| 300 | -0.561 | - |
| 400 | -0.215 | - |
| 500 | -0.163 | - |
| 600 | -0.148 | - |
| 700 | -0.099 | - |
| 800 | -0.099 | - |
| 900 | -0.099 | - |
| 1000 | -0.099 | - |

A margin is the smallest normalised margin of a trial: the distance to each binding row other than drift over the row's limit, each headroom margin less 50 mV over 50 mV, and a loop crossing that fails at a share of the points below every headroom shortfall.

## Drift against sigma

![drift against sigma](refine_drift_sigma.png)

Every simulated trial with a budget sigma is shown (700 trials, 0 of them feasible).

## Chosen sizing

Trial 0 is chosen, because no trial is feasible, as the started trial with the least drift among those that meet every binding row with one clean crossing, whatever their headroom, with a margin of -2.409 (recorded sizing -2.409), a worst drift of 5.879 mV (recorded 5.879 mV) and a budget sigma of 22.44 mV (recorded 22.44 mV). Its smallest margins:

| Margin | Chosen | Recorded |
|---|---|---|
| H-M5 high | -2.409 | -2.409 |
| H-M2 | -1.551 | -1.551 |
| H-M3 | -1.265 | -1.265 |
| vref | +0.024 | +0.024 |
| noise | +0.154 | +0.154 |
| psrr | +0.250 | +0.250 |

| Device | Recorded | Chosen |
|---|---|---|
| M1 | 1/4 stack 1 x4 | 1/4 stack 1 x4 |
| M2 | 1/4 stack 1 x12 | 1/4 stack 1 x12 |
| M3 | 2/2 stack 1 x10 | 2/2 stack 1 x10 |
| M4 | 2/2 stack 1 x5 | 2/2 stack 1 x5 |
| M5 | 2/2 stack 1 x44 | 2/2 stack 1 x44 |
| M6 | 2/2 stack 1 x10 | 2/2 stack 1 x10 |
| M7 | 2/1 stack 1 x2 | 2/1 stack 1 x2 |
| M8 | 1/2 stack 1 x1 | 1/2 stack 1 x1 |
| M9 | 1/4 stack 1 x2 | 1/4 stack 1 x2 |
| M10 | 1/4 stack 1 x3 | 1/4 stack 1 x3 |
| M11 | 1/4 stack 1 x22 | 1/4 stack 1 x22 |
| M12 | 1/4 stack 1 x20 | 1/4 stack 1 x20 |
| M13 | 1/4 stack 1 x4 | 1/4 stack 1 x4 |
| MC6 | 2/2 stack 1 x10 | 2/2 stack 1 x10 |
| S1 | 0.42/1 stack 1 x1 | 0.42/1 stack 1 x1 |
| S2 | 0.42/1 stack 1 x1 | 0.42/1 stack 1 x1 |
| S3 | 1/4 stack 1 x1 | 1/4 stack 1 x1 |
| S4 | 0.42/4 stack 1 x1 | 0.42/4 stack 1 x1 |
| S5 | 1/0.5 stack 1 x1 | 1/0.5 stack 1 x1 |
| S6 | 0.42/8 stack 1 x1 | 0.42/8 stack 1 x1 |

The drift, margins and figures of a trial above come from its trial evaluation, the trial netlist on the batch runner. The tables below come from each sizing's own netlist as the netlist writer draws it, one ngspice process a point. Both take the same temp bench, whose own .dc sweep steps the temperature, but the trial netlist draws every size as a parameter, each conveyor, follower and source stack as three links with a bypass across every link beyond the stack's depth, and M7 as one device of each flavour with a switch in series. At sf and 1.95 V the temp bench gives 5.879 mV on the batch runner, 5.879 mV on the trial netlist in a process of its own, 5.839 mV on the own netlist with M7 drawn as in the trial netlist and 5.839 mV on the own netlist. The batch runner therefore accounts for +0.000 mV, the switched M7 for +0.000 mV and the stackable units drawn as three links, the rest of the trial netlist, for +0.040 mV. The own netlists are written from the record as it stands when the report is made, so they hold CC, the follower's compensation from X to VREF (3 units of cap_mim_m3_1, 20 um by 20 um), whether or not the run's trials did.

### Recorded and chosen sizing on its own netlist

| drift (mV) | 1.6 V | 1.8 V | 1.95 V |
|---|---|---|---|
| tt | 2.978 | 3.274 | 3.483 |
| ss | 4.877 | 5.154 | 5.355 |
| ff | 3.06 | 3.403 | 3.64 |
| sf | 5.559 | 5.648 | 5.839 |
| fs | 2.822 | 2.397 | 2.106 |

| line (mV) | 0 C, 1.8 V | 27 C, 1.8 V | 100 C, 1.8 V |
|---|---|---|---|
| tt | 0.026 | 0.1845 | 0.7023 |
| ss | 0.02549 | 0.243 | 0.8289 |
| ff | 0.09998 | 0.1641 | 0.618 |
| sf | 0.3467 | 0.7199 | 1.012 |
| fs | 0.1749 | 0.1651 | 0.7589 |

| PSRR (dB) | 0 C, 1.6 V | 0 C, 1.95 V | 100 C, 1.6 V | 100 C, 1.95 V |
|---|---|---|---|---|
| tt | 75.38 | 90.56 | 52.48 | 54.94 |
| ss | 76.13 | 89.38 | 51.24 | 53.22 |
| ff | 74.19 | 88.95 | 53.23 | 56.08 |
| sf | 68.63 | 73.11 | 50 | 51.52 |
| fs | 76.28 | 91.85 | 51.83 | 54.28 |

| noise (uV/rtHz) | 0 C, 1.8 V | 27 C, 1.8 V | 100 C, 1.8 V |
|---|---|---|---|
| tt | 8.072 | 7.831 | 7.576 |
| ss | 8.474 | 8.083 | 7.476 |
| ff | 7.708 | 7.559 | 7.419 |
| sf | 8.345 | 7.84 | 6.806 |
| fs | 7.594 | 7.395 | 6.42 |

| supply current (uA) | 0 C, 1.8 V | 27 C, 1.8 V | 100 C, 1.8 V |
|---|---|---|---|
| tt | 6.013 | 7.908 | 13.51 |
| ss | 5.712 | 7.684 | 13 |
| ff | 6.121 | 7.928 | 13.74 |
| sf | 6.213 | 8.422 | 14.09 |
| fs | 5.252 | 6.768 | 11.6 |

| VREF (V) | 0 C, 1.8 V | 27 C, 1.8 V | 100 C, 1.8 V |
|---|---|---|---|
| tt | 1.035 | 1.036 | 1.037 |
| ss | 1.028 | 1.031 | 1.03 |
| ff | 1.04 | 1.04 | 1.043 |
| sf | 1.025 | 1.029 | 1.025 |
| fs | 1.038 | 1.037 | 1.036 |

## Drift row

The drift row (3 mV at every corner and supply) is missed by the chosen sizing: 5.879 mV at sf and 1.95 V in the trial evaluation. The split of its drift at 1.95 V on its own netlist (op bench from 0 C to 100 C in 10 C steps, MOS devices and PNP each at the corner or at tt):

| Corner | Span (mV) | Curvature of tt | PNP corner | MOS corner | Rest |
|---|---|---|---|---|---|
| tt | 3.483 | 3.483 | 0.000 | 0.000 | 0.000 |
| ss | 5.355 | 3.483 | 0.185 | 2.862 | 0.147 |
| ff | 3.640 | 3.483 | 0.267 | 2.724 | 0.119 |
| sf | 5.839 | 3.483 | 1.011 | 4.344 | 0.334 |
| fs | 2.089 | 3.483 | 0.412 | 5.767 | 0.186 |

## Proposal for attempt 3

This section was written from the tables above and from two extra evaluations of the recorded sizing with an lvt M7 (the trial evaluation of the refinement, run once for each of the two units named below); the command does not write it.

The refinement is the second recorded attempt at the drift row, and it misses. No trial of the run is feasible. The best margin is -0.099 (trial 603, 159.6 mV of drift, noise 11.0 uV/rtHz, PSRR 36.5 dB and VREF 0.966 V at worst). Only four trials hold every headroom margin with 50 mV (trials 460, 925, 971 and 991). All four run the conveyor at n = 5.7 to 6.0, which lifts P, and all four miss noise (11.2 to 12.3 uV/rtHz), VREF (0.90 V to 0.96 V at worst) and, but for trial 460, PSRR (38.0 to 38.2 dB), with 125 mV to 174 mV of drift. Of the 700 simulated trials, two meet every binding row with one clean crossing: the recorded sizing (5.88 mV) and trial 87 (44.9 mV). The run's best is therefore the recorded sizing, which is kept.

The split of the recorded drift at 1.95 V names two causes that no sizing of this core removes:

1. The tt curve alone spans 3.48 mV from 0 C to 100 C, above the 3 mV of the row. Its slope is balanced by m, so this is the curvature that is left. The emitter currents rise 2.25 times from 0 C to 100 C (supply current 6.0 uA to 13.5 uA at tt, about T^2.6), against the XTI of 1.1 of the kit's PNP model, so the VT ln T term of VBE is not cancelled.
2. The MOS corner adds 2.7 mV to 5.8 mV to the tt curve (4.34 mV at sf), while the PNP corner adds 0.2 mV to 1.0 mV. The PTAT gain follows the corner of the lvt conveyor and of the sinks that set Ai.

The headroom margins bind apart from the drift. The recorded sizing misses H-M5 high by 120 mV of its 50 mV target (-70.4 mV at fs, 100 C), H-M2 by 77.5 mV and H-M3 by 63.2 mV. An lvt M7 lifts H-M5 high to +24.7 mV (W = 2 um, L = 1 um) at an unchanged m, but moves the drift to 12.3 mV, because V(X) sets the drain of M5; m would have to be chosen again with it.

Attempt 3 is a change of the core in three parts, each to be simulated before it is taken: the PNP bias current made to follow a lower power of temperature (a share of the emitter current taken from a CTAT source), which attacks the 3.48 mV of curvature; a conveyor with M3 and M4 at equal drain voltage, which removes H-M2 (the section Headroom of modal-vref architecture gives 9.67 mV of drift for it alone, so it can only come with the first part); and M7 in nfet_01v8_lvt with m chosen again, for H-M5 high.
