* vref_bandgap output resistance and overshoot, 0.2 uA load step on VREF with load {cload}
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
.param cload=10p
cload VREF 0 {cload}
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20

* 0.2 uA drawn from VREF at 5 us and released at 25 us, read through vload
vload VREF LOAD 0
iload LOAD 0 pwl(0 0 5u 0 5.001u 0.2u 25u 0.2u 25.001u 0)

* solve from the dead state, G at the supply where the unbiased diode M9 rests
.nodeset v(xdut.N)=0 v(xdut.P)=0 v(xdut.R)=0 v(xdut.S)=0 v(xdut.X)=0 v(xdut.G6)=0 v(VREF)=0 v(xdut.G)={vdd}

.control
* the follower rings at up to 12.5 MHz with 1 pF at tt, so the step is held to 2 ns
tran 10n 45u 0 2n

* ngspice drops a node set on a missing node with a bare warning, so every node is read to void such a run
let labelled = v(xdut.N) + v(xdut.P) + v(xdut.R) + v(xdut.S) + v(xdut.X) + v(xdut.G6) + v(xdut.G)

* the figures are taken from the waveforms by modalvref.sim.step
set wr_singlescale
set wr_vecnames
wrdata rout.txt v(VREF) i(vload)
.endc
.end
