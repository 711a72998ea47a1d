* M devices are not read, only the kit's X subcircuits
.subckt BAD A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends BAD
