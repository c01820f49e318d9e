* vref_bandgap with the outer loop broken at G, return ratio against a test current drawn out of G
xdut VDD 0 VREF IBIAS VDD_START VSS_START G GM6 vref_bandgap_loop_g
vdd VDD 0 {vdd}
vdd_start VDD VDD_START 0
vss_start VSS_START 0 0
cload VREF 0 10p
xload IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 mult=20

* test current out of G through the diode M9, and MC6 returning its current into a copy of G
von on 0 {closed ? 0 : 1}
vdir dir 0 1
blx lx 0 v=lx_first + (lx_index + v(dir) * time / t_point) * lx_step
bix G 0 i=v(on) * pow(10, v(lx))
eg GE 0 G 0 1
vreturn GE GM6 0

* the tool sets closed = 1 to bridge the break for the operating point that the ramps start from, and
* closed = 0 with lx_index and a .nodeset at that operating point for the ramps themselves
fclose G 0 vreturn {closed}

* ramps on the grid of the break at M1, down and then up from grid point lx_index, one point per t_point
* the ramps are slow enough to hold every node at its DC value, and gear avoids the trapezoidal ringing
.param lx_first={log10(2n)} lx_last={log10(4u)} points=330 lx_step={(lx_last - lx_first) / points} t_point=1m
.options method=gear
.csparam closed={closed}
.csparam lx_first={lx_first}
.csparam lx_last={lx_last}
.csparam points={points}
.csparam t_point={t_point}
.csparam t_step={t_point / 4}
.csparam t_down={lx_index * t_point}
.csparam t_up={(points - lx_index) * t_point}

.control
if closed
  op
  let loop_current = vreturn#branch
  let grid_first = lx_first
  let grid_last = lx_last
  let grid_points = points
  print all
else
  save v(lx) vreturn#branch v(xdut.P) v(xdut.N) v(VREF) @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
  alter vdir dc = -1
  tran $&t_point $&t_down 0 $&t_step
  linearize v(lx) vreturn#branch v(xdut.P) v(xdut.N) v(VREF) @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
  let ix = 10^v(lx)
  let ratio = vreturn#branch / ix
  let vdsat4 = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
  wrdata loop_down.txt v(lx) ix ratio v(xdut.P) vdsat4 v(xdut.N) v(VREF)
  alter vdir dc = 1
  tran $&t_point $&t_up 0 $&t_step
  linearize v(lx) vreturn#branch v(xdut.P) v(xdut.N) v(VREF) @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
  let ix = 10^v(lx)
  let ratio = vreturn#branch / ix
  let vdsat4 = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
  wrdata loop_up.txt v(lx) ix ratio v(xdut.P) vdsat4 v(xdut.N) v(VREF)
end
.endc
.end
