* vref_bandgap core operating point for the prediction comparison
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
.control
op
let live = v(VREF) ge 0.5 and v(VREF) le 1.2
let nan = sqrt(-1)
if live
  let vref = v(VREF)
  let i_core_ua = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] * 1e6
  let idd_ua = -i(vdd) * 1e6
else
  let vref = nan
  let i_core_ua = nan
  let idd_ua = nan
end
let v_r = v(xdut.R)
let v_s = v(xdut.S)
let v_p = v(xdut.P)
let v_n = v(xdut.N)
let v_x = v(xdut.X)
let v_g = v(xdut.G)
let h_m2_mv = (v(xdut.P) - 2 * @m.xdut.xm4.msky130_fd_pr__nfet_01v8[id] / @m.xdut.xm4.msky130_fd_pr__nfet_01v8[gm]) * 1e3
print vref i_core_ua idd_ua v_r v_s v_p v_n v_x v_g h_m2_mv
.endc
.end
