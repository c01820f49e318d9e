* the netlist of vref_bandgap at commit 5a36120, kept as an input of test_supply_report.py
* vref_bandgap, written by modalvref.netlist from design/vref_bandgap.toml; do not edit
.subckt vref_bandgap VDD VSS VREF IBIAS VDD_START VSS_START
xpnp R S VSS vref_pnp_array
xm1 N P R R sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=4
xm2 P P S S sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=12
xm3 N N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10
xm4 P N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=5
xm5 X N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=39
xm6 G N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10
xm7 VREF X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
xm8 X P VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=1
xm9 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2
xm10 S G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=3
xm11 R G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22
xm12 VREF G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=20
xm13 IBIAS G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=4
xs1 VDD_START K N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=1
xs2 K VREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 m=1
xs3 K N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10
.ends vref_bandgap
