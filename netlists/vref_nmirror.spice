* vref_nmirror, written by modalvref.netlist from design/vref_bandgap.toml; do not edit
.subckt vref_nmirror N P X G6 G R VREF VSS
xm3 N N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10
xm4 P N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5
xm5 X N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=44 mult=44
xm6 G6 N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10
xmc6 G R G6 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10
xm7 VREF X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
.ends vref_nmirror
