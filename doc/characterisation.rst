Characterisation, Liberty and Verilog
=====================================

Every cell's timing and power views are made from the netlist that
``signoff extract`` writes in ``build/extracted``, which is the netlist that
signoff's own checks simulate again. ``python -m polsh characterise`` (``make
liberty``) writes one Liberty file per locked corner into ``build/lib``, and
``python -m polsh verilog`` (``make verilog``) writes one Verilog model per cell
into ``build/verilog`` from the typical Liberty. ``python -m polsh views``
copies both over the committed ``lib/`` and ``verilog/``, and signoff's rebuilt
check compares the two in every run.

The characteriser
-----------------

Each table point of each arc is one ngspice run, and so is each input state
for leakage. The runs share out over as many workers as the machine has cores,
each worker in its own folder ``build/characterise/worker_N`` and each ngspice
with one thread. Nothing in a run is random, so two runs on the same netlists
give the same files byte for byte.

A timing run drives the input with a straight ramp from 0 to the input's own
supply and back. The ramp lasts the table slew divided by 0.6, because the
slew is measured from 20 to 80%. Each edge has a window that starts with the
ramp, and the output must have settled within 2% of its swing from its rail by
the end of it. Where it has not, the window is doubled and the point run
again, at most four times, after which the run fails. The largest time step is
a fortieth of the ramp and at most 5 ps.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Liberty figure
     - how it is measured
   * - table index
     - input slews of 0.02, 0.06, 0.15, 0.4 and 1.0 ns by loads of 1, 3, 8, 20
       and 50 fF
   * - ``cell_rise``, ``cell_fall``
     - from the input crossing 50% of its own supply to the output crossing
       50% of its own supply
   * - ``rise_transition``, ``fall_transition``
     - 20 to 80% of the output's own supply
   * - ``leakage_power``
     - in every input state, an operating point, summing V times I over the
       supplies and the sources that hold the inputs. The output must lie
       within 10% of its swing from the rail that its function gives
   * - ``capacitance``
     - the charge that the input's source delivers over the window of each
       edge, divided by its swing, at 0.15 ns and 8 fF
   * - ``rise_power``, ``fall_power``
     - energy from the cell's supplies over the window of the edge, less
       leakage over that window, and less the load's C V² on the edge where
       the output rises

Note that the leakage counts the input sources too. The first files counted
the supplies alone, and at the fast corner with A high they gave 81.3 pW for
LSUP_X1 where signoff's own run, which sums every source, gave 110.8 pW. The
difference is the gate leakage that the input's driver feeds.

Where more than one state of the other inputs lets an input switch the output,
each state is run, and the table takes the slowest delay and slew and the
largest energy at each point. The cells so far have one such state for each
arc.

The Liberty files
-----------------

The library is ``polsh_typ``, ``polsh_slow`` or ``polsh_fast``, with time in
ns, capacitance in pF, leakage in nW and energy in pJ. Each cell gives a
``pg_pin`` for each supply and a ``voltage_map`` entry for it, and every signal
pin names its ``related_power_pin`` and ``related_ground_pin``. The power
attributes below are held by ``tests/test_liberty.py`` at every corner, which
also checks that each name in them is a ``pg_pin`` of the cell with a
``voltage_map`` entry, because neither OpenSTA, Yosys nor signoff judges them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - cell
     - attributes
   * - LSUP_X1
     - ``is_level_shifter``, ``level_shifter_type`` LH, input voltage range
       1.08 to 1.32 V and output voltage range 3.0 to 3.3 V. A carries
       ``level_shifter_data_pin`` and ``input_signal_level`` VDD. X is on VDDH,
       with ``power_down_function`` ``!VDD + !VDDH + VSS``.
   * - ISOLO_X1
     - ``is_isolation_cell``, with ``isolation_cell_enable_pin`` on ISO and
       ``isolation_cell_data_pin`` on A. X has ``power_down_function``
       ``!VDD + VSS``.
   * - TAP
     - area, its two supply pins, ``dont_touch`` and ``dont_use``

Each input carries ``max_transition`` and each output ``max_capacitance`` at
the largest slew and load of the index, and the output's ``max_transition`` is
its largest table slew. The datasheet's ratings are still to be written.

Signoff accepts TAP either way. We ran its liberty, logic and arcs checks once
with TAP in the files and once with TAP taken out, and both passed, with a note
that TAP has no output and no arc. We keep TAP in the files with its area
only, as the kit keeps its fill cells, so that a tool reading a placed netlist
finds every cell in the library and its area counts in area reports.

The Verilog models
------------------

Each model gives the function of each output as a continuous assignment
through a ``buf``, and the supply pins appear only under
``ifdef USE_POWER_PINS``. Each ``specify`` delay is the ``cell_rise`` and
``cell_fall`` of the typical Liberty at the third slew and the third load
(0.15 ns and 8 fF), with the sense of the arc.

Checks
------

Signoff's logic, liberty, arcs and rebuilt checks simulate the extracted
netlists again and compare them with these views. Our own tests hold what they
do not judge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - test
     - what it holds
   * - ``tests/test_characterise.py``
     - a missing, cut or garbled netlist stops the run with an error, an
       output that never switches fails its arc and its leakage state, the
       settled and held levels just inside and just past their limits, and
       the slowest side state taken in either order
   * - ``tests/test_liberty.py``
     - the power attributes above at every corner, and the reader's refusal of
       garbled Liberty
   * - ``tests/test_second_way.py``
     - one figure of each kind computed a second way
   * - ``tests/test_logic.py``
     - the parsing and comparison of Liberty's Boolean expressions

Results
-------

These figures are from ``python -m polsh characterise`` on the current
layouts, at the table point of 0.15 ns and 8 fF. The run for the present
LSUP_X1 took 74 s with 8 workers, while other simulations shared the machine.
CI prints the time of its own run on two cores.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 10 10 12 12 10

   * - cell
     - corner
     - arc
     - rise (ns)
     - fall (ns)
     - rise slew (ns)
     - fall slew (ns)
     - energy (pJ)
     - leakage (nW)
   * - LSUP_X1
     - typ
     - A to X
     - 0.898
     - 1.086
     - 0.158
     - 0.137
     - 0.585
     - 0.278
   * - LSUP_X1
     - slow
     - A to X
     - 1.472
     - 1.806
     - 0.267
     - 0.222
     - 0.477
     - 1.235
   * - LSUP_X1
     - fast
     - A to X
     - 0.613
     - 0.720
     - 0.110
     - 0.098
     - 0.606
     - 0.650
   * - ISOLO_X1
     - typ
     - A to X
     - 0.132
     - 0.114
     - 0.049
     - 0.038
     - 0.014
     - 0.213
   * - ISOLO_X1
     - typ
     - ISO to X
     - 0.158
     - 0.138
     - 0.048
     - 0.037
     - 0.024
     - 0.213

The energy column is ``rise_power`` plus ``fall_power``, which leaves out the
load's C V². The leakage column is ``cell_leakage_power``, the mean of the
input states.

Not done yet
------------

A fourth Liberty at ss, -40 C and VDD 1.08 V, which the up shifters need for
setup analysis, is not characterised yet, and neither are the datasheet's
ratings. Both have rows in ``signoff/pending``.
