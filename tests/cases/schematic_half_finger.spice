* XN asks for one and a half fingers
.subckt BAD A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1.5
.ends BAD
