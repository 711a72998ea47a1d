LSUP_X1 schematic study
=======================

LSUP_X1 shifts a 1.2 V signal A on VDD to a 3.3 V signal X on VDDH, with X = A.
This page gives the schematic in cells/LSUP_X1.spice, the reasons for its sizes, its simulated figures at the 21 study points with two drivers on A, and its write margin at nine points.
The layout is drawn from these sizes, so every size keeps to the finger and length limits of the template.

Design
------

A thin-oxide inverter on VDD, XINV_N and XINV_P, makes A_N from A.
A second thin-oxide inverter on VDD, XBUF_N and XBUF_P, makes A_BUF from A_N.
Two thick-oxide NMOS pull-downs fight a cross-coupled pair of thick-oxide PMOS loads on VDDH.
XPULL_N, with its gate on A_BUF, pulls LATCH_N low while A is high, and XPULL, with its gate on A_N, pulls LATCH low while A is low.
The load whose drain is LATCH has its gate on LATCH_N, and the other way round.
Two small thick-oxide NMOS keepers complete the loads to a pair of cross-coupled inverters, which the pull-downs write.
The keeper whose drain is LATCH has its gate on LATCH_N, so it holds LATCH at VSS while LATCH_N is high, and the other keeper does the same for LATCH_N.
A thick-oxide inverter on VDDH takes LATCH_N and drives X.

Both pull-downs are driven from inside the cell by an inverter with a weak NMOS and a stronger PMOS, so each pull-down turns on fast and off slowly, whatever drives A.
A sees only the gates of XINV_N and XINV_P.

.. csv-table:: Ports
   :header: "Port", "Direction", "Domain"

   A, input, VDD
   X, output, VDDH
   VDD, supply, 1.08 to 1.32 V
   VDDH, supply, 3.00 to 3.30 V
   VSS, ground, 0 V

.. csv-table:: Devices (w is the total width, m = 1 throughout)
   :header: "Device", "Drain", "Gate", "Source and body", "Model", "w (µm)", "l (µm)", "ng"

   XINV_N, A_N, A, VSS, sg13_lv_nmos, 0.3, 0.13, 1
   XINV_P, A_N, A, VDD, sg13_lv_pmos, 1.0, 0.13, 1
   XBUF_N, A_BUF, A_N, VSS, sg13_lv_nmos, 0.15, 0.13, 1
   XBUF_P, A_BUF, A_N, VDD, sg13_lv_pmos, 1.0, 0.13, 1
   XPULL_N, LATCH_N, A_BUF, VSS, sg13_hv_nmos, 7.5, 0.6, 3
   XPULL, LATCH, A_N, VSS, sg13_hv_nmos, 7.5, 0.6, 3
   XLOAD_N, LATCH_N, LATCH, VDDH, sg13_hv_pmos, 0.5, 0.7, 1
   XLOAD, LATCH, LATCH_N, VDDH, sg13_hv_pmos, 0.5, 0.7, 1
   XKEEP, LATCH, LATCH_N, VSS, sg13_hv_nmos, 0.6, 0.6, 1
   XKEEP_N, LATCH_N, LATCH, VSS, sg13_hv_nmos, 0.6, 0.6, 1
   XOUT_N, X, LATCH_N, VSS, sg13_hv_nmos, 1.2, 0.6, 2
   XOUT_P, X, LATCH_N, VDDH, sg13_hv_pmos, 2.0, 0.5, 4

Every thick-oxide device is at its rated length or longer.
XBUF_N is 0.15 µm wide, which is the least width the layout code accepts for sg13_lv_nmos, and every other finger is between 0.3 µm and 2.5 µm.
The keepers and the fingers of XOUT_N are all 0.6 µm wide, and the loads and the fingers of XOUT_P all 0.5 µm, so that each group can share diffusion in a compact layout.
The cell holds no resistor or capacitor.

Sizing
------

The slow corner sets the pull-downs.
At ss, −40 °C and VDD = 1.08 V, the thick-oxide NMOS sees a gate drive only a few hundred millivolts above its threshold, while the PMOS load it fights has the full VDDH across its gate.
A 1.5 µm pull-down against a 0.3/0.5 µm load does not flip the latch fully there (trial t1).
Longer loads are weaker, but the delays then pass 2 ns and the undershoot grows (trial t2).
We therefore keep the loads at the rated 0.5 µm and give the pull-downs the largest width that the first floorplan allowed, three fingers of 1.7 µm (trial t3).
A weak NMOS and a stronger PMOS in the input inverter with a larger output inverter (trial t4), and loads of 0.5 µm (trial t5), lower the undershoot to about 0.4 V, which is still over the 0.3 V budget at every point.
A second input inverter on XPULL_N without keepers (trial t6) makes it worse, and we come back to it below.
The write margin, which later set the final pull-downs and loads, has a section of its own below.

Keepers
~~~~~~~

The undershoot is a kick on the latch node that a pull-down releases.
That node floats until the opposite node has fallen far enough to turn its load on, and while it floats it is pushed below VSS.
In trial t5 the two nodes behave differently, because A falls fast and early while A_N falls late through the weak input inverter.
When A falls, XPULL_N releases LATCH_N before LATCH moves, and when A rises, XPULL releases LATCH while LATCH_N is already falling.
To find the source of each kick, we ran t5 with both pull-downs at half the product of width and length and the same ratio, 3.6/0.42 µm in three fingers (trial t11).
The shorter channel gives a stronger device, so D1 and D2 fall by about 20%.
Trial t12 narrows the same device to 2.7 µm, which brings the worst D1 to within 0.04 ns of that of t5.
Both are experiments only, because 0.42 µm is below the rated length.

