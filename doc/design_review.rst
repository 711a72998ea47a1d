Design review
=============

The plan was reviewed before any design work, and read a second time later.
Each finding that held is a row below, with the fix we took and the test or run
that covers it now. Where that test does not exist yet, the row says so, and
the missing part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The process specification rates thick oxide for 3.3 V only, and only
       for NMOS of 0.6 um and PMOS of 0.5 um or longer. VDDH at 3.6 V, or the
       kit LevelUp's 0.45 um devices, would be over that.
     - high
     - VDDH is 3.0, 3.3 and 3.3 V at the three corners. LSUP_X1 uses
       thick-oxide NMOS of 0.6 um and PMOS of 0.5 um or longer. Thick oxide
       is held to 3.3 V at every time point, because the process
       specification gives no transient rating.
     - The lengths are in ``cells/LSUP_X1.spice``, and LVS holds the layout
       to them. ``tests/test_stress.py`` holds the monitor to the rated
       lengths and to 3.3 V inside and outside the settled windows, and the
       fault ``stress_thick_case`` plants a gate 10.1 mV over.
   * - DR2
     - The latch node that a pull-down releases undershoots VSS by 0.4 to
       0.6 V, which puts 3.7 to 4.2 V across the opposite PMOS gate.
     - high
     - The kick must stay under 0.3 V, which the schematic study checks before
       layout. The pull-downs of LSUP_X1 are switched at their sources by two
       ordered NOR gates, and the latch nodes pass the rails by about 20 mV
       (B21).
     - The overstress rows of ``signoff run`` on the extracted cell, and the
       oxide stress tables of ``doc/lsup_x1_study.rst``.
   * - DR3
     - At VDDF = 2.4 V the cascodes of the floating shifter see more than
       1.65 V once kick, bias error and bias dip are added.
     - high
     - VDDF is 1.8, 2.0 and 2.2 V, each bias carries about 200 fF per shifter,
       and the BIASDIV accuracy row is 1% of VDDF.
     - Not built yet. The bench of BIASDIV with four LSCAS_FLT comes with
       LSCAS_FLT.
   * - DR4
     - A correct pulse-trigger front end leaks 101 to 114 nA at ff and 125 C,
       over a flat 100 nA limit.
     - high
     - The static limit is 100 nA at -40 and 27 C and 1 uA at 125 C for X1
       cells, four times that for X4 cells.
     - The LSUP_X1 static rows in ``signoff/polsh.toml``, which wait for the
       bench, and the ISOLO_X1 static rows, which pass at nine points.
   * - DR5
     - OUTP and OUTN never reach 20% or 80% of a supply, so measures on
       supply fractions give no figure.
     - medium
     - Every level is a share of the pin's own settled swing.
     - The study's measure function and its reduced-swing test in
       ``tests/test_study.py``. The bench measures come with the benches.
   * - DR6
     - The BIASDIV fault leaves a bias pin with no device, ngspice drops the
       node and the run is void, which is a crash and not a catch.
     - medium
     - Each bias pin carries its decoupling in the bench, and the fault must
       fail its row with a figure in ``report.json``.
     - Not built yet.
   * - DR7
     - The ntap1 PCell draws nBuLay past its Activ, which broke NBL.c and
       NBL.d between two other-net wells.
     - medium
     - Well ties are drawn as the kit's standard cells draw them, without
       nBuLay (``doc/template.rst``).
     - signoff's drc and abutment checks on TAP and LSUP_X1.
   * - DR8
     - A bench input of 1.2 V at a 1.32 V corner leaves a PMOS half on and
       fails the static rows of a correct cell.
     - low
     - The input source swings from 0 to the corner's VDD.
     - The LSUP_X1 schematic study. The benches follow the same rule, and the
       ISOLO_X1 clamp bench holds ISO and A at the corner's VDD.
   * - DR9
     - LSUP_X1 and LSDN_X1 both compute X = A, so a ring of such pairs cannot
       oscillate.
     - low
     - Each ring is closed through one inverting NAND enable.
     - Not built yet (release 2).
   * - DR10
     - The CI budget summed to exactly the 60-minute limit.
     - low
     - CI is planned for 45 minutes on two cores, and each step has its own
       time-out.
     - ``.ci/run`` prints the time of each step and stops any step that
       passes its limit.

Second review
-------------

