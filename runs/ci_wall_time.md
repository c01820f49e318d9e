# CI wall time

| Run | Commit | Cores | Wall time |
|---|---|---|---|
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 0924d1b | 8 | 41 s |
| `signoff run signoff/vref.toml` alone in the same clone, after `.ci/run` | 0924d1b | 8 | 8.6 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 1b6d08d | 8 | 39 s |
| `signoff run signoff/vref.toml` in the working repository, beside the locked files | 1b6d08d | 8 | 7.9 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | da2fbe0 | 8 | 44 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 16afd75 | 8 | 84 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 648ca16 | 8 | 98 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 1f29988 | 8 | 171 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 4f18e4f | 8 | 270 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 4b88c3f | 8 | 513 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 18665c8 | 8 | 673 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | cea6770 | 8 | 652 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 369947e | 8 | 619 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 9110dd1 | 8 | 704 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | bdd66d4 | 8 | 872 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | e0d3670 | 8 | 779 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 578a545 | 8 | 844 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | e472d7f | 8 | 847 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 539fbe0 | 8 | 2023 s |
| `.ci/run` on a clean clone, HOME an empty folder, pip cache empty | 0bb12f1 | 8 | 2136 s |

The runs were made on 2026-12-25 and, from e0d3670 on, 2026-12-26, with `time` around the command. The clone was made with `git clone` from the working repository into a new folder, and `.ci/run` was started under `env -i` with only PATH, HOME, PDK_ROOT, PDK, FLOW_HOME, PYTHON_EXE and LANG set. The verdict of every run was SIGNOFF OPEN: drc, lvs and pex passed for the cells laid out, and what was open stood on the pending list. The lock check can only run beside the locked files, so it was N/A in the clones and passed in the working repository.

At these commits only `vref_pnp_array` is laid out and signoff simulates no bench, so the figure is far below the budget of 60 minutes and says nothing yet about the roughly 205 bench runs of the full reference. From 16afd75 on, pytest runs ngspice itself (the device-table checks, the level-1 core and the prediction comparison on the schematic) and takes about 30 s of the run. From 648ca16 on, signoff simulates the noise bench at the five corners and three temperatures of the noise row (15 runs side by side, a few seconds in all), and pytest also runs the noise bench and the `.ac` transfer check. From 4f18e4f on, signoff simulates the op, temp, line, noise and startup benches of the reference on the schematic and plants the start-up fault three times, and pytest runs the bench stand-ins and the batch runner (pytest about 190 s of the run). From 1f29988 on, `make test` also runs the single-crossing check (15 loop benches, about 25 s), and pytest runs the study bench and the loop bench. From 4b88c3f on, signoff also simulates the psrr bench at its 20 points, `make test` adds the ramp check (12 transients, about 30 s) and the loop broken at G (slow transient ramps, the whole single-crossing check about 90 s), and pytest runs the start-up, supply and ramp tests on the schematic (pytest about 355 s of the run). From 18665c8 on, signoff also simulates the mc bench over 40 mismatch samples and the temp bench over the same samples, and pytest runs the mismatch budget against 40 samples, the gate-offset runs, the kit mismatch tables and the LVS of a laid-out cell of four units (pytest about 520 s of the run); that run shared the machine with a ten-trial refinement probe on five cores for about two minutes. From cea6770 on, pytest also runs the tests of the refinement (analytic searches, the trial netlist against the netlist writer and the temperature of a batch trial); that run had the machine to itself. From 9110dd1 on, signoff also simulates the rout bench at the 20 points of the stability row and the five of the output_resistance row, and pytest runs the load-step measure and its stand-ins, the follower's loop gain and the compensation tests on the schematic (pytest about 564 s of the run); that run had the machine to itself. In the runs of 9110dd1 and bdd66d4 spec and faults were open, the faults check on the pending rows of the start-up fault. From bdd66d4 on, `make test` builds the two mirror banks, which signoff checks in DRC, LVS and RC extraction, the ring check covers three cells, and pytest builds the banks, checks the MOS templates and runs the banks' currents on the schematic (pytest about 714 s of the run); that run had the machine to itself. From 578a545 on, every DC bench ends with its start check, a transient operating point from the zero state, and pytest runs the op bench without the start-up path at the 30 points of five corners, three temperatures and two supplies and every DC bench without it at tt (pytest about 693 s of the run); that run had the machine to itself, and in it faults passed the line entry of the start-up fault as well as the settle entry. From 539fbe0 on, the startup bench runs four starts in 1026 us of transient at each of its 20 points, `make test` adds 24 power-downs to the ramp check, and pytest runs them as well (pytest about 1614 s of the run); that run shared the machine with two ngspice runs of a power-down on the extracted banks, about 25 minutes each, and the 2023 s are not a figure of the suite alone. The run of 0bb12f1, which adds five stand-in runs of the tool bench cycle, had the machine to itself but for a few single tests, and took 2136 s (pytest 1735 s). The machine's speed varied by about two times that day: the same three stand-in tests of e472d7f took 16 s and then 30 s a few minutes apart, so the rise from 847 s is partly the machine's. The record is to be renewed as the other benches of the reference come in.
