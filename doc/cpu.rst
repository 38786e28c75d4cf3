CPU time by bench
=================

The table below comes from the clean-clone run of ``.ci/run`` on commit 04aaa5b, with an empty HOME on
the 8-core development machine, and was printed by ``python3 doc/cpu_table.py
build/signoff/modulator/spec``. A deck's run is one ngspice or Icarus process on one thread, so its CPU
time is the span of the files in its run folder. The model, dc and power commands run several
simulations, some side by side, and print their own CPU time with their simulations'
(``modulator/simlog.py``), which the table takes. In that run every long run simulated the whole analog
core from its extraction (OTA1, integrator 1, the bias, OTA2, integrator 2, the adder's OTA and the
adder), and the clocks bench drove the DAC drivers into integrator 1. ``make check`` took 50.0 minutes
(2997 s), the spec check of ``signoff/modulator.toml`` 35 minutes and its faults 10, and the whole of
``.ci/run`` 294 CPU-minutes by ``time``, against a budget of 30 minutes on eight cores and 200
CPU-minutes for ``make check``. The shortfall stands in ``signoff/pending`` as ``ci_time``.

The settling bench runs twelve clocked cycles before the step that it times, so that the loop filter
has reached its clocked operating point, and each of its runs costs about three times the 300 ns run it
replaced. It added 9.6 CPU-minutes to the spec check (14.4 against 4.8 in the clean-clone run of
d58810d), and by the same ratio an estimated 10 more in its reruns in the planted fault
``ota1_tail_quarter`` and in ``signoff/integrator1.toml``, which the table does not count. The run of
d58810d took 41.7 minutes and 268 CPU-minutes for ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Runs
     - CPU-seconds a run
     - CPU-minutes
   * - dc
     - command, 7.25 us transient of the whole modulator, with the model's own block run at the
       specification's DC points
     - 14
     - 426 to 726
     - 136.9
   * - model
     - command, the block runs (loop filter and quantizer, comparators, OTA noise) and the model
     - 44
     - 98 to 136
     - 86.5
   * - settling
     - deck, 900 ns transient of integrator 1 with its loads
     - 2
     - 412 to 451
     - 14.4
   * - power
     - command, 4 us transient of the whole modulator beside its own block run
     - 1
     - 381
     - 6.4
   * - clocks
     - deck, 160 ns transient of the clock generator, and of the DAC drivers into integrator 1
     - 4
     - 60 to 79
     - 4.5
   * - quantizer
     - deck, 12.9 us transient of the quantizer alone
     - 4
     - 59 to 71
     - 4.4
   * - dwa_flow
     - command, the OpenROAD flow on two threads
     - 1
     - 104
     - 1.7
   * - every other bench
     - decks and Icarus
     - 21
     - under 40
     - 1.6
   * - all
     -
     - 91
     -
     - 256.5

The drawn core adds its extraction to every long run. Magic extracts every finger of a transistor as a
device of its own, so the extracted OTAs held about ten times the schematic's devices, each evaluated at
every time step. ``make extract`` merges the fingers of each transistor into one instance with m
fingers (``modulator/fingers.py``), and the configurations simulate those netlists. The merge changes no
figure: ``ota2_loop`` at tt gave the same gain and phase margin to five digits on both netlists
(signoff sim, ota2_loop, tt). A dc run at tt with the drawn OTA2, integrator 2, adder OTA and adder took
853 CPU-seconds before the merge, its model block run included, and the same transient deck run by hand
on the merged netlists took 448 CPU-seconds alone, with the same codes and mean. Dropping the time
step limit of the dc deck made a run slower, not faster. The clean-clone run of 34d7631, before the
drawn core, took 40.0 minutes of wall time and 258 CPU-minutes by ``time``, so the drawn core came in at
about the same cost.

Run of d9f0f46
--------------