These cases came from a second reading of the plan. None of them had been
simulated when they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - VDD and VDDH are separate supplies, but each corner moves them
       together, so a low VDD is never simulated against the highest VDDH,
       where the PMOS loads are strongest against the weakest pull-downs.
     - high
     - LSUP cells are also held to their delay and static rows at the slow
       models with VDD 1.08 V and VDDH 3.3 V, at all three temperatures.
     - The LSUP_X1 schematic study runs these points. The spec rows
       ``lsup_x1_*_high_vddh`` wait for the bench.
   * - S2
     - toggle_mhz takes its levels from the run it judges, so an output whose
       swing has collapsed still reaches 10% and 90% of its own swing.
     - high
     - The 0% and 100% levels of toggle_mhz come from a slow, fully settled
       run at the same point, where a full-swing output must settle at its
       rails.
     - Not built yet (the toggle bench).
   * - S3
     - The stress monitor looks only at gate voltages, so a thin-oxide cascode
       of LSCAS_FLT conducting with about 2 V from drain to source passes.
     - medium
     - The monitor also holds drain-to-source and drain-to-body voltages to
       the process specification's limits, and the LSCAS_FLT stress bench also
       runs at the largest Liberty load.
     - Not built yet (stress monitor and LSCAS_FLT).
   * - S4
     - The slow Liberty is at 125 C, but a level shifter driven from 1.08 V can
       be slowest at -40 C, which no Liberty file would show.
     - medium
     - A fourth Liberty at ss, -40 C and VDD 1.08 V is characterised, and the
       datasheet tells users to include it in setup analysis.
     - Not built yet. The characteriser makes the three locked corners only.
   * - S5
     - The die is accepted without the density rules and no step makes fill,
       so a die can pass here and fail at shuttle submission.
     - medium
     - The die script generates fill, and the filled die passes the kit's full
       DRC, density included, and LVS.
     - Not built yet (release 2).
   * - S6
     - Bias decoupling is not assigned to a cell, so a BIASDIV serving many
       shifters can be left with too little per shifter while the four-shifter
       row passes.
     - medium
     - Each LSCAS_FLT carries its full 200 fF per bias. The datasheet states
       the largest number of shifters per BIASDIV, and the stress bench runs
       with that number.
     - Not built yet (BIASDIV and LSCAS_FLT).

Review of the changes
---------------------

The changes above were reviewed once more, by working concrete cases through
them with schematic-level ngspice runs on the kit's models and stand-in
circuits for the cells not drawn yet. The runs were not kept in the
repository, so each figure below is the review's and not one of ours.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The largest latch kick comes with VDD at 1.32 V and VDDH at 3.3 V, and
       at some sizings it is worst at the slow or skewed models, which the
       fast corner does not cover (0.590 V at ss against 0.556 V at ff for an
       early LSUP_X1 sizing).
     - medium
     - LSUP_X1's overstress rows also run at every corner with VDD 1.32 V and
       VDDH 3.3 V, and the schematic study includes that pairing.
     - The spec rows ``lsup_x1_*overstress_high_supplies``, which wait for
       the bench and the stress monitor.
   * - R2
     - An OUTP-like node of the floating shifter creeps towards its bias for
       microseconds, so a settled reference run for toggle_mhz measures the
       length of that run rather than the cell.
     - medium
     - The settled reference run serves only full-swing outputs. Partial-swing
       outputs use the fixed window of D1 to D4, which the bench states.
     - Not built yet (the toggle bench).
   * - R3
     - The process specification gives no operating limit for drain-to-source
       or drain-to-body voltage, only breakdown figures, and a correct
       LSCAS_FLT fails or passes depending on which figure is taken.
     - medium
     - The stress monitor names its drain limits and their source plainly, as
       breakdown figures rather than reliability ratings, and a test shows
       that the kit's model-card limits are not the ones used.
     - Not built yet (stress monitor).
   * - R4
     - The up shifters are up to 11% slower at VDDH 3.3 V than at 3.0 V with
       the slow models, so a slow Liberty at 3.0 V is optimistic for them.
       The kit has no ss, -40 C view of its own cells.
     - medium
     - The slow Liberty files of the LSUP cells take the slower of the arcs
       at VDDH 3.0 and 3.3 V and say so, and the datasheet notes that a setup
       check at ss and -40 C mixes our view with the kit's 125 C views.
     - Not built yet (characteriser).
   * - R5
     - Decoupling that grows with the number of shifters makes the biases lag
       VDDF at power-up (up to 2.15 V across a cascode's gate with four
       shifters and a 1 us ramp), and thin-oxide capacitors leak enough at
       125 C to pull V23 off by 10% of VDDF.
     - high
     - Each bias's decoupling is split between VDDF and VSS in the ratio of
       its fraction, the capacitors have no gate tunnelling or their leakage
       is counted in the BIASDIV row, and a VDDF power-up bench carries the
       overstress rows. The datasheet states the largest number of shifters
       and the least VDDF ramp time.
     - Not built yet (BIASDIV and LSCAS_FLT).
   * - R6
     - Fill, the kit's full DRC and LVS of the filled die have no CI step or
       time-out of their own.
     - low
     - They are timed once on two cores and get a step with a time-out, or
       run only at a release and are listed as pending until then.
     - Not built yet (release 2).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The plan's list of sizes that the PCells draw broken names an even
       ``ng`` with ``ps`` of 0.4 um or more. The MOSFET PCells have no ``ps``.
       The trap belongs to the bent resistors, whose ``b`` and ``ps`` are
       meant, so a guard on ``ng`` would refuse good transistors.
     - low
     - The MOSFET guard refuses only a finger under 0.3 um that is no
       multiple of 10 nm, sizes under the PCell's minimum and sizes off the
       5 nm grid. The resistor rule comes with the first cell that places a
       resistor.
     - ``tests/test_devices.py``.
   * - B2
     - Sizing alone could not bring LSUP_X1's latch kick under 0.3 V, since
       the pull-downs must be wide to win at ss and -40 C, and the released
       node floats while the opposite node falls.
     - high
     - Keepers on both latch nodes (see DR2).
     - The LSUP_X1 schematic study.