.. csv-table:: Worst undershoot of each latch node with smaller pull-down channels, A driven by sg13g2_inv_1
   :header: "Trial", "Pull-downs (µm)", "Worst D1 (ns)", "LATCH under VSS (V)", "LATCH_N under VSS (V)"

   t5_no_keeper, 5.1/0.6, 1.065, 0.416, 0.403
   t11_half_pull_charge, 3.6/0.42, 0.812, 0.403, 0.305
   t12_short_pull_slow, 2.7/0.42, 1.100, 0.470, 0.279

The kick on LATCH_N follows the channel of its pull-down.
It drops by 0.1 V in t11 and by 0.12 V in t12, so the charge that XPULL_N gives its drain as its gate falls is a large part of it.
The kick on LATCH does not follow the channel.
It drops by only 0.013 V in t11 and grows by 0.054 V in t12, whose pull-down adds less capacitance to the node.
That kick therefore comes mostly from outside the pull-down.
In the waveforms of t5 from the same run, LATCH is still above −0.1 V when LATCH_N has fallen by 0.3 V, and it reaches its minimum while LATCH_N goes on falling.
On the other edge LATCH_N already has 85 to 91% of its kick when LATCH has fallen by 0.3 V.
The kick on LATCH thus arrives with the fall of LATCH_N, and the likely path is XLOAD_N, whose gate is LATCH and whose drain is LATCH_N.
These runs do not separate that path from the late part of the fall of A_N, because A_N is not saved in the testbench.
Either way, both kicks arrive while the released node floats, so a device that holds the released node at VSS during that time bounds both.

The keepers are that device.
At the start of an edge the keeper of the released node has its gate on the opposite node, which is still high, so it is fully on while the charge arrives.
The keepers add a fight of their own, because the load must now pull the released node up against its keeper until the opposite node has fallen below the keeper's threshold.
That fight sets their size.
Keepers of 0.3/0.6 µm (trial t9) leave a worst undershoot of 0.265 V, which keeps only 35 mV of the budget.
Keepers of 0.8/0.6 µm (trial t10) give 0.207 V, but the worst D1 and D2 grow to 1.299 ns and 1.472 ns.
We use 0.5/0.6 µm (trial t13), which gives 0.240 V and adds 0.13 ns to the worst D1 of t5.

Driver dependence and the buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every trial up to t13 has the gate of XPULL_N on A, so the fall of A, and with it the kick on LATCH_N, is set by whatever drives A.
The wide thick-oxide gate of XPULL_N also loads A.
With sg13g2_inv_1, A falls from 80% to 20% of its swing in 32 to 61 ps in t13, and the worst kick on LATCH_N is 0.204 V.
With sg13g2_inv_8, A falls in 14.5 to 18.8 ps, and the worst kick on LATCH_N grows to 0.317 V (ff, 1.32 V, 3.00 V, 125 °C).
Trial t13 then misses the 0.3 V budget at four points, all at 125 °C, with 0.317 V at ff, 1.32 V and 3.00 V, 0.313 V at ff, 1.32 V and 3.30 V, 0.311 V at tt, 1.32 V and 3.30 V, and 0.304 V at ss, 1.32 V and 3.30 V.
Point by point, the kick on LATCH_N grows by 87 to 114 mV from sg13g2_inv_1 to sg13g2_inv_8, and the kick on LATCH by only 8 to 14 mV.
A single stdcell inverter on A is enough to reach these edges, so the cell must not rely on a slow A.

We therefore take the gate of XPULL_N off A and drive it from a second inverter inside the cell, which makes A_BUF from A_N.
XPULL_N turns off when A_BUF falls, which happens through XBUF_N, so the fall on its gate is now set inside the cell.
We make XBUF_N weak, 0.15/0.13 µm, so that A_BUF falls slowly and XPULL_N gives its charge to LATCH_N over a longer time while XKEEP_N holds it.
XBUF_P is 1.0/0.13 µm, so that XPULL_N still turns on fast when A rises.
With XBUF_N at 0.3 µm (trial t14) the worst kick on LATCH_N is 0.191 V, against 0.115 V with 0.15 µm, while the worst D1 and D2 agree within 7 ps.

The buffer lowers the kick on LATCH_N with or without keepers.
Without keepers (trials t6 and t15) it also raises the kick on LATCH from 0.416 V to 0.557 V and 0.558 V, and that sets the worst figure, which is why t6 was worse than t5.
With keepers the kick on LATCH falls as well, from 0.240 V in t13 to 0.135 V in t16_first_drawn, which was the first drawn LSUP_X1, so the buffer now helps on both nodes.
These runs do not show why LATCH gains only when the keepers are present.
With the buffer, each kick changes by at most 2 mV and each delay by at most 9 ps at any point between sg13g2_inv_1 and sg13g2_inv_8.
The cost is delay, because XPULL_N now turns on two inverter stages after A.
The worst D1 grows from 1.197 ns in t13 to 1.461 ns in t16_first_drawn, which is still under the 2.0 ns limit.

