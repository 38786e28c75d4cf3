CPU time by bench
=================

Each run is one ngspice process on one thread. The times below are wall-clock times of single runs on the 8-core development machine with other runs
beside them, taken from the run folders' file times: ``signoff sim`` runs for the short benches, and
the clean-clone ``signoff run`` for dc and power. A whole signoff run spreads its runs over every core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Runs in a signoff run
     - Time a run
   * - switch
     - deck, 30 ns transient
     - 2 (ss_cold, ss_hot)
     - 3 to 4 s
   * - loop1, loop2, loop_adder
     - deck, operating point and AC
     - 4 each
     - 4 to 8 s
   * - ota_op
     - deck, operating point
     - 1
     - 2 s
   * - clocks
     - deck, 200 ns transient
     - 4
     - 48 to 52 s
   * - quantizer
     - deck, 12.9 us transient of the quantizer alone
     - 4
     - 90 to 99 s
   * - settling
     - deck, 200 ns transient of integrator 1 with its loads
     - 2 (ss_hot, ss_cold)
     - 102 to 124 s
   * - dwa_cosim
     - deck, 1 us transient of the clocks, the DWA through d_cosim and the drivers
     - 1
     - 132 s
   * - dc
     - command, 7.25 us transient of the whole modulator
     - 14 (4 corners and 2 inputs, 4 mismatch samples, plus and minus 0.3 V at tt)
     - 32 to 42 min, eight at once
   * - power
     - deck, 4 us transient of the whole modulator
     - 1
     - 21 min
   * - dwa
     - command, Icarus
     - 1
     - under 1 s

The plan allowed 10 minutes for one whole-modulator run of 144 cycles, and the dc run misses that by a
factor of three to four. With 14 dc runs, CI needs two waves of them on 8 cores, about 80 minutes in all,
against the specification's aim of 30. A 500 ns piece of the dc deck at tt (plain ngspice) spent 140 s in
the transient with 4075 accepted time points, against 64 s and 1620 points for the same circuit with the
DWA and its bridges replaced by wires. Each XSPICE event at a clock or comparator edge makes ngspice take
many short steps, so the co-simulated DWA, which the specification asks for in every transistor run,
costs more than half of the run. KLU instead of the default solver saved about a quarter. The first
generator of clock phases held 790 of the modulator's transistors in kit cells sized for 0.5 pF, and
cutting it to 300 devices sized for the real 0.16 pF was the other saving. The runs before these changes
were stopped by signoff's 30-minute limit.
