Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
specification and the plan. They worked concrete cases through it by hand and with ideal-loop Python models of
the plan's own equations, and they simulated no circuit. A second reading of the plan against the
specification added R11 and R12. Each finding below was fixed in the plan, and the last column names the test
or run that covers it in this project. Where that test is not built yet, the row says so, and the open item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Poles at radius 0.4, angle 0.5 rad put the ideal loop's peak quantizer input at -1 dBFS at 1.248 to
       1.251 of full scale, against the 1.25 overload limit. A 1% gain error or 10 mV comparator offsets gave
       overloads.
     - blocker
     - Poles at radius 0.65, angle 0.70 rad (out-of-band gain 1.66), peak 1.17.
     - Model bench: ``stable_overloads`` and ``stable_headroom`` at every corner. The unit test
       ``test_no_overload_at_minus_one_dbfs_with_margin`` holds the ideal loop's peak at 1.174 of full
       scale over 16 phases, and the planted fault ``integration_capacitor_halved`` must fail
       ``stable_overloads``.
   * - R2
     - The ideal loop gives 55.9 to 56.9 dB at -2 dBFS depending on the tone's phase, so the 56 dB row
       passed or failed on the phase with other errors at -66 dBc.
     - blocker
     - SNDR from the noise averaged over four fixed phases, every other error at most -70 dBc together.
     - Model bench: ``sndr_db`` from the noise averaged over four fixed phases, and a loss table at
       ss_hot in the run's ``loss_table.txt``. The loop is chaotic, so the figure scatters by about
       half a decibel between nearly equal circuits (``doc/datasheet.rst``).
   * - R3
     - A differential-difference preamplifier sees 0.4 V on both pairs at the outer threshold, so its trip
       point falls near 0.2 V.
     - blocker
     - Coupling capacitors from the adder, preamplifier gates reset to the crossed ladder taps in phase 2,
       and e = 2.
     - ``quantizer`` bench: every trip point within 10 mV at ss_cold, ss_hot and ff_cold
       (``quantizer_trip`` row).
   * - R4
     - At ss, -40 C and 1.62 V neither a regular NMOS nor PMOS passes 0.8 V, and a regular PMOS pair at
       0.3 V leaves 0.07 V for a cascoded tail.
     - blocker
     - ``switch_boot`` wherever the signal passes, low-threshold transmission gates at vcm, lvt PMOS at
       vrefp, pfet_01v8_lvt input pairs.
     - ``switch`` bench at ss_cold and ss_hot (``switch_tau`` row) and ``ota_op`` at ss_cold
       (``ota_headroom`` rows).
   * - R5
     - The locked configuration is of kind models, with no DRC, LVS or extraction, so the extracted rows
       would be met on the schematic.
     - blocker
     - The drawn integrator 1 gets its layout key and a configuration of kind analog of its own.
     - Integrator 1 and OTA1 are drawn by ``layout/integrator1.tcl`` and ``layout/ota1.tcl``.
       ``signoff/integrator1.toml`` judges their DRC, LVS and extraction, with the planted dropped
       contact that must fail LVS, and ``signoff/modulator.toml`` simulates their extraction in loop1,
       settling and every whole-modulator run.
   * - R6
     - The DAC took the previous code for 1 to 3 ns before the selects settled, and OTA1 slewed the wrong
       way.
     - major
     - ph2dac at 29.5 ns with floating bottom plates until then, break-before-make drivers, bridge delays
       of 0.1 ns, settling timed from ph2dac.
     - Every ``dc`` run prints ``sel_change_in_ph2dac`` and ``dac_overlap`` (``dac_timing`` rows).
   * - R7
     - At plus and minus 0.4 V the loop holds one code, so dead integrators still give 0% error.
     - major
     - DC points at plus and minus 0.3 V, and ``codes_seen`` and ``element_spread`` in the power run.
     - ``dc_third_typical``, ``codes_seen`` and ``element_spread`` rows. The planted fault
       ``outer_tap_to_centre`` wires comparator 4 to the centre taps and fails ``codes_seen`` (4 codes).
       The fault ``integrator2_output_grounded`` does not fail ``dc_third_typical``: a first-order loop
       still averages a DC input exactly (0.0% at tt and +0.3 V), so it stays in as a listed miss.
   * - R8
     - At a fixed bias current gm falls by a third from -40 to 85 C, so 150 MHz at ss_cold gives 24 ns
       settling at ss_hot.
     - major
     - GBW of 150 MHz at ss_hot, phase margin rechecked at ff_cold.
     - ``settling`` at ss_hot and ss_cold, ``loop1`` at every corner.
   * - R9
     - The plan counted eight long runs where CI has about 15, at 8 to 13 minutes each.
     - major
     - At most 10 minutes a long run, and a CPU table by bench.
     - The first ss_cold ``dc`` run was timed, and ``doc/cpu.rst`` keeps the table. A long run still
       takes 8 to 17 minutes with eight at once (R14, R19).
   * - R10
     - The first ph1 edge comes before the first decision, so a pointer released from reset takes
       ptr + count(X), and the bridges' default levels misdrive the cells.
     - major
     - rst_n released after the first latch edge, bridge levels from the corner's vddd.
     - ``dwa`` bench's reset test (``dwa_reset`` row), and the ``dc`` runs' selects after reset.
   * - R11
     - The model takes OTA, comparator, capacitor and switch figures but no loop coefficient, so a swapped
       resonator (zeros at 1 plus and minus 0.114 instead of on the unit circle) drops SNDR to about 49 dB
       while every row passes.
     - major
     - The model must take both integrator gains, the resonator gain and the three adder gains, with their
       signs, from charge-transfer runs on the transistor netlists at each corner.
     - ``modulator/blocks.py`` fits both integrators, each DAC unit, the resonator and the three adder
       gains, with their signs, from an open-loop charge-transfer run on the corner's netlist, and the
       model takes them. ``tests/test_blocks.py`` holds a fit that must see a swapped unit and a halved
       gain.
   * - R12
     - Outside tt, a fault that stops charge reaching both integrators still passes the plus and minus 0.4 V
       points, because the feed-forward path alone holds the right code.
     - major
     - A 0.3 V DC point at every corner, one polarity at each corner outside tt.
     - ``dc_third_typical`` and ``dc_third_typical_negative`` run both polarities at tt in CI.
       ``make dc-third-corners`` runs one point at each other corner outside CI, and
       ``doc/dc_third_corners.rst`` records them. The three runs in CI took its wall time to about two
       hours, so they are a record, and the case stays in ``signoff/pending`` as ``dc_third_corners``.

