* vref_bandgap operating point of the cascode leg M6 and MC6
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
.control
op
let nan = sqrt(-1)
if v(VREF) ge 1.0 and v(VREF) le 1.3
  let vref = v(VREF)
  let i_core_ua = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] * 1e6
  let i_m6_ua = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id] * 1e6
  let v_g6 = v(xdut.G6)
  let h_m6_mv = (v(xdut.G6) - 2 * @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id] / @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm]) * 1e3
  let h_mc6_mv = (v(xdut.G) - v(xdut.G6) - 2 * @m.xdut.xmc6.msky130_fd_pr__nfet_01v8[id] / @m.xdut.xmc6.msky130_fd_pr__nfet_01v8[gm]) * 1e3
  let gmb_ratio_c6 = @m.xdut.xmc6.msky130_fd_pr__nfet_01v8[gmbs] / @m.xdut.xmc6.msky130_fd_pr__nfet_01v8[gm]
else
  let vref = nan
  let i_core_ua = nan
  let i_m6_ua = nan
  let v_g6 = nan
  let h_m6_mv = nan
  let h_mc6_mv = nan
  let gmb_ratio_c6 = nan
end
print vref i_core_ua i_m6_ua v_g6 h_m6_mv h_mc6_mv gmb_ratio_c6
.endc
.end
