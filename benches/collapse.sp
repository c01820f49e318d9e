* vref_bandgap restart after the PMOS mirror is held off for 2 us once the reference has settled
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 pwl(0 0 10u {vdd})
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20

* an ideal switch of the bench ties G to VDD from 150 us to 152 us
vhold hold 0 pwl(0 0 150u 0 150.1u 1 152u 1 152.1u 0)
shold xdut.G VDD hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.tran 0.1u 400u
.control
run
let nan = sqrt(-1)
let last = length(time) - 1
let final = v(VREF)[last]
meas tran vref_held find v(VREF) at=152u

* the settling time counts from the release of the mirror at 152 us
let count = vector(length(time))
let outside = abs(v(VREF) - final) gt 0.01 * final
let beyond = vecmax(outside * count)
if final ge 0.5 and final le 1.2 and beyond lt last
  let t_restart_us = time[beyond + 1] * 1e6 - 152
else
  let t_restart_us = nan
end
print t_restart_us vref_held
.endc
.end
