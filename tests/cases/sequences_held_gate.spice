* Stand-in for LSUP_X1 whose X follows A through an ideal level shift and a
* 10 ps RC, beside a thick-oxide NMOS with its drain at VDDH. Its gate is
* coupled to VDD by 0.2 pF against 1 pF to VSS, and 10 ohms hold it at VSS
* whatever the supplies do.

.subckt LSUP_X1 A X VDD VDDH VSS
BSHIFT SHIFTED VSS V = V(A,VSS) > V(VDD,VSS) / 2 ? V(VDDH,VSS) : 0
RFILTER SHIFTED FILTERED 1k
CFILTER FILTERED VSS 10f
EOUT X VSS FILTERED VSS 1
XGUARD VDDH GATE VSS VSS sg13_hv_nmos w=1u l=1u
CCOUPLE VDD GATE 0.2p
CGATE GATE VSS 1p
RHOLD GATE VSS 10
.ends LSUP_X1
