* INV_TEST: an inverter over two lines, and a second cell

.subckt INV_TEST A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; one finger
XP Y A VDD VDD sg13_lv_pmos
* the sizes follow on two continuation lines
+ w=1.2u l=0.13u
+ ng=2
.ends INV_TEST

.subckt HV_TEST B VSS
XHV B B VSS VSS sg13_hv_nmos w=300n l=0.6u
.ends HV_TEST
