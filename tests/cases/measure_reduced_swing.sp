Reduced output swing: d1 1.05 ns, d2 2.05 ns, rise 0.8 ns, fall 1.6 ns, low 1.10 V, high 2.0 V

* X moves between 1.10 V and 2.0 V, as a floating shifter's OUTP can. Its 90%
* levels are 1.91 V rising and 1.19 V falling. In the last period A crosses
* 0.6 V at 150.05 ns and 200.05 ns. X rises from 150.2 ns to 151.2 ns, so it
* passes 1.91 V at 151.1 ns, and falls from 200.3 ns to 202.3 ns, so it passes
* 1.19 V at 202.1 ns. Shares of VDDH would put the levels at 0.2 V and 1.8 V.
VVDD vdd 0 1.2
VVDDH vddh 0 2.0
VA a 0 PWL(0 0 50n 0 50.1n 1.2 100n 1.2 100.1n 0 150n 0 150.1n 1.2 200n 1.2 200.1n 0 250n 0 250.1n 1.2)
VX x 0 PWL(0 1.1 50.2n 1.1 51.2n 2.0 100.3n 2.0 102.3n 1.1 150.2n 1.1 151.2n 2.0 200.3n 2.0 202.3n 1.1
+ 250.2n 1.1 251.2n 2.0)

.control
set num_threads=1
tran 10p 260n 0 100p
write cycle.raw
quit
.endc
.end