.. csv-table:: Worst undershoot of each latch node with and without the buffer
   :header: "Trial", "Keepers", "XPULL_N gate", "Driver", "A fall, 80 to 20% (ps)", "Worst D1 (ns)", "LATCH under VSS (V)", "LATCH_N under VSS (V)"

   t5_no_keeper, no, A, inv_1, 32 to 60, 1.065, 0.416, 0.403
   t6_buffered, no, "A_BUF, XBUF_N 0.3", inv_1, 18 to 22, 1.343, 0.557, 0.179
   t15_weak_buffer_no_keeper, no, "A_BUF, XBUF_N 0.15", inv_1, 18 to 22, 1.336, 0.558, 0.121
   t13_keepers_a_on_pull, 0.5/0.6, A, inv_1, 32 to 61, 1.197, 0.240, 0.204
   t14_keepers_strong_buffer, 0.5/0.6, "A_BUF, XBUF_N 0.3", inv_1, 18 to 22, 1.468, 0.134, 0.191
   t16_first_drawn, 0.5/0.6, "A_BUF, XBUF_N 0.15", inv_1, 18 to 22, 1.461, 0.135, 0.115
   t13_keepers_a_on_pull, 0.5/0.6, A, inv_8, 14.5 to 18.8, 1.085, 0.249, 0.317
   t14_keepers_strong_buffer, 0.5/0.6, "A_BUF, XBUF_N 0.3", inv_8, 12.0 to 15.7, 1.460, 0.134, 0.191
   t15_weak_buffer_no_keeper, no, "A_BUF, XBUF_N 0.15", inv_8, 12.0 to 15.7, 1.329, 0.559, 0.121
   t16_first_drawn, 0.5/0.6, "A_BUF, XBUF_N 0.15", inv_8, 12.0 to 15.7, 1.453, 0.135, 0.114

The A fall is the range over the 21 points, measured at the testbench's fixed 2 ps step.

Write margin
~~~~~~~~~~~~

The first drawn LSUP_X1, trial t16_first_drawn, switches at every study point, but with little to spare.
Its latch is written only once the pull-down that A turns on sinks more than the fully-on load it fights, and at the slow models that takes most of the 1.08 V of the slow corner.
We measure this as vdd_write_v, the least VDD that writes the latch from the wrong state, with VDDH at 3.3 V, where the loads are strongest.
It must be at most 0.97 V at all nine plan points, and its mean plus three sigma over 30 mismatch samples at the slow models and −40 °C at most 1.00 V.

The bench, benches/lsup_x1_write.sp, holds two cells.
XHIGH has A at its VDD and XLOW has A at VSS, and a .nodeset starts each in the state opposite to its input.
A DC sweep of one cell's VDD, from 0.4 V in steps of 0.1 mV, follows that state upwards until it ceases to exist, and the latch then flips.
The figure of each cell is the VDD at which both X and the latch node that the keeper released have crossed half of VDDH, and vdd_write_v is the larger of the two cells' figures.
X alone is not enough, because an output inverter with a skewed threshold can switch X before the latch flips, as a review case showed (tests/cases/lsup_x1_skewed_output.spice, where X crosses 15 mV early).
For LSUP_X1 the two crossings lie within 0.1 mV of each other.
Each cell is swept while the other has no VDD.
Where a state ceases to exist, ngspice solves the whole circuit afresh, and that also resets the state of any other cell under the same sweep.
A first version of the bench swept both cells together and so gave the smaller figure for both, which the bench's tests with one pull-down narrowed caught.
The bench also requires the wrong state to be held at the start of each sweep, with the low latch node within 10% of VDDH from VSS and the high one within 10% of VDDH from VDDH.
A cell without keepers leaves its released node floating, so it fails that check and gets no figure.
ngspice notes the fallback to its transient operating point at the sweep point where the state ceases to exist, which is expected there.
The figure is a static limit and carries no time.
Close to it the latch flips slowly, so writing it within a given time takes a little more VDD than the figure.

The test in tests/test_write_bench.py runs the bench on the schematic at ss and −40 °C against a transient in which VDD rises by 10 mV per µs from 0.6 V, from the same wrong states, and the released latch nodes cross half of VDDH (tests/cases/lsup_x1_write_ramp.sp).
The sweep gives 0.94045 V for both XHIGH and XLOW, and the ramp 0.94079 V and 0.94064 V, so they agree within 0.4 mV, and the test holds them to 10 mV.

The write figure is set by the ratio of pull-down to load, and by the keepers.
A keeper forms an inverter with the load opposite it, and a stronger keeper lowers that inverter's threshold, so the pull-down must take its node further down.
The keepers of 0.3 µm (t9) and 0.8 µm (t10) move the figure of t13 by 9 mV either way.
We therefore strengthen the pull-downs with taller fingers, since nothing sits above the pull-downs in a compact floorplan, and weaken the loads by their length.
Fingers of 2.5 µm (t17) alone leave 3 mV to the limit, and loads of 0.5/0.6 µm (t18) alone miss it at two points.
Together (t19) they give 0.952 V.
Trial t21 then takes widths that can share diffusion, keepers of 0.6 µm with XOUT_N in two fingers of 0.6 µm, and XOUT_P in four fingers of 0.5 µm to match the loads, which costs 2 mV.
Loads of 0.5/0.7 µm (t23) bring the figure to 0.940 V, 30 mV under the limit, for 0.12 ns more D2 and 17 mV more kick than t21.
Trial t22 has the same loads with fingers of 2.0 µm and is 4 mV worse.
Loads of 0.4/0.5 µm (t20) give nearly the same figure as t23, but XOUT_P would need fingers of 0.4 µm to share a strip with them.
LSUP_X1 takes the sizes of t23, because the write figure is the one nearest its limit, while D2 keeps 0.48 ns and the kick 0.12 V of margin at the study points.

