* vref_bandgap operating point, reference voltage and supply current
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20
.control
op
let nan = sqrt(-1)
if v(VREF) ge 1.0 and v(VREF) le 1.3
  let vref = v(VREF)
  let idd_ua = -i(vdd) * 1e6
else
  let vref = nan
  let idd_ua = nan
end
print vref idd_ua
.endc
.end
