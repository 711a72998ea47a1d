Inverting output: d1 1.0 ns to Y falling, d2 2.0 ns to Y rising, fall 0.4 ns, rise 0.8 ns

* In the last period A crosses 0.6 V at 150.05 ns and 200.05 ns. Y falls from
* 150.6 ns to 151.1 ns and passes 0.12 V at 151.05 ns, then rises from
* 201.15 ns to 202.15 ns and passes 1.08 V at 202.05 ns.
VVDD vdd 0 1.2
VA a 0 PWL(0 0 50n 0 50.1n 1.2 100n 1.2 100.1n 0 150n 0 150.1n 1.2 200n 1.2 200.1n 0 250n 0 250.1n 1.2)
VY y 0 PWL(0 1.2 50.6n 1.2 51.1n 0 101.15n 0 102.15n 1.2 150.6n 1.2 151.1n 0 201.15n 0 202.15n 1.2
+ 250.6n 1.2 251.1n 0)

.control
set num_threads=1
tran 10p 260n 0 100p
write cycle.raw
quit
.endc
.end
