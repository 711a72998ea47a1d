LSUP_X1 write margin: least VDD that writes the latch from the wrong state

* XHIGH has A at its VDD and XLOW has A at VSS, and each starts in the state
* opposite to its input. A DC sweep of one cell's VDD follows that state
* upwards from a VDD at which the pull-down is off, and the latch flips where
* the state ceases to exist. A cell's figure is the later of two crossings of
* half VDDH, by the latch node that its keeper released and by X, because an
* output inverter with a skewed threshold can switch X before the latch flips.
VVDD_HIGH vdd_high 0 {vdd}
VVDD_LOW vdd_low 0 {vdd}
VVDDH vddh 0 {vddh}
XHIGH vdd_high x_high vdd_high vddh 0 LSUP_X1
XLOW 0 x_low vdd_low vddh 0 LSUP_X1
.nodeset v(xhigh.latch_n)={vddh} v(xhigh.latch)=0 v(xlow.latch)={vddh} v(xlow.latch_n)=0

.control
set num_threads=1
set numdgt=7
let rail = @vvddh[dc]
let half = rail / 2

* Each cell is swept while the other has no VDD. ngspice solves the whole
* circuit afresh where a state ceases to exist, which would also reset the
* state of a second cell under sweep.
alter vvdd_low dc=0
dc vvdd_high 0.4 1.4 0.1m
let held = (v(xhigh.latch)[0] lt 0.1 * rail) and (v(xhigh.latch_n)[0] gt 0.9 * rail)
if held
  meas dc high_latch_v when v(xhigh.latch)=$&half rise=1
  meas dc high_x_v when v(x_high)=$&half rise=1
  let vdd_write_high_v = (high_latch_v + high_x_v + abs(high_latch_v - high_x_v)) / 2
  print vdd_write_high_v
  set high = "$&vdd_write_high_v"
else
  echo no wrong state held in XHIGH at the start of the sweep
end

alter vvdd_high dc=0
dc vvdd_low 0.4 1.4 0.1m
let held = (v(xlow.latch_n)[0] lt 0.1 * rail) and (v(xlow.latch)[0] gt 0.9 * rail)
if held
  meas dc low_latch_v when v(xlow.latch_n)=$&half rise=1
  meas dc low_x_v when v(x_low)=$&half fall=1
  let vdd_write_low_v = (low_latch_v + low_x_v + abs(low_latch_v - low_x_v)) / 2
  print vdd_write_low_v
else
  echo no wrong state held in XLOW at the start of the sweep
end

* The larger of the two cells, written so that a cell without a figure leaves
* none here. The high side's figure belongs to the first sweep's plot, so it
* is carried over in a variable.
let vdd_write_v = ($high + vdd_write_low_v + abs($high - vdd_write_low_v)) / 2
print vdd_write_v
quit
.endc
.end