The reviewers found these parts of the plan sound: the NTF algebra and the adder coefficients, the
resonator's zeros at 0.113 rad, the half-cycle feed-forward's signal transfer, the shared input and DAC
capacitors, kT/C at -78 to -81 dBc, the swings at -1 dBFS (x1 0.38 V and x2 0.46 V differential), the
folding-node pole, the power total, DAC mismatch below -90 dBc with DWA, overload recovery within two cycles,
and the DC test's ideal error below 0.74%.

Review of the first landed circuit
----------------------------------

The whole modulator as first landed was reviewed by a reader who had no part in its design, who read the
cells, benches, configuration and records and ran short decks. Its findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - The settling bench takes its final value at 199.5 ns, inside the phase that it times, so a 10 ns
       time constant is reported as 19 ns. With the phase stretched, ss_hot needs 22.2 ns.
     - blocker
     - Take the final value from a phase 2 stretched until x1 rests, and time from the ph2dac edge.
     - The ``settling`` bench holds the sixteenth phase 2 to 900 ns and takes x1 at 899.5 ns as final. It
       gave 22.1 ns at ss_hot with the OTA as landed, so OTA1 was widened (``doc/failures.rst``). The
       planted fault ``ota1_tail_quarter`` cuts the tail to a quarter and must fail
       ``integrator1_settling``. The step comes after twelve clocked cycles, because from a DC operating
       point the summing nodes sit near 0 V instead of their clocked 0.3 V, and the fourth cycle read 2 ns
       short at ss_hot.
   * - R14
     - Any XSPICE device cuts trtol to 1 for the whole circuit, and with a 0.5 ns step one dc run took
       32 to 47 minutes.
     - major
     - ``set xtrtol=7``, a 1 ns maximum step and bypass in the whole-modulator decks, and RC delays in
       place of the delay-cell chains of the clock generator.
     - dc at tt and plus and minus 0.3 V before and after: 0.39% and 0.78% error, start-up 12 and 12 to
       13 cycles, no select change in ph2dac and no DAC overlap. ``doc/failures.rst`` has the runs.
   * - R15
     - Ratios sized on w times l alone put the resonator 10% high and a2/e 2.8% high, which takes the
       overload margin under 5%.
     - major
     - Size every ratio with the kit's formula or build it from one unit.
     - Integrator 1's integration capacitors are four units each, and the resonator and adder branches
       are sized on the kit formula. The ``coefficients`` bench reads every ratio from the corner's
       netlist and the ``coefficient_*`` rows hold each within 0.5% of the plan. Its tests run the first
       sizing, which gives g 10% and a2/e 2.8% high. On integrator 1's extraction g was first 1.7% low,
       from wiring that coupled the top plates onto the resonator's bottom plate. With that wire drawn
       away and shielded, g is 0.08% low (``doc/failures.rst``).
   * - R16
     - The select-timing rows are read at plus and minus 0.4 V, where the code hardly moves.
     - major
     - Select timing from the plus and minus 0.3 V runs and the -1 dBFS run.
     - The ``dac_select_margin`` rows print the least time from a select's last change to ph2dac at
       every corner at plus and minus 0.4 V and at tt at plus and minus 0.3 V, and the
       ``*_third`` and ``*_sine`` rows judge select changes, margin and overlaps in the plus and minus
       0.3 V runs and the -1 dBFS power run. The corners at 0.3 V are a recorded make target
       (R12).
   * - R17
     - ph2dac falls 0.4 ns before ph2 at ss_cold, so the DAC switches' charge reaches the integration
       capacitor.
     - minor
     - ph2dac falls after ph2 and before ph1d rises.
     - ph2dac now ends from a delayed ph2b. The ``clocks`` bench prints both gaps at every corner, and
       the ``ph2dac_after_ph2`` and ``ph2dac_before_ph1d`` rows hold each at 0.2 ns or more.
   * - R18
     - The README, the pending list and the CPU table gave different CI times and a cause that a probe
       contradicted.
     - minor
     - One figure from the run that made it, with the measured cause.
     - ``doc/cpu.rst`` gives the clean-clone run's time and the cause measured on pieces of the dc deck.
   * - R19
     - 14 long runs of 32 to 42 minutes need over four hours on a two-core machine.
     - blocker
     - R14, and a budget of 200 CPU-minutes and 30 minutes on eight cores for ``make check``.
     - The CPU table in ``doc/cpu.rst``: the clean-clone run on commit 3812a97 took 22 minutes and 153
       CPU-minutes.

