* vref_pnp_array, written by modalvref.netlist from design/vref_bandgap.toml; do not edit
.subckt vref_pnp_array R S VSS
xq1_0 VSS VSS R sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_0 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_1 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_2 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_3 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_4 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_5 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_6 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_7 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_8 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_9 VSS VSS S sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends vref_pnp_array
