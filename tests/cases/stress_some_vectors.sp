* A transient that writes the gate of its device and not its drain
VGATE gate 0 PWL(0 0 1n 1.2)
VDRAIN drain 0 0.6
XN drain gate 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 10p 2n
let settled = time ge 1.9n
write gate.raw time v(gate) settled
.endc
.end