Review of LSUP_X1
-----------------

LSUP_X1 with keepers was reviewed again by trying to break it where the
study's points did not look, with schematic-level ngspice runs on the kit's
models and on the extracted layout. The runs were not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - XPULL_N had A itself on its gate, so a strong driver set the kick on
       LATCH_N. Driven by sg13g2_inv_8 the kick was 0.30 to 0.32 V at four
       points with VDD 1.32 V, and 0.47 V with a 10 ps ramp.
     - high
     - A second thin-oxide inverter with a weak NMOS drives XPULL_N from A_N,
       so that both pull-downs turn off slowly whatever drives A.
     - The LSUP_X1 schematic study, which drives A with inv_1 and inv_8.
   * - L2
     - With A on a thick-oxide gate the latch flipped only near A = 1.0 V at
       ss, and A held just below that drew up to 171 uA from VDDH.
     - medium
     - The fix of L1. A now sees only a thin-oxide inverter, which switches
       near half of VDD.
     - The LSUP_X1 schematic study. A bench with A held at mid-level waits
       for the benches.
   * - L3
     - An input ramp of 2 ns from 20 to 80% pushes D1 over 2.0 ns at the
       slow points, and the Liberty's slew index reaches that far.
     - low
     - The datasheet and Liberty give a largest input slew of about 1.2 ns.
     - The Liberty gives 1.0 ns, the largest slew of its index, as each
       input's ``max_transition``. The datasheet is not written yet.
   * - L4
     - At 100 fF the X1 output misses 2.0 ns at ss and 125 C.
     - low
     - The datasheet and Liberty give a largest load, from the
       characterisation.
     - The Liberty gives 50 fF, the largest load of its index, as each
       output's ``max_capacitance``. The datasheet is not written yet.
   * - L5
     - A loaded its driver with about 16 fF, six times an inv_1 input.
     - low
     - A sees only thin-oxide gates. Since the pull-downs are switched at
       their sources (B21), A drives the input inverter and one NOR gate,
       3.9 um of thin-oxide gate in all (B25).
     - The Liberty gives 6.2 fF for A at typ, and signoff's arcs check
       simulates it again.
   * - L6
     - With VDDH up first and VDD ramping, each cell drew 140 to 260 uA while
       VDD passed 0.7 to 1.0 V, and XLOAD's gate reached up to 3.61 V at the
       flip. These peaks came from a coarse time step and were not confirmed.
     - low
     - The fix of L1 should move the flip to a VDD of about 0.6 V. A power-up
       bench with the stress monitor must confirm it.
     - Not built yet (power-up bench).

Review of the first landing
---------------------------

The first drawn LSUP_X1 was then tried as a library user would try it, on its
extracted netlist and beside the kit's LevelUp. The rows below are the findings
that the write-margin work takes up. The others wait for the compact layout,
the pin-access check and the test die, and each has a row in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR11
     - With the slow models at -40 C and VDDH at 3.3 V, the latch was written
       from its wrong state only once VDD passed about 1.0 V, which left
       75 mV of the 1.08 V corner. A yield row at 1.08 V would have passed
       this cell, because mismatch moves that figure by only a few mV.
     - high
     - The least VDD that writes the latch, ``vdd_write_v``, is a figure held
       to 0.97 V at the nine plan points, and its mean plus three sigma over
       30 mismatch samples at ss and -40 C to 1.00 V. LSUP_X1 was resized for
       it with taller pull-down fingers and longer loads, and now needs at
       most 0.9405 V, or 0.9503 V as the mean plus three sigma.
     - The bench ``benches/lsup_x1_write.sp`` and the spec rows
       ``lsup_x1_vdd_write`` and ``lsup_x1_vdd_write_mismatch``, run by
       ``signoff run`` on the extracted cell. ``tests/test_write_bench.py``
       holds the bench to a slow VDD ramp, and the trials are in
       ``doc/lsup_x1_study.rst``.
   * - DR15
     - The package required gdsfactory, gplugins, pdk-schema and scikit-rf,
       and imported none of them.
     - low
     - The package requires klayout and pyyaml, which it imports, and its
       test extra numpy, spicelib and pytest, which the tests and the study
       import. ihp-gdsfactory is still installed without its dependencies,
       for the cni module that the kit's PCells import and for its layer map,
       which also names the outline layer 189/4.
     - The install step of ``.ci/run``, which installs ``requirements.lock``
       into a fresh environment before the tests run.

Found while building the write-margin bench
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B3
     - The first write bench swept the VDD of both cells at once. Where the
       state of one ceased to exist, ngspice solved the whole circuit afresh
       and reset the other cell too, so both reported the smaller figure and
       the bench gave the easier side of the latch.
     - high
     - Each cell is swept while the other has no VDD.
     - ``tests/test_write_bench.py``, which narrows each pull-down in turn
       and requires the figure of the narrowed side.
   * - B4
     - In a latch without keepers the released node floats, so the wrong
       state set by ``.nodeset`` is not held, and the sweep reports wherever
       X happens to switch.
     - medium
     - The bench requires both latch nodes within 10% of VDDH of their rails
       at the start of each sweep, and otherwise prints no figure.
     - ``tests/test_write_bench.py``, with a cell that has no keepers.

