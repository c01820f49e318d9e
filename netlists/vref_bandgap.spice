* vref_bandgap, written by modalvref.netlist from design/vref_bandgap.toml; do not edit
.subckt vref_bandgap VDD VSS VREF IBIAS VDD_START VSS_START
xpnp R S VSS vref_pnp_array
xm1 N P R R sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=4 mult=4
xm2 P P S S sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=12 mult=12
xm3 N N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10
xm4 P N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5
xm5 X N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=44 mult=44
xm6 G6 N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10
xmc6 G R G6 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10
xm7 VREF X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
xm8 X P VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=1 mult=1
xm9 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 mult=2
xm10 S G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=3 mult=3
xm11 R G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22
xm12 VREF G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=20 mult=20
xm13 IBIAS G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=4 mult=4
xs1 VDD_START K N VSS_START sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1 mult=1
xs2 VDD_START K R VSS_START sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1 mult=1
xs3 Z G VDD_START VDD_START sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=1 mult=1
xs4 Z K N VSS_START sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1 mult=1
xs5 K Z VDD_START VDD_START sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 mult=1
xs6 K Z VSS_START VSS_START sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=1 mult=1
xs7 VSS_START Z VSS_START VSS_START sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4
xcc_0 X VREF sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc_1 X VREF sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc_2 X VREF sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends vref_bandgap
