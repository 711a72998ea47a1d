LSUP_X1 schematic study
=======================

LSUP_X1 shifts a 1.2 V signal A on VDD to a 3.3 V signal X on VDDH, with X = A.
This page gives the schematic in cells/LSUP_X1.spice and the reasons for its circuit and sizes.
It gives the oxide stress of every trial at the points where VDDH is 3.3 V, the supply sequences of the trials that change how the pull-downs are driven, the figures of the cell at the 21 study points with two drivers on A, and its write margin at nine points.
The layout is drawn from these sizes, so every size keeps to the finger and length limits of the template.

Design
------

Two thick-oxide NMOS pull-downs, XPULL_N and XPULL, fight a cross-coupled pair of thick-oxide PMOS loads on VDDH.
The load whose drain is LATCH has its gate on LATCH_N, and the other way round.
Two small thick-oxide NMOS keepers complete the loads to a pair of cross-coupled inverters, which the pull-downs write.
The keeper whose drain is LATCH has its gate on LATCH_N, so it holds LATCH at VSS while LATCH_N is high, and the other keeper does the same for LATCH_N.
A thick-oxide inverter on VDDH takes LATCH_N and drives X.

The pull-downs are switched at their sources.
Their gates share the net PULL_GATE, which sits at VDD while VDDH is up, and their sources are DRIVE_N and DRIVE.
XPULL_N pulls LATCH_N low while DRIVE_N is low, which is while A is high, and XPULL pulls LATCH low while DRIVE is low, which is while A is low.
A source that rises to VDD turns its pull-down off, because the gate is then no higher than the source.
A gate never swings, so the overlap of a 6.75 µm gate does not couple a whole VDD step into the latch node above it, which is where most of a latch node's kick comes from in a cell whose pull-downs are switched at their gates (see Oxide stress at 3.3 V).

Two cross-coupled thin-oxide NOR gates on VDD make the sources.
A thin-oxide inverter, XINV_N and XINV_P, makes A_N from A.
DRIVE_N is the NOR of A and DRIVE, and DRIVE the NOR of A_N and DRIVE_N.
Each NOR has a weak NMOS on its input (XSTART_N and XSTART, 0.15 µm), a strong NMOS on the other NOR's output (XFINISH_N and XFINISH, 1.6 µm), and two PMOS in series (XUP_N with XAFTER_N, and XUP with XAFTER).
When A rises, XSTART_N starts to pull DRIVE_N down, so XPULL_N turns on slowly and LATCH_N starts to fall.
DRIVE rises only once DRIVE_N has fallen through the threshold of XAFTER, and it then releases LATCH and turns on XFINISH_N, which takes DRIVE_N to VSS and holds it there.
The other edge is the mirror image.
Each pull-down therefore turns on slowly, and the latch node that the other one releases rises only after the pull is under way.
In a static state both NMOS of the low NOR are on, so the pull-down that holds or writes the latch has 1.75 µm of thin NMOS under its source.

XGATE_ON, a thick-oxide NMOS with its gate on VDDH, passes VDD to PULL_GATE.
With VDDH off it turns off, and XGATE_OFF, a thick-oxide PMOS from PULL_GATE to VSS with its gate on VDDH, lets PULL_GATE fall to about a threshold.
Without them the pull-down whose source is at VDD turns on backwards while VDDH is off and lifts its latch node far enough to forward-bias the load's drain into the VDDH well, so the cell draws microamps from VDD into VDDH (trial t33 under Supply sequences).
While VDD is off, XGATE_ON holds PULL_GATE at VDD, which is then 0 V, so no thick-oxide gate floats below VSS under a drain at VDDH.
A sees only the gates of XINV_N, XINV_P, XSTART_N and XUP_N.

.. csv-table:: Ports
   :header: "Port", "Direction", "Domain"

   A, input, VDD
   X, output, VDDH
   VDD, supply, 1.08 to 1.32 V
   VDDH, supply, 3.00 to 3.30 V
   VSS, ground, 0 V

