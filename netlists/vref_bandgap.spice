* vref_bandgap, written by modalvref.netlist from design/vref_bandgap.toml; do not edit
.subckt vref_bandgap VDD VSS VREF IBIAS VDD_START VSS_START
xpnp R S VSS vref_pnp_array
xm1_0_0 m1_0_1 P R R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm1_0_1 m1_0_2 P m1_0_1 R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm1_0_2 N P m1_0_2 R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm1_1_0 m1_1_1 P R R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm1_1_1 m1_1_2 P m1_1_1 R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm1_1_2 N P m1_1_2 R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_0_0 m2_0_1 P S S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_0_1 m2_0_2 P m2_0_1 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_0_2 P P m2_0_2 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_1_0 m2_1_1 P S S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_1_1 m2_1_2 P m2_1_1 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_1_2 P P m2_1_2 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_2_0 m2_2_1 P S S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_2_1 m2_2_2 P m2_2_1 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_2_2 P P m2_2_2 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_3_0 m2_3_1 P S S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_3_1 m2_3_2 P m2_3_1 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_3_2 P P m2_3_2 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_4_0 m2_4_1 P S S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_4_1 m2_4_2 P m2_4_1 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm2_4_2 P P m2_4_2 S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm3 N N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=10
xm4 P N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=5
xm5 X N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=50
xm6 G N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=10
xm7 VREF X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
xm8_0_0 m8_0_1 P VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm8_0_1 m8_0_2 P m8_0_1 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm8_0_2 X P m8_0_2 VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xm9 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2
xm10 S G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=3
xm11 R G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22
xm12 VREF G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=20
xm13 IBIAS G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=4
.ends vref_bandgap
