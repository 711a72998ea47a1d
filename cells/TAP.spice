* TAP: substrate tie; the ptap1 is a wire to VSS and VDD only passes through
.subckt TAP VDD VSS
.ends TAP