.. csv-table:: Devices (w is the total width, m = 1 throughout)
   :header: "Device", "Drain", "Gate", "Source", "Body", "Model", "w (µm)", "l (µm)", "ng"

   XINV_N, A_N, A, VSS, VSS, sg13_lv_nmos, 0.45, 0.13, 1
   XINV_P, A_N, A, VDD, VDD, sg13_lv_pmos, 1.4, 0.13, 1
   XSTART_N, DRIVE_N, A, VSS, VSS, sg13_lv_nmos, 0.15, 0.13, 1
   XFINISH_N, DRIVE_N, DRIVE, VSS, VSS, sg13_lv_nmos, 1.6, 0.13, 1
   XUP_N, UP_N, A, VDD, VDD, sg13_lv_pmos, 2.0, 0.13, 1
   XAFTER_N, DRIVE_N, DRIVE, UP_N, VDD, sg13_lv_pmos, 2.0, 0.13, 1
   XSTART, DRIVE, A_N, VSS, VSS, sg13_lv_nmos, 0.15, 0.13, 1
   XFINISH, DRIVE, DRIVE_N, VSS, VSS, sg13_lv_nmos, 1.6, 0.13, 1
   XUP, UP, A_N, VDD, VDD, sg13_lv_pmos, 2.0, 0.13, 1
   XAFTER, DRIVE, DRIVE_N, UP, VDD, sg13_lv_pmos, 2.0, 0.13, 1
   XGATE_ON, VDD, VDDH, PULL_GATE, VSS, sg13_hv_nmos, 1.0, 0.6, 1
   XGATE_OFF, VSS, VDDH, PULL_GATE, VDDH, sg13_hv_pmos, 0.3, 0.5, 1
   XPULL_N, LATCH_N, PULL_GATE, DRIVE_N, VSS, sg13_hv_nmos, 6.75, 0.6, 3
   XPULL, LATCH, PULL_GATE, DRIVE, VSS, sg13_hv_nmos, 6.75, 0.6, 3
   XLOAD_N, LATCH_N, LATCH, VDDH, VDDH, sg13_hv_pmos, 0.35, 0.65, 1
   XLOAD, LATCH, LATCH_N, VDDH, VDDH, sg13_hv_pmos, 0.35, 0.65, 1
   XKEEP, LATCH, LATCH_N, VSS, VSS, sg13_hv_nmos, 0.3, 0.6, 1
   XKEEP_N, LATCH_N, LATCH, VSS, VSS, sg13_hv_nmos, 0.3, 0.6, 1
   XOUT_N, X, LATCH_N, VSS, VSS, sg13_hv_nmos, 2.0, 0.6, 2
   XOUT_P, X, LATCH_N, VDDH, VDDH, sg13_hv_pmos, 0.9, 0.5, 1

Every thick-oxide device is at its rated length or longer.
XSTART_N and XSTART are 0.15 µm wide, which is the least width the layout code accepts for sg13_lv_nmos, and the keepers and XGATE_OFF are at the least width of their PCells, 0.3 µm.
The cell holds no resistor or capacitor.

The pull-downs of 6.75 µm against loads of 0.35/0.65 µm write the latch at 0.949 V at worst (Write margin of LSUP_X1).
XFINISH_N and XFINISH carry the latch current in a static state and while the latch is written, and the series PMOS of 2.0 µm let a source rise soon after the opposite one has fallen.
XOUT_N is 2.0 µm and XOUT_P 0.9 µm, so that X falls early in the slow rise of LATCH_N and D2 stays under 2.0 ns at the slow corner.
That costs X its rising drive into large loads and its hold against coupling from a neighbour, as B22 and B23 of doc/design_review.rst give.

Oxide stress at 3.3 V
---------------------

Every thick-oxide gate is held to 3.3 V at every time point, which is the process specification's maximum, with the stress monitor's margin of 10 mV.
With VDDH at 3.3 V this leaves a latch node no room to pass either rail.
Each latch node drives NMOS gates whose sources and bodies are at VSS and a PMOS gate whose body is at VDDH, and the fully-on device that holds a node at its rail sees the whole excess from gate to drain.

``.venv/bin/python study/lsup_x1/stress.py`` runs a 10 MHz cycle of each trial with the deck template study/lsup_x1/stress.cir.in, which drives A and sets the numerical options as benches/lsup_x1.sp does.
It runs at the 15 points where VDDH is 3.3 V, which are tt at 1.20 V and the tt, ss and ff models at 1.32 V and ss at 1.08 V, each at −40, 27 and 125 °C, and with ``--loads`` at 1, 10 and 50 fF on X.
It also runs at the slow corner's own supplies, 1.08 and 3.00 V, for the delays.
The project's stress monitor gives the highest gate voltage of any thick-oxide device at any time point, and the runner gives the device, the edge of A before it, and D1 and D2 at 10 fF.
The runner writes study/lsup_x1/trials_stress.csv for the trials and study/lsup_x1/stress.csv for the cell, and the write figures come from ``.venv/bin/python study/lsup_x1/run.py --write --trials``.

.. csv-table:: Oxide stress of the trials at VDDH = 3.3 V, worst of 15 points and three loads, with the delays at 10 fF over the 18 points
   :header: "Trial", "Change", "Highest gate voltage (V)", "Device and edge", "Where", "Worst D1 (ns)", "Worst D2 (ns)", "Worst vdd_write_v (V)"

   t23_shared_widths_longer_load, "gate-driven, as in Gate-driven trials below", 3.5037, "XKEEP_N VGS, A falling", "ff, 1.32 V, 125 °C, 50 fF", 1.155, 1.521, 0.9405
   t32_slow_gate_drive, "as t23, XINV_P and XBUF_P 0.3/0.13", 3.4442, "XLOAD_N VGD, A rising", "ff, 1.32 V, 125 °C, 1 fF", 1.540, 1.905, 0.9405
   t30_source_driven_long_load, "gates on VDD, sources on A_N and A_BUF, thin NMOS 3.0 µm, loads 0.5/0.9", 3.4527, "XKEEP_N VGS, A falling", "ff, 1.32 V, 125 °C, 1 fF", 0.765, 1.655, 0.9417
   t31_source_driven_no_keeper_n, "as t30 without XKEEP_N", 3.3876, "XLOAD_N VGD, A rising", "ff, 1.32 V, 125 °C, 1 fF", 0.753, 1.512, "none at 8 points"
   t33_nor_drive, "gates on VDD, sources from the NOR pair, sizes of LSUP_X1", 3.3259, "XLOAD_N VGS, A rising", "ss, 1.08 V, −40 °C, 1 fF", 1.650, 1.694, 0.9492
   t34_nor_drive_gated, "as t33, gates on PULL_GATE (LSUP_X1)", 3.3268, "XLOAD_N VGS, A rising", "ss, 1.08 V, −40 °C, 1 fF", 1.720, 1.749, 0.9492
   t35_nor_drive_long_start, "as t34, XSTART and XSTART_N 0.15/0.3", 3.3202, "XKEEP_N VGS, A falling", "ff, 1.32 V, −40 °C, 10 fF", 2.099, 2.133, 0.9510

