# Supply path and start-up

This record gives the figures of the reference before and after the cascode MC6 and the new start-up path (Supply path and start-up). Before is commit 5a36120: M6 drains into G, M5 has 39 units, and the start-up path is S1 injecting into N from VDD_START, with S2 and S3 on VDD and VSS. After is the tree of the commit that adds this record: MC6 of ten sink units with its gate on R, M5 of 44 units, and the start-up path S1 to S6 on VDD_START and VSS_START alone.

The runs were made on 2026-12-25 on 8 cores. The tables below are the output of `.venv/bin/python -m modalvref.supply --before 5a36120`, copied unchanged. The command checks 5a36120 out as a work tree, puts today's temp, line, psrr and startup benches in it (without the node sets and reads of G6, which the earlier netlist lacks), and runs `signoff sim signoff/vref.toml BENCH --schematic` in both trees, so that one deck judges both netlists at the points of each specification row. Each cell is before / after. The last table is an operating point of each tree at the points of the startup_current row, with the drain current of every start-up device read by name and the largest kept, because devices in series carry one current.

## Result

| Figure | Row | Before, worst | After, worst |
|---|---|---|---|
| PSRR at 1 kHz | at least 40 dB | 37.1 dB (sf, 100 C, 1.6 V), 9 of 20 points under | 50.0 dB (sf, 100 C, 1.6 V) |
| line, 1.6 V to 1.95 V | at most 5 mV | 4.74 mV (sf, 100 C) | 1.01 mV (sf, 100 C) |
| drift, 0 C to 100 C | at most 3 mV | 4.88 mV (sf, 1.6 V) | 5.84 mV (sf, 1.95 V), missed |
| settling from a 10 us ramp | at most 100 us | 16.3 us (sf, 0 C, 1.6 V) | 13.9 us (sf, 0 C, 1.6 V) |
| start-up current read by the bench | at most 1 nA | 0.0020 nA with today's bench, averaged over the last 10 us; the old bench read 0.222 nA at sf, 0 C, 1.6 V from the last point of its run | 0.0204 nA (fs, 100 C, 1.95 V) |
| largest start-up device current, operating point | | 21.6 nA (fs, 100 C, 1.95 V) from VDD to VSS, which the bench cannot see | 0.0035 nA |

The drift is worse than before. The cascode holds the drain of M6 0.18 V to 0.28 V lower than N, so M6 carries a few percent less than M3 and the gain moves. With MC6 in place only M5 was chosen again, by `.venv/bin/python -m modalvref.choose --device M5 --counts 39:50`, which sweeps the units of M5 with the batch runner over the temp bench at every corner and at 1.6 V, 1.8 V and 1.95 V (44 s on 3 processes):

```
worst drift over 0 C to 100 C of every corner at 1.6, 1.8, 1.95 V, M5 swept
 units  worst (mV)  at
    39         inf  sf 1.6 V: vref_pp_mv = 0.0000000000e+00,1.0000000000e+00, complex, the nan of the guard
    40        9.58  sf, 1.6 V
    41        8.34  sf, 1.6 V
    42        7.28  sf, 1.6 V
    43        6.36  sf, 1.6 V
    44        5.84  sf, 1.95 V
    45        7.13  sf, 1.95 V
    46        8.50  sf, 1.95 V
    47        9.91  sf, 1.95 V
    48       11.34  sf, 1.95 V
    49       12.82  sf, 1.95 V
    50       14.61  sf, 1.6 V
smallest worst drift: 44 units, 5.84 mV
```

At 39 units VREF falls under the 1.0 V of the guard at sf and 1.6 V. The same command on netlists written with 20 and 40 units of MC6 gave 6.03 mV (43 units of M5) and 5.75 mV (43 units). Forty units would gain 0.09 mV for 120 um^2 more gate area and leave the row missed, so MC6 keeps the ten units of M6. The drift row stays a listed miss until the refinement sizes the core with MC6 in place.

