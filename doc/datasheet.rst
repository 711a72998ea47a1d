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

LSUP_X1 passes its input from the VDD domain to X on VDDH. Its pull-downs are
switched at their sources, and the design is in ``doc/lsup_x1_study.rst``.
Every row of its specification is met at the nine points except the oxide
overstress, which fails. The latch nodes pass the rails by up to 22.3 mV as
they switch, so a thick-oxide gate sees up to 3.322 V, 12 mV more than the
3.3 V maximum and its 10 mV margin allow. The figures below are from
``signoff run signoff/polsh.toml`` on the commit that drew the present cell,
and the worst value of each row is given.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - row
     - limit
     - worst
     - where
   * - D1 (ns)
     - 2.0
     - 1.736
     - slow, 125 C
   * - D2 (ns)
     - 2.0
     - 1.935
     - slow, 125 C
   * - D1 with VDD 1.08 V and VDDH 3.3 V (ns)
     - 2.0
     - 1.805
     - slow, 125 C
   * - D2 with VDD 1.08 V and VDDH 3.3 V (ns)
     - 2.0
     - 1.925
     - slow, 125 C
   * - static current from VDD at -40 and 27 C (nA)
     - 100
     - 1.84
     - fast, 27 C
   * - static current from VDD at 125 C (nA)
     - 1000
     - 43.8
     - fast, 125 C
   * - static current from VDDH at -40 and 27 C (nA)
     - 100
     - 0.0017
     - fast, 27 C
   * - static current from VDDH at 125 C (nA)
     - 1000
     - 0.17
     - fast, 125 C
   * - oxide overstress (mV), unmet
     - 10
     - 21.8
     - fast, 125 C
   * - oxide overstress with VDD 1.32 V and VDDH 3.3 V (mV), unmet
     - 10
     - 21.8
     - fast, 125 C
   * - oxide overstress with VDD 1.08 V and VDDH 3.3 V (mV), unmet
     - 10
     - 22.3
     - slow, -40 C
   * - settled oxide overstress (mV)
     - 10
     - 0.012
     - typical, -40 C, VDD 1.32 V
   * - settled oxide overstress with VDD off and VDDH at 3.3 V (mV)
     - 10
     - 0
     - every point
   * - static current in any supply sequence, from VDD at -40 and 27 C (nA)
     - 100
     - 1.84
     - fast, 27 C
   * - static current in any supply sequence, from VDDH at -40 and 27 C (nA)
     - 100
     - 0.031
     - fast, 27 C
   * - least VDD that writes the latch (V)
     - 0.97
     - 0.949
     - slow, -40 C
   * - least VDD that writes the latch, mean plus three sigma of 30
       mismatch samples (V)
     - 1.00
     - 0.959
     - slow, -40 C

The row with VDD off is the settled stress of the supply-sequence bench,
``benches/lsup_x1_supplies.sp``, in the last 10% of the 1 us that VDD stays
off while VDDH is up. The pull-downs' gate falls with VDD there, so no
thick-oxide gate is left floating below VSS. Its other sequences bring each
supply up first and both together, and the supply currents of the table are
the largest in any settled window of the four.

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
drew the present LSUP_X1, and the areas come from the LEF and from the kit's GDS
(``python -m polsh kit``).

.. include:: comparison.rst

On its schematic LSUP_X1 is slower than the LevelUp, by 0.32 ns on D1 and
0.34 ns on D2 at the typical corner, because each pull-down turns on through a
weak start device before the strong one takes over, which keeps the kicks on
the latch nodes small. It draws 22% less energy per cycle, about as much static
current from VDD and less from VDDH, and it takes 93.54 um2 against the
LevelUp's 95.19 um2 bounding box (64.94 um2 at the LevelUp's own placement
pitch). Note that the LevelUp's thick-oxide devices are 0.45 um long, under
the lengths the process specification rates for 3.3 V, so the stress monitor
refuses it and the table gives it no stress figure.