The gate-driven cell t23 puts 3.504 V across XKEEP_N.
When A falls, the gate of XPULL rises by VDD in about 70 ps, and its overlap lifts LATCH above VDDH before its channel pulls LATCH down, because at that instant only the load holds LATCH.
On the other edge the falling gate pushes the released node below VSS.
Slower gate edges help little (t32), because the load would have to take the overlap charge of a gate swing that lasts several nanoseconds, and t32 already adds 0.38 ns to D2.

A pull-down whose gate sits at VDD and whose source is switched moves no gate, so the overlap no longer couples a VDD step into its drain (t30).
Two kicks remain.
The released latch node follows its source up to about VDD less a threshold, and that rise reaches the high node through the gate of the opposite load and keeper.
And the channel that forms as a source falls takes its charge partly from the drain, which lifts the node that is about to be pulled down.
In t30 the first of these comes before the second on one edge, and XKEEP_N still sees 3.453 V.
Without XKEEP_N (t31) the peak is 3.388 V, but the write bench then finds no held wrong state, because nothing holds the low latch node while its pull-down is off.

The NOR pair of LSUP_X1 orders the two.
Each source starts to fall through a 0.15 µm NMOS, so its pull-down turns on slowly, and the other source rises only after this one has fallen through the NOR's threshold, so the node that is released rises while the pulled node is already falling.
This brings the kicks to about 20 mV on every edge (t33, and t34 with PULL_GATE).
What is left is spread over both edges and every point, from 3.317 to 3.327 V, and the load on X changes it by less than 1 mV.
On the edge where A rises, LATCH_N falls while LATCH is still held low, and the gates of XLOAD and XKEEP couple LATCH below VSS, where XLOAD_N sees it from gate to source.
On the edge where A falls, LATCH passes VDDH while XPULL turns on, and XKEEP_N sees it from gate to source.
A slower start (t35, with the start devices more than twice as long) lowers the highest gate voltage by 6.6 mV only and takes D1 and D2 over 2.0 ns at the slow corner.
The miss therefore stands for LSUP_X1, with up to 26.8 mV over 3.3 V on the schematic against the 10 mV that the stress rows allow.

.. csv-table:: LSUP_X1, oxide stress and delays at each point, A driven by the two devices of sg13g2_inv_1
   :header: "Corner", "VDD (V)", "VDDH (V)", "T (°C)", "D1 at 10 fF (ns)", "D2 at 10 fF (ns)", "Highest gate voltage at 10 fF (V)", "Device and edge", "Highest over 1, 10 and 50 fF (V)", "At (fF)"

   tt, 1.20, 3.30, −40, 0.953, 0.979, 3.3226, "XLOAD_N VGS, A rising", 3.3227, 1
   tt, 1.20, 3.30, 27, 1.004, 1.062, 3.3200, "XLOAD_N VGS, A rising", 3.3200, 1
   tt, 1.20, 3.30, 125, 1.102, 1.215, 3.3181, "XLOAD_N VGS, A rising", 3.3181, 1
   ff, 1.32, 3.30, −40, 0.683, 0.717, 3.3239, "XKEEP_N VGS, A falling", 3.3240, 1
   ff, 1.32, 3.30, 27, 0.731, 0.802, 3.3242, "XKEEP_N VGS, A falling", 3.3242, 1
   ff, 1.32, 3.30, 125, 0.821, 0.953, 3.3215, "XKEEP_N VGS, A falling", 3.3216, 1
   tt, 1.32, 3.30, −40, 0.815, 0.845, 3.3227, "XKEEP_N VGS, A falling", 3.3227, 10
   tt, 1.32, 3.30, 27, 0.866, 0.937, 3.3225, "XKEEP_N VGS, A falling", 3.3225, 10
   tt, 1.32, 3.30, 125, 0.961, 1.097, 3.3205, "XKEEP_N VGS, A falling", 3.3206, 1
   ss, 1.32, 3.30, −40, 0.994, 1.020, 3.3220, "XLOAD_N VGS, A rising", 3.3223, 50
   ss, 1.32, 3.30, 27, 1.060, 1.125, 3.3201, "XKEEP_N VGS, A falling", 3.3202, 1
   ss, 1.32, 3.30, 125, 1.167, 1.297, 3.3177, "XLOAD_N VGS, A rising", 3.3179, 50
   ss, 1.08, 3.30, −40, 1.592, 1.514, 3.3268, "XLOAD_N VGS, A rising", 3.3268, 1
   ss, 1.08, 3.30, 27, 1.647, 1.599, 3.3231, "XLOAD_N VGS, A rising", 3.3231, 1
   ss, 1.08, 3.30, 125, 1.720, 1.734, 3.3172, "XLOAD_N VGS, A rising", 3.3172, 1
   ss, 1.08, 3.00, −40, 1.514, 1.495, 3.0276, "XLOAD_N VGS, A rising", 3.0276, 10
   ss, 1.08, 3.00, 27, 1.578, 1.595, 3.0241, "XLOAD_N VGS, A rising", 3.0241, 10
   ss, 1.08, 3.00, 125, 1.660, 1.749, 3.0180, "XLOAD_N VGS, A rising", 3.0180, 10