.. csv-table:: Write margin of the trials with keepers, VDDH 3.3 V, worst of the nine plan points
   :header: "Trial", "Worst vdd_write_v (V)", "Where", "Points over 0.97 V", "Worst D1 (ns)", "Worst D2 (ns)", "Under VSS (V)"

   t9_keeper_0p3, 0.9967, "ss, 27 °C", 3, 1.122, 1.259, 0.265
   t10_keeper_0p8, 1.0137, "ss, 27 °C", 5, 1.299, 1.472, 0.207
   t13_keepers_a_on_pull, 1.0053, "ss, 27 °C", 4, 1.197, 1.340, 0.240
   t14_keepers_strong_buffer, 1.0053, "ss, 27 °C", 4, 1.468, 1.368, 0.191
   t16_first_drawn, 1.0053, "ss, 27 °C", 4, 1.461, 1.367, 0.135
   t17_tall_pull, 0.9671, "ss, −40 °C", 0, 1.214, 1.288, 0.154
   t18_long_load, 0.9831, "ss, 27 °C", 2, 1.342, 1.388, 0.149
   t19_tall_pull_long_load, 0.9524, "ss, −40 °C", 0, 1.176, 1.394, 0.172
   t20_tall_pull_narrow_load, 0.9444, "ss, −40 °C", 0, 1.150, 1.377, 0.151
   t21_shared_widths, 0.9546, "ss, −40 °C", 0, 1.181, 1.405, 0.161
   t22_shared_widths_short_pull, 0.9445, "ss, −40 °C", 0, 1.183, 1.483, 0.164
   t23_shared_widths_longer_load, 0.9405, "ss, −40 °C", 0, 1.155, 1.521, 0.178

The write figures come from ``.venv/bin/python study/lsup_x1/run.py --write --trials``, which writes study/lsup_x1/trials_write.csv, and the other columns from the inv_1 trial runs below.
The trials without keepers are in that file too, but at most of their points the released node floats, so the bench finds no held wrong state and gives no figure.

Trials
~~~~~~

.. csv-table:: Trial sizings, worst figure over the 21 points
   :header: "Trial", "Change", "Driver", "Worst D1 (ns)", "Worst D2 (ns)", "Under VSS (V)", "Over VDDH (V)", "Points with a miss"

   t1_first, "pull-downs 1.5/0.6, loads 0.3/0.5, inverter 0.5/0.8, output 0.8/1.5", inv_1, no switch, no switch, 0.590, 0.237, 21
   t2_long_load, "as t1, loads 0.3/1.0", inv_1, 2.625, 2.461, 0.623, 0.205, 21
   t3_wide_pull, "as t1, pull-downs 5.1/0.6 in three fingers", inv_1, 0.800, 1.302, 0.501, 0.266, 21
   t4_skewed_input, "as t3, inverter 0.3/1.0, output 1.2/2.1", inv_1, 0.829, 1.334, 0.411, 0.297, 21
   t5_no_keeper, "as t4, loads 0.5/0.5", inv_1, 1.065, 1.232, 0.416, 0.219, 21
   t6_buffered, "as t5, A_BUF (0.3/1.0) on XPULL_N", inv_1, 1.343, 1.198, 0.557, 0.249, 21
   t7_latch_6ff, "as t5, 6 fF from each latch node to VSS", inv_1, 1.429, 1.774, 0.302, 0.109, 3
   t8_latch_8ff, "as t5, 8 fF from each latch node to VSS", inv_1, 1.537, 1.950, 0.281, 0.093, 0
   t9_keeper_0p3, "as t5, keepers 0.3/0.6", inv_1, 1.122, 1.259, 0.265, 0.186, 0
   t10_keeper_0p8, "as t5, keepers 0.8/0.6", inv_1, 1.299, 1.472, 0.207, 0.153, 0
   t11_half_pull_charge, "as t5, pull-downs 3.6/0.42 in three fingers", inv_1, 0.812, 0.971, 0.403, 0.169, 19
   t12_short_pull_slow, "as t5, pull-downs 2.7/0.42 in three fingers", inv_1, 1.100, 1.118, 0.470, 0.153, 21
   t13_keepers_a_on_pull, "as t5, keepers 0.5/0.6", inv_1, 1.197, 1.340, 0.240, 0.170, 0
   t14_keepers_strong_buffer, "as t13, A_BUF (0.3/1.0) on XPULL_N", inv_1, 1.468, 1.368, 0.191, 0.184, 0
   t15_weak_buffer_no_keeper, "as t5, A_BUF (0.15/1.0) on XPULL_N", inv_1, 1.336, 1.180, 0.558, 0.251, 21
   t16_first_drawn, "as t13, A_BUF (0.15/1.0) on XPULL_N", inv_1, 1.461, 1.367, 0.135, 0.185, 0
   t17_tall_pull, "as t16, pull-downs 7.5/0.6 in three fingers", inv_1, 1.214, 1.288, 0.154, 0.212, 0
   t18_long_load, "as t16, loads 0.5/0.6", inv_1, 1.342, 1.388, 0.149, 0.190, 0
   t19_tall_pull_long_load, "as t17, loads 0.5/0.6", inv_1, 1.176, 1.394, 0.172, 0.218, 0
   t20_tall_pull_narrow_load, "as t17, loads 0.4/0.5", inv_1, 1.150, 1.377, 0.151, 0.231, 0
   t21_shared_widths, "as t19, keepers 0.6/0.6, output 1.2/0.6 and 2.0/0.5 in two and four fingers", inv_1, 1.181, 1.405, 0.161, 0.209, 0
   t22_shared_widths_short_pull, "as t21, pull-downs 6.0/0.6, loads 0.5/0.7", inv_1, 1.183, 1.483, 0.164, 0.192, 0
   t23_shared_widths_longer_load, "as t21, loads 0.5/0.7 (LSUP_X1)", inv_1, 1.155, 1.521, 0.178, 0.210, 0
   t13_keepers_a_on_pull, "as t5, keepers 0.5/0.6", inv_8, 1.085, 1.316, 0.317, 0.174, 4
   t14_keepers_strong_buffer, "as t13, A_BUF (0.3/1.0) on XPULL_N", inv_8, 1.460, 1.363, 0.191, 0.185, 0
   t15_weak_buffer_no_keeper, "as t5, A_BUF (0.15/1.0) on XPULL_N", inv_8, 1.329, 1.175, 0.559, 0.254, 21
   t16_first_drawn, "as t13, A_BUF (0.15/1.0) on XPULL_N", inv_8, 1.453, 1.362, 0.135, 0.187, 0

