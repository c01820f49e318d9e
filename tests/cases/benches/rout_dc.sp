* vref_bandgap output resistance from two operating points, without and with 0.2 uA drawn from VREF
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
iload VREF 0 0
.control
option reltol=1e-7
dc iload 0 0.2u 0.2u
let rout_dc_ohm = (v(VREF)[0] - v(VREF)[1]) / 0.2u
print rout_dc_ohm
.endc
.end