This table comes from the clean-clone run of ``.ci/run`` on commit d9f0f46, with an empty HOME on
the 8-core development machine and nothing else running, and was printed by
``python3 doc/cpu_table.py build/signoff/modulator/spec``. A deck's run is one ngspice or Icarus process
on one thread, so its CPU time is the span of the files in its run folder. The model, dc and power
commands run several simulations, some side by side, and print their own CPU time with their
simulations' (``modulator/simlog.py``), which the table takes. ``make check`` took 53.6 minutes of wall
time, the spec check of ``signoff/modulator.toml`` 44 minutes and its faults 6, and the whole of
``.ci/run`` 348 CPU-minutes by ``time``, against a budget of 30 minutes on eight cores and 200
CPU-minutes for ``make check``. The shortfall stands in ``signoff/pending`` as ``ci_time``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Runs
     - CPU-seconds a run
     - CPU-minutes
   * - dc
     - command, 7.25 us transient of the whole modulator, with the model's own block run at the
       specification's DC points
     - 14 (4 corners and 2 inputs, 4 mismatch samples, plus and minus 0.3 V at tt)
     - 670 to 1083
     - 195.4
   * - model
     - command, the block runs (loop filter and quantizer, comparators, OTA noise) and the model
     - 44 (4 corners, 40 mismatch samples at ss_cold)
     - 105 to 153
     - 96.6
   * - power
     - command, 4 us transient of the whole modulator beside its own block run
     - 1
     - 584
     - 9.7
   * - settling
     - deck, 300 ns transient of integrator 1 with its loads
     - 2
     - 136 to 137
     - 4.5
   * - quantizer
     - deck, 12.9 us transient of the quantizer alone
     - 4
     - 59 to 82
     - 4.5
   * - dwa_flow
     - command, the OpenROAD flow on two threads
     - 1
     - 93
     - 1.5
   * - every other bench
     - decks and Icarus
     - 25
     - under 45
     - 3.3
   * - all
     -
     - 91
     -
     - 315.5

The planted faults of the modulator took 6 minutes and those of integrator 1 a few seconds. Alone on the
machine a dc run took 7.8 to 9.3 CPU-minutes (``make dc-third-corners``, three at once) and a model run
84 CPU-seconds at tt, so eight runs at once slow each run by up to half. The model runs fit 14 cycles
after a 2-cycle start with a designed stimulus (``modulator/blocks.py``); in the clean-clone run of
585a350, with the earlier 16-cycle fit and a random stimulus, they took 157 CPU-minutes and the dc runs 293, with more
load beside them. The project's CI run of commit b31b58c, on its own machine, took 86 minutes in all,
the spec check 70 and the faults 10.

Speed of the machine
--------------------

The clean-clone run of commit 7c3fbfc, which changed only documents after d9f0f46, gave the same results
table, and took 26.8 minutes for ``make check`` and 163 CPU-minutes for the whole of ``.ci/run`` by
``time``, the spec check 20 minutes and the faults 3. Its CPU table read 71.7 CPU-minutes for the 14
dc runs (263 to 386 s a run), 59.2 for the 44 model runs (59 to 158 s), 3.3 for the power run and
142.6 in all. The circuit, benches and runs were the same, so the machine ran about twice as fast: a
2 us piece of ``benches/transistor_sndr.sp`` at tt, run alone, took 131 s of CPU before the run of
d9f0f46 and 74 s after the run of 7c3fbfc. The next clean-clone run, of 1a43187, also changed only
documents, gave the same table again, and took 28.0 minutes for ``make check`` and 176 CPU-minutes for
``.ci/run``, with 88.6 CPU-minutes of dc runs and 53.2 of model runs. The project's CI run of b31b58c,
on its own machine, took 86 minutes. So two runs met both budgets and two did not, and ``ci_time``
stays in ``signoff/pending`` until the budgets hold at the slower speed too.

Where the time goes
-------------------

The cost was measured on 1 us pieces of the dc deck at tt and +0.3 V, as plain ngspice runs outside the
project. The seconds depend on the load, so the table gives the solver's own counts.

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points
     - Newton iterations
   * - as first landed: trtol cut to 1 by the XSPICE devices, 0.5 ns maximum step
     - 11653
     - 48878
   * - ``set xtrtol=7``, 1 ns maximum step
     - 3155
     - 18737
   * - the same with bypass and a 2 ns step
     - 2892
     - 18444
   * - the ten delay cells of ph2dac replaced by one RC stage
     - 2474
     - 14870
   * - the non-overlap delay an RC stage too, 1 ns step, 1 ns logic delay (as built)
     - 2695
     - 13941