The slow corner's own VDDH of 3.0 V leaves 270 mV of room, and the study gives those three points for their delays.
On the extraction the sign-off's bench gives 14.9 to 22.3 mV over 3.3 V at the points where VDDH is 3.3 V (see Figures after extraction).

Supply sequences
----------------

While VDD is off and VDDH is up, the thin-oxide stage drives nothing, so a thick-oxide gate on one of its outputs floats.
In the gate-driven cell (t23) the falling VDD couples the gate of the pull-down under the high latch node below VSS, and the gate then sits under a drain at VDDH for the whole off time.
The sign-off's supply bench puts 3.378 V across it at tt and −40 °C, and only leakage at 125 °C brings the gate back.

``.venv/bin/python study/lsup_x1/supplies.py`` runs the four sequences of that bench, each supply first, VDD dropped for 1 µs while VDDH stays up, and both together, with A high and A low from an ideal source, at the nine plan points.
For the last 10% of each hold it gives the lowest voltage of each pull-down's gate, the gate voltages of the pull-downs and of any thick-oxide device added on their gates, and the stress monitor's figures over every device.
It writes study/lsup_x1/supplies.csv.
Trials t24 to t27 hold the gates of the gate-driven pull-downs with weak thick-oxide NMOS to VSS, whose gates are on the latch nodes, t28 adds 20 fF to each gate instead, and t29 and t30 put the gates on VDD and switch the pull-downs at their sources.

.. csv-table:: Supply sequences of the trials, worst of 144 holds at the nine plan points, with the write figure of each trial
   :header: "Trial", "Change", "Lowest pull-down gate with VDD off (V)", "Highest gate voltage with VDD off (V)", "Highest gate voltage in any sequence (V)", "Holds with a miss", "Worst vdd_write_v (V)"

   t23_shared_widths_longer_load, "gate-driven", −0.0874, 3.3783, 3.3783, 33, 0.9405
   t24_input_holds, "as t23, holds of 0.6/0.6 µm", −0.0653, 3.3000, 3.3036, 18, 1.3157
   t25_long_input_holds, "as t23, holds of 0.6/6.0 µm", −0.0006, 3.3000, 3.3012, 0, 0.9567
   t26_narrow_input_holds, "as t23, holds of 0.3/3.5 µm", −0.0007, 3.3000, 3.3013, 0, 0.9597
   t27_narrow_holds_wide_input_p, "as t26 with holds of 0.3/2.5 µm and thin PMOS of 1.5 µm", −0.0008, 3.3000, 3.3013, 0, 0.9576
   t28_input_caps, "as t23, 20 fF on each pull-down gate", −0.0340, 3.3311, 3.3311, 18, 0.9405
   t29_source_driven_pull, "gates on VDD, sources on A_N and A_BUF", 0.0000, 3.3000, 3.3004, 0, 0.9688
   t30_source_driven_long_load, "as t29, loads 0.5/0.9", 0.0000, 3.3000, 3.3005, 0, 0.9417
   t34_nor_drive_gated, "LSUP_X1", 0.0000, 3.3000, 3.3005, 0, 0.9492

The holds of 0.6/0.6 µm (t24) are strong enough to keep the latch from being written, so X misses its level in 18 holds and the write figure rises to 1.316 V.
Longer or narrower holds (t25 to t27) keep the gates within 1 mV of VSS, but each adds a device on every pull-down gate and costs 16 to 19 mV of write margin.
Capacitance on the gates (t28) only divides the coupling, which leaves 31 mV over 3.3 V.
With the gates on VDD (t29, t30, and PULL_GATE in t34) the gate falls with VDD to 0 V, and nothing floats.

A gate on VDD alone has a cost of its own when VDDH is off.
The pull-down whose source is at VDD then conducts backwards, lifts its latch node to about VDD less a threshold, and forward-biases the drain of the load into the VDDH well.
``.venv/bin/python study/lsup_x1/sequences.py`` runs the sign-off's bench, ``benches/lsup_x1_supplies.sp``, on the trials and takes its figures as the sign-off does, with the static current of each supply the largest in any settled window, those with one supply off included.
It writes study/lsup_x1/trials_sequences.csv.

.. csv-table:: The sign-off's supply-sequence bench on the trials, worst of the nine plan points
   :header: "Trial", "Static current from VDD (nA)", "Static current from VDDH (nA)", "Settled overstress (mV)", "Overstress in any sequence (mV)", "Points with a miss"

   t23_shared_widths_longer_load, "17.4 (ff, 125 °C)", "0.6645 (ff, 125 °C)", "78.346 (tt, −40 °C)", 78.346, 6
   t30_source_driven_long_load, "3998 (ff, 125 °C)", "3957 (ff, 125 °C)", 0.000, 0.544, 6
   t33_nor_drive, "3937 (ff, 125 °C)", "3893 (ff, 125 °C)", 0.000, 0.548, 6
   t34_nor_drive_gated, "44.16 (ff, 125 °C)", "0.4039 (ff, 125 °C)", 0.000, 0.549, 0

