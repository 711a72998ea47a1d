* One thin-oxide gate near its limit for a single time point
.param gate_peak=1.6601
VHOT_GATE hot_gate 0 PWL(0 0 1n 0 2n {gate_peak} 3n 0)
VHOT_DRAIN hot_drain 0 0.6
VVDD vdd 0 1.2
VVDDH vddh 0 3.3
XHOT hot_drain hot_gate 0 0 sg13_lv_nmos w=1u l=0.13u
XCOOL vdd hot_gate vdd vdd sg13_lv_pmos w=1u l=0.13u
XPAIR vdd vddh 0 PAIR
.subckt PAIR VDD VDDH VSS
VMID mid VSS 0.6
XLOW mid VDD VSS VSS sg13_lv_nmos w=1u l=0.13u
XHIGH VDDH VDDH VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends PAIR
.control
tran 10p 5n
let settled = (time ge 0.9n and time le 1n) or (time ge 4.8n)
write thin.raw
.endc
.end
