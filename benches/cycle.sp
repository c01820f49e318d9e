* vref_bandgap power-down and start again: a 10 us supply ramp, a fall of fall_time, off_time at 0 V and a 10 us ramp back, settling time from the start of the ramp back
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
.param fall_start = 60u
.param back_start = {fall_start + fall_time + off_time}
vdd VDD 0 pwl(0 0 10u {vdd} {fall_start} {vdd} {fall_start + fall_time} 0 {back_start} 0 {back_start + 10u} {vdd})
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20

* a probe of the bench reads the start of the ramp back as a voltage
vback back 0 {back_start}
rback back 0 1

.tran 0.1u {back_start + 300u}
.control
run
let nan = sqrt(-1)
let last = length(time) - 1
let final = v(VREF)[last]
let back = v(back)[0]

* the last point outside 1% of the final value; the settling time is the point after it
let count = vector(length(time))
let outside = abs(v(VREF) - final) gt 0.01 * final
let beyond = vecmax(outside * count)
if final ge 0.5 and final le 1.2 and beyond lt last and time[beyond] ge back
  let t_cycle_us = (time[beyond + 1] - back) * 1e6
  let vref_end = final
else
  let t_cycle_us = nan
  let vref_end = nan
end
print t_cycle_us vref_end
.endc
.end
