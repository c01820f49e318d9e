* vref_bandgap transfer from a test current inside the cell to VREF
* no start-up path is drawn yet, so node sets place the operating point in the live state
xdut VDD 0 VREF IBIAS VDD_START VSS_START vref_bandgap
vdd VDD 0 {vdd}
vdd_start VDD_START 0 {vdd}
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20
.nodeset v(xdut.R)=0.75 v(xdut.S)=0.62 v(xdut.P)=0.3 v(xdut.N)=0.5 v(xdut.G)=1.1 v(xdut.X)=0.6 v(VREF)=1.1
.control
op
set live = 0
if v(VREF) ge 1.0 and v(VREF) le 1.3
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
