LSUP_X1 write margin by a slow VDD ramp, the second way of the write-margin bench

* VDD rises by 10 mV per us from the same wrong states as in the bench, so the
* latch flips within about 1 mV of where its wrong state ceases to exist. The
* figures are the crossings of half VDDH by the latch node that each keeper
* released.
VVDD vdd 0 PWL(0 0.6 50u 1.1)
VVDDH vddh 0 {vddh}
XHIGH vdd x_high vdd vddh 0 LSUP_X1
XLOW 0 x_low vdd vddh 0 LSUP_X1
.ic v(xhigh.latch_n)={vddh} v(xhigh.latch)=0 v(xlow.latch)={vddh} v(xlow.latch_n)=0

.control
set num_threads=1
set numdgt=7
let half = @vvddh[dc] / 2
tran 10n 50u 0 10n
meas tran time_high when v(xhigh.latch)=$&half rise=1
meas tran time_low when v(xlow.latch_n)=$&half rise=1
let ramp_high_v = 0.6 + 0.5 * time_high / 50u
let ramp_low_v = 0.6 + 0.5 * time_low / 50u
print ramp_high_v ramp_low_v
quit
.endc
.end