Review of the write-margin bench
--------------------------------

The bench and the resized LSUP_X1 were then tried by working concrete cases
through them with ngspice on the kit's models, on the schematic and on the
extracted layout, with 30 mismatch samples at the slow and fast corners. The
runs were not kept in the repository, apart from the cases that became tests.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The bench took the VDD at which X crossed half of VDDH. A cell with a
       narrower XPULL_N and an output inverter with a weak NMOS switched X at
       0.9638 V while its latch flipped only at 0.9787 V, so the bench passed
       a cell that misses the 0.97 V limit.
     - medium
     - Each cell's figure is the later of the crossings by X and by the latch
       node that the keeper released.
     - ``tests/test_write_bench.py`` with
       ``tests/cases/lsup_x1_skewed_output.spice``, and a stand-in whose
       latch and X switch apart, in both orders.
   * - W2
     - The slow ramp of the bench's test started at 0.8 V, above the write
       figure at ff and 125 C (0.7913 V), where it would report its own start
       and still agree within 10 mV.
     - low
     - The ramp starts at 0.6 V, below every figure of the nine points.
     - ``tests/cases/lsup_x1_write_ramp.sp``.
   * - W3
     - Close to the write figure the latch flips slowly. With a 10 ns half
       period at ss and -40 C, X reached only part of its swing at the
       figure and its full swing about 5 mV above it.
     - low
     - None in the design. The study states that the figure is a static limit
       and carries no time, and LSUP_X1 keeps 30 mV to the limit.
     - ``doc/lsup_x1_study.rst``, section Write margin.

Review of the first landing, continued
--------------------------------------

