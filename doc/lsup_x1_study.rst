LSUP_X1 schematic study
=======================

LSUP_X1 shifts a 1.2 V signal A on VDD to a 3.3 V signal X on VDDH, with X = A.
This page gives the schematic in cells/LSUP_X1.spice, the reasons for its sizes, and its simulated figures at the 21 study points.
The layout is drawn from these sizes, so every size keeps to the finger and length limits of the template.

Design
------

A thin-oxide inverter on VDD makes A_N from A.
Two thick-oxide NMOS pull-downs fight a cross-coupled pair of thick-oxide PMOS loads on VDDH.
XPULL_N, with its gate on A, pulls LATCH_N low while A is high, and XPULL, with its gate on A_N, pulls LATCH low while A is low.
The load whose drain is LATCH has its gate on LATCH_N, and the other way round.
Two small thick-oxide NMOS keepers complete the loads to a pair of cross-coupled inverters, which the pull-downs write.
The keeper whose drain is LATCH has its gate on LATCH_N, so it holds LATCH at VSS while LATCH_N is high, and the other keeper does the same for LATCH_N.
A thick-oxide inverter on VDDH takes LATCH_N and drives X.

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
   XPULL_N, LATCH_N, A, VSS, sg13_hv_nmos, 5.1, 0.6, 3
   XPULL, LATCH, A_N, VSS, sg13_hv_nmos, 5.1, 0.6, 3
   XLOAD_N, LATCH_N, LATCH, VDDH, sg13_hv_pmos, 0.5, 0.5, 1
   XLOAD, LATCH, LATCH_N, VDDH, sg13_hv_pmos, 0.5, 0.5, 1
   XKEEP, LATCH, LATCH_N, VSS, sg13_hv_nmos, 0.5, 0.6, 1
   XKEEP_N, LATCH_N, LATCH, VSS, sg13_hv_nmos, 0.5, 0.6, 1
   XOUT_N, X, LATCH_N, VSS, sg13_hv_nmos, 1.2, 0.6, 1
   XOUT_P, X, LATCH_N, VDDH, sg13_hv_pmos, 2.1, 0.5, 3

Every thick-oxide device is at its rated length or longer, and every finger is between 0.3 µm and 1.7 µm.
The cell holds no resistor or capacitor.

Sizing
------

The slow corner sets the pull-downs.
At ss, −40 °C and VDD = 1.08 V, the thick-oxide NMOS sees a gate drive only a few hundred millivolts above its threshold, while the PMOS load it fights has the full VDDH across its gate.
A 1.5 µm pull-down against a 0.3/0.5 µm load does not flip the latch fully there (trial t1).
Longer loads are weaker, but the delays then pass 2 ns and the undershoot grows (trial t2).
We therefore keep the loads at the rated 0.5 µm and give the pull-downs the largest width the template allows, three fingers of 1.7 µm (trial t3).
A weak NMOS and a stronger PMOS in the input inverter with a larger output inverter (trial t4), and loads of 0.5 µm (trial t5), lower the undershoot to about 0.4 V, which is still over the 0.3 V budget at every point.
A second input inverter on XPULL_N (trial t6) makes it worse.

The undershoot is a kick on the latch node that a pull-down releases.
That node floats until the opposite node has fallen far enough to turn its load on, and while it floats it is pushed below VSS.
In trial t5 the two nodes behave differently, because A falls fast and early while A_N falls late through the weak input inverter.
When A falls, XPULL_N releases LATCH_N before LATCH moves, and when A rises, XPULL releases LATCH while LATCH_N is already falling.
To find the source of each kick, we ran t5 with both pull-downs at half the product of width and length and the same ratio, 3.6/0.42 µm in three fingers (trial t11).
The shorter channel gives a stronger device, so D1 and D2 fall by about 20%.
Trial t12 narrows the same device to 2.7 µm, which brings the worst D1 to within 0.04 ns of that of t5.
Both are experiments only, because 0.42 µm is below the rated length.

.. csv-table:: Worst undershoot of each latch node with smaller pull-down channels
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
We use 0.5/0.6 µm, which gives 0.240 V and adds 0.13 ns to the worst D1 of t5.

