* vref_bandgap reference voltage and supply currents of whatever state the operating point lands in, unguarded
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
.control
op
let vref_raw = v(VREF)
let idd_raw_ua = -i(vdd) * 1e6
let istart_raw_ua = abs(i(vdd_start)) * 1e6
print vref_raw idd_raw_ua istart_raw_ua
.endc
.end
