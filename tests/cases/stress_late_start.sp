* A transient written from 1 ns on, after a gate pulse
VGATE gate 0 PWL(0 0 0.4n 0 0.5n 1.8 0.6n 0)
XN 0 gate 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 10p 5n 1n
let settled = time ge 4.5n
write late.raw
.endc
.end