The start-up currents that the bench reads after the change sit at ngspice's floor of 1e-12 S across each junction (they scale with VDD and not with temperature). The bench's reading before the change, 0.0016 nA to 0.0020 nA, is the same floor across the one junction of S1, while the leg S2 and S3 drew up to 21.6 nA from VDD to VSS.

## Tables

### Drift over 0 C to 100 C, peak to peak (mV), at each supply (V)

| corner | vdd 1.6 | vdd 1.8 | vdd 1.95 |
|---|---|---|---|
| tt | 0.43 / 2.98 | 1.92 / 3.27 | 3.12 / 3.48 |
| ss | 2.41 / 4.88 | 3.53 / 5.15 | 4.53 / 5.36 |
| ff | 2.46 / 3.06 | 3.41 / 3.40 | 4.16 / 3.64 |
| sf | 4.88 / 5.56 | 3.60 / 5.65 | 4.25 / 5.84 |
| fs | 3.32 / 2.82 | 2.87 / 2.40 | 3.67 / 2.11 |

### Change of VREF from 1.6 V to 1.95 V (mV), at each temperature (C)

| corner | temp 0 | temp 27 | temp 100 |
|---|---|---|---|
| tt | 0.84 / 0.03 | 1.47 / 0.18 | 3.76 / 0.70 |
| ss | 0.83 / 0.03 | 1.58 / 0.24 | 4.20 / 0.83 |
| ff | 0.87 / 0.10 | 1.40 / 0.16 | 3.46 / 0.62 |
| sf | 0.97 / 0.35 | 1.83 / 0.72 | 4.74 / 1.01 |
| fs | 0.87 / 0.17 | 1.40 / 0.17 | 3.85 / 0.76 |

### PSRR at 1 kHz (dB), at each temperature (C) and supply (V)

| corner | temp 0 vdd 1.6 | temp 0 vdd 1.95 | temp 100 vdd 1.6 | temp 100 vdd 1.95 |
|---|---|---|---|---|
| tt | 53.3 / 75.4 | 51.4 / 92.4 | 39.2 / 52.5 | 39.5 / 54.9 |
| ss | 53.7 / 76.2 | 51.4 / 91.1 | 38.2 / 51.2 | 38.5 / 53.2 |
| ff | 52.9 / 74.2 | 51.3 / 90.0 | 39.9 / 53.2 | 40.2 / 56.1 |
| sf | 52.0 / 68.6 | 50.3 / 73.1 | 37.1 / 50.0 | 37.6 / 51.5 |
| fs | 52.7 / 76.4 | 51.2 / 95.2 | 38.8 / 51.8 | 39.3 / 54.3 |

### Settling time from the start of a 10 us ramp (us)

| corner | temp 0 vdd 1.6 | temp 0 vdd 1.95 | temp 100 vdd 1.6 | temp 100 vdd 1.95 |
|---|---|---|---|---|
| tt | 13.8 / 12.7 | 12.3 / 11.2 | 11.4 / 10.0 | 10.2 / 8.8 |
| ss | 15.6 / 13.8 | 13.8 / 12.2 | 12.6 / 10.8 | 11.1 / 9.4 |
| ff | 12.8 / 11.8 | 11.4 / 10.2 | 10.7 / 11.5 | 9.3 / 9.6 |
| sf | 16.3 / 13.9 | 13.8 / 12.3 | 12.7 / 10.0 | 11.2 / 8.8 |
| fs | 13.2 / 12.6 | 11.7 / 11.1 | 11.4 / 13.6 | 10.2 / 12.9 |

### Start-up current read by the startup bench (nA)