.. csv-table:: Trial sizings, worst figure over the 21 points
   :header: "Trial", "Change", "Worst D1 (ns)", "Worst D2 (ns)", "Under VSS (V)", "Over VDDH (V)", "Points with a miss"

   t1_first, "pull-downs 1.5/0.6, loads 0.3/0.5, inverter 0.5/0.8, output 0.8/1.5", "no switch", "no switch", 0.590, 0.237, 21
   t2_long_load, "as t1, loads 0.3/1.0", 2.625, 2.461, 0.623, 0.205, 21
   t3_wide_pull, "as t1, pull-downs 5.1/0.6 in three fingers", 0.800, 1.302, 0.501, 0.266, 21
   t4_skewed_input, "as t3, inverter 0.3/1.0, output 1.2/2.1", 0.829, 1.334, 0.411, 0.297, 21
   t5_no_keeper, "as t4, loads 0.5/0.5", 1.065, 1.232, 0.416, 0.219, 21
   t6_buffered, "as t5, A_BUF (0.3/1.0) on XPULL_N", 1.343, 1.198, 0.557, 0.249, 21
   t7_latch_6ff, "as t5, 6 fF from each latch node to VSS", 1.429, 1.774, 0.302, 0.109, 3
   t8_latch_8ff, "as t5, 8 fF from each latch node to VSS", 1.537, 1.950, 0.281, 0.093, 0
   t9_keeper_0p3, "as t5, keepers 0.3/0.6", 1.122, 1.259, 0.265, 0.186, 0
   t10_keeper_0p8, "as t5, keepers 0.8/0.6", 1.299, 1.472, 0.207, 0.153, 0
   t11_half_pull_charge, "as t5, pull-downs 3.6/0.42 in three fingers", 0.812, 0.971, 0.403, 0.169, 19
   t12_short_pull_slow, "as t5, pull-downs 2.7/0.42 in three fingers", 1.100, 1.118, 0.470, 0.153, 21
   LSUP_X1, "as t5, keepers 0.5/0.6 (final)", 1.197, 1.340, 0.240, 0.170, 0

In t1 X does not switch fully at ss and 1.08 V below 125 °C, which the table gives as no switch.
The trials t7 and t8 add capacitors and are studies only, since the cell must hold none.
The trial netlists are in study/lsup_x1/trials/.
The trial rows come from ``.venv/bin/python study/lsup_x1/run.py --trials``, which writes study/lsup_x1/trials.csv with the undershoot of each latch node in its own column.
The LSUP_X1 row comes from the run in the next section.

Results
-------

The testbench drives A from the kit's sg13g2_inv_1 on its own VDD source, so the VDD current below is the cell's alone.
The inverter's input comes from a pulse source from 0 V to the point's VDD with 100 ps edges and a 20 ns period, and X drives 10 fF.
The transient runs for 41 ns with a fixed 2 ps step, and the figures come from the second input period.
D1 and D2 run from the 50% point of A to the point where X has covered 90% of its own swing, for X rising and falling.
Each level is taken from the pin's own settled levels, the mean over the last 10% of each half period.
The excursions are the worst of LATCH and LATCH_N over the whole run, below VSS and above VDDH.
The static currents come from operating points with A held low and held high.
X switches when every settled level is within 10% of VDDH of its rail.

The nine plan points are tt (1.20 V, 3.30 V), ss (1.08 V, 3.00 V) and ff (1.32 V, 3.30 V).
The six cross points are ss models at 1.08 V and 3.30 V, and ff models at 1.32 V and 3.00 V.
The six high-supply points pair the highest supplies, 1.32 V and 3.30 V, with the tt and ss models.
Every point runs at −40, 27 and 125 °C.
For the kit's LevelUp and for trials t1, t2, t3, t6, t11 and t12, the high-supply points give a larger kick than the ff points.
For t4 and t5 the ff points are worse by less than 10 mV.
With the keepers the worst kick at these points is 0.222 V, below the 0.240 V at ff.

