* An inverter whose input is driven 0.3 V past its supply
VVDD vdd 0 1.2
VA a 0 PWL(0 0 1n 0 3n 1.5 6n 1.5 8n 0 12n 0)
XN y a 0 0 sg13_lv_nmos w=0.5u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
CLOAD y 0 5f
.control
tran 10p 12n
let settled = (time ge 0.9n and time le 1n) or (time ge 5.7n and time le 6n) or (time ge 11.6n)
write inverter.raw
.endc
.end
