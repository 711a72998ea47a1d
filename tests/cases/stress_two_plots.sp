* Two transients appended to one raw file, the second past the thin-oxide limit
VGATE gate 0 PWL(0 0 1n 1.2)
XN 0 gate 0 0 sg13_lv_nmos w=1u l=0.13u
.control
set appendwrite
tran 10p 2n
let settled = time ge 1.9n
write plots.raw
alter vgate pwl = [ 0 0 1n 1.8 ]
tran 10p 2n
let settled = time ge 1.9n
write plots.raw
.endc
.end
