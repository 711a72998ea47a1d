* A bond pad of the kit beside a MOSFET
.include sg13g2_bondpad.lib
VGATE gate 0 PWL(0 0 1n 1.2)
XN 0 gate 0 0 sg13_lv_nmos w=1u l=0.13u
XPAD gate bondpad
.control
tran 10p 2n
let settled = time ge 1.9n
write pad.raw
.endc
.end
