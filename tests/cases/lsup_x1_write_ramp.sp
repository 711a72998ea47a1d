LSUP_X1 write margin by a slow VDD ramp, the second way of the write-margin bench

* VDD rises by 10 mV per us from the same wrong states as in the bench, so the
* latch flips within about 1 mV of where its wrong state ceases to exist
VVDD vdd 0 PWL(0 0.8 30u 1.1)
VVDDH vddh 0 {vddh}
XHIGH vdd x_high vdd vddh 0 LSUP_X1
XLOW 0 x_low vdd vddh 0 LSUP_X1
.ic v(xhigh.latch_n)={vddh} v(xhigh.latch)=0 v(xlow.latch)={vddh} v(xlow.latch_n)=0

.control
set num_threads=1
set numdgt=7
let half = @vvddh[dc] / 2
tran 10n 30u 0 10n
meas tran time_high when v(x_high)=$&half rise=1
meas tran time_low when v(x_low)=$&half fall=1
let ramp_high_v = 0.8 + 0.3 * time_high / 30u
let ramp_low_v = 0.8 + 0.3 * time_low / 30u
print ramp_high_v ramp_low_v
quit
.endc
.end
