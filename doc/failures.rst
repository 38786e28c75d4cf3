Design failures
===============

Each entry gives the symptom, its cause, the fix and the run that showed it. Runs named ``signoff sim``
are ``signoff sim signoff/modulator.toml BENCH --corner CORNER`` on the schematic; runs named scratch were
plain ngspice decks outside the project.

Switches
--------

PMOS switch to vrefp too slow at ss_cold
   The ``switch`` bench gave a time constant of 2.8 ns for a regular pfet_01v8 of 2 um on 0.25 pF at
   ss_cold (signoff sim, switch, ss_cold), against 1.7 ns. The PMOS sees only 1.2 V of gate drive and has a
   threshold near 1 V there. Fix: pfet_01v8_lvt, 4 um by 0.35 um, 1.19 ns worst of all kinds.

Low-threshold NMOS at vcm too slow at ss_cold
   A single nfet_01v8_lvt of 1 um at 0.85 V gave 9.6 ns (same run). Body effect lifts its threshold close to
   the 0.77 V of gate drive. Fix: a transmission gate of lvt devices, 3 um each, 1.2 ns.

Bootstrapped switch below the minimum width
   ngspice stopped with "could not find a valid modelname" in loop2 (signoff sim, loop2, tt). The switch's
   input device was sized half the main switch, which fell under the 0.42 um minimum for the small
   resonator and x2 switches. Fix: the input device never goes below 0.42 um.

OTAs
----

DC gain 52 dB at tt and ss_hot
   The first folded cascode (input pair at L = 0.35 um, lvt PMOS cascodes at 0.5 um) had too little output
   resistance (scratch ngspice, loop1 deck). Fix: input pair at 0.5 um and PMOS cascodes at 1 um, 62 dB.

GBW 106 MHz at ss_hot with 1.2 pF
   A 200 uA tail was too little once gm fell at 85 C (scratch, loop1). Fix: 320 uA tail and 100 uA output
   branches, 164 MHz.

Hold-phase margin 40 degrees at ff_cold
   NMOS cascodes at L = 1 um put about 450 fF on the folding node (scratch, loop1 hold phase). Fix: 0.5 um
   by 40 um, which gives 49 to 68 degrees over the corners, with DC gain 58.5 dB.

Output common-mode error
   The CMFB-steered sinks at L = 1 um needed cmfb 34 mV above nbias, and that difference appeared as
   output common-mode error (scratch, loop1). Fix: widen them from 26 to 36 um, leaving 1 to 19 mV.

Adder hold-phase tail after the CMFB banks grew
   With 150 fF CMFB banks and 1 um transmission gates, the adder at half the integrator's current took
   19.2 ns to settle to 0.5% at ss_hot (scratch, adder step deck). The tail came through the CMFB switches.
   Fix: CMFB switches three times wider, and the adder OTA at 5/8 of the integrator's current, 17.6 ns and
   0.66 mW.

Common-mode loops never settled in the assembled loop filter
   Integrators and adder together, with the real bias cell, had every output common mode fall from the
   rail to about 0.12 V and stay there (scratch, integrators and adder with ideal phases, tt). The CMFB
   banks refreshed against the shared nbias and kicked it by about 0.1 V a phase while the loops started,
   which moved 80% of every folding sink's current, more than the CMFB can steer. With ideal bias
   voltages the same circuit settled. Fix: each CMFB refreshes against its own copy of nbias on its own
   10 uA, and the banks grew from 60 to 150 fF against the 100 fF sense capacitors, so the common modes
   settle within about 8 cycles to 0.81 to 0.83 V.

Integrator outputs inverted
   x1 fell by 0.1 V a cycle for a +0.1 V input with DAC code 0 (scratch, same deck). Each side's charge
   goes to the OTA output that feeds back to that side's summing node, so the side's output had been
   taken from the wrong OTA pin. Fix: the OTA outputs are crossed in both integrators. x1 then rose by
   0.1010 V a cycle, x2 integrated x1, and the adder matched (a1 x1 + a2 x2 + u) / 2 within 1%.

Quantizer
---------

