* Stand-in for LSUP_X1 whose latch flips at VDD = latch_vdd and whose X switches
* at VDD = x_vdd. In the wrong state each latch node sits a share of VDDH away
* from its rail, high_share with A high and low_share with A low.

.subckt LSUP_X1 A X VDD VDDH VSS
BLATCH LATCH VSS V = V(A,VSS) > 0.2
+ ? (V(VDD,VSS) > latch_vdd ? V(VDDH,VSS) : high_share * V(VDDH,VSS))
+ : (V(VDD,VSS) > latch_vdd ? 0 : (1 - low_share) * V(VDDH,VSS))
BLATCH_N LATCH_N VSS V = V(A,VSS) > 0.2
+ ? (V(VDD,VSS) > latch_vdd ? 0 : (1 - high_share) * V(VDDH,VSS))
+ : (V(VDD,VSS) > latch_vdd ? V(VDDH,VSS) : low_share * V(VDDH,VSS))
BX X VSS V = (V(A,VSS) > 0.2) == (V(VDD,VSS) > x_vdd) ? V(VDDH,VSS) : 0
.ends LSUP_X1
