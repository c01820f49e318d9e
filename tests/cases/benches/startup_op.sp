* start-up current at the operating point, the set-up of the startup bench at a steady supply
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
.control
op
let isu_op_na = (abs(i(vdd_start)) + abs(i(vss_start))) * 1e9
print isu_op_na
.endc
.end
