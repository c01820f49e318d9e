* stand-in for vref_bandgap with a known return ratio at G: the sink on G returns 0.5 uA and half of the
* current that the resistor from VDD carries, so T = 0.5 + 0.5 uA / Ix falls through 1 at exactly 1 uA
.subckt standin_sink d g s b
bsink d s i=0.5e-6 + 0.5 * v(g, d) / 1e6
.ends standin_sink
.subckt vref_bandgap VDD VSS VREF IBIAS VDD_START VSS_START
rm9 VDD G 1e6
xmc6 G VDD VSS VSS standin_sink
vp P VSS 0.3
vn N VSS 0.6
xm4 P N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5
vout VREF VSS 1.1
ribias IBIAS VSS 1e6
.ends vref_bandgap
