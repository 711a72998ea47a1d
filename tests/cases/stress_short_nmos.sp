* A thick-oxide NMOS shorter than the process specification rates for 3.3 V
VGATE gate 0 PWL(0 0 1n 3.3)
XN 0 gate 0 0 sg13_hv_nmos w=1u l=0.5u
.control
tran 10p 2n
let settled = time ge 1.9n
write short.raw
.endc
.end
