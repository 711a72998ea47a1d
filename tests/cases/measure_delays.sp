Unequal delays of LSUP_X1's pins: d1 1.0 ns, d2 2.0 ns, d3 0.5 ns, d4 1.5 ns, rise 0.4 ns, fall 0.8 ns

* A stand-in drives X and the latch node with ramps. In the last period A
* crosses 0.6 V at 150.05 ns and 200.05 ns. X rises from 150.6 ns to 151.1 ns
* and passes 2.97 V at 151.05 ns, then falls from 201.15 ns to 202.15 ns and
* passes 0.33 V at 202.05 ns. LATCH_N falls from 150.37 ns to 150.57 ns and
* passes 0.33 V at 150.55 ns, then rises from 201.28 ns to 201.58 ns and passes
* 2.97 V at 201.55 ns.
.subckt STAND_IN a x vdd vddh vss
VX x vss PWL(0 0 50.6n 0 51.1n 3.3 101.15n 3.3 102.15n 0 150.6n 0 151.1n 3.3 201.15n 3.3 202.15n 0
+ 250.6n 0 251.1n 3.3)
VLATCH_N latch_n vss PWL(0 3.3 50.37n 3.3 50.57n 0 101.28n 0 101.58n 3.3 150.37n 3.3 150.57n 0
+ 201.28n 0 201.58n 3.3 250.37n 3.3 250.57n 0)
.ends

VVDD vdd 0 1.2
VVDDH vddh 0 3.3
VA a 0 PWL(0 0 50n 0 50.1n 1.2 100n 1.2 100.1n 0 150n 0 150.1n 1.2 200n 1.2 200.1n 0 250n 0 250.1n 1.2)
XDUT a x vdd vddh 0 STAND_IN

.control
set num_threads=1
tran 10p 260n 0 100p
write cycle.raw
quit
.endc
.end