Review of the model and the drawn integrator
--------------------------------------------

The landing that brought the model, the drawn integrator 1 and the DWA's flow was reviewed in the same
way, with short runs in a separate clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - The block runs wire the loop by hand, so a crossed resonator at the top level (48.6 dB in the
       model) still reads 57 dB and passes every row.
     - blocker
     - One loop-filter cell for the modulator and the block runs, and the loop's coefficients read back
       from the whole modulator's power run.
     - ``cells/loop_filter.spice`` is instantiated by ``cells/modulator.spice`` and by the model's
       loop run (``benches/model_loop.sp``), which also takes the real quantizer. The power bench fits
       g, integrator 2's gain, a1 and a2 on the whole modulator's waveforms, and the ``readback_*`` rows
       hold them against its own block run at tt (``tests/test_readback.py``). The fault
       ``integrator2_output_grounded`` grounds x2 at the loop filter's ports and must fail
       ``readback_integrator2_gain``, and ``resonator_crossed`` crosses x2 inside the cell and must fail
       ``sndr_slow_hot``.
   * - R21
     - The resonator and the DAC unit weights rest on a 16-cycle fit, and the 40 samples' g scatters from
       0.0042 to 0.0151.
     - major
     - A stimulus designed for the coefficients, and a standard error printed for every one.
     - The stimulus is searched for the least standard error of integrator 1's coefficients
       (``blocks.stimulus``, a short search from each of the best 16 random starts, then a long one
       from the best), so that at 1 mV of residual, the bound of the residual's row, every standard
       error is inside its bound (``tests/test_blocks.py``). Every fit prints its standard errors, pole
       and residual, and the
       ``block_fit_*`` rows bound them at every corner and in the 40 samples, where a sample out of
       bounds counts as a miss. The misses of the clean-clone run of 1367366 were a real integrator 1
       defect, an input switch left partly off (``doc/failures.rst``). In the clean-clone run of d9f0f46
       every one of the 40 samples at ss_cold passes, at 55.7 to 57.3 dB.
   * - R22
     - The adder's phase-2 reset leaves 5.7 mV rms at ss_cold, up to 30 mV in mismatch samples, and the
       model leaves it out.
     - major
     - Mend the reset at its cause.
     - The output short is two bootstrapped switches. The ``adder_reset_residue`` rows hold the residue
       at 1 mV or less at every corner and in the 40 samples at ss_cold (``doc/failures.rst``), and the
       model carries what is left as ``adder.reset_carry`` (``tests/test_blocks.py``).
   * - R23
     - The drawn DAC units' bottom-plate wiring adds 12.2 to 15.7 fF, a 1.3% systematic spread.
     - minor
     - Route every unit's bottom-plate stub alike and shield it, with a row on the units' spread.
     - The ``dac_unit_spread`` row holds the units' extracted spread at 0.2%. It reads 1.308% and stands
       in ``signoff/pending``: a drawing with every bottom plate shielded met it at 0.0595% (7da8048)
       but unbalanced x1's wiring, which stretched start-up at ff_cold (``doc/failures.rst``).
   * - R24
     - ph2d falls 65 ps after ph2 at ff_cold, so the top-plate switch's charge is not independent of
       the signal.
     - minor
     - A bottom-plate delay of at least 0.2 ns at every corner, printed by the clocks bench.
     - ph1d and ph2d are taken from ph1 and ph2 through a capacitor-loaded inverter pair, and the
       ``bottom_plate_advance`` row holds the lesser advance at 0.2 ns at every corner.
   * - R25
     - Pending reasons quote runs of an older circuit.
     - minor
     - Every pending figure from the latest run of the landed circuit.
     - Each reason in ``signoff/pending`` names the run that gave its figure: the clean-clone run for a
       row in CI, and the recorded make target for the 0.3 V points outside it.

