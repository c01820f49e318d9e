* vref_bandgap reference voltage of one mismatch sample
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20

* solve from the dead state, G at the supply where the unbiased diode M9 rests
.nodeset v(xdut.N)=0 v(xdut.P)=0 v(xdut.R)=0 v(xdut.S)=0 v(xdut.X)=0 v(xdut.G6)=0 v(VREF)=0 v(xdut.G)={vdd}

.control
op

* ngspice drops a node set on a missing node with a bare warning, so every node is read to void such a run
let labelled = v(xdut.N) + v(xdut.P) + v(xdut.R) + v(xdut.S) + v(xdut.X) + v(xdut.G6) + v(xdut.G)

* dead states rest under 0.2 V and latched ones above 1.3 V, so a live sample lies between
let nan = sqrt(-1)
if v(VREF) ge 0.5 and v(VREF) le 1.2
  let vref = v(VREF)
else
  let vref = nan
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
  let vref = nan
end

print vref
.endc
.end