With the gates on VDD, t30 and t33 draw up to 4 µA from VDD into VDDH at ff and 125 °C while VDDH is off, against the limits of 100 nA at −40 and 27 °C and 1 µA at 125 °C.
XGATE_ON and XGATE_OFF in t34 let PULL_GATE fall to about a threshold when VDDH is off, so the latch node rises too little to forward-bias the well, and the largest current in any settled window, 44 nA from VDD at ff and 125 °C, is about what the cell draws with both supplies up.

With ``--long``, the runner holds VDD off for 100 µs at −40 °C and samples the gate of the pull-down whose drain is high, which it writes to study/lsup_x1/supplies_long.csv.

.. csv-table:: Gate of XPULL with A high, VDD off for 100 µs at −40 °C (V)
   :header: "Trial", "Corner", "0.1 µs", "1 µs", "10 µs", "100 µs"

   t23_shared_widths_longer_load, tt, −0.0754, −0.0783, −0.0807, −0.0768
   t23_shared_widths_longer_load, ss, −0.0847, −0.0874, −0.0902, −0.0926
   t23_shared_widths_longer_load, ff, −0.0658, −0.0683, −0.0638, −0.0219
   t30_source_driven_long_load, tt, 0.0000, 0.0000, 0.0000, 0.0000
   t30_source_driven_long_load, ss, 0.0000, 0.0000, 0.0000, 0.0000
   t30_source_driven_long_load, ff, 0.0000, 0.0000, 0.0000, 0.0000
   t34_nor_drive_gated, tt, 0.0000, 0.0000, 0.0000, 0.0000
   t34_nor_drive_gated, ss, 0.0000, 0.0000, 0.0000, 0.0000
   t34_nor_drive_gated, ff, 0.0000, 0.0000, 0.0000, 0.0000

In t23 the gate is still 77 mV below VSS at tt after 100 µs and still falling at ss, at 92.6 mV, while the gate on VDD of t30 and on PULL_GATE of t34 stays at 0 V.

Gate-driven trials
------------------

Trials t1 to t23 drive the gates of the pull-downs from thin-oxide inverters, with the sources at VSS.
They were sized against the review's budget of 0.3 V for a kick past a rail, and they show how the write margin follows the ratio of pull-down to load and the keepers.
The gate of XPULL is on A_N from XINV_N and XINV_P, and from t14 on the gate of XPULL_N is on A_BUF from a second inverter, XBUF_N and XBUF_P.

Sizing
~~~~~~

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
Trial t13 takes 0.5/0.6 µm, which gives 0.240 V and adds 0.13 ns to the worst D1 of t5.

Driver dependence and the buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every trial up to t13 has the gate of XPULL_N on A, so the fall of A, and with it the kick on LATCH_N, is set by whatever drives A.
The wide thick-oxide gate of XPULL_N also loads A.
With sg13g2_inv_1, A falls from 80% to 20% of its swing in 32 to 61 ps in t13, and the worst kick on LATCH_N is 0.204 V.
With sg13g2_inv_8, A falls in 14.5 to 18.8 ps, and the worst kick on LATCH_N grows to 0.317 V (ff, 1.32 V, 3.00 V, 125 °C).
Trial t13 then misses the 0.3 V budget at four points, all at 125 °C, with 0.317 V at ff, 1.32 V and 3.00 V, 0.313 V at ff, 1.32 V and 3.30 V, 0.311 V at tt, 1.32 V and 3.30 V, and 0.304 V at ss, 1.32 V and 3.30 V.
Point by point, the kick on LATCH_N grows by 87 to 114 mV from sg13g2_inv_1 to sg13g2_inv_8, and the kick on LATCH by only 8 to 14 mV.
A single stdcell inverter on A is enough to reach these edges, so the cell must not rely on a slow A.

From t14 on, the gate of XPULL_N is therefore taken off A and driven from a second inverter inside the cell, which makes A_BUF from A_N.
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
On LSUP_X1 the sweep gives 0.94915 V for both XHIGH and XLOW, and the ramp 0.94939 V and 0.94930 V, so they agree within 0.3 mV, and the test holds them to 10 mV.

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
Trial t23 takes these sizes, because the write figure is the one nearest its limit, while D2 keeps 0.48 ns and the kick 0.12 V of margin at the study points.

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
   t23_shared_widths_longer_load, "as t21, loads 0.5/0.7", inv_1, 1.155, 1.521, 0.178, 0.210, 0
   t13_keepers_a_on_pull, "as t5, keepers 0.5/0.6", inv_8, 1.085, 1.316, 0.317, 0.174, 4
   t14_keepers_strong_buffer, "as t13, A_BUF (0.3/1.0) on XPULL_N", inv_8, 1.460, 1.363, 0.191, 0.185, 0
   t15_weak_buffer_no_keeper, "as t5, A_BUF (0.15/1.0) on XPULL_N", inv_8, 1.329, 1.175, 0.559, 0.254, 21
   t16_first_drawn, "as t13, A_BUF (0.15/1.0) on XPULL_N", inv_8, 1.453, 1.362, 0.135, 0.187, 0

