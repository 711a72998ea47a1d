* A transient written without a settled vector, then with one that is not 0 or 1
VGATE gate 0 PWL(0 0 1n 1.2)
XN 0 gate 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 10p 2n
write plain.raw
let settled = time * 1e9
write ramp.raw
.endc
.end
