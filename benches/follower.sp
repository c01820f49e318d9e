* vref_bandgap super source follower broken at the gate of M7, loop gain by voltage and current injection
xdut VDD 0 VREF IBIAS VDD_START VSS_START X XM7 vref_bandgap_follower
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
.param cload=10p
cload VREF 0 {cload}
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20

* injection at the break, X driven by M8 and M5, XM7 the gate of M7
* vinj carries the current of the driving side and vsense that of the gate side
vinj X XI dc 0 ac 1
vsense XI XM7 dc 0
iinj 0 XI dc 0 ac 0

.control
op
set live = 0
if v(VREF) ge 0.5 and v(VREF) le 1.2
  set live = 1
end
let vref_op = v(VREF)
let x_op = v(X)
let live = $live
print vref_op x_op live

* voltage injection, then current injection with the voltage source back at 0 V
* both runs are written whole, so that the reader can see that each injection took
if $live
  ac dec 50 1k 1g
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 1k 1g
  wrdata follower.txt ac1.v(X) ac1.v(XM7) ac1.i(vinj) ac1.i(vsense) v(X) v(XM7) i(vinj) i(vsense)
end
.endc
.end
