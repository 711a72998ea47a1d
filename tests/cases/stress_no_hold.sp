* A transient without a hold, whose settled vector is all zeros
VGATE gate 0 PWL(0 0 2n 1.2)
XN 0 gate 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 10p 2n
let settled = time * 0
write ramp.raw
.endc
.end