In t1 X does not switch fully at ss and 1.08 V below 125 °C, which the table gives as no switch.
The trials t7 and t8 add capacitors and are studies only, since the cell must hold none.
Trial t13 is the sizing before the buffer, with XPULL_N on A, and t16_first_drawn is the sizing of the first drawn LSUP_X1.
Trial t23_shared_widths_longer_load is the sizing of LSUP_X1 now.
The trial netlists are in study/lsup_x1/trials/.
The inv_1 trial rows come from ``.venv/bin/python study/lsup_x1/run.py --trials``, which writes study/lsup_x1/trials.csv.
The inv_8 trial rows come from ``.venv/bin/python study/lsup_x1/run.py --trials t13_keepers_a_on_pull t14_keepers_strong_buffer t15_weak_buffer_no_keeper t16_first_drawn --driver inv_8``, which writes study/lsup_x1/trials_inv_8.csv.
Both files give the undershoot of each latch node and the A edges in columns of their own, and the two tables above that split the kick by node come from the same runs.

Results
-------

The testbench drives A from a kit inverter on its own VDD source, so the VDD current below is the cell's alone.
The runner takes sg13g2_inv_1 by default and sg13g2_inv_8 with ``--driver inv_8``.
The inverter's input comes from a pulse source from 0 V to the point's VDD with 100 ps edges and a 20 ns period, and X drives 10 fF.
The transient runs for 41 ns with a fixed 2 ps step, and the figures come from the second input period.
D1 and D2 run from the 50% point of A to the point where X has covered 90% of its own swing, for X rising and falling.
The A rise and fall run from 20% to 80% of the swing of A, and from 80% to 20%.
Each level is taken from the pin's own settled levels, the mean over the last 10% of each half period.
The excursions are the worst of LATCH and LATCH_N over the whole run, below VSS and above VDDH.
The static currents come from operating points with A held low and held high.
X switches when every settled level is within 10% of VDDH of its rail.

The nine plan points are tt (1.20 V, 3.30 V), ss (1.08 V, 3.00 V) and ff (1.32 V, 3.30 V).
The six cross points are ss models at 1.08 V and 3.30 V, and ff models at 1.32 V and 3.00 V.
The six high-supply points pair the highest supplies, 1.32 V and 3.30 V, with the tt and ss models.
Every point runs at −40, 27 and 125 °C.
For the kit's LevelUp and for trials t1, t2, t3, t6, t11, t12 and t15, the high-supply points give a larger kick than the ff points.
For t4 and t5 the ff points are worse by less than 10 mV.
For LSUP_X1 the worst kick at these points is 0.141 V with either driver, below the 0.178 V at ff.

