* A thick-oxide gate held at one level, then spiking to another outside any settled window
VGATE gate 0 PWL(0 0 0.5n 0 0.6n {hold_level} 3n {hold_level} 3.1n 0 4n 0 4.5n {spike} 5n 0 7n 0)
VVDDH vddh 0 3.3
XN 0 gate 0 0 sg13_hv_nmos w=1u l=0.6u
XP 0 vddh vddh vddh sg13_hv_pmos w=1u l=0.5u
.control
tran 10p 7n
* the hold at hold_level is settled in inside.raw and not in outside.raw
let settled = (time ge 0.45n and time le 0.5n) or (time ge 2.76n and time le 3n) or (time ge 3.91n and time le 4n) or (time ge 6.8n)
write inside.raw
let settled = (time ge 0.45n and time le 0.5n) or (time ge 3.91n and time le 4n) or (time ge 6.8n)
write outside.raw
.endc
.end
