* vref_bandgap start-up from a supply ramp of ramp_time, settling time after the end of the ramp
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 pwl(0 0 {ramp_time} {vdd})
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
.tran {run_time / 4000} {run_time}
.control
run
let nan = sqrt(-1)
let last = length(time) - 1
let final = v(VREF)[last]

* the last point outside 1% of the final value; the settling time is the point after it
let count = vector(length(time))
let outside = abs(v(VREF) - final) gt 0.01 * final
let beyond = vecmax(outside * count)
if final ge 0.5 and final le 1.2 and beyond lt last
  let t_settle_us = time[beyond + 1] * 1e6
  let vref_end = final
else
  let t_settle_us = nan
  let vref_end = nan
end
print t_settle_us vref_end
.endc
.end
