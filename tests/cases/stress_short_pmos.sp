* A thick-oxide PMOS shorter than the process specification rates for 3.3 V
VVDDH vddh 0 3.3
VGATE gate 0 PWL(0 3.3 1n 0)
XP 0 gate vddh vddh sg13_hv_pmos w=1u l=0.45u
.control
tran 10p 2n
let settled = time ge 1.9n
write short.raw
.endc
.end
