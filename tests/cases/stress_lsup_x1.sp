* LSUP_X1 with static supplies and its input held
.include cells.spice
VVDD vdd 0 1.2
VVDDH vddh 0 3.3
VA a 0 {a_level}
XDUT a x vdd vddh 0 LSUP_X1
.control
tran 10p 10n
let settled = time ge 9n
write hold.raw
.endc
.end