.. csv-table:: LSUP_X1
   :header: "Corner", "VDD (V)", "VDDH (V)", "T (°C)", "D1 (ns)", "D2 (ns)", "Under VSS (V)", "Over VDDH (V)", "I VDD, A low (nA)", "I VDD, A high (nA)", "I VDDH, A low (nA)", "I VDDH, A high (nA)", "Switches"

   tt, 1.20, 3.30, -40, 0.387, 0.582, 0.145, 0.139, 0.011, "< 0.01", "< 0.01", "< 0.01", yes
   tt, 1.20, 3.30, 27, 0.485, 0.709, 0.168, 0.145, 0.021, 0.045, "< 0.01", "< 0.01", yes
   tt, 1.20, 3.30, 125, 0.599, 0.895, 0.185, 0.148, 0.4, 2.6, 0.2, 0.11, yes
   ss, 1.08, 3.00, -40, 0.732, 0.893, 0.098, 0.124, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.00, 27, 0.909, 1.083, 0.117, 0.130, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.00, 125, 1.025, 1.288, 0.136, 0.135, 0.04, 0.39, 0.071, 0.036, yes
   ff, 1.32, 3.30, -40, 0.249, 0.459, 0.189, 0.157, 0.048, 0.021, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.30, 27, 0.309, 0.561, 0.218, 0.163, 0.12, 0.5, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.30, 125, 0.393, 0.724, 0.224, 0.166, 2.2, 15, 0.59, 0.33, yes
   ss, 1.08, 3.30, -40, 0.843, 0.931, 0.096, 0.120, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.30, 27, 1.079, 1.150, 0.114, 0.126, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.08, 3.30, 125, 1.197, 1.340, 0.132, 0.131, 0.04, 0.39, 0.075, 0.039, yes
   ff, 1.32, 3.00, -40, 0.245, 0.486, 0.210, 0.162, 0.048, 0.021, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.00, 27, 0.302, 0.595, 0.237, 0.168, 0.12, 0.5, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.00, 125, 0.382, 0.771, 0.240, 0.170, 2.2, 15, 0.55, 0.3, yes
   tt, 1.32, 3.30, -40, 0.297, 0.527, 0.180, 0.158, 0.015, "< 0.01", "< 0.01", "< 0.01", yes
   tt, 1.32, 3.30, 27, 0.367, 0.640, 0.209, 0.162, 0.028, 0.051, "< 0.01", "< 0.01", yes
   tt, 1.32, 3.30, 125, 0.460, 0.819, 0.222, 0.164, 0.43, 2.9, 0.2, 0.11, yes
   ss, 1.32, 3.30, -40, 0.354, 0.613, 0.166, 0.165, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.32, 3.30, 27, 0.434, 0.741, 0.192, 0.168, "< 0.01", "< 0.01", "< 0.01", "< 0.01", yes
   ss, 1.32, 3.30, 125, 0.538, 0.936, 0.209, 0.168, 0.05, 0.47, 0.075, 0.039, yes

The kit's sg13g2_LevelUp from sg13g2_io ran through the same testbench for comparison.
Its thick-oxide devices are 0.45 µm long, which is below the rated lengths of 0.6 µm for NMOS and 0.5 µm for PMOS, so it is a reference and not a usable cell.

.. csv-table:: sg13g2_LevelUp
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

Every figure in these two tables comes from ``.venv/bin/python study/lsup_x1/run.py``, run from the repository's root, with the deck template study/lsup_x1/bench.cir.in and the kit's ngspice models for the point's corner.
The runner writes study/lsup_x1/results.csv, and its run folders are under build/study/lsup_x1/.

Margins
-------

LSUP_X1 meets every target at all 21 points, and no figure misses.
The worst undershoot is 0.240 V (ff, 1.32 V, 3.00 V, 125 °C).
At VDDH = 3.3 V the worst is 0.224 V (ff, 125 °C), which puts at most 3.52 V across the gate of the opposite load, under the 3.6 V peak limit of thick oxide.
The overshoot above VDDH is at most 0.170 V (ff, 1.32 V, 3.00 V, 125 °C).
The worst delays are 1.197 ns for D1 and 1.340 ns for D2, both at ss, 1.08 V, 3.30 V and 125 °C.
The largest static current is 15 nA from VDD at ff and 125 °C with A high, and the largest from VDDH is 0.59 nA at the same point with A low.
The stress monitor itself was not run in this study, so the overstress figures are still to come from it.

The kit's LevelUp misses the 0.3 V undershoot budget at all 21 points, with 0.423 to 0.564 V.
