* A deck whose options interpolate its raw files
.options interp
VGATE gate 0 PWL(0 0 1n 1.2)
XN 0 gate 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 1n 5n
let settled = time ge 4.5n
write interpolated.raw
.endc
.end
