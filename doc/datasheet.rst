Datasheet
=========

This page gives the measured figures of LSUP_X1 and ISOLO_X1 after extraction,
and sets LSUP_X1 beside the kit's own level shifter and inverter. The timing
views are in ``lib/``, and the way they are made is in
``doc/characterisation.rst``.

Benches
-------

Each cell has a transient testbench in ``benches/``, which signoff runs on the
extracted netlist at the three corners and at -40, 27 and 125 C. The input is
driven through a thin-oxide inverter of the kit inv_1's sizes from a source
that swings from 0 to the corner's VDD with 100 ps edges, and the output
carries 10 fF. The deck runs two operating points and a 10 MHz transient, and
then searches for the toggle rate. ``python -m polsh post CELL`` measures the
rest from the raw files and runs the stress monitor over every transient.

Every level in a measurement is a share of the pin's own swing, from its
settled level before an edge to its settled level after it, and never a share
of a supply. A settled level is the mean over the last 10% of a hold.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - what it is
   * - d1_ns, d2_ns
     - input rising (d1) or falling (d2) through 50% of its swing to the
       output covering 90% of its own swing
   * - d3_ns, d4_ns
     - the same to LSUP_X1's latch node that drives the output stage
   * - rise_ns, fall_ns
     - 10% to 90% of the output's own swing
   * - static_na_SUPPLY
     - current drawn from the supply at the operating points with the input
       held low and held high, the larger of the two
   * - energy_pj
     - energy drawn from all the cell's supplies over one input period at
       10 MHz, which equals uW/MHz
   * - toggle_mhz
     - the highest input rate, found by ten bisection steps between 100 MHz
       and 5 GHz, at which the output still reaches 10% and 90% of its
       10 MHz swing in each half period
   * - overstress_mv, settled_overstress_mv
     - the stress monitor's largest excess over the oxide's limit at any time
       point, and over the same limit in the last 10% of each hold. The limits
       are the process specification's maxima, 1.65 V for thin oxide and 3.3 V
       for thick oxide.

Note that a toggle rate at the top of the search is only a lower bound, and
the deck says so in its log. ISOLO_X1 reaches it at the fast corner.

LSUP_X1
-------

LSUP_X1 passes its input from the VDD domain to X on VDDH. Every row of its
specification is met at the nine points except the oxide overstress, which
fails, in the run of ``signoff run signoff/polsh.toml`` on the commit that
added this page. The worst value of each row is below. The overstress figure
was measured again when the thick-oxide limit became 3.3 V at every time
point, by the transient of ``benches/lsup_x1.sp`` on the extraction with the
stress monitor.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - row
     - limit
     - worst
     - where
   * - D1 (ns)
     - 2.0
     - 1.183
     - slow, 125 C
   * - D2 (ns)
     - 2.0
     - 1.655
     - slow, 125 C
   * - D1 with VDD 1.08 V and VDDH 3.3 V (ns)
     - 2.0
     - 1.229
     - slow, 125 C
   * - D2 with VDD 1.08 V and VDDH 3.3 V (ns)
     - 2.0
     - 1.580
     - slow, 125 C
   * - static current from VDD at -40 and 27 C (nA)
     - 100
     - 0.615
     - fast, 27 C
   * - static current from VDD at 125 C (nA)
     - 1000
     - 17.4
     - fast, 125 C
   * - static current from VDDH at -40 and 27 C (nA)
     - 100
     - 0.0038
     - fast, 27 C
   * - static current from VDDH at 125 C (nA)
     - 1000
     - 0.64
     - fast, 125 C
   * - oxide overstress (mV), unmet
     - 10
     - 165
     - fast, 125 C
   * - settled oxide overstress (mV)
     - 10
     - 0.036
     - fast, -40 C
   * - least VDD that writes the latch (V)
     - 0.97
     - 0.940
     - slow, -40 C

ISOLO_X1
--------

ISOLO_X1 gives X = A while ISO is low and holds X low while ISO is high. Its
rows are met at the nine points in the same run.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - row
     - limit
     - worst
     - where
   * - static current from VDD, ISO low, at -40 and 27 C (nA)
     - 100
     - 1.62
     - fast, 27 C
   * - static current from VDD, ISO low, at 125 C (nA)
     - 1000
     - 43.7
     - fast, 125 C
   * - X while ISO is high, as a share of VDD
     - 0.1
     - 1.3e-5
     - fast, 125 C
   * - static current from VDD, ISO high, at -40 and 27 C (nA)
     - 100
     - 1.41
     - fast, 27 C
   * - static current from VDD, ISO high, at 125 C (nA)
     - 1000
     - 38.1
     - fast, 125 C
   * - oxide overstress, peak and settled (mV)
     - 10
     - 0
     - every point

In the same run, D1 was 0.147 ns and D2 0.109 ns at the typical corner and
27 C, and 0.230 ns and 0.175 ns at worst (slow, 125 C). The energy per cycle
was 0.029 pJ at the typical corner and 27 C.

Beside the kit's cells
----------------------

The kit's standard cells hold no level shifter, so we compare LSUP_X1 with
the kit's sg13g2_LevelUp from sg13g2_io and with sg13g2_inv_1 driving the
same load. ``python -m polsh compare`` runs the benches above in ngspice at
the nine points. ``signoff extract`` cannot find the schematic of
sg13g2_LevelUp in sg13g2_io, so the kit's cells run on the kit's own SPICE
netlists, which hold no wiring capacitance. LSUP_X1 runs both on its
extraction and on its schematic, and the schematic column is the one to set
beside the kit's. The table below is that command's output on the commit that
added this page, and the areas come from the LEF and from the kit's GDS
(``python -m polsh kit``).

.. include:: comparison.rst

On its schematic LSUP_X1 switches X high (D1) 0.06 ns sooner than the LevelUp
and low (D2) 0.19 ns later at the typical corner, because the latch node that a
pull-down releases rises only through the weak load. It draws 12% less
energy per cycle and less static current, and it takes 90.32 um2 against the
LevelUp's 95.19 um2 bounding box (64.94 um2 at the LevelUp's own placement
pitch). Note that the LevelUp's thick-oxide devices are 0.45 um long, under
the lengths the process specification rates for 3.3 V, so the stress monitor
refuses it and the table gives it no stress figure.