Review of the change for the loop as wired and the drawn core
-------------------------------------------------------------

The plan's change after R20 to R25 was read the same way before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R26
     - With the resonator wired inside one loop-filter cell, a crossed x2 reaches the block runs too, so
       the read-back agrees with it.
     - major
     - That fault targets ``sndr_slow_hot``, and the read-back takes slips on the cell's ports.
     - ``resonator_crossed`` gave 48.7 dB on ``sndr_slow_hot`` at ss_hot (signoff sim, model, on a copy
       with the patch). ``integrator2_output_grounded`` is aimed at ``readback_integrator2_gain``. In the
       CI run of commit b31b58c the faults check passed all seven planted faults of the modulator, these
       two among them, each failing its row.
   * - R27
     - A fit that exits on a bound turns a caught fault into an error and voids the yield row.
     - major
     - Every bound is a printed figure with its own row, and a sample out of bounds prints
       mismatch_pass = 0.
     - The model bench never exits on a fit figure; it reads the bounds from the mismatch rows
       (``tests/test_modelbench.py``).
   * - R28
     - A 3% bound on g from today's stimulus would cost more model time than CI has.
     - major
     - 10% on g and 1% on every gain, from a designed stimulus, with the model runs held to 149
       CPU-minutes.
     - The ``block_fit_*`` rows use those bounds, and the fit takes 14 cycles after a 2-cycle start. In
       the clean-clone run of d9f0f46 the 44 model runs took 96.6 CPU-minutes (``doc/cpu.rst``), and
       the largest standard errors were 0.06% on a gain and 0.68% on g.
   * - R29
     - A settling bench with bench gates drops the DAC drivers' 0.4 ns.
     - medium
     - The clocks bench measures the drivers, and the drawn-block settling deck delays its gates by that.
     - The clocks bench drives the DAC drivers into integrator 1's switch gates and prints their delay
       from ph2dac and their edges: 0.48 and 0.39 ns (NMOS and PMOS gates) at ss_hot and 0.56 and 0.46
       ns at ss_cold, with edges of 0.10 to 0.12 ns (signoff sim, clocks). ``benches/settling_drawn.sp``
       delays its gates by the larger of the two corners at both, and gave 20.65 ns at ss_hot with the
       schematic bias, against 20.84 ns for the real chain in ``benches/settling.sp``.
   * - R30
     - Zero overloads in every sample passes or fails on the seed.
     - medium
     - The share of overload-free samples held at 0.95, each sample's margin printed, and about 4 mV of
       comparator offset sigma at ss_cold.
     - The model prints ``overload_margin_mv`` and ``overload_free``, the ``overload_free_share`` row holds
       the share, and the comparator's offset sigma at ss_cold is 3.3 mV alone and 4.1 mV with the
       ladder over 40 seeds (scratch deck of the comparator and ladder cells).
   * - R31
     - Read-back bands from each run's own standard error widen exactly when a column dies.
     - medium
     - Fixed bands of 3% on integrator 2's gain, a1 and a2, and 50% on g.
     - The ``readback_*`` rows use those fixed bands.