| corner | temp 0 vdd 1.6 | temp 0 vdd 1.95 | temp 100 vdd 1.6 | temp 100 vdd 1.95 |
|---|---|---|---|---|
| tt | 0.0016 / 0.0150 | 0.0020 / 0.0203 | 0.0016 / 0.0148 | 0.0020 / 0.0201 |
| ss | 0.0016 / 0.0150 | 0.0020 / 0.0203 | 0.0016 / 0.0148 | 0.0020 / 0.0201 |
| ff | 0.0016 / 0.0149 | 0.0020 / 0.0203 | 0.0016 / 0.0148 | 0.0020 / 0.0201 |
| sf | 0.0016 / 0.0149 | 0.0020 / 0.0202 | 0.0016 / 0.0147 | 0.0020 / 0.0200 |
| fs | 0.0016 / 0.0150 | 0.0020 / 0.0204 | 0.0016 / 0.0150 | 0.0020 / 0.0204 |

### Largest drain current of a start-up device at the operating point (nA)

| corner | temp 0 vdd 1.6 | temp 0 vdd 1.95 | temp 100 vdd 1.6 | temp 100 vdd 1.95 |
|---|---|---|---|---|
| tt | 0.004 / 0.0017 | 2.799 / 0.0034 | 0.100 / 0.0018 | 13.388 / 0.0034 |
| ss | 0.004 / 0.0017 | 3.625 / 0.0034 | 0.064 / 0.0018 | 11.050 / 0.0034 |
| ff | 0.004 / 0.0017 | 2.383 / 0.0034 | 0.143 / 0.0018 | 16.099 / 0.0034 |
| sf | 0.002 / 0.0017 | 1.274 / 0.0034 | 0.049 / 0.0017 | 8.515 / 0.0034 |
| fs | 0.010 / 0.0017 | 6.270 / 0.0034 | 0.229 / 0.0019 | 21.593 / 0.0035 |

## Start-up from other ramps and after a collapse

`.venv/bin/python -m modalvref.ramp --collapse --jobs 3` on the same tree, at the points where a start-up path is weakest (architecture, section Start-up). Settling counts from the start of the ramp, and for the restart from the release of the mirror, which a switch of the bench holds at VDD from 150 us to 152 us. A run passes when VREF settles within 1% by 100 us after the end of the ramp or the release.

```
corner   T (C) VDD (V)  case             settle (us)  VREF (V)  verdict
ss           0     1.6  ramp 1u                 5.12    1.0280  passes
ss           0     1.6  ramp 10u               13.75    1.0280  passes
ss           0     1.6  ramp 1m               663.38    1.0280  passes
sf           0     1.6  ramp 1u                 4.49    1.0245  passes
sf           0     1.6  ramp 10u               13.70    1.0245  passes
sf           0     1.6  ramp 1m               660.08    1.0245  passes
fs           0     1.6  ramp 1u                 4.60    1.0383  passes
fs           0     1.6  ramp 10u               12.44    1.0383  passes
fs           0     1.6  ramp 1m               850.22    1.0383  passes
ff         100    1.95  ramp 1u                 2.68    1.0435  passes
ff         100    1.95  ramp 10u                8.70    1.0435  passes
ff         100    1.95  ramp 1m               584.48    1.0435  passes
ss           0     1.6  restart at 152 us      230.97    0.6407  fails: settles after 231.0 us, more than 100 us
sf           0     1.6  restart at 152 us      209.57    0.6788  fails: settles after 209.6 us, more than 100 us
fs           0     1.6  restart at 152 us       24.16    0.5893  passes
ff         100    1.95  restart at 152 us        5.67    0.4903  passes
worst: ss, 0 C, 1.6 V, restart: fails: settles after 231.0 us, more than 100 us
```

The restart at ss and sf at 0 C is a listed miss: the start-up path is set by the supply ramp, and once K is low it does not re-arm while VDD stays up, so the core restarts only by the growth of its own loop. `make check-ramp` runs the ramps without the collapse.

## Not run

The figures are of the schematic alone, since the reference has no layout yet. No mismatch sample was run with the start-up path through the sign-off; the settle and startup_current rows have no samples. The before column was not run with the node sets on the core's nodes that today's DC benches hold for G6, because the earlier netlist has no G6.
