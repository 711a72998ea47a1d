* XN stands before the subcircuit
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.subckt BAD A Y VDD VSS
.ends BAD
