* A gate pulse written on an interpolated time grid that steps over it
VGATE gate 0 PWL(0 0 2.4n 0 2.5n 1.8 2.6n 0)
XN 0 gate 0 0 sg13_lv_nmos w=1u l=0.13u
.control
option interp
tran 1n 5n
let settled = time ge 4.5n
write interpolated.raw
.endc
.end
