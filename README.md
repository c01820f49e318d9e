# modal-vref

modal-vref sizes, lays out and signs off a resistorless bandgap reference without an op-amp on SKY130 (sky130A), with the bias block that sits beside it. The reference (`vref_bandgap`) turns the PTAT voltage of two substrate PNP junctions into a current with a PMOS current conveyor, and turns that current back into a voltage with a super source follower, after the current-conveyor bandgap paper. The bias block (`vref_bias`) copies the reference's current into cascoded sinks and sources.

The tool is the Python package `modalvref`. One sizing record, `design/vref_bandgap.toml`, is the single source of every netlist and layout. It gives every device of the reference as a whole number of units. The design equations of the paper are held as sympy expressions, and the operating point of the whole reference is predicted by a loop solver on tables of the kit's own devices, made by ngspice sweeps and committed in `modalvref/tables/sky130A/`. Layouts are placed with laygo2 on the project's own template and grid set for sky130A and written to GDS with klayout.db.

The package is grouped by concern. `modalvref/sim` holds the ngspice plumbing (decks, the batch runner, the mixed-corner library), `modalvref/sizing` the sizing analyses (design equations, loop solver, loop crossings, noise and mismatch budgets, feasibility study, the choice of a count and the prediction comparison), `modalvref/tables` the kit device tables and their scripts, `modalvref/layout` and `modalvref/checks` the layout generators and their checks. The sizing record, the netlist writer and the characterisation commands of the reference (ramp, supply paths, Monte Carlo) sit at the top.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the Python dependencies into `.venv`, writes the netlists, builds the layouts (the PNP array and the two mirror banks), prints the sizing report and runs the sign-off of the cells that exist |
| `make test` | builds every netlist and layout from source, runs pytest, the guard-ring check, the implant check, the single-crossing check and the ramp check, runs `signoff run signoff/vref.toml` whole and prints `signoff/pending` |
| `.venv/bin/modal-vref size` | solves the recorded sizing at the five corners and at 0 C, 27 C and 100 C, and prints I, VREF, P and every headroom margin (the saturation of M6 and its cascode MC6 included), marking each margin under 50 mV, then the noise budget per device at tt and 27 C, largest first, the 100 Hz density at every point and the gate area of each device group for `--noise-target` (10 uV/rtHz by default), and the mismatch budget at tt and 27 C with the gate area of each group that the spread row needs |
| `.venv/bin/modal-vref compare` | holds the predicted VREF, core current and 100 Hz noise density against ngspice on the schematic at tt and 27 C, with the five largest noise contributors side by side and the transfer of M3 against an `.ac` run; `--corners` adds the noise budget against the noise bench at every corner and temperature |
| `.venv/bin/modal-vref paper` | prints the paper's Table I sizes and 0.56 uA beside the recorded sizing |
| `.venv/bin/modal-vref study` | the feasibility study of the core: screens 4160 sizings at every corner from 0 C to 100 C, refines the best at 1.6 V, 1.8 V and 1.95 V, splits the drift of the chosen point into its causes and prints the tables of runs/feasibility.md (about 100 minutes on five cores, with the screen cached in `build/study`) |
| `.venv/bin/python -m modalvref.sim.batch --benchmark` | trials per minute of the batch ngspice runner against one process per trial (runs/batch_benchmark.md) |
| `.venv/bin/python -m modalvref.layout.report` | writes runs/layout_banks.md: area, pitch, pattern and the DRC, LVS and extraction items of each mirror bank from the last `signoff run`, and the drain currents of M4, M5 and M10 in each extracted bank against its schematic with the ports held at the reference's operating point |
| `make check-implants` | checks n/psd.5a and n/psd.5b of the SkyWater SKY130 design rules (Periphery Rules, n/psd), which neither deck of `signoff run` holds, on the built GDS of the PNP array and the two banks, so that every diffusion and tap lies in its nsdm or psdm, enclosed by 0.125 um except on an edge where diffusion butts tap; part of `make test` |
| `make check-loop` | the single-crossing check of the committed sizing on the outer loop broken at the drain of M1 and at G, at every corner and at 0 C, 27 C and 100 C; part of `make test` |
| `make check-ramp` | starts the reference from 1 us, 10 us and 1 ms supply ramps at ss, sf and fs at 0 C and 1.6 V and at ff at 100 C and 1.95 V, and from a 10 us ramp back after 24 short power-downs at ff and fs, 0 C (`python -m modalvref.ramp --cycle`, with `--collapse` for the restart after the mirror is held off); part of `make test` |
| `.venv/bin/python -m modalvref.sizing.choose --device M5 --counts 39:50` | sweeps the units of one device over the temp bench at every corner and at 1.6 V, 1.8 V and 1.95 V with the batch runner and names the count with the smallest worst-corner drift (runs/supply_path.md) |
| `.venv/bin/python -m modalvref.supply --before COMMIT` | drift, line, PSRR and start-up figures of an earlier commit and of the working tree with today's benches, as the tables of runs/supply_path.md (about a minute) |
| `.venv/bin/modal-vref refine` | the refinement (also `python -m modalvref.sizing.refine`, with the same options): Optuna's TPE sampler over whole-unit counts, units, MC6 and the start-up lengths, 1000 trials in rounds of ten on the batch runner at every corner and supply, each round's best run through the supply ramp (97 minutes on eight cores in the run of runs/refine.md); `--report` writes runs/refine.md from the last run, keeping its hand-written proposal, and `--write` writes its best over the record |
| `.venv/bin/python -m modalvref.sizing.mismatch` | the mismatch budget alone; `--check` also holds the five largest sensitivities against gate offsets in ngspice at tt and 27 C within 10% |
| `.venv/bin/python -m modalvref.sizing.compensation` | sizes CC, the follower's MIM compensation from X to VREF: runs the rout bench at the stability row's 20 points for MIM arrays of one to four square units, smallest area first, and names the first whose overshoot and ring decrement hold 20 % at every point (about 4 minutes on six cores); `--write` writes it into the record, and `--report` writes runs/load_step.md at the recorded sizing |
| `.venv/bin/python -m modalvref.sizing.follower` | the loop gain of the super source follower by voltage and current injection at the gate of M7, with its unity-gain frequency, phase margin and the overshoot of a second-order loop with that margin (`--corner`, `--temp`, `--cload`) |
| `make mc` | the mc and temp benches over 300 mismatch samples at tt with the tool's own runner, with the budget's sigma beside the Monte Carlo one, and writes runs/mc.md with its histograms (`python -m modalvref.mc`, about 9 minutes on four cores) |
| `.venv/bin/python -m modalvref.tables.mismatch` | remakes the kit mismatch table, the gate offset of every tabulated unit from 400 copies at tt and 27 C (about 45 s on three cores) |
| `.venv/bin/python -m modalvref.tables.sweep` | remakes the kit device tables (about 160 s on five cores); `--body-only` remakes the body-effect table of the nfet units alone |