These rows take up the findings of the first landing that the compact layout
and the pin-access check settle.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR12
     - LSUP_X1 was 43 sites (138.7 um2), 1.46 times the bounding box of the
       kit's LevelUp (95.2 um2) and 2.14 times its area at its placement pitch
       (64.9 um2). Every device had its own diffusion, the VDDH well was
       12 um wide for 5.3 um of PMOS Activ, and the layout code placed 32
       shapes at fixed coordinates.
     - high
     - ``polsh.row.place_row`` places the kit's PCells so that neighbours
       with equal end strips share them, and joins other strips of one net in
       Metal1. LSUP_X1 is drawn with it at 29 sites (93.5 um2, 0.98 and
       1.44 times the LevelUp's two areas, whose thick-oxide gates are 0.45 um
       long and not rated for 3.3 V), with the four thin PMOS of the NOR
       gates in one diffusion, and XOUT_P with XGATE_OFF and the loads in two
       rows of the VDDH well.
       The NOR gates that switch the pull-downs at their sources (B21) take
       the site over the goal. Rule values are read by name from the table of
       the kit's KLayout deck.
     - The ``[[goal]]`` on ``LSUP_X1.area_um2`` (at most 90.32 um2), which
       stands in ``signoff/pending`` at 93.54 um2, and the drc, lvs and
       abutment checks of ``signoff run``. ``tests/test_row.py`` covers
       sharing, diffusion breaks, bridges and orientation, and
       ``tests/test_rules.py`` the rule table.
   * - DR13
     - The platform's track script puts Metal2 every 0.42 um against our
       0.48 um site, so a cell meets 7 track offsets. The first LSUP_X1's X,
       a 0.16 um Metal1 riser under cell Metal2, had an on-track access at
       only 3 of them, and a check of the via landing alone would still pass
       a pin fenced by the cell's own Metal2.
     - high
     - Signal pins are horizontal Metal1 bars of at least 0.71 um with free
       Metal2 above or below them. ``make pin-access`` places every row cell
       at the 7 offsets in all four row orientations with the platform's
       track script, runs OpenROAD's pin_access, and requires an on-track
       access point with a straight Metal2 path to the top or bottom edge,
       clear of the cell's Metal2 of other nets and its obstructions. A and X
       of LSUP_X1 reach all 7 offsets in every orientation, and TAP has no
       signal pin.
     - The pin-access step of ``.ci/run``, and ``doc/pin_access.rst``, which
       ``signoff run`` compares with the table of that step.
       ``tests/test_pin_access.py`` runs LEF cases that reach every offset,
       miss the one offset that a hand calculation gives, are fenced by
       Metal2, or are missing or garbled, and the cases of DR18 and DR19.
   * - DR14
     - The reserved Metal3 tracks sat at 1.68 to 5.04 um with 0.84 um pitch
       and 0.40 um strips, off the platform's 0.48 um Metal3 grid, and a
       strip of 0.39 um or more takes 0.24 um spacing, so the straps took 9
       of a row's 14 Metal3 routing tracks.
     - medium
     - The five tracks are at 0.96, 1.92, 2.88, 3.84 and 4.80 um in an
       unflipped row, 0.96 um apart and 0.32 um wide, and mirror onto the
       same grid in a flipped row. LSUP_X1 draws its VDDH pin there.
     - ``tests/test_template.py`` holds the positions and their flipped
       images to the grid. The routed block (``make block``, judged by
       signoff's ``routed`` check) puts VDDH on its track in every row, and
       ``doc/block_floorplan.rst`` gives 13 of each row's 14 Metal3 tracks
       free with VDDH alone, as a hand count gives.
   * - DR17
     - Sizing, a write bench, a row routine, a full re-layout, a pin-access
       harness, rules by name and a clean-up made one work item far over three
       hours.
     - medium
     - The work was split in order. Write margin and dependencies landed
       first, then the compact layout on the new Metal3 tracks, and pin access
       follows on its own.
     - The order of the work items themselves.

Review of the pin-access check
------------------------------

The first version of the pin-access check was tried with about 30 LEF cases
built to break it. Each false pass was confirmed by routing the cell with
OpenROAD's detailed_route, which left DRC violations on every one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR18
     - Three false passes. Two pins whose only exits lay on one track both
       passed, because each pin was judged alone. Metal2 wider than 0.39 um
       was held to the least spacing of 0.21 um where the tech LEF asks
       0.24 um. An access point counted when it had any access, so a block
       with only planar access on Metal1 passed.
     - high
     - The pins of a placement are judged together, with their via landings
       and wires at least the least spacing apart. Each Metal2 shape asks the
       spacing of the tech LEF's table for its width and height, and an access
       point needs a via upwards.
     - ``tests/test_pin_access.py``, with PA_CLASH, PA_WIDE_METAL2 and
       PA_PLANAR, and unit cases at each limit.
   * - DR19
     - A cell without a known site was skipped with a note, and a cell that
       two LEF files define was judged on whichever came first. A pin with no
       access point at all made OpenROAD stop its pin access with a passing
       exit status, so every other cell of that run was reported as missed. A pin
       without shapes was reported as missed rather than refused, and a VIA
       statement among the obstructions crashed OpenROAD's router.
     - medium
     - Each of these stops the check with an error that names the cell, and
       the obstruction VIA is refused before the router reads it.
     - ``tests/test_pin_access.py``, one case each.
   * - DR20
     - The check judges only the access points that OpenROAD offers, and
       OpenROAD stops after a few. A pin of two bars, one fenced and one free,
       reached 2 of 7 offsets, a pin with a VIA statement in its port 5, and a
       vertical Metal2 pin 3, although a router connected each of them.
     - low
     - None. These are false fails, which at worst make us redraw a pin that
       a router could have reached. The two-bar case is a known miss in
       ``tests/test_pin_access.py``.
     - The known miss, which fails the test suite if it ever passes.

Review after the compact LSUP_X1
--------------------------------

LSUP_X1 at 28 sites was tried again as a library user would try it, and a
probe placed the kit's flip-flops and our cells in one block. The rows below
are the findings that the TAP repair takes up. DR21 to DR26 and DR29 wait for
the supply-sequence benches, LSUP_PT_X1, the characteriser and the die, and
the die's part of DR27 and DR28 waits for release 2. Each has a row in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR27
     - A block that stacks the kit's rows on ours shares a VSS rail between
       them. The kit's cells reach 0.15 um of tap Activ past their VSS edge,
       and TAP's Activ started 0.19 um inside its own, 0.04 um apart against
       the 0.21 um of Act.b. The platform's KLayout deck flagged every TAP
       next to a kit row.
     - medium
     - TAP's Activ now starts 0.36 um inside its VSS edge, and an added pSD
       box keeps its implant down to 0.16 um so that it merges with the kit's
       pSD. We ran the kit's deck on TAP with sg13g2_a21o_1 and
       sg13g2_dfrbpq_1 mirrored onto its VSS rail, in four placements. The
       old TAP gave Act.b in each of them and the new one gives nothing.
     - ``Drawing.check_edges``, which refuses any cell past a VSS-edge limit
       before it is written, with cases just inside and past each limit in
       ``tests/test_drawing.py``, and ``tests/test_template.py``, which
       measures every built cell against the limits.
   * - DR28
     - Beyond Activ, the kit's Cont (0.08 um) and pSD (0.18 um) also reach
       past its VSS edge, so a thin NMOS gate, GatPoly or pSD of ours placed
       low enough would break Gat.d, Cnt.f, pSD.j or pSD.b against a kit row.
     - high
     - The template holds every cell at its VSS edge to Activ at least
       0.36 um inside, GatPoly 0.22 um, a thin-oxide NMOS gate 0.48 um, and a
       pSD bottom either at most 0.18 um inside or at least 0.49 um. The
       limits are the kit's reach plus the rules read by name, and the kit's
       reach is measured from its GDS by ``python -m polsh kit``
       (``doc/template.rst``). The die's row regions are not built yet.
     - ``tests/test_template.py``, which holds the limits to their rule sums
       and ``KIT_VSS_REACH`` to the measurement in ``tests/test_kit.py``.

Found while taking up that review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B5
     - The review quoted the kit's LevelUp as 3.51 by 18.65 um, or 65.5 um2,
       at its placement pitch. Measured from the kit's GDS, its rail centres
       are 18.50 um apart and its Activ spans 18.80 um (from -0.15 to
       18.65 um), so 18.65 um is the top of its Activ above the centre of its
       lower rail.
     - low
     - We quote 64.94 um2, the pitch of 3.51 um times the 18.50 um between
       its rail centres, which is how our cells are counted, beside its
       bounding box of 95.19 um2. Both come from ``python -m polsh kit``, and
       ``doc/lsup_x1_study.rst`` gives them with the 0.45 um length of its
       thick-oxide gates.
     - ``tests/test_kit.py``, which holds both areas to a hand calculation.
   * - B6
     - The schematic reader did not know the SPICE suffix ``t`` (1e12), so a
       schematic that used it stopped with an error.
     - low
     - The reader scales ``t`` like the other suffixes.
     - ``tests/test_schematic.py``, one case for each suffix.
   * - B7
     - The held-state check of the write bench takes a latch node as held
       only when it is less than 10% of VDDH from its rail. Turning that
       into "at most" changes the verdict for a node exactly on the limit,
       and the stand-in of the bench's tests puts the node near VDDH exactly
       on 0.9 VDDH at a share of 0.1. The mutation draw below had listed
       both boundary cases as unable to change behaviour.
     - low
     - None in the bench. A test at a share of exactly 0.1 now fails on the
       node near VDDH.
     - ``test_wrong_state_exactly_at_the_limit_fails`` in
       ``tests/test_write_bench.py``, in both orders of the two cells.

Survivors of the mutation draw
------------------------------

The review's mutation draw changed the project's checks and measurements one
at a time and ran each module's own tests. Eight of its survivors changed what
the code does. We applied each change, as the draw's list describes it, to a
copy of the tree and ran the module's tests there. Each change now fails the
tests below, which pass on the real code.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - change
     - what it does
     - tests that fail on it
   * - ``pin_access.report`` takes column widths with ``min``
     - rule lines come out shorter than their cells
     - ``test_every_rule_is_as_wide_as_its_widest_cell``, with the header and
       a body cell widest in turn
   * - ``and`` turned to ``or`` in the test for a cell without signal pins
     - every cell is reported as having none
     - ``test_only_cells_without_a_signal_pin_are_named_so`` and
       ``test_only_the_cell_with_supply_pins_alone_has_no_signal_pin``, a
       library run with LSUP_X1 and the case PA_RAILS
   * - the error for runs on different Metal2 tracks dropped
     - runs on different grids are judged together
     - ``test_runs_on_different_metal2_tracks_stop_the_check``
   * - ``Device.thick`` returns None
     - no device is taken as thick oxide
     - ``test_oxide_follows_the_model``
   * - the suffix ``g`` scaled by 8e8
     - a size in ``g`` is read 20% low
     - ``test_every_spice_suffix_scales_its_number``
   * - ``Row.bottom`` with ``max``, or returning nothing
     - a row of unequal devices gives the bottom of its highest Activ
     - ``test_bottom_of_a_top_aligned_row_is_its_lowest_activ``, with the
       taller device first and last
   * - the label probe of the LEF writer grown by 2 database units
     - a label 2 database units off its metal is taken as on it
     - ``test_label_two_database_units_off_its_metal_is_refused``
   * - ``lef.write`` without making its folder
     - writing into a new folder fails
     - ``test_write_makes_missing_folders``

Mutants that cannot change behaviour
------------------------------------

The draw's other survivors are listed here with the reason why no test can
tell them from the real code. Of the two boundary cases of the write bench,
one can change behaviour after all, and B7 gives its test.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - change
     - why no test can see it
   * - ``access_points.py`` puts the cells on even rows
     - Each cell still has a row of its own with an empty row on each side,
       the Metal2 tracks run over the whole die, and access is judged from
       the cell's own edges. With the cells from row 0 and from row 2, pin
       access on the library and on the test cases printed the same lines
       and wrote the same tables as the real code.
   * - ``or`` for ``and`` in the spacing-table lookup of ``access_points.py``
     - Only Metal2 fences a wire, and Metal2 in the platform's tech LEF is a
       routing layer with a spacing table, so both forms take the same
       branch for it. The records of all 56 runs on the library and the test
       cases came out byte for byte the same.
   * - the default time-out of ``spice.run``, 120 s
     - Every deck that we run ends within seconds, so any time-out well above
       that gives the same outcome. The time-out only guards against a hung
       ngspice.
   * - "less than" turned into "at most" where the write bench compares a
       node with 10% of VDDH
     - It changes the verdict only for a node exactly on 0.1 VDDH. On the
       stand-in at a share of 0.1, ngspice solves that node 5.6e-17 V below
       0.1 VDDH, so both forms hold it. We tried no other share.

ISOLO_X1 and the characteriser
------------------------------

DR26 is taken up with the characteriser, except for LSDN_X1, which is drawn
with wave 2. The other rows were found while building.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR26
     - The Liberty power attributes are read by OpenSTA and Yosys without a
       word, and neither they nor signoff judges them, so a
       ``power_down_function`` that names no pin of the cell or does not
       parse would read clean.
     - medium
     - A test holds every name in these attributes to a ``pg_pin`` of the
       cell with a ``voltage_map`` entry, and each cell's expression to the
       one in the plan.
     - ``tests/test_liberty.py`` at the three corners, for LSUP_X1 and
       ISOLO_X1, with a case for each wrong attribute. LSDN_X1 is not drawn
       yet.
   * - B8
     - Our first Liberty summed the leakage of the supplies alone. Signoff's
       arcs check sums every source, so at the fast corner with A high it
       found 110.8 pW in ngspice where LSUP_X1's file gave 81.3 pW. The
       difference is the gate leakage fed by the source that holds A.
     - low
     - The characteriser counts the sources that hold the inputs too.
     - Signoff's arcs check, which now finds the same figure as the file in
       every state at the three corners, and ``tests/test_second_way.py``.
   * - B9
     - A fault is no catch if its run crashes (DR6). The ISOLO_X1 fault swaps
       A and ISO in the schematic and in the layout together, so LVS still
       passes and only the function changes.
     - low
     - The fault was run once, and ``report.json`` shows logic failing with a
       figure: after A rises with ISO low, X stays at 0.000 V where the
       model says 1.
     - The ``isolo_swap`` [[fault]] entry, in every signoff run.

The routed block
----------------

These were found while building the routed block of ``doc/routed_block.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B10
     - OpenROAD's pdngen trims a Metal3 strap to the outermost Metal4 stripe
       of its net. In the first block the VDDH straps ran only from 20.66 to
       42.50 um across rows of 2.40 to 51.36 um, so a shifter placed beyond
       them would have had its VDDH pin open.
     - high
     - The straps run to the edge of the block.
     - Signoff's LVS of the block, and the floorplan report, which takes a
       strap only where it spans the whole row and fails on a row without
       one.
   * - B11
     - The library holds no buffer, and ORFS's resizer stops with RSZ-0022
       when it finds none. With the kit's cells loaded for it, the flow
       buffered every port with kit cells.
     - medium
     - The kit's cells stay loaded, ports are not buffered, and only our GDS
       is merged. The floorplan report fails on any cell that is not ours.
     - ``tests/test_block.py``, with a kit buffer in the records.
   * - B12
     - The platform's ``config.mk`` sets ``PLACE_SITE`` without ``?=``, and
       ORFS reads our cell LEFs in name order, before the site LEF that they
       name. Either left every cell without a site.
     - low
     - ``block/config.mk`` overrides the site and lists the site LEF first.
     - ``make block`` in CI.
   * - B13
     - OpenROAD's tapcell places TAP in a checkerboard, so in an inner row
       the first TAP sits up to 27.36 um from the row's start, and the
       nearest ties of that stretch are in the rows above and below. The
       template's "a TAP at least every 28 um of row" is met, but its 14 um
       to the next tie holds only with the neighbouring rows counted.
     - low
     - tapcell is given a distance of 14 um, which puts TAPs 28 um apart in
       a row. The report fails on a row with more than 28 um without a TAP.
     - The floorplan report, and the kit's LU.b in the DRC of signoff's
       ``routed`` check.

The benches and the stress monitor
----------------------------------

These were found while building the transient benches, their measurement code
and the stress monitor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B14
     - Static current taken as the mean supply current over the last 10% of
       a transient hold read -3.9 to +24.5 nA on the extracted cells at the
       typical corner, and still about 0.02 nA either side of zero after the
       windows were narrowed, while the leakage itself is 0.01 to 3 nA.
       signoff fails a figure that meets a lone maximum only by being
       negative.
     - medium
     - Each bench takes two operating points, with the input held low and
       held high, and the static currents come from those.
     - ``tests/test_measure.py``, against V/R in both orders.
   * - B15
     - With ngspice's default trtol of 7, the points near a fast turning
       point lay up to 25 ps apart. LSUP_X1's latch peaks read 31 mV below a
       run with 2 ps steps, and the toggle rate of an RC stand-in read 1% low.
     - medium
     - The transient benches set trtol to 1, beside reltol of 1e-4 and a
       largest step of 100 ps.
     - ``tests/test_benches.py``, where the RC stand-in's rate lands in its
       bracket around the hand value.
   * - B16
     - A transient that ngspice stops short leaves the previous plot
       current. On a stand-in that stopped four toggle steps early, the deck
       printed 869 MHz where the rate was about 4960 MHz.
     - medium
     - Each transient's last time point is compared with its stop time, and
       a run that stopped short gives no figure.
     - ``tests/test_benches.py``, with stand-ins that stop the 10 MHz run and
       a toggle step.
   * - B17
     - ``signoff extract`` does not find the schematic of sg13g2_LevelUp in
       sg13g2_io, so the kit's LevelUp cannot be simulated after extraction
       as our cells are.
     - low
     - ``python -m polsh compare`` runs the same benches on the kit's own
       netlists of sg13g2_LevelUp and sg13g2_inv_1, and on LSUP_X1's
       schematic as well as its extraction, so that one column compares like
       with like.
     - ``doc/comparison.rst``.
   * - B18
     - The stress monitor refuses sg13g2_LevelUp, whose thick-oxide devices
       are 0.45 um long, under the lengths the process specification rates
       for 3.3 V (DR1).
     - low
     - The comparison gives no stress figure for the kit's cells.
     - ``tests/test_stress.py``, with a thick PMOS of 0.45 um.
   * - B19
     - A raw file written with ``set appendwrite`` holds several plots, and
       spicelib reads the first alone, so later transients would be missed
       by the monitor.
     - low
     - ``polsh.waves.read_raw`` refuses a file with more than one plot.
     - ``tests/test_stress.py``.

Supply sequences of LSUP_X1
---------------------------

DR21 and DR22 are taken up with the supply-sequence bench,
``benches/lsup_x1_supplies.sp``, which runs four sequences with A high and A
low at the nine points and hands its eight raw files to
``python -m polsh sequences`` and the stress monitor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR21
     - With VDDH at 3.3 V, VDD dropped to 0 in 100 ns and held off, the input
       inverter leaves A_N floating, and the falling edges couple it below
       VSS. XPULL then sees more than 3.3 V from gate to drain for the whole
       off time, and only leakage at 125 C brings the gate back. In signoff's
       run of the new bench on the drawn cell the settled excess is up to
       75 mV.
     - high
     - The pull-downs have their gates on PULL_GATE, which XGATE_ON ties to
       VDD while VDDH is up, so their gates fall with VDD and never float.
       Their sources are switched by the thin-oxide NOR gates (B21).
     - The rows ``lsup_x1_supplies_*`` of ``signoff run``, met at the nine
       points with a settled excess of 0 mV.
   * - DR22
     - Read at every time point, a settled limit judges solver ringing, and
       a sequence bench has no half periods or operating points to define
       its settled time by.
     - high
     - The settled windows are the last 10% of each hold, which the bench
       marks with its ``settled`` vector, and every transient takes reltol of
       1e-4, trtol of 1 and steps of at most 100 ps.
     - ``tests/test_sequences.py``, which checks each window of the deck and
       the largest step, and the stress monitor's own tests.
   * - B20
     - The first run of the bench in ``signoff run`` lost two of its nine
       points, because each measurement read every vector of eight raw files
       of up to 200 MB and the kernel stopped it for want of memory.
     - medium
     - The stress monitor reads only the traces of its devices' nodes, and
       ``polsh.waves`` asks spicelib for the named traces alone.
     - The full ``signoff run``.

Oxide stress at 3.3 V
---------------------

Thick oxide is held to 3.3 V at every time point, since the process
specification gives no transient rating. LSUP_X1 was redrawn for it, and the
new circuit was read once more by a fresh reviewer, who ran the failing cases
below on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B21
     - The 3.6 V limit was the kit's IO supply, not an oxide rating. At
       3.3 V the gate-driven LSUP_X1 was 165 mV over.
     - high
     - Pull-downs switched at their sources by ordered NOR gates. 22 mV over
       remains.
     - Overstress rows, pending.
   * - B22
     - With A ramped over 1.0 ns, the Liberty's largest input slew, D1
       reaches 2.04 to 2.12 ns at ss with VDD 1.08 V, and at 50 fF it is
       about 3 ns, against 1.6 and 1.7 ns for the gate-driven cell, because
       the slow start of the pull-downs and an XOUT_P of 0.9 um add to it.
     - medium
     - None yet. The Liberty's tables carry these delays, and the ratings
       that the datasheet is to give must allow for them.
     - The pending row ``plan:view:ratings``.
   * - B23
     - A neighbour coupling 1 fF onto a high X with 200 ps edges lifts X
       above VDDH, and XOUT_P then sees 3.36 to 3.42 V from gate to drain.
       The gate-driven cell, with an XOUT_P of 2.0 um, saw 3.33 to 3.36 V.
     - medium
     - None yet. With VDDH at the oxide limit any charge coupled past VDDH
       lands on XOUT_P, so the datasheet must bound the coupling onto X.
     - Not covered. No bench couples a neighbour onto X.
   * - B24
     - A falling A held between 0.34 and about 0.56 V at ss, -40 C leaves
       both NOR outputs low, so both pull-downs are on and VDDH draws 31 uA
       while X stays high. The input has 283 mV of hysteresis.
     - low
     - None yet. The mid-rail currents, up to 141 uA from VDD and 64 uA
       from VDDH, are of the order of the gate-driven cell's 59 and 132 uA.
     - The pending row ``plan:bench:lsup_x1_input_mid``.
   * - B25
     - A takes 6.6 to 7.5 fF where the gate-driven cell took 2.4 to 2.7 fF,
       because it drives XUP_N and XSTART_N as well as the inverter.
     - low
     - None yet. Internal copies of A would take it back.
     - The Liberty's pin capacitance, which signoff's arcs check simulates.
   * - B26
     - The largest excess is at ss with VDD 1.08 V and VDDH 3.3 V, where no
       overstress row looked.
     - low
     - The rows ``lsup_x1_overstress_high_vddh`` and
       ``lsup_x1_settled_overstress_high_vddh``.
     - Those rows of ``signoff run``, pending with the others.

The reviewer also ran, on the schematic, fast edges from sg13g2_inv_8, input
glitches of 30 to 700 ps, VDDH ramps of 10 us up and down with VDD up, VDD
cycles with A driven through two inv_1 on the switched VDD, A toggling at
10 MHz through both, and loads of 1 and 50 fF. X ended at the level A calls
for in every case, no current over 1 uA flowed in a settled state, and no
gate passed 3.331 V. The gates of XGATE_ON and XGATE_OFF sit on the VDDH
pin, which is a supply and never floats, so they do not come under the rule
that keeps thick-oxide gates off signal pins.
