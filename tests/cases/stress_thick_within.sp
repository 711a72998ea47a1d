* One thick-oxide gate near its limit for a single time point
.param gate_peak=3.3099
VHOT_GATE hot_gate 0 PWL(0 0 1n 0 2n {gate_peak} 3n 0)
VHOT_DRAIN hot_drain 0 1.2
XHOT hot_drain hot_gate 0 0 sg13_hv_nmos w=1u l=0.6u
.control
tran 10p 5n
let settled = (time ge 0.9n and time le 1n) or (time ge 4.8n)
write thick.raw
.endc
.end