Thresholds shifted in proportion to their size
   With the step placed on the 0.3 V threshold, the preamplifier gates were 12 to 15 mV short at every
   corner (scratch comparator deck). The pair's gate capacitance and the reset PMOS sat on the node that
   stores the threshold. Fix: the pair's gates are equalized in phase 2 and joined to the stored node in
   phase 1 through low-threshold switches, which leaves 1.9 to 3.5 mV.

Reset switches dead over the tap range at ss_cold
   A low-threshold NMOS of 0.42 um passing 0.95 V measured 16 Mohm, and a low-threshold PMOS with its
   well at vdda passing 0.65 V measured 0.93 Mohm (scratch switch deck, ss_cold). Fix: low-threshold
   transmission gates with each PMOS well tied to its own tap, about 18 kohm um at worst.

Hysteresis of 6 to 7 mV
   Comparator 1 tripped at 0 mV going up and -7 mV going down at tt (scratch quantizer deck). The NAND SR
   latch loaded the StrongARM outputs unequally, depending on its state. Fix: inverter buffers and a NOR
   latch, which left 1 to 3 mV and no hysteresis.

Clocks and logic
----------------

Weak phase edges at ss_cold
   The ph1 and ph2 rising edges took 0.425 ns at ss_cold with an inv_16 (signoff sim, clocks, ss_cold).
   Fix in the first generator: two clkinv_16 in parallel, 0.29 ns.

Non-overlap at ff_cold
   The first generator gave 0.534 ns at ff_cold. Fix: more delay cells in the non-overlap chain.

Whole-modulator run over 30 minutes
   The first dc run at tt and ss_cold was stopped by signoff's 30-minute limit (signoff sim, dc, tt and
   ss_cold). The kit netlists every finger of a standard cell as its own device, so the first clock
   generator, with clkinv_16 and inv_16 drivers sized for 0.5 pF, held 790 of the modulator's 1500
   transistors. The real switch load is about 0.16 pF on ph2, found by adding the gate areas of the
   netlist. Fix: inv_12 and inv_4 drivers sized to that load, 300 devices in the generator, the
   non-overlap still 0.53 ns or more at every corner and edges 0.38 ns at tt and 0.61 ns at ss_cold. The
   default reltol of 1e-3 replaced 1e-4 everywhere but the settling deck.

Testbench timing drift in the DWA bench
   dwa_tb reported 2133 failures. Its cycle was 49.5 ns, so the code drifted against the clock. Fix: a
   50 ns cycle (make dwa-bench).

d_cosim silently ran with no ports
   With sim_args naming the image without its .vvp suffix, Icarus could not open it and ngspice only
   warned and ran on (scratch dwa_cosim deck). Fix: the full file name in every deck.

Whole modulator
---------------

Start-up of 40 cycles and a DC error of 4.7%
   The first complete dc runs at tt gave startup_cycles = 40 and error_pct = 3.5% at 0.3 V and 4.7% at
   0.4 V (signoff sim, dc, tt, both inputs); the codes stayed at 0 for the first 28 cycles. After the
   cycle-40 start the mean code was within 0.5% of the input. The bias lines were slow: the bench's 10 uA
   charges about 15 pF of folding-sink gates on nbias, and the 10 uA PMOS branches about 15 pF of source
   and cascode gates on pbias and pcas, so pbias took 30 cycles to come down from the rail. Fix: the
   pbias and pcas branches run at 120 uA, and two start-up kicks (a follower on nbias until it passes
   about 0.5 V, a pull-down on pbias until it is 0.6 V under vdda) are turned off by weak detectors
   once the bias is near its value, at every corner. A 1.1 us run of the dc deck (plain ngspice, tt and
   ss_cold at 0.4 V) then settled every common mode and bias line within 10 mV by cycle 12.

DAC timing counted during the supply ramp
   The same runs counted one select change in ph2dac and six DAC overlaps, all at 76 to 78 ns, while
   the supplies were still ramping and the thresholds taken from the final vdd did not apply. Fix: the
   dc bench judges the DAC timing from 150 ns on, after the supplies and the DWA's reset release, which
   gave 0 and 0 on the same waveforms.
