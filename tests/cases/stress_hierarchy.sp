* Nested subcircuits, a global net, continuation lines and both names of ground
.global well
VVDD vdd 0 1.2
VWELL well 0 -0.2
XTOP vdd TOP
.subckt TOP VDD
VBIAS bias gnd 0.6
XINNER VDD bias INNER
.ends TOP
.subckt INNER SUPPLY GATE
VMID mid 0 0.3
XN mid GATE 0 well sg13_lv_nmos
+ w=1u l=0.13u
XP mid GATE SUPPLY SUPPLY sg13_lv_pmos w = 2u l = 0.13u ; spaces around the equals signs
.ends INNER
.control
tran 10p 2n
let settled = time ge 1.8n
write hierarchy.raw
.endc
.end