Findings from the block work, not acted on yet
----------------------------------------------

These were found while the comparator, the clock generator and the bootstrapped switch were reworked
for the loop as wired, and while the analog core was drawn, in scratch runs of those blocks. No row or
test covers them yet.

- A 1 um xmgate would bring the drawn bootstrapped switch inside switch_tau (1.34 ns against 1.84 ns at
  ss_cold), but at turn-off in mismatch sample 16 it held top on boot and left top at 1.07 V through
  phase 2 (``doc/failures.rst``, "Input switch of integrator 1 partly off at ss_cold"). It was dropped,
  and ``switch_tau_drawn`` stays in ``signoff/pending`` until a sizing clears both.
- ``benches/loop_adder.sp`` wires the adder's devices around the OTA by hand, to break the loop at the
  OTA's gates, and holds each bootstrapped switch's boot voltage with a source of 0.89 vdd, the ratio of
  the earlier, smaller boot capacitor. Its margins are of that copy, not of ``cells/adder.spice`` as wired.
- ``benches/model_noise.sp`` wires integrator 1's and integrator 2's capacitors and switches around the
  OTA cells by hand. Integrator 1's extraction is flat, so the noise of OTA1's devices cannot be told
  from that of its switches by instance inside it, and the OTA noise figures come from this copy.
- The comparator's wider preamplifier pair loads the adder's outputs with about 190 fF a side, and
  through the shared input it moves the outer trip points by up to 5 mV. The model's comparator run
  drives each comparator on its own, so it does not see that shift; the whole-modulator runs do.
- ph2d's rising edge now comes up to 0.9 ns after ph2, which takes that time from integrator 2's and the
  adder's settling. Only the dc points and the power run at tt have run with it.
- ``benches/loop2.sp`` and ``benches/loop_adder.sp`` keep copies of the capacitors as they were before
  integrator 2 and the adder were drawn (12.25 um units, and 14.1, 9.96, 6.35 and 9.93 um branches), and
  none of the drawn summing nodes' wiring (84 fF on integrator 2's, 139 fF on the adder's). The drawn
  blocks' own rows (``ota2_loop``, ``ota_adder_loop``) put ideal capacitors of the drawn values around
  the extracted OTA instead, and read 15 and 6 degrees lower than the copies at tt, because ideal
  switches drop the lead of the switch resistance.
- Four more benches copy devices of the cells instead of instantiating them. ``benches/loop1.sp`` wires
  integrator 1's capacitors and switches around the extracted OTA1 by hand, to break the loop at OTA1's
  gates, so ``ota1_gain`` and ``ota1_phase_margin`` judge that copy, whose sizes follow
  ``cells/integrator1.spice`` only by hand. ``benches/ota_op.sp`` takes OTA1's device sizes again as Vdsat
  replicas, ``benches/switch.sp`` builds each switch kind from its own devices, and
  ``benches/quantizer.sp`` biases the quantizer from its own diodes in place of the bias cell.
- On their extractions, integrator 2 settles to 0.5% in 18.0 ns of its 23.1 ns phase and the adder in
  18.5 of 23.3 ns at ss_hot, against 9.5 and 8.6 ns on the schematics at tt, because the drawn summing
  nodes carry far more wiring than their 5 and 8 fF estimates (scratch step decks of each block). The
  adder draws 0.85 mW at ff_cold, over its 0.8 mW share of the power plan, and the bias 0.50 to 0.67
  mW against its 0.2 mW share; the analog power row (6 mW) is met at tt with 3.6 mW.
