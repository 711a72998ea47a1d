* Stand-in for LSUP_X1 whose X follows A through an ideal level shift and a
* 10 ps RC, with 10 Mohm from VDD to VSS and 20 Mohm from VDDH to VSS

.subckt LSUP_X1 A X VDD VDDH VSS
BSHIFT SHIFTED VSS V = V(A,VSS) > V(VDD,VSS) / 2 ? V(VDDH,VSS) : 0
RFILTER SHIFTED FILTERED 1k
CFILTER FILTERED VSS 10f
EOUT X VSS FILTERED VSS 1
RVDD VDD VSS 10Meg
RVDDH VDDH VSS 20Meg
.ends LSUP_X1