.. csv-table:: LSUP_X1, A driven by sg13g2_inv_1
   :header: "Corner", "VDD (V)", "VDDH (V)", "T (°C)", "D1 (ns)", "D2 (ns)", "Under VSS (V)", "Over VDDH (V)", "I VDD, A low (nA)", "I VDD, A high (nA)", "I VDDH, A low (nA)", "I VDDH, A high (nA)", "Switches"

   tt, 1.20, 3.30, -40, 0.559, 0.756, 0.080, 0.160, 0.013, 0.011, "< 0.01", "< 0.01", yes
   tt, 1.20, 3.30, 27, 0.629, 0.908, 0.091, 0.165, 0.069, 0.065, "< 0.01", "< 0.01", yes
   tt, 1.20, 3.30, 125, 0.727, 1.147, 0.105, 0.171, 3, 2.9, 0.22, 0.12, yes
   ss, 1.08, 3.00, -40, 0.939, 1.074, 0.065, 0.139, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.00, 27, 1.023, 1.260, 0.080, 0.144, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.00, 125, 1.112, 1.521, 0.087, 0.149, 0.43, 0.42, 0.077, 0.04, yes
   ff, 1.32, 3.30, -40, 0.388, 0.642, 0.130, 0.188, 0.073, 0.067, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.30, 27, 0.442, 0.771, 0.143, 0.195, 0.63, 0.61, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.30, 125, 0.526, 0.991, 0.163, 0.204, 17, 17, 0.66, 0.34, yes
   ss, 1.08, 3.30, -40, 0.979, 1.046, 0.056, 0.134, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.30, 27, 1.067, 1.218, 0.070, 0.139, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.30, 125, 1.155, 1.453, 0.078, 0.144, 0.43, 0.42, 0.082, 0.043, yes
   ff, 1.32, 3.00, -40, 0.388, 0.691, 0.143, 0.195, 0.073, 0.067, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.00, 27, 0.442, 0.834, 0.157, 0.202, 0.63, 0.61, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.00, 125, 0.527, 1.074, 0.178, 0.210, 17, 17, 0.62, 0.32, yes
   tt, 1.32, 3.30, -40, 0.460, 0.721, 0.112, 0.182, 0.018, 0.016, "< 0.01", "< 0.01", yes
   tt, 1.32, 3.30, 27, 0.522, 0.863, 0.123, 0.187, 0.083, 0.077, "< 0.01", "< 0.01", yes
   tt, 1.32, 3.30, 125, 0.615, 1.099, 0.141, 0.193, 3.3, 3.2, 0.22, 0.12, yes
   ss, 1.32, 3.30, -40, 0.549, 0.823, 0.098, 0.185, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.32, 3.30, 27, 0.622, 0.981, 0.108, 0.187, 0.012, 0.011, "< 0.01", "< 0.01", yes
   ss, 1.32, 3.30, 125, 0.728, 1.236, 0.125, 0.190, 0.52, 0.51, 0.082, 0.043, yes

With sg13g2_inv_8 the static currents of LSUP_X1 are the same as with sg13g2_inv_1 to the digits given, so the next table leaves them out and gives the A edges and each latch node instead.

.. csv-table:: LSUP_X1, A driven by sg13g2_inv_8
   :header: "Corner", "VDD (V)", "VDDH (V)", "T (°C)", "A rise (ps)", "A fall (ps)", "D1 (ns)", "D2 (ns)", "LATCH under VSS (V)", "LATCH_N under VSS (V)", "Over VDDH (V)", "Switches"

   tt, 1.20, 3.30, -40, 15.5, 13.0, 0.555, 0.753, 0.080, 0.048, 0.161, yes
   tt, 1.20, 3.30, 27, 16.1, 13.5, 0.624, 0.905, 0.092, 0.064, 0.166, yes
   tt, 1.20, 3.30, 125, 16.8, 14.6, 0.723, 1.144, 0.105, 0.081, 0.172, yes
   ss, 1.08, 3.00, -40, 15.3, 12.7, 0.930, 1.068, 0.052, 0.065, 0.140, yes
   ss, 1.08, 3.00, 27, 16.6, 13.7, 1.014, 1.254, 0.063, 0.080, 0.145, yes
   ss, 1.08, 3.00, 125, 18.4, 15.7, 1.104, 1.516, 0.074, 0.087, 0.150, yes
   ff, 1.32, 3.30, -40, 13.5, 11.9, 0.384, 0.639, 0.130, 0.053, 0.188, yes
   ff, 1.32, 3.30, 27, 13.9, 12.3, 0.438, 0.768, 0.143, 0.068, 0.195, yes
   ff, 1.32, 3.30, 125, 14.6, 13.5, 0.522, 0.988, 0.163, 0.086, 0.205, yes
   ss, 1.08, 3.30, -40, 15.3, 12.7, 0.969, 1.040, 0.050, 0.056, 0.135, yes
   ss, 1.08, 3.30, 27, 16.6, 13.7, 1.058, 1.213, 0.060, 0.070, 0.140, yes
   ss, 1.08, 3.30, 125, 18.4, 15.7, 1.147, 1.448, 0.071, 0.078, 0.145, yes
   ff, 1.32, 3.00, -40, 13.5, 11.9, 0.385, 0.688, 0.142, 0.054, 0.195, yes
   ff, 1.32, 3.00, 27, 13.9, 12.3, 0.439, 0.831, 0.157, 0.069, 0.202, yes
   ff, 1.32, 3.00, 125, 14.6, 13.5, 0.523, 1.071, 0.178, 0.087, 0.211, yes
   tt, 1.32, 3.30, -40, 14.7, 12.4, 0.456, 0.718, 0.112, 0.048, 0.183, yes
   tt, 1.32, 3.30, 27, 15.1, 12.8, 0.518, 0.860, 0.123, 0.062, 0.188, yes
   tt, 1.32, 3.30, 125, 15.7, 13.9, 0.611, 1.096, 0.141, 0.079, 0.194, yes
   ss, 1.32, 3.30, -40, 15.2, 12.6, 0.545, 0.820, 0.098, 0.043, 0.186, yes
   ss, 1.32, 3.30, 27, 16.0, 13.2, 0.618, 0.977, 0.108, 0.055, 0.188, yes
   ss, 1.32, 3.30, 125, 16.8, 14.4, 0.723, 1.232, 0.125, 0.070, 0.191, yes

With sg13g2_inv_1 the A rise of LSUP_X1 takes 20.5 to 26.1 ps and the A fall 18.0 to 22.2 ps.

The kit's sg13g2_LevelUp from sg13g2_io ran through the same testbench for comparison.
Its thick-oxide devices are 0.45 µm long, which is below the rated lengths of 0.6 µm for NMOS and 0.5 µm for PMOS, so it is a reference and not a usable cell.

