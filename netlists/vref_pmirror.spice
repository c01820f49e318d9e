* vref_pmirror, written by modalvref.netlist from design/vref_bandgap.toml; do not edit
.subckt vref_pmirror G S R VREF IBIAS VDD
xm9 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 mult=2
xm10 S G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=3 mult=3
xm11 R G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22
xm12 VREF G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=20 mult=20
xm13 IBIAS G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=4 mult=4
.ends vref_pmirror
