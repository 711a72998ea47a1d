* ISOLO_X1: isolation cell that clamps X low while ISO is high, X = A & !ISO
* NAND(A, ISO_N) and an output inverter. XSTACK_ISO sits at the bottom of the
* NMOS stack, so that while ISO is high the stack is cut below a floating A and
* XPULL_ISO holds NAND at VDD with no path to VSS.

.subckt ISOLO_X1 A ISO X VDD VSS
XISO_N ISO_N ISO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XISO_P ISO_N ISO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XSTACK_ISO MID ISO_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XSTACK_A NAND A MID VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPULL_ISO NAND ISO_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XPULL_A NAND A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XOUT_N X NAND VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XOUT_P X NAND VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends ISOLO_X1
