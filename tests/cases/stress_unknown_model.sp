* A level 1 MOSFET beside one of the kit
.model generic nmos level=1
VGATE gate 0 PWL(0 0 1n 1.2)
XN 0 gate 0 0 sg13_lv_nmos w=1u l=0.13u
MGENERIC 0 gate 0 0 generic w=1u l=1u
.control
tran 10p 2n
let settled = time ge 1.9n
write generic.raw
.endc
.end
