* batch runner probe, the trial's mode picks what its control body prints
* mode 0 prints a clean figure, 1 a garbled line, 2 the guard's nan, 3 no figure, 4 quits ngspice; load = 1 leaves no solution
vmode MODE 0 {mode}
rmode MODE 0 1k
bload 0 A i={load}*exp(v(A))
rload A 0 1
.param mode=0 load=0.1
.control
op
let mode = v(MODE)
let nan = sqrt(-1)
if mode eq 0
  let figure = v(A)
  print figure
end
if mode eq 1
  echo figure = 0.11x8
end
if mode eq 2
  let figure = nan
  print figure
end
if mode eq 3
  echo no figure in this mode
end
if mode eq 4
  quit
end
.endc
.end
