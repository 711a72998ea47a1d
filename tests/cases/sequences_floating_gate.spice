* Stand-in for LSUP_X1 as sequences_held_gate.spice, except that the 10 ohms
* hold the guard's gate at VSS only while VDD is above half its level. Below
* that the gate floats, and 1 Tohm alone gives it a level at the operating
* point.

.subckt LSUP_X1 A X VDD VDDH VSS
BSHIFT SHIFTED VSS V = V(A,VSS) > V(VDD,VSS) / 2 ? V(VDDH,VSS) : 0
RFILTER SHIFTED FILTERED 1k
CFILTER FILTERED VSS 10f
EOUT X VSS FILTERED VSS 1
XGUARD VDDH GATE VSS VSS sg13_hv_nmos w=1u l=1u
CCOUPLE VDD GATE 0.2p
CGATE GATE VSS 1p
BHOLD GATE VSS I = V(VDD,VSS) > {vdd / 2} ? 0.1 * V(GATE,VSS) : 0
RLEAK GATE VSS 1T
.ends LSUP_X1
