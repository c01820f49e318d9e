* vref_bandgap line regulation, VREF over the supply from 1.4 V to 1.95 V
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20

* solve from the dead state, G at 1.4 V, the supply of the first point, where the unbiased diode M9 rests
.nodeset v(xdut.N)=0 v(xdut.P)=0 v(xdut.R)=0 v(xdut.S)=0 v(xdut.X)=0 v(xdut.G6)=0 v(VREF)=0 v(xdut.G)=1.4

.control
dc vdd 1.4 1.95 0.01

* ngspice drops a node set on a missing node with a bare warning, so every node is read to void such a run
let labelled = v(xdut.N) + v(xdut.P) + v(xdut.R) + v(xdut.S) + v(xdut.X) + v(xdut.G6) + v(xdut.G)

let nan = sqrt(-1)
let supply = v(VDD)
let vref = v(VREF)

* peak to peak over each range, the guard over the same range
let line = (supply ge 1.5999) and (supply le 1.9501)
let low = (supply ge 1.3999) and (supply le 1.8001)
let line_high = vecmax(vref * line - 10 * (1 - line))
let line_low = vecmin(vref * line + 10 * (1 - line))
let low_high = vecmax(vref * low - 10 * (1 - low))
let low_low = vecmin(vref * low + 10 * (1 - low))
if line_low ge 0.5 and line_high le 1.2
  let dvref_line_mv = (line_high - line_low) * 1e3
else
  let dvref_line_mv = nan
end
if low_low ge 0.5 and low_high le 1.2
  let dvref_low_mv = (low_high - low_low) * 1e3
else
  let dvref_low_mv = nan
end

* newton reaches the live state from the node sets whether the start-up path works or not, so a figure
* stands only if the circuit also comes up from the zero state in a transient with the supplies ramped over
* 10 us (ngspice's optran)
set figures = $curplot
optran 0 0 0 100n 100u 10u
op
set started = 0
if v(VREF) ge 0.5 and v(VREF) le 1.2
  set started = 1
end

* ngspice's default again; after the ramp the sources stay scaled to zero until the next reset, so
* nothing is solved after this
optran 1 1 1 100n 10u 0
setplot $figures
if $started eq 0
  let dvref_line_mv = nan
  let dvref_low_mv = nan
end

print dvref_line_mv dvref_low_mv
.endc
.end
