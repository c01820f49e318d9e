* vref_bandgap start-up, a 10 us supply ramp from 0 V from a discharged chip and after three short power-downs, slowest settling time and start-up current
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap

* ramps from 0 V start at 0, 252u, 513u and 776u; the falls take 1 us, 1 us and 10 us, with 1 us, 10 us
* and 3 us at 0 V before the ramp back
vdd VDD 0 pwl(0 0 10u {vdd} 250u {vdd} 251u 0 252u 0 262u {vdd} 502u {vdd} 503u 0 513u 0 523u {vdd}
+ 763u {vdd} 773u 0 776u 0 786u {vdd})
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
.control
tran 0.1u 1026u

* the trapezoidal rule rings from point to point, so the start-up current is averaged over the last 10 us
meas tran isu_vdd_start avg i(vdd_start) from=1016u to=1026u
meas tran isu_vss_start avg i(vss_start) from=1016u to=1026u

let nan = sqrt(-1)
let last = length(time) - 1
let final = v(VREF)[last]
let count = vector(length(time))
let outside = abs(v(VREF) - final) gt 0.01 * final

* each start is timed in its own window, which ends at the next fall; the settling time is the point after
* the last one outside 1% of the final value, and a window whose last point is outside has not settled
compose starts values 0 252e-6 513e-6 776e-6
compose ends values 250e-6 502e-6 763e-6 1026e-6
let settle = vector(4) * 0
let settled = vector(4) * 0
let index = 0
while index lt 4
  let inside = (time ge starts[index]) * (time lt ends[index])
  let beyond = vecmax(outside * inside * count)
  let closing = vecmax(inside * count)
  if vecmax(outside * inside) eq 0
    let settle[index] = 0
    let settled[index] = 1
  else
    if beyond lt closing
      let settle[index] = (time[beyond + 1] - starts[index]) * 1e6
      let settled[index] = 1
    end
  end
  let index = index + 1
end

if final ge 0.5 and final le 1.2
  let t_settle_us = vecmax(settle)
  let isu_na = (abs(isu_vdd_start) + abs(isu_vss_start)) * 1e9
else
  let t_settle_us = nan
  let isu_na = nan
end
if vecmin(settled) eq 0
  let t_settle_us = nan
end
let t_start_us = settle[0]
if settled[0] eq 0
  let t_start_us = nan
end
let t_restart1_us = settle[1]
if settled[1] eq 0
  let t_restart1_us = nan
end
let t_restart2_us = settle[2]
if settled[2] eq 0
  let t_restart2_us = nan
end
let t_restart3_us = settle[3]
if settled[3] eq 0
  let t_restart3_us = nan
end
print t_settle_us isu_na
print t_start_us t_restart1_us t_restart2_us t_restart3_us
.endc
.end