.. csv-table:: sg13g2_LevelUp, A driven by sg13g2_inv_1
   :header: "Corner", "VDD (V)", "VDDH (V)", "T (°C)", "D1 (ns)", "D2 (ns)", "Under VSS (V)", "Over VDDH (V)", "I VDD, A low (nA)", "I VDD, A high (nA)", "I VDDH, A low (nA)", "I VDDH, A high (nA)", "Switches"

   tt, 1.20, 3.30, -40, 0.576, 0.601, 0.517, 0.170, 0.057, "< 0.01", "< 0.01", "< 0.01", yes
   tt, 1.20, 3.30, 27, 0.687, 0.721, 0.489, 0.181, 0.18, 0.17, "< 0.01", "< 0.01", yes
   tt, 1.20, 3.30, 125, 0.812, 0.921, 0.429, 0.191, 5.8, 11, 0.27, 0.18, yes
   ss, 1.08, 3.00, -40, 1.274, 0.977, 0.500, 0.153, 0.012, "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.00, 27, 1.499, 1.190, 0.482, 0.163, 0.022, "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.00, 125, 1.569, 1.399, 0.423, 0.170, 0.71, 1.8, 0.092, 0.041, yes
   ff, 1.32, 3.30, -40, 0.341, 0.488, 0.501, 0.191, 0.26, 0.063, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.30, 27, 0.402, 0.585, 0.478, 0.205, 1, 1.7, 0.015, "< 0.01", yes
   ff, 1.32, 3.30, 125, 0.490, 0.759, 0.441, 0.215, 25, 60, 0.92, 0.78, yes
   ss, 1.08, 3.30, -40, 1.402, 1.093, 0.501, 0.148, 0.012, "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.30, 27, 1.661, 1.362, 0.483, 0.158, 0.022, "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.30, 125, 1.736, 1.534, 0.424, 0.165, 0.71, 1.8, 0.098, 0.046, yes
   ff, 1.32, 3.00, -40, 0.320, 0.516, 0.501, 0.200, 0.26, 0.063, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.00, 27, 0.377, 0.622, 0.477, 0.215, 1, 1.7, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.00, 125, 0.457, 0.811, 0.441, 0.225, 25, 60, 0.84, 0.7, yes
   tt, 1.32, 3.30, -40, 0.417, 0.559, 0.535, 0.199, 0.079, "< 0.01", "< 0.01", "< 0.01", yes
   tt, 1.32, 3.30, 27, 0.491, 0.668, 0.509, 0.210, 0.22, 0.19, "< 0.01", "< 0.01", yes
   tt, 1.32, 3.30, 125, 0.592, 0.858, 0.451, 0.218, 6.3, 12, 0.27, 0.18, yes
   ss, 1.32, 3.30, -40, 0.507, 0.660, 0.564, 0.214, 0.024, "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.32, 3.30, 27, 0.596, 0.783, 0.539, 0.220, 0.042, 0.014, "< 0.01", "< 0.01", yes
   ss, 1.32, 3.30, 125, 0.711, 0.993, 0.476, 0.224, 0.85, 2.1, 0.098, 0.046, yes

.. csv-table:: Worst figure over the 21 points with each driver
   :header: "Design", "Driver", "Worst D1 (ns)", "Worst D2 (ns)", "Under VSS (V)", "Over VDDH (V)", "Points with a miss"

   LSUP_X1, inv_1, "1.155 (ss, 1.08 V, 3.30 V, 125 °C)", "1.521 (ss, 1.08 V, 3.00 V, 125 °C)", "0.178 (ff, 1.32 V, 3.00 V, 125 °C)", "0.210 (ff, 1.32 V, 3.00 V, 125 °C)", 0
   LSUP_X1, inv_8, "1.147 (ss, 1.08 V, 3.30 V, 125 °C)", "1.516 (ss, 1.08 V, 3.00 V, 125 °C)", "0.178 (ff, 1.32 V, 3.00 V, 125 °C)", "0.211 (ff, 1.32 V, 3.00 V, 125 °C)", 0
   sg13g2_LevelUp, inv_1, "1.736 (ss, 1.08 V, 3.30 V, 125 °C)", "1.534 (ss, 1.08 V, 3.30 V, 125 °C)", "0.564 (ss, 1.32 V, 3.30 V, −40 °C)", "0.225 (ff, 1.32 V, 3.00 V, 125 °C)", 21
   sg13g2_LevelUp, inv_8, "1.630 (ss, 1.08 V, 3.30 V, 125 °C)", "1.504 (ss, 1.08 V, 3.30 V, 125 °C)", "0.598 (ss, 1.32 V, 3.30 V, −40 °C)", "0.326 (ff, 1.32 V, 3.00 V, 125 °C)", 21

Every figure in the tables above comes from ``.venv/bin/python study/lsup_x1/run.py`` for sg13g2_inv_1 and ``.venv/bin/python study/lsup_x1/run.py --driver inv_8`` for sg13g2_inv_8, run from the repository's root, with the deck template study/lsup_x1/bench.cir.in and the kit's ngspice models for the point's corner.
The runner writes study/lsup_x1/results.csv and study/lsup_x1/results_inv_8.csv, and its run folders are under build/study/lsup_x1/inv_1/ and build/study/lsup_x1/inv_8/.

Write margin of LSUP_X1
~~~~~~~~~~~~~~~~~~~~~~~

The write-margin bench runs at the nine plan points, each with VDDH at 3.3 V.
XHIGH and XLOW agree within 0.1 mV at every point, and the worst figure is 0.9405 V at ss and −40 °C, 30 mV under the 0.97 V limit.

