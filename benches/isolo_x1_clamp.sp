ISOLO_X1 clamp: X while ISO is high, with A low, at half VDD, high and left open

* Each cell has its own VDD source so that its current can be read alone.
* The cell with A open has nothing else on A, and the operating point finds
* that node through the gate leakage of the devices it drives.
VISO iso 0 {vdd}
VA_LOW a_low 0 0
VA_HALF a_half 0 {vdd/2}
VA_HIGH a_high 0 {vdd}
VVDD_LOW vdd_low 0 {vdd}
VVDD_HALF vdd_half 0 {vdd}
VVDD_HIGH vdd_high 0 {vdd}
VVDD_OPEN vdd_open 0 {vdd}
XLOW a_low iso x_low vdd_low 0 ISOLO_X1
XHALF a_half iso x_half vdd_half 0 ISOLO_X1
XHIGH a_high iso x_high vdd_high 0 ISOLO_X1
XOPEN a_open iso x_open vdd_open 0 ISOLO_X1

.control
set num_threads=1
set numdgt=6
op
let rail = v(iso)

* Distance of X from VSS as a share of VDD, the largest of the four cells
let share_low = abs(v(x_low)) / rail
let share_half = abs(v(x_half)) / rail
let share_high = abs(v(x_high)) / rail
let share_open = abs(v(x_open)) / rail
let share_a = (share_low + share_half + abs(share_low - share_half)) / 2
let share_b = (share_high + share_open + abs(share_high - share_open)) / 2
let clamp_share = (share_a + share_b + abs(share_a - share_b)) / 2
print clamp_share

* Current from VDD, the largest of the four cells
let current_low = -i(vvdd_low) * 1e9
let current_half = -i(vvdd_half) * 1e9
let current_high = -i(vvdd_high) * 1e9
let current_open = -i(vvdd_open) * 1e9
let current_a = (current_low + current_half + abs(current_low - current_half)) / 2
let current_b = (current_high + current_open + abs(current_high - current_open)) / 2
let static_na_vdd = (current_a + current_b + abs(current_a - current_b)) / 2
print static_na_vdd
quit
.endc
.end
