* vref_bandgap slope of VREF against VDD, from a .dc of VDD 10 mV either side of the supply
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
.param vlow={vdd - 0.01} vhigh={vdd + 0.01}
.dc vdd {vlow} {vhigh + 1e-6} 0.01
.control
run
let nan = sqrt(-1)
if length(v(VREF)) eq 3 and vecmin(v(VREF)) ge 1.0 and vecmax(v(VREF)) le 1.3
  let slope_v_per_v = (v(VREF)[2] - v(VREF)[0]) / (v(VDD)[2] - v(VDD)[0])
  let slope_db = -db(slope_v_per_v)
else
  let slope_v_per_v = nan
  let slope_db = nan
end
print slope_v_per_v slope_db
.endc
.end