In t1 X does not switch fully at ss and 1.08 V below 125 °C, which the table gives as no switch.
The trials t7 and t8 add capacitors and are studies only, since the cell must hold none.
Trial t13 is the sizing before the buffer, with XPULL_N on A, and t16_first_drawn is the sizing of the first drawn LSUP_X1.
Trial t23_shared_widths_longer_load is the last gate-driven sizing.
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
For LSUP_X1 the worst kick at these points is 0.024 V with sg13g2_inv_1, below the 0.026 V at ff, and the worst of all 21 points is 0.028 V below VSS at ss, 1.08 V, 3.00 V and −40 °C.

.. csv-table:: LSUP_X1, A driven by sg13g2_inv_1
   :header: "Corner", "VDD (V)", "VDDH (V)", "T (°C)", "D1 (ns)", "D2 (ns)", "Under VSS (V)", "Over VDDH (V)", "I VDD, A low (nA)", "I VDD, A high (nA)", "I VDDH, A low (nA)", "I VDDH, A high (nA)", "Switches"

   tt, 1.20, 3.30, -40, 0.951, 0.979, 0.023, 0.021, 0.096, 0.0812, "< 0.01", "< 0.01", yes
   tt, 1.20, 3.30, 27, 1.003, 1.062, 0.020, 0.022, 0.225, 0.251, "< 0.01", "< 0.01", yes
   tt, 1.20, 3.30, 125, 1.100, 1.215, 0.018, 0.020, 5.65, 8.56, 0.0676, 0.0499, yes
   ss, 1.08, 3.00, -40, 1.514, 1.496, 0.028, 0.016, 0.0175, 0.0141, "< 0.01", "< 0.01", yes
   ss, 1.08, 3.00, 27, 1.576, 1.594, 0.025, 0.015, 0.0298, 0.0277, "< 0.01", "< 0.01", yes
   ss, 1.08, 3.00, 125, 1.657, 1.749, 0.018, 0.014, 0.845, 1.32, 0.0278, 0.019, yes
   ff, 1.32, 3.30, -40, 0.684, 0.718, 0.022, 0.026, 0.526, 0.479, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.30, 27, 0.730, 0.803, 0.021, 0.026, 1.44, 1.9, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.30, 125, 0.821, 0.954, 0.021, 0.025, 27, 43.9, 0.187, 0.143, yes
   ss, 1.08, 3.30, -40, 1.593, 1.515, 0.027, 0.015, 0.0175, 0.0141, "< 0.01", "< 0.01", yes
   ss, 1.08, 3.30, 27, 1.647, 1.599, 0.024, 0.014, 0.0298, 0.0277, "< 0.01", "< 0.01", yes
   ss, 1.08, 3.30, 125, 1.718, 1.735, 0.017, 0.014, 0.845, 1.32, 0.0294, 0.0204, yes
   ff, 1.32, 3.00, -40, 0.681, 0.719, 0.023, 0.026, 0.526, 0.479, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.00, 27, 0.730, 0.817, 0.022, 0.026, 1.44, 1.9, "< 0.01", "< 0.01", yes
   ff, 1.32, 3.00, 125, 0.825, 0.983, 0.022, 0.025, 27, 43.9, 0.174, 0.131, yes
   tt, 1.32, 3.30, -40, 0.815, 0.847, 0.022, 0.024, 0.149, 0.128, "< 0.01", "< 0.01", yes
   tt, 1.32, 3.30, 27, 0.865, 0.938, 0.020, 0.024, 0.314, 0.337, "< 0.01", "< 0.01", yes
   tt, 1.32, 3.30, 125, 0.962, 1.098, 0.019, 0.023, 6.11, 9.29, 0.0675, 0.0498, yes
   ss, 1.32, 3.30, -40, 0.994, 1.022, 0.023, 0.022, 0.0433, 0.0363, "< 0.01", "< 0.01", yes
   ss, 1.32, 3.30, 27, 1.059, 1.126, 0.020, 0.022, 0.0705, 0.064, "< 0.01", "< 0.01", yes
   ss, 1.32, 3.30, 125, 1.165, 1.298, 0.018, 0.020, 1.03, 1.6, 0.0293, 0.0203, yes

With sg13g2_inv_8 the static currents of LSUP_X1 are the same as with sg13g2_inv_1 to the digits given, so the next table leaves them out and gives the A edges and each latch node instead.

