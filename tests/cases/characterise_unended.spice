* Stand-in for LSUP_X1 that was cut off before its end
.subckt LSUP_X1 A X VDD VDDH VSS
EFOLLOW X VSS A VSS 2.75
