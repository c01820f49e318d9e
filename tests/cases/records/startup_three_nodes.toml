# written by tests/cases/records/make_cases.py from design/vref_bandgap.toml (startup_three_nodes)
kit = "sky130A"

[pnp]
device = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
layout = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
reason = """
The small unit gives about 65 mV more VBE than W3p40L3p40 at equal current
(architecture, section Headroom), and that margin goes to H-M3 and H-M2, which
bind at the sf corner. It is also the unit that passes the kit's KLayout deck
on its own."""
q1 = 1
q2 = 10
q2_rows = [3, 5, 3]
dummies = 24

[[ring]]
name = "pnp_substrate"
cell = "vref_pnp_array"
kind = "ptap"
encloses = "pnp"
net = "VSS"
width_um = 0.68

[[ring]]
name = "nmirror_substrate"
cell = "vref_nmirror"
kind = "ptap"
encloses = "nfet"
net = "VSS"
width_um = 0.68

[[ring]]
name = "pmirror_well"
cell = "vref_pmirror"
kind = "ntap"
encloses = "pfet"
net = "VDD"
width_um = 0.68

# core: I in M1 and M3, Ai = M4 / M3, n = M2 / M1, m = M5 / M3, r = M8 / M1
[core]
reason = """
The point of the feasibility study of the core (runs/feasibility.md) with the
smallest worst-corner drift: a single lvt device of W = 1 um and L = 4 um for
M1 and M2, four units of M1, n = 3, Ai = 0.5, a sink unit of W = 2 um and
L = 2 um in ten units for M3, and M8 as one lvt device of W = 1 um and L = 2 um.
MC6 cascodes M6 with ten sink units and its gate on R, so that the drain of
M6 no longer follows VDD (runs/supply_path.md). M6 then sits 0.18 V to 0.27 V
below N and carries a few percent less than M3, which moves the gain, so m was
chosen again in whole units of M5 with MC6 in place: 44 units give the
smallest worst-corner drift, 5.84 mV at sf and 1.95 V on the schematic, against
the 3 mV of the drift row. The study's H-M2 and H-M3 shortfalls at 100 C
remain. Those misses are on the pending list."""

[unit.conveyor]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 4.0

[unit.follower]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 2.0

[unit.sink]
device = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 2.0

[unit.shunt]
device = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 1.0

[unit.source]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 4.0

# start-up path, from VDD_START to VSS_START alone: while K is high, S1 injects into N, which turns on M4
# and pulls P down so that M1 conducts, and S2 injects into R, which lifts the gate of MC6. S3 copies half
# the current that passes MC6 into M9, and S4 pulls Z down with about a quarter of the current that S1
# injects. Once S3 carries more than S4, Z rises, the inverter S5 and S6 takes K to VSS_START and every
# start-up device is off; S4 then carries nothing, so the path draws only leakage once settled. S3 takes
# half of the mirror's current and S4 a quarter of the injection, so that with the loop closed S3 always
# wins and the latch has no balanced state for a DC solve to land in.
[unit.injector]
device = "sky130_fd_pr__nfet_01v8"
w = 0.42
l = 1.0

[unit.replica]
device = "sky130_fd_pr__nfet_01v8"
w = 0.42
l = 4.0

[unit.pullup]
device = "sky130_fd_pr__pfet_01v8"
w = 1.0
l = 0.5

# long, so that the inverter's threshold sits well above the level of Z while S4 holds it, and its gate
# holds Z near VSS_START while VDD ramps
[unit.pulldown]
device = "sky130_fd_pr__nfet_01v8"
w = 0.42
l = 8.0

# gate capacitance from Z to VSS_START. A short power-down leaves G below VSS, so S3 conducts while VDD
# ramps back with no current in the core; S7 holds Z low through the ramp against that current, so that K
# follows VDD_START on every ramp from 0 V, and the current of S3 with the loop closed still lifts Z within
# about 1 us
[unit.hold]
device = "sky130_fd_pr__nfet_01v8"
w = 4.0
l = 4.0

[devices]
M1 = {unit = "conveyor", count = 4}
M2 = {unit = "conveyor", count = 12}
M3 = {unit = "sink", count = 10}
M4 = {unit = "sink", count = 5}
M5 = {unit = "sink", count = 44}
M6 = {unit = "sink", count = 10}
MC6 = {unit = "sink", count = 10}
M7 = {unit = "shunt", count = 2}
M8 = {unit = "follower", count = 1}
M9 = {unit = "source", count = 2}
M10 = {unit = "source", count = 3}
M11 = {unit = "source", count = 22}
M12 = {unit = "source", count = 20}
M13 = {unit = "source", count = 4}
S1 = {unit = "injector", count = 1, nodes = ["VDD_START", "K", "N", "VSS_START"]}
S2 = {unit = "injector", count = 1, nodes = ["VDD_START", "K", "R"]}
S3 = {unit = "source", count = 1, nodes = ["Z", "G", "VDD_START", "VDD_START"]}
S4 = {unit = "replica", count = 1, nodes = ["Z", "K", "N", "VSS_START"]}
S5 = {unit = "pullup", count = 1, nodes = ["K", "Z", "VDD_START", "VDD_START"]}
S6 = {unit = "pulldown", count = 1, nodes = ["K", "Z", "VSS_START", "VSS_START"]}
S7 = {unit = "hold", count = 4, nodes = ["VSS_START", "Z", "VSS_START", "VSS_START"]}

# CC, the follower's compensation from X to VREF, in units of the kit's MIM capacitor; written by
# python -m modalvref.sizing.compensation --write
[compensation]
device = "sky130_fd_pr__cap_mim_m3_1"
w = 20.0
l = 20.0
count = 3
reason = """
The smallest of the MIM arrays tried, smallest area first, whose worst
overshoot and worst ring decrement on the 0.2 uA load step of the rout bench
stay within 20 % at the stability row's 20 points on the schematic, which
leaves 5 points of the row's 25 % for the parasitics of the layout. 3 x 20 um
x 20 um (1200 um2) gives 15.5 % of overshoot at ss, 0 C, 10pF and a ring of
16.6 % at ss, 0 C, 10pF. The next smaller array, 1 x 30 um x 30 um, reaches
21.1 % at ss, 0 C, 10pF."""
