* Stand-in for LSUP_X1 whose X follows A through an ideal level shift and a
* 10 ps RC, until VDD and VDDH both lie between 20% and 80% of their levels,
* which happens in the sequence that ramps them together only. MARK then
* charges towards 1 V with a time constant of 100 ns, and X stays at VSS while
* MARK is above 0.5 V.

.subckt LSUP_X1 A X VDD VDDH VSS
BMARK VSS MARK I = V(VDD,VSS) > 0.2 * vdd && V(VDD,VSS) < 0.8 * vdd
+ && V(VDDH,VSS) > 0.2 * vddh && V(VDDH,VSS) < 0.8 * vddh ? 10u * (1 - V(MARK,VSS)) : 0
CMARK MARK VSS 1p
RMARK MARK VSS 1T
BSHIFT SHIFTED VSS V = V(A,VSS) > V(VDD,VSS) / 2 && V(MARK,VSS) < 0.5 ? V(VDDH,VSS) : 0
RFILTER SHIFTED FILTERED 1k
CFILTER FILTERED VSS 10f
EOUT X VSS FILTERED VSS 1
.ends LSUP_X1