.. csv-table:: LSUP_X1, A driven by sg13g2_inv_8
   :header: "Corner", "VDD (V)", "VDDH (V)", "T (°C)", "A rise (ps)", "A fall (ps)", "D1 (ns)", "D2 (ns)", "LATCH under VSS (V)", "LATCH_N under VSS (V)", "Over VDDH (V)", "Switches"

   tt, 1.20, 3.30, -40, 17.3, 14.8, 0.939, 0.972, 0.024, 0.023, 0.021, yes
   tt, 1.20, 3.30, 27, 18.2, 15.4, 0.991, 1.055, 0.021, 0.020, 0.022, yes
   tt, 1.20, 3.30, 125, 19.1, 16.9, 1.088, 1.208, 0.019, 0.018, 0.020, yes
   ss, 1.08, 3.00, -40, 17.0, 14.3, 1.489, 1.479, 0.029, 0.027, 0.016, yes
   ss, 1.08, 3.00, 27, 18.5, 15.4, 1.551, 1.579, 0.025, 0.023, 0.015, yes
   ss, 1.08, 3.00, 125, 20.6, 17.7, 1.634, 1.734, 0.019, 0.018, 0.014, yes
   ff, 1.32, 3.30, -40, 15.5, 13.9, 0.677, 0.712, 0.022, 0.022, 0.026, yes
   ff, 1.32, 3.30, 27, 16.0, 14.5, 0.723, 0.797, 0.022, 0.021, 0.026, yes
   ff, 1.32, 3.30, 125, 16.7, 15.9, 0.814, 0.949, 0.022, 0.021, 0.025, yes
   ss, 1.08, 3.30, -40, 17.0, 14.3, 1.568, 1.498, 0.028, 0.026, 0.015, yes
   ss, 1.08, 3.30, 27, 18.5, 15.4, 1.622, 1.583, 0.024, 0.022, 0.014, yes
   ss, 1.08, 3.30, 125, 20.6, 17.7, 1.695, 1.720, 0.018, 0.017, 0.014, yes
   ff, 1.32, 3.00, -40, 15.5, 13.9, 0.674, 0.713, 0.023, 0.022, 0.026, yes
   ff, 1.32, 3.00, 27, 16.0, 14.5, 0.723, 0.812, 0.023, 0.022, 0.026, yes
   ff, 1.32, 3.00, 125, 16.7, 15.9, 0.818, 0.978, 0.023, 0.022, 0.025, yes
   tt, 1.32, 3.30, -40, 16.6, 14.2, 0.806, 0.841, 0.022, 0.021, 0.024, yes
   tt, 1.32, 3.30, 27, 17.3, 14.8, 0.856, 0.932, 0.020, 0.020, 0.024, yes
   tt, 1.32, 3.30, 125, 18.1, 16.2, 0.952, 1.092, 0.020, 0.019, 0.022, yes
   ss, 1.32, 3.30, -40, 17.0, 14.3, 0.982, 1.014, 0.023, 0.022, 0.022, yes
   ss, 1.32, 3.30, 27, 18.0, 15.2, 1.047, 1.119, 0.020, 0.019, 0.022, yes
   ss, 1.32, 3.30, 125, 19.1, 16.6, 1.153, 1.290, 0.018, 0.018, 0.020, yes

With sg13g2_inv_1 the A rise of LSUP_X1 takes 29.4 to 45.4 ps and the A fall 26.9 to 38.3 ps, slower than with the gate-driven cell because A now drives 3.9 µm of thin-oxide gate.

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

   LSUP_X1, inv_1, "1.718 (ss, 1.08 V, 3.30 V, 125 °C)", "1.749 (ss, 1.08 V, 3.00 V, 125 °C)", "0.028 (ss, 1.08 V, 3.00 V, −40 °C)", "0.026 (ff, 1.32 V, 3.00 V, −40 °C)", 0
   LSUP_X1, inv_8, "1.695 (ss, 1.08 V, 3.30 V, 125 °C)", "1.734 (ss, 1.08 V, 3.00 V, 125 °C)", "0.029 (ss, 1.08 V, 3.00 V, −40 °C)", "0.026 (ff, 1.32 V, 3.00 V, −40 °C)", 0
   sg13g2_LevelUp, inv_1, "1.736 (ss, 1.08 V, 3.30 V, 125 °C)", "1.534 (ss, 1.08 V, 3.30 V, 125 °C)", "0.564 (ss, 1.32 V, 3.30 V, −40 °C)", "0.225 (ff, 1.32 V, 3.00 V, 125 °C)", 21
   sg13g2_LevelUp, inv_8, "1.630 (ss, 1.08 V, 3.30 V, 125 °C)", "1.504 (ss, 1.08 V, 3.30 V, 125 °C)", "0.598 (ss, 1.32 V, 3.30 V, −40 °C)", "0.326 (ff, 1.32 V, 3.00 V, 125 °C)", 21

Every figure in the tables above comes from ``.venv/bin/python study/lsup_x1/run.py`` for sg13g2_inv_1 and ``.venv/bin/python study/lsup_x1/run.py --driver inv_8`` for sg13g2_inv_8, run from the repository's root, with the deck template study/lsup_x1/bench.cir.in and the kit's ngspice models for the point's corner.
The runner writes study/lsup_x1/results.csv and study/lsup_x1/results_inv_8.csv, and its run folders are under build/study/lsup_x1/inv_1/ and build/study/lsup_x1/inv_8/.

Write margin of LSUP_X1
~~~~~~~~~~~~~~~~~~~~~~~

The write-margin bench runs at the nine plan points, each with VDDH at 3.3 V.
XHIGH and XLOW agree within 0.1 mV at every point, and the worst figure is 0.9492 V at ss and −40 °C, 21 mV under the 0.97 V limit.