`.ci/run` installs what it needs and calls `make test`.

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC, LVS and Magic extraction, simulates the benches and holds every figure against `signoff/vref.limits.toml`, a copy of the locked specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of items not yet met, which `make test` prints.

## Cells

| Cell | State |
|---|---|
| `vref_pnp_array` | common-centroid array of Q1 and the ten Q2 units, with a ring of dummy units and a substrate guard ring; DRC, LVS and extraction pass in the run of runs/ci_wall_time.md, and so does `make check-implants` |
| `vref_nmirror` | M3 to M6 interdigitated in 10 : 5 : 44 : 10 units with a common centroid, MC6 and M7 in rows of their own, dummies at both ends of every row, a substrate ring; DRC, LVS and extraction pass (runs/layout_banks.md), and so does `make check-implants` |
| `vref_pmirror` | M9 to M12 interdigitated in 2 : 3 : 22 : 20 units with a common centroid, M13 at the row ends, dummies, one n-well inside an ntap ring; DRC, LVS and extraction pass (runs/layout_banks.md), and so does `make check-implants` |
| `vref_bandgap` | schematic written from the sizing record (`netlists/vref_bandgap.spice`), the point of the feasibility study (runs/feasibility.md) with the cascode MC6 and its start-up path (runs/supply_path.md); CC, a MIM capacitor of three 20 um by 20 um units from X to VREF, compensates the follower (runs/load_step.md); `signoff run` judges the op, temp, line, noise, psrr, startup, rout and mc benches on the schematic, where every binding row but drift is met, settle also after a short power-down of the supply, and the spread and drift_mismatch stretch rows are missed over 40 mismatch samples (doc/mismatch.rst); the refinement of runs/refine.md found no better sizing; not laid out yet |
| `vref_bias` | not built yet |

The design review table is in `doc/design_review.rst`, the bench definitions in `doc/benches.rst`, the design equations, loop solver and headroom margins in `doc/sizing.rst`, the cascode of M6 and the start-up path in `doc/startup.rst`, the follower, its compensation and the load step in `doc/follower.rst`, the mirror banks and the MOS templates in `doc/banks.rst`, the noise budget in `doc/noise.rst`, the mismatch budget in `doc/mismatch.rst`, and the device tables in `doc/tables.rst`.
