* vref_bandgap transfer from a test current inside the cell to VREF
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20
.control
op
set live = 0
if v(VREF) ge 0.5 and v(VREF) le 1.2
  set live = 1
end
ac lin 1 100 100
let nan = sqrt(-1)
if $live
  let transfer_v_per_ua = real(v(VREF)) * 1e-6
  let transfer_im_v_per_ua = imag(v(VREF)) * 1e-6
else
  let transfer_v_per_ua = nan
  let transfer_im_v_per_ua = nan
end
print transfer_v_per_ua transfer_im_v_per_ua
.endc
.end
