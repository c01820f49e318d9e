# Batch runner benchmark

```
$ .venv/bin/python -m modalvref.batch --benchmark --jobs 2
bench core_op, 12 trials of vdd from 1.6 V to 1.95 V at tt and ss, 27 C, spice.header on both sides
cores 8, jobs 2, load average 1.79 at the start
side                   processes  trial runs  wall (s)  trials/min
batch runner                   2          24       6.9       210.1
one process a trial           24          24      68.0        21.2
speed-up 9.92
largest difference of vref between the sides 0.0000 mV over 24 trial runs, 0 misses
```

The benchmark was run on 2026-12-25 in the working repository at 727de9e with uncommitted changes, on a machine with 8 cores, with `--jobs 2` and one thread for each ngspice process. The same round, twelve trials of `core_op` with `vdd` from 1.6 V to 1.95 V at tt and ss and 27 C, was run first by the batch runner, with one process for each corner that loads the model library once and sets each trial by `alterparam` and `reset`, and then as 24 decks of `bench.deck` through `spice.run_all`, one process for each trial. Both sides used `spice.header`, under which a single `core_op` run takes about 4.5 s, nearly all of it in loading the model library. The batch runner evaluated 210 trials per minute and the runs of one process for each trial 21 trials per minute, a speed-up of 9.9. The bench and the netlists were those of the working tree at that time, in which `vref_bandgap` has the start-up devices S1 to S3 and `core_op` has no node sets. Every trial passed on both sides, and `vref` agreed to the last printed digit. With `mixed.header`, whose library loads in about 0.2 s, the gain would be much smaller, and it was not measured here.
