* BAD is defined twice with different sizes
.subckt BAD A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends BAD
.subckt BAD A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends BAD
