* vref_bandgap with the outer loop broken at the drain of M1, return ratio against a test current into N
xdut VDD 0 VREF IBIAS VDD_START VSS_START N NM1 vref_bandgap_loop
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20

* test current into the diode M3, and M1 returning its current into a copy of N
vlx lx 0 0
bix 0 N i=pow(10, v(lx))
em1 NM1 0 N 0 1

* 2 nA to 4 uA in 330 steps, 100 a decade
.param lx_first={log10(2n)} lx_last={log10(4u)}
.dc vlx {lx_first} {lx_last + 1e-6} {(lx_last - lx_first) / 330}

.control
save v(lx) em1#branch v(xdut.P) v(N) v(VREF) @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
run
let ix = 10^v(lx)
let ratio = em1#branch / ix
let vdsat4 = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
wrdata loop.txt ix ratio v(xdut.P) vdsat4 v(N) v(VREF)
.endc
.end