.. csv-table:: LSUP_X1, least VDD that writes the latch from the wrong state, VDDH 3.3 V
   :header: "Corner", "T (°C)", "A high (V)", "A low (V)", "vdd_write_v (V)"

   tt, -40, 0.9002, 0.9002, 0.9002
   tt, 27, 0.8819, 0.8820, 0.8820
   tt, 125, 0.8339, 0.8339, 0.8339
   ss, -40, 0.9404, 0.9405, 0.9405
   ss, 27, 0.9213, 0.9214, 0.9214
   ss, 125, 0.8722, 0.8722, 0.8722
   ff, -40, 0.8559, 0.8559, 0.8559
   ff, 27, 0.8385, 0.8386, 0.8386
   ff, 125, 0.7913, 0.7913, 0.7913

These figures come from ``.venv/bin/python study/lsup_x1/run.py --write``, which runs the bench on the schematic and writes study/lsup_x1/write.csv.
The spec check of ``signoff run signoff/polsh.toml`` runs the same bench on the extraction of the 28-site layout and gives the same nine figures within 0.1 mV.
Over its 30 mismatch samples at ss and −40 °C the mean is 0.9424 V and the sigma 3.2 mV, so the mean plus three sigma is 0.9520 V, against the limit of 1.00 V.
On the extraction of the earlier 45-site layout the same run gave 0.9503 V.
``signoff sim signoff/polsh.toml lsup_x1_write --corner slow --at temp=-40 --at vddh=3.3 --samples 30 --schematic`` draws its samples on the schematic instead, and gives 0.9522 V.
The kit's LevelUp has no keepers, so the bench finds no held wrong state in it and it has no write figure here.

Figures after the compact layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 28-site layout keeps the schematic as it was, so the study's figures stand.
We ran ``.venv/bin/python study/lsup_x1/run.py``, ``.venv/bin/python study/lsup_x1/run.py --driver inv_8`` and ``.venv/bin/python study/lsup_x1/run.py --write`` again after the redraw, and results.csv, results_inv_8.csv and write.csv came out unchanged.
On the extraction, the nominal write figures are unchanged within 0.1 mV, and the mean plus three sigma moved from 0.9503 V to 0.9520 V, as given above.
No figure moved past a limit.

Area
~~~~

LSUP_X1 is 28 sites, 13.44 by 6.72 um, which is 90.32 um2 between its rail centres.
The kit's sg13g2_LevelUp can be counted in two ways, and we give both.
Its bounding box, which includes its well margins, is 4.75 by 20.04 um, or 95.19 um2.
In sg13g2_GateDecode the kit places two of them side by side at a pitch of 3.51 um, and the centres of its rails are 18.50 um apart, so at that pitch it takes 64.94 um2, counted as we count our own cells.
Its Activ spans 18.80 um, which would make 65.99 um2.
LSUP_X1 is therefore 0.95 times the LevelUp's bounding box and 1.39 times its placed area.
Note that the LevelUp's six thick-oxide gates are 0.45 um long, shorter than the 0.6 um for NMOS and 0.5 um for PMOS that the process specification rates for 3.3 V, which every thick-oxide device of LSUP_X1 keeps.
These figures were measured from the kit's GDS by ``.venv/bin/python -m polsh kit``.

Margins
-------

LSUP_X1 meets every target at all 21 points with both drivers, and no figure misses.
The worst undershoot is 0.178 V with either driver (ff, 1.32 V, 3.00 V, 125 °C).
At VDDH = 3.3 V the worst is 0.163 V with either driver (ff, 1.32 V, 125 °C), which puts at most 3.463 V across the gate of the opposite load, under the 3.6 V peak limit of thick oxide.
The overshoot above VDDH is at most 0.210 V with sg13g2_inv_1 and 0.211 V with sg13g2_inv_8 (ff, 1.32 V, 3.00 V, 125 °C).
The worst D1 is 1.155 ns with sg13g2_inv_1 and 1.147 ns with sg13g2_inv_8, at ss, 1.08 V, 3.30 V and 125 °C.
The worst D2 is 1.521 ns with sg13g2_inv_1 and 1.516 ns with sg13g2_inv_8, at ss, 1.08 V, 3.00 V and 125 °C.
The largest static current is 17 nA from VDD at ff and 125 °C in either input state, and the largest from VDDH is 0.66 nA at ff, 1.32 V, 3.30 V and 125 °C with A low.
The least VDD that writes the latch is at most 0.9405 V, and at most 0.9520 V as the mean plus three sigma of its mismatch.
The stress monitor itself was not run in this study, so the overstress figures are still to come from it.
The switching threshold of A and the current drawn with A held between the rails were not run either.

The sizing before the buffer, trial t13, misses the 0.3 V undershoot budget at four points with sg13g2_inv_8, as given under Sizing.
The first drawn sizing, trial t16_first_drawn, needs up to 1.0053 V to write its latch and misses the 0.97 V write limit at four of the nine points.
The kit's LevelUp misses the 0.3 V undershoot budget at all 21 points with both drivers, with 0.423 to 0.564 V with sg13g2_inv_1 and 0.467 to 0.598 V with sg13g2_inv_8.
With sg13g2_inv_8 it also misses the 0.3 V overshoot budget at eight points, with up to 0.326 V at ff, 1.32 V, 3.00 V and 125 °C.
