# modal-vref

modal-vref sizes, lays out and signs off a resistorless bandgap reference without an op-amp on SKY130 (sky130A), with the bias block that sits beside it. The reference (`vref_bandgap`) turns the PTAT voltage of two substrate PNP junctions into a current with a PMOS current conveyor, and turns that current back into a voltage with a super source follower, after the current-conveyor bandgap paper. The bias block (`vref_bias`) copies the reference's current into cascoded sinks and sources.

The tool is the Python package `modalvref`. One sizing record, `design/vref_bandgap.toml`, is the single source of every netlist and layout. Layouts are placed with laygo2 on the project's own template and grid set for sky130A and written to GDS with klayout.db.

## Commands

| Command | What it does |
|---|---|
| `make` | installs the Python dependencies into `.venv`, writes the netlists, builds the layouts and runs the sign-off of the cells that exist |
| `make test` | builds every netlist and layout from source, runs pytest and the guard-ring check, runs `signoff run signoff/vref.toml` whole and prints `signoff/pending` |

`.ci/run` installs what it needs and calls `make test`.

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC, LVS and Magic extraction, simulates the benches and holds every figure against `signoff/vref.limits.toml`, a copy of the locked specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of items not yet met, which `make test` prints.

## Cells

| Cell | State |
|---|---|
| `vref_pnp_array` | common-centroid array of Q1 and the ten Q2 units, with a ring of dummy units and a substrate guard ring; DRC, LVS and extraction pass in the run of runs/ci_wall_time.md |
| `vref_bandgap` | not built yet |
| `vref_bias` | not built yet |

The design review table is in `doc/design_review.rst` and the bench definitions in `doc/benches.rst`.
