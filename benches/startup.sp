* vref_bandgap start-up, supply ramped from 0 V in 10 us, settling time and start-up current
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 pwl(0 0 10u {vdd})
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
.control
tran 0.1u 200u

* the trapezoidal rule rings from point to point, so the start-up current is averaged over the last 10 us
meas tran isu_vdd_start avg i(vdd_start) from=190u to=200u
meas tran isu_vss_start avg i(vss_start) from=190u to=200u

let nan = sqrt(-1)
let last = length(time) - 1
let final = v(VREF)[last]

* the last point outside 1% of the final value; the settling time is the point after it
let count = vector(length(time))
let outside = abs(v(VREF) - final) gt 0.01 * final
let beyond = vecmax(outside * count)
if final ge 0.5 and final le 1.2 and beyond lt last
  let t_settle_us = time[beyond + 1] * 1e6
  let isu_na = (abs(isu_vdd_start) + abs(isu_vss_start)) * 1e9
else
  let t_settle_us = nan
  let isu_na = nan
end
print t_settle_us isu_na
.endc
.end