Every iteration evaluates about 900 transistors, about 40% of them in kit standard cells, which the kit
netlists finger by finger. The digital edges set the number of iterations: the clock generator, the DWA
and the DAC drivers alone, with ideal loads, took as many iterations as the whole modulator. Each stage
of a delay-cell chain added a burst of short steps at every clock edge, and the ph2dac chain alone was
27% of those iterations. Bypass saved 13% of a whole run at tt with four runs at once. The settings that
were tried and left out are in ``doc/failures.rst`` (reltol at 2e-3 delayed comparator decisions, and a
step longer than the logic's delay let the co-simulated DWA run ahead). Gear integration took 51% more
iterations, and trtol at 10 or a 2 ns step saved 3% to 5% of them.

A whole dc run takes 8 to 11 minutes with eight runs at once, about 13,900 iterations a microsecond,
which is still above the plan's 7 minutes. CI holds 15 long runs, so on eight cores it needs two waves
of them. On a machine with two cores ``make check`` would take about 77 minutes, if its runs took as long
as they did here.

Cost of the extracted integrator
--------------------------------

Every whole-modulator run now simulates integrator 1 and OTA1 from their extraction. Magic lists every
finger as a device (OTA1 alone goes from 14 devices to 160) and adds about 1,450 wiring capacitors.
The cost was measured on 1 us pieces of the dc deck at tt and +0.3 V, three runs at once, as plain
ngspice runs of the decks that signoff wrote (commit c0191ee with the bias of cd0693d).

.. list-table::
   :header-rows: 1

   * - Integrator 1 and OTA1
     - Accepted time points
     - Newton iterations
     - Seconds of analysis
   * - schematic
     - 2413
     - 14365
     - 135
   * - extraction without its wiring capacitors
     - 2417
     - 14682
     - 153
   * - extraction
     - 2621
     - 15980
     - 175
   * - extraction, ``set xtrtol=10``
     - 2301
     - 14407
     - 150

So the extraction costs about 30%, half of it in the extra devices and half in the capacitors, which
also add time points. ``xtrtol=10`` took 10% fewer iterations on the piece, with CI running beside it,
but it is not used, because its whole-run figures have not been compared with those of the default.
A looser charge tolerance (``chgtol=1e-13``) was faster still and broke the loop (``doc/failures.rst``).

Run with the extracted integrator
---------------------------------

The clean-clone run of commit 8c8977e was the first with integrator 1 and OTA1 simulated from their
extraction. Its spec check stopped on an error in the coefficients bench (``doc/failures.rst``), after
every run below had finished, and one or two other ngspice runs shared the machine for most of it.
``python3 doc/cpu_table.py build/signoff/modulator/spec`` on that run printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - CPU-minutes
   * - dc
     - 14
     - 757 to 1351
     - 242.7
   * - settling
     - 2
     - 338 to 351
     - 11.5
   * - power
     - 1
     - 506
     - 8.4
   * - quantizer
     - 4
     - 105 to 121
     - 7.3
   * - every other bench
     - 28
     - under 90
     - 5.4
   * - all
     - 49
     -
     - 275.3

The spec check took 46 minutes of wall time, and the faults and the integrator 1 configuration come on
top of it, so ``make check`` is now past both its budgets. The shortfall stands in ``signoff/pending``
as ``ci_time`` with the attempts made so far.

Run with the model and the flow
-------------------------------

The clean-clone run of commit 8ae49bb added the model bench (four corners and 40 mismatch samples at
ss_cold, each with its own transistor block runs), the model's agreement in every dc run at a corner,
and the DWA's OpenROAD flow. ``make check`` took 79.6 minutes of wall time and 455 CPU-minutes by
``time``, the spec check 60 minutes and the faults 15. ``python3 doc/cpu_table.py
build/signoff/modulator/spec`` on that run printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - CPU-minutes
   * - dc
     - 14
     - 876 to 1349
     - 242.8
   * - model
     - 44
     - 124 to 249
     - 148.5
   * - settling
     - 2
     - 325 to 328
     - 10.9
   * - power
     - 1
     - 473
     - 7.9
   * - quantizer
     - 4
     - 103 to 129
     - 7.7
   * - dwa_flow
     - 1
     - 154
     - 2.6
   * - every other bench
     - 25
     - under 95
     - 5.4
   * - all
     - 91
     -
     - 425.8

A model run is mostly its open-loop charge-transfer run of the loop filter: the kit takes 21 to 24 s to
expand the models of its devices, and every cycle then costs about 4 s at a 1 ns step. Alone on the
machine a run took 104 to 122 CPU-seconds, and a mismatch sample, with ten more cycles of warm-up, about
150. The Python model itself takes under 3 CPU-seconds. A model run uses a second core for its
comparator and noise runs, so its span above undercounts its CPU time a little, and the flow runs on
two threads. The model runs come first in the queue, because the specification's rows come first, so the
long dc runs start about 28 minutes into the spec check. Against 200 CPU-minutes and 30 minutes, the
shortfall stands in ``signoff/pending`` as ``ci_time``.

Clock generator in transistors
------------------------------

The kit netlists every finger of a standard cell as its own device, so the clock generator holds 212 of
the modulator's 1,070 transistors. We tried it with each gate written as one NMOS and one PMOS instance
a position, the fingers in ``nf`` and the kit cells' widths, so that the phases keep their timing. On a
1.5 us piece of the dc deck at tt and +0.3 V (plain ngspice on the deck that signoff wrote at commit
ecc6504, both runs at once, the probe without junction areas) the kit cells took 23,674 Newton
iterations, 3,916 accepted points and 130 s of analysis, and the transistors 25,560, 4,114 and 124 s. An
iteration was 11% cheaper, but the edges moved and the run took more steps. The whole 144-cycle dc run
at tt and +0.3 V with the transistor generator (junction areas included) took 15.8 CPU-minutes against
16.0 for the kit cells, with other runs on the machine, 20,114 data rows against 19,183, and the same
start-up (13 cycles), one code step of the mean away (0.39% against 0.00%), and a select margin of
1.59 ns against 1.56 ns (``signoff sim``, dc, tt, vid=0.3). A saving of 4% at most is not worth a new clock
generator and its checks, so the kit cells stay, and the attempt is counted under ``ci_time``.

Run with the 0.3 V points at every corner
-----------------------------------------

The clean-clone run of commit bc3b708 held three more whole-modulator dc runs, the 0.3 V point at
ss_hot, ss_cold and ff_cold, so 17 in all. It stopped on failed rows (the start-up of OTA1's first bias
branch, ``doc/failures.rst``) after 118 minutes of ``.ci/run``, the spec check 92 minutes of them and the
faults 19. Its run folders, read before the clone was removed, show where the spec check's time went:
the 44 model runs came first and took 2.9 to 5.3 minutes each, eight at once, for the first 28 minutes
(19 of them stopped early on the linear-range guard, so a passing run takes longer); the 17 dc runs then
took 19.8 to 29.9 minutes each, eight at once, in three waves, and the last of them ended at 92
minutes. In scratch runs with three to six other runs beside it, a dc run at ss_cold took about 23
CPU-minutes, so eight at once slow each run. With 14 dc runs they fit in two waves. The three points outside tt are therefore
a recorded make target again (``make dc-third-corners``, ``doc/dc_third_corners.rst``), and the row
``dc_third_corners`` in ``signoff/pending`` says so.

Run with OTA1's faster bias branch
----------------------------------

The clean-clone run of commit 585a350 held the 14 dc runs again. It took 90.6 minutes from start to end,
the spec check 67 minutes and the faults 16. ``python3 doc/cpu_table.py build/signoff/modulator/spec``
on that run printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - CPU-minutes
   * - dc
     - 14
     - 974 to 1664
     - 293.3
   * - model
     - 44
     - 150 to 277
     - 156.8
   * - settling
     - 2
     - 344 to 363
     - 11.8
   * - power
     - 1
     - 576
     - 9.6
   * - quantizer
     - 4
     - 100 to 161
     - 8.6
   * - every other bench
     - 26
     - under 160
     - 10.1
   * - all
     - 91
     -
     - 490.2

A dc run's span includes the model's own block run at the points where the agreement is judged. The
shortfall against 200 CPU-minutes and 30 minutes stands in ``signoff/pending`` as ``ci_time``.