.. csv-table:: LSUP_X1, least VDD that writes the latch from the wrong state, VDDH 3.3 V
   :header: "Corner", "T (°C)", "A high (V)", "A low (V)", "vdd_write_v (V)"

   tt, -40, 0.9135, 0.9135, 0.9135
   tt, 27, 0.8892, 0.8892, 0.8892
   tt, 125, 0.8364, 0.8365, 0.8365
   ss, -40, 0.9491, 0.9492, 0.9492
   ss, 27, 0.9256, 0.9256, 0.9256
   ss, 125, 0.8730, 0.8730, 0.8730
   ff, -40, 0.8732, 0.8732, 0.8732
   ff, 27, 0.8490, 0.8490, 0.8490
   ff, 125, 0.7962, 0.7963, 0.7963

These figures come from ``.venv/bin/python study/lsup_x1/run.py --write``, which runs the bench on the schematic and writes study/lsup_x1/write.csv.
The spec check of ``signoff run signoff/polsh.toml`` runs the same bench on the extraction of the 29-site layout and gives the same nine figures within 0.1 mV.
Over its 30 mismatch samples at ss and −40 °C the mean is 0.9506 V and the sigma 2.9 mV, so the mean plus three sigma is 0.9593 V, against the limit of 1.00 V.
The kit's mismatch models vary the thin-oxide devices as well, so the samples include the NOR gates under the pull-downs' sources.
The kit's LevelUp has no keepers, so the bench finds no held wrong state in it and it has no write figure here.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The spec check of ``signoff run signoff/polsh.toml`` on the commit that drew the 29-site layout gives these figures for the extraction, against the schematic's above.
The worst D1 is 1.736 ns and the worst D2 1.935 ns, both at ss, 1.08 V, 3.00 V and 125 °C, against 1.660 and 1.749 ns on the schematic in the same bench.
D2 keeps 65 ps to its limit of 2.0 ns there, which is the least margin of any row that the cell meets.
The oxide stress is 14.9 to 22.3 mV over 3.3 V at the points where VDDH is 3.3 V, and 21.8 mV at worst at the nine points, at ff and 125 °C.
The nominal write figures agree with the schematic's within 0.1 mV.
No other figure moved past a limit.

Area
~~~~

LSUP_X1 is 29 sites, 13.92 by 6.72 um, which is 93.54 um2 between its rail centres.
The goal is 28 sites, and the ten thin-oxide devices of the NOR gates and the two that make PULL_GATE take one site more, as ``doc/template.rst`` shows along the cell's width.
The kit's sg13g2_LevelUp can be counted in two ways, and we give both.
Its bounding box, which includes its well margins, is 4.75 by 20.04 um, or 95.19 um2.
In sg13g2_GateDecode the kit places two of them side by side at a pitch of 3.51 um, and the centres of its rails are 18.50 um apart, so at that pitch it takes 64.94 um2, counted as we count our own cells.
Its Activ spans 18.80 um, which would make 65.99 um2.
LSUP_X1 is therefore 0.98 times the LevelUp's bounding box and 1.44 times its placed area.
Note that the LevelUp's six thick-oxide gates are 0.45 um long, shorter than the 0.6 um for NMOS and 0.5 um for PMOS that the process specification rates for 3.3 V, which every thick-oxide device of LSUP_X1 keeps.
These figures were measured from the kit's GDS by ``.venv/bin/python -m polsh kit``.

Margins
-------

LSUP_X1 meets every target of the study at all 21 points with both drivers but the oxide stress.
At the 15 points where VDDH is 3.3 V a thick-oxide gate sees up to 3.3268 V on the schematic (ss, 1.08 V, −40 °C), 26.8 mV over the 3.3 V limit against the 10 mV that the stress rows allow, as given under Oxide stress at 3.3 V.
The latch nodes pass the rails by at most 0.028 V with sg13g2_inv_1 and 0.029 V with sg13g2_inv_8 in the 2 ps runs of the Results.
The worst D1 is 1.718 ns with sg13g2_inv_1 and 1.695 ns with sg13g2_inv_8, at ss, 1.08 V, 3.30 V and 125 °C.
The worst D2 is 1.749 ns with sg13g2_inv_1 and 1.734 ns with sg13g2_inv_8, at ss, 1.08 V, 3.00 V and 125 °C.
The largest static current is 44 nA from VDD at ff and 125 °C with A high, and the largest from VDDH is 0.19 nA at ff, 1.32 V, 3.30 V and 125 °C with A low.
The least VDD that writes the latch is at most 0.9492 V, and at most 0.9593 V as the mean plus three sigma of its mismatch on the extraction.
The supply sequences of the sign-off's bench are met at the nine points, with no settled overstress (see Supply sequences).
The switching threshold of A and the current drawn with A held between the rails are not run in this study, and the review gives its figures for them (B24 of doc/design_review.rst).

The sizing before the buffer, trial t13, misses the 0.3 V undershoot budget at four points with sg13g2_inv_8, as given under Sizing.
The first drawn sizing, trial t16_first_drawn, needs up to 1.0053 V to write its latch and misses the 0.97 V write limit at four of the nine points.
The kit's LevelUp misses the 0.3 V undershoot budget at all 21 points with both drivers, with 0.423 to 0.564 V with sg13g2_inv_1 and 0.467 to 0.598 V with sg13g2_inv_8.
With sg13g2_inv_8 it also misses the 0.3 V overshoot budget at eight points, with up to 0.326 V at ff, 1.32 V, 3.00 V and 125 °C.
