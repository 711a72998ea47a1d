* A deck whose sizes are scaled by an option
.options scale=1e-6
VGATE gate 0 PWL(0 0 1n 3.3)
XN 0 gate 0 0 sg13_hv_nmos w=1 l=0.5
.control
tran 10p 2n
let settled = time ge 1.9n
write scaled.raw
.endc
.end
