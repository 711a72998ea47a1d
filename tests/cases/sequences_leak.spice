* Stand-in for LSUP_X1 whose X follows A through an ideal level shift and a
* 10 ps RC, and whose supplies each leak to VSS through high_ohm with A high
* and low_ohm with A low

.subckt LSUP_X1 A X VDD VDDH VSS
BSHIFT SHIFTED VSS V = V(A,VSS) > V(VDD,VSS) / 2 ? V(VDDH,VSS) : 0
RFILTER SHIFTED FILTERED 1k
CFILTER FILTERED VSS 10f
EOUT X VSS FILTERED VSS 1
BVDD VDD VSS I = V(VDD,VSS) / (V(A,VSS) > V(VDD,VSS) / 2 ? high_ohm : low_ohm)
BVDDH VDDH VSS I = V(VDDH,VSS) / (V(A,VSS) > V(VDD,VSS) / 2 ? high_ohm : low_ohm)
.ends LSUP_X1
