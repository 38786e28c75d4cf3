DC points at 0.3 V outside tt
=============================

This file is written by ``doc/dc_third_table.py`` from ``make dc-third-corners``. Do not edit it.

The plus and minus 0.4 V points are DAC levels, where a loop with dead integrators still outputs
the right code, so each corner outside tt also gets one 0.3 V point, one polarity a corner.
These runs are too long for CI's time and are made by hand. The table below comes from commit
85e73f0, with integrator1 and ota1 from their extracted layouts and the other blocks on the schematic, in ``build/records/third``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot, 0.3 V
     - ss_cold, -0.3 V
     - ff_cold, 0.3 V
   * - error %
     - at most 2
     - 0.39
     - 0.39
     - 0.00
   * - start-up cycles
     - at most 16
     - 15
     - 13
     - 11
   * - select changes in ph2dac
     - 0
     - 0
     - 0
     - 0
   * - DAC overlaps
     - 0
     - 0
     - 0
     - 0
   * - select margin, ns
     - at least 0.5
     - 2.90
     - 3.38
     - 0.62
   * - decisions outside their window
     - 0
     - 0
     - 0
     - 0
