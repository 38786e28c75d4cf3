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

Bootstrapped switches never turned on after extraction
   With integrator 1 drawn, the settling bench gave 101 to 116 ns at ss_hot because x1 never moved
   (signoff sim, settling, ss_hot, with the layout key, at commit c0191ee). The input
   switches' gates stayed at 0 V while ph1d was high. At turn-on xmctl must pull ctl down to the
   bottom plate against the keeper xmctlh, which is fully on until the gate has risen, and the bottom
   plate climbs by charge sharing as it does so. With the drawn wiring the keeper won the race and held
   the switch off, every cycle. The schematic had won it by a small margin. Fix: the keeper at
   0.5 um instead of 0.15 um, in the cell and in the layout script. The extracted integrator then settled
   in 21.0 ns at ss_hot and 17.0 ns at ss_cold, and the switch bench gave 0.81 and 1.19 ns on the
   schematic. Before finding it, the first integrator was also simulated with initial conditions on
   its outputs, summing nodes and CMFB, which did not help, and with the wiring capacitance removed
   group by group, where only removing nearly all of it let the switches win.

Input switch of integrator 1 partly off at ss_cold
   In the model's block run at ss_cold, mismatch sample 16, the drawn input switch xsinn0 did not turn on
   fully in phase 1. With 0.992 V at its input its gate reached 2.047 V, 1.055 V above the input, against
   1.112 V on its neighbour xsinn1, and its bottom plate settled with a time constant near 20 ns, so 67 mV
   of the previous DAC reference was left 24 ns into the phase (scratch, that sample's loop deck with the
   unit's nets saved). With about 1 V of source-body bias the main switch's threshold is near 0.95 V at
   ss_cold, which left about 0.1 V of overdrive at the top of the input range, and mismatch took it away.
   The boost was the cause. The schematic counted 83 fF against about 10 fF, but the extraction had 14 fF
   of wiring on boot and 8 fF on top, and the gate rose only 0.65 of vdda above the input.

   Fix: the boot capacitor is 12 um square (0.3 pF), and in the drawn cell the devices on boot stand
   together, with boot and top on the two lowest tracks, which cuts the wiring on boot to 6 fF. On the
   extraction in the same sample the gates now sit 1.45 to 1.47 V above a 1.2 V input and 1.47 V above
   1.0 V, against 1.01 to 1.07 V and 1.07 to 1.10 V before (scratch, the same deck with vinn held at 1.0
   and then 1.2 V). Rerun with the devices put back in the old extraction's order, so that each keeps its
   draw, xsinn0's gate sits 1.46 V above 0.993 V and botn0 is within 0.1 mV of vinn 24 ns into the phase.
   The switch bench still gives 1.19 ns at ss_cold and 0.81 ns at ss_hot, set by other switch kinds
   (signoff sim, switch). With the extracted cell cut out of integrator 1 in place of the schematic, the
   same bench gives 1.84 ns at 1.2 V and ss_cold, against 4.8 ns before. Integrator 1's layout passes
   DRC and LVS (signoff run, drc and lvs), and its settling bench gives 20.8 ns at ss_hot (signoff sim,
   settling, ss_hot). The model bench over the mismatch samples was not rerun with this change.

   A 1 um xmgate brought the extracted switch to 1.34 ns but was dropped. At turn-off in the same
   sample it held top on boot while xmoff pulled boot down, ctl stayed under vss, and top sat at 1.07 V
   through phase 2, so in the next phase the gate rose only 1.12 V above the input.

OTAs
----

DC gain 52 dB at tt and ss_hot
   The first folded cascode (input pair at L = 0.35 um, lvt PMOS cascodes at 0.5 um) had too little output
   resistance (scratch ngspice, loop1 deck). Fix: input pair at 0.5 um and PMOS cascodes at 1 um, 62 dB.

GBW 106 MHz at ss_hot with 1.2 pF
   A 200 uA tail was too little once gm fell at 85 C (scratch, loop1). Fix: 320 uA tail and 100 uA output
   branches, 164 MHz.

Cascode headroom set by resistors
   The ota_op bench met 50 mV only at ss_cold, the one corner its rows were judged at. At tt OTA1 had
   42.7 mV, at ff_cold 30.5 mV, and OTA1 at +0.7 V swing -8.8 mV at ss_hot. At the crossings of 85 C
   and 1.62 V with low resistors and capacitors the figures fell to -16.6 to -34.9 mV, and the loop gain
   to 51.8 dB for OTA1 and 48.2 dB for OTA2 (``make crossings`` and signoff sim, ota_op, every corner).
   The bias set the Vds of the sinks and sources as a current times a res_high_po resistor, so the Vds
   followed the resistor corner and the temperature while Vdsat followed the transistors. Fix: ncas and
   pcas each come from a copy of a sink or source held just inside triode, under a cascode diode drawn
   3.7 to 4.7 times denser than the OTA cascodes, and the headroom rows hold at every corner. The figures
   at rest are now 71 to 94 mV at every sign-off corner and crossing, and the least loop gain is 58.5 dB.
   OTA1 at +0.7 V swing still misses at 85 C and 1.62 V (-43.9 mV at ss_hot): its PMOS load and cascode
   need 0.43 V of Vdsat together there and the swing leaves them 0.47 V, so no cascode bias can give
   both 50 mV. That needs OTA1's loads and cascodes resized, and stands in signoff/pending.

OTA1 swing headroom out of reach by resizing OTA1 alone
   Symptom: ota1_swing_headroom -43.9 mV at ss_hot and ss_hot_rc_low, -74.6 mV at ff_hot_1v62, against
   50; tt 88.3, ss_cold 68.8, ff_cold 82.4, ss_cold_1v98 74.8, ff_cold_rc_high 81.6 mV (signoff sim,
   ota_op, at the four corners, and on crossings/modulator.toml at the four crossings, at commit
   ecc6504). At ss_hot with outp at 1.15 V and vdda at 1.62 V, the PMOS load (Vdsat 0.253 V) and the lvt
   cascode (0.188 V) share 0.47 V. Cause: the cascode's source sits one Vsg above pcas (0.587 V at
   ss_hot), so its margin at swing is pcas + (Vsg - Vdsat) - outp, and Vsg - Vdsat stays near the lvt
   threshold (0.52 V against 0.55 V at ss_hot) at any size: 0.587 + 0.52 - 1.15 is -44 mV. A wider
   cascode lowers its Vsg and hands the room to the load instead.
   The load's Vdsat is set by pbias (1 uA/um at l = 2 um in cells/bias.spice). Both come from the bias.
   Attempts, each a scratch sweep of ota1's schematic in the ota_op bench's ideal loops:
   1. The PMOS cascodes, W 40 to 1920 um, L 0.35 to 1.5 um, finger widths 0.42 to 20 um: the cascode's
      margin at swing stays between -39 and -167 mV at ss_hot (best -39 mV at 80/1, where the load has
      13 mV and the rest point 32 mV); the margins' sum grows only to 103 mV at 960/1 and 115 mV at
      1920/1 at ss_hot, and to 89 and 101 mV at ff_hot_1v62, under the 100 mV that two 50 mV margins need.
   2. The PMOS loads at L 1 to 8 um on the same pbias: their Vdsat falls only from 0.282 to 0.233 V at
      ss_hot, and the cascode's margin stays at -43 to -45 mV. Without the PMOS cascodes the gain would
      be about gm 2.34 mS times 64 kohm, 44 dB, against 50 dB.
   3. As a bound, the output cascodes' gate 0.2 V above pcas (an ideal source) with the loads' gate from
      a diode at 0.5 uA/um (loads 200 um): 73 mV at ss_hot, 66 mV at ff_hot_1v62, but 50 mV at ss_cold
      and 53 mV at ss_cold_1v98, since a fixed step does not follow the cascode's threshold. pcas cannot
      move for every OTA, because it also sets the tail cascode, whose source device has 95 mV at ss_hot.
   These left the row needing a cascode gate for the output cascodes about 0.15 to 0.2 V above pcas
   that follows the lvt threshold, and a PMOS load gate at about half today's density.
   Fix: OTA1 makes both gates itself, from nbias, and the tail stays on pbias and pcas. Two 3 uA sinks
   at the folding sinks' density feed a load diode and a replica branch. The loads are 200 by 1 um on
   the diode's gate, a quarter of pbias's current per square, so their Vdsat at full swing falls from
   0.253 to 0.144 V at ss_hot. The replica is a load copy 1.5 times as wide as the diode, at the same
   current, so it sits in triode at 0.61 to 0.75 of its Vdsat. An lvt diode about 7 times denser than the
   output cascodes hangs from it and gives their gate. Each load then keeps its triode depth plus the
   diode's step, and the cascode gets the rest of the swing. The cascodes are 160 by 0.5 um (Vdsat
   0.140 V at ss_hot), and both new gates are decoupled to vdda by 15 um MIM capacitors drawn over the
   tail. On the extraction at commit 2662544, ota1_swing_headroom is 90.4 mV at tt, 74.4 at ss_hot, 79.3
   at ss_cold, 86.2 at ff_cold, 78.1 at ss_cold_1v98, 81.3 at ff_hot_1v62, 74.2 at ss_hot_rc_low and 85.4
   at ff_cold_rc_high. The least device at swing is the low side's NMOS cascode at 85 C and 1.62 V and a
   folding sink or the tail source elsewhere, and the PMOS load and cascode keep at least 80.6 and 82.7 mV (signoff sim, ota_op, at the four corners, and on
   crossings/modulator.toml at the four crossings). ota1_headroom at rest is 78.1 to 94.8 mV. In loop1
   the gain falls from 62.2 to 60.2 dB at tt (60.0 dB at ss_hot), and the margins stay at 79.3 to
   93.6 degrees, 80.6 to 85.5 in common mode. Settling is 21.0 ns at ss_hot and 17.0 ns at ss_cold, as
   before. OTA1 draws 1.387 mW at tt with its outputs at vcm, against 1.391 mW before.
   On the way, scratch sweeps of the schematic in the ota_op bench's loops showed two misses. With
   11 uA in each new branch the loads ran at 113 uA, as on pbias, and OTA1 drew 1.43 mW at tt, over its
   1.4 mW. With a replica only 1.15 times as wide as its diode, the replica sat just out of triode at
   l = 1 um, and the loads' margin at swing spread from 76 mV at ss_hot to 132 mV at ff_cold. Hence the
   3 uA branches, the 1.5 ratio and the widths chosen by simulation, because the narrow diode does not
   mirror in its width ratio (a 1/48 diode gives loads of 110 uA at tt from 3 uA).

OTA1's bias branch too slow at start-up
   The clean-clone run of commit bc3b708, the first with OTA1's own bias branch, failed the locked
   start-up row: 19 to 23 cycles at all eight dc points at plus and minus 0.4 V, against 16 (11 to 15
   before). In the same run 19 of the 40 model samples at ss_cold stopped with an OTA output 0.40 to
   0.60 V from vcm in their block run, and the model fault with halved integration capacitors stopped
   the same way at tt instead of failing stable_overloads. Cause: the supplies ramp from zero, and each
   3 uA branch had to bring its gate, 3.4 pF of load gates or 1.4 pF of cascode gates plus a 0.45 pF
   MIM capacitor, to within millivolts of its rest. Near rest the diode's gm at 3 uA gives a time
   constant of about 0.1 us, so the loads and cascodes of OTA1 were still moving, and with them x1's
   common mode, after ten cycles. Fix: the branches run at about 10 uA. The diode and the replica are
   each one load finger, 20 by 1 um, so the loads mirror the diode ten times over with matched finger
   widths (102 uA at tt; the 4.17 um diode of before mirrored 1:37 rather than its 1:48, from its narrow
   width). The load branch sink is 9.1 um (10.7 uA at tt) and the cascode branch 7.25 um (8.7 uA),
   which runs the replica at 0.8 of the diode's current and keeps it in triode. A scratch sweep of
   that width in the ota_op bench's loops at the four corners gave a window of about 7 to 7.7 um: at
   6.5 um the least margin at swing fell to 58 mV at ss_cold, and at 8 um to 61 mV at ss_hot, as the
   replica left triode. OTA1 draws 1.381 mW at tt with its outputs at vcm (scratch operating-point deck),
   under its 1.4 mW. In the clean-clone run of commit 585a350 the start-up took 11 to 15 cycles at the
   eight dc points, every model sample ran, and OTA1 kept 72.7 mV at +0.7 V and 79.3 mV at rest. A first try that scaled every bias device four times over (schematic, signoff sim,
   dc at ss_cold and -0.4 V) started in 13 cycles, and its first four model samples at ss_cold all ran,
   but its loads ran at about 140 uA and OTA1 at 1.53 mW, because the wider diode mirrored closer to its
   width ratio.

Integrator 1 settled in 22.1 ns at ss_hot
   Once the settling bench held the fourth phase 2 until x1 came to rest, it gave 22.1 ns at ss_hot and
   17.4 ns at ss_cold against 22 ns (signoff sim, settling, ss_hot and ss_cold, at commit afc1f42). The old
   bench had taken its final value inside the phase it timed, so it could not report more than about
   19.5 ns. The error fell with a 2.9 ns time constant after the DAC kick, a loop bandwidth of about 55 MHz,
   where the plan asks for a GBW of 150 MHz at ss_hot with a feedback factor near 0.5. Fix: OTA1's tail to
   480 uA, its sinks to 340 uA a side and its input pair to 150 um, which gave 18.4 ns at ss_hot and
   14.6 ns at ss_cold, with 58.9 dB and 100 degrees in loop1 at tt and 92.7 degrees at ff_cold. Scratch
   runs of the settling deck at ss_hot with the tail at 400 uA, and at 480 uA with the old pair, gave
   20.5 ns and 19.4 ns.

Integrator 1 settled in 22.9 ns at ss_hot in clocked operation
   The settling decks started from a DC operating point and timed the fourth cycle, when OTA1's summing
   nodes were still near 0 V. Clocked for twelve cycles first, with exactly 10 uA into ibias, they gave
   22.73 ns at ss_hot and 18.36 ns at ss_cold (signoff sim, settling, at commit 62cd33f), and 22.86 and
   18.47 ns with every block drawn (signoff sim signoff/integrator1.toml, settling). The summing nodes
   sit near 0.3 V in clocked operation, which leaves the 2 um NMOS switches between the units' top
   plates and the summing nodes about 0.6 V of overdrive at ss_hot, against 1 V near 0 V, and their
   resistance in series with the 1 pF of units slowed the error's decay from 2.66 to 2.97 ns. OTA1's
   tail current and gm were no lower there. Scratch runs of the drawn deck's extraction at ss_hot gave
   22.63 ns with the input pair at 0.35 um, 19.48 ns with the summing switches doubled and 18.43 ns
   tripled. Fix: both summing switches at 4 um, which gave 19.15 ns at ss_hot and 16.35 ns at ss_cold
   (signoff sim, settling), 19.29 and 16.46 ns with every block drawn (signoff run
   signoff/integrator1.toml), and a phase margin of at least 83.5 degrees in loop1.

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

Resonator 7% high on the extraction, then 1.7% low
   The coefficients bench gave g = 0.01389 on integrator 1's extraction, 6.9% over the plan, with the
   other ratios within 0.14% (signoff sim, coefficients, at commit 8c8977e). The drawn wiring couples
   about 0.9 fF between the units' top plates and the resonator's bottom plate, against a 13.4 fF
   capacitor. Resizing the capacitor gave -2.5%, -1.7%, +1.6% and +2.4% at 2.35, 2.36, 2.37 and 2.38 um,
   because the coupling jumps between about 0.6 and 0.9 fF as the capacitor's position moves with its
   size. The landed 2.36 um capacitor then gave -1.736% (signoff sim, coefficients, at commit ecc6504):
   its extraction had 1.67 fF between topp and botrp and 1.27 fF between topn and botrn, besides the
   12.6 fF capacitor. The drawn capacitor alone, with its plates brought up to met2, has 0.86 fF. The
   rest came from the routing: each top-plate riser crossed its own side's bottom-plate track and ran
   15 to 21 um beside the bottom-plate riser, and left-edge packing put botrp on the track at 41.0 um and
   botrn at 35.4 um, so the two sides differed. Fix: each capacitor stands at the outer end of its
   bottom plate's track with its top plate rising outside it (the negative one drawn mirrored), botrp
   and botrn share the lowest track, and a vss column runs between the two risers. The couplings fell
   to 1.315/1.229 fF from the move, 1.175/1.166 fF from the shared track and 0.942/0.934 fF from the
   shield, and they now follow the size smoothly (0.968, 0.973, 0.978 fF at 2.41, 2.42, 2.43 um).
   On the kit formula 0.013 of the 1087.7 and 1086.0 fF that integrate needs 13.17 fF of capacitor,
   so it is 2.42 by 2.41 um: g = 0.012989 and 0.013001, -0.083% on the worse side (signoff extract and
   signoff sim, coefficients). signoff run signoff/integrator1.toml passes DRC,
   LVS, pex and the dropped_contact fault, and settling stays 21.0 ns at ss_hot and 17.0 ns at ss_cold.

Coefficients bench refused at every corner
   The clean-clone run of commit 8c8977e stopped the spec check with an error on every coefficient row:
   the command never read the corner's header and printed the same figures at every corner. That is
   true of capacitor ratios, since the kit scales every MIM capacitor alike at a corner. Fix: the bench
   says so in its no_corners reason, and its rows are judged at tt.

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

Looser charge tolerance broke the loop
   To offset the cost of the extracted OTA1, a 1 us piece of the dc deck at tt and +0.3 V was run with
   ``.options chgtol=1e-13`` (scratch ngspice). It took 61 s of analysis against 80 s and 1775 accepted
   points against 2456. The whole 7.25 us run then gave an error of 7.0%, a start-up of 133 cycles, 14
   select changes inside ph2dac and 2 DAC overlaps, against 0.39%, 13, 0 and 0 with the default. The
   charge tolerance sets the local error allowed on every capacitor, and the loop's charges are a few
   femtocoulombs. Rejected.

Whole-modulator run of 47 minutes
   One 144-cycle dc run at tt and 0.3 V took 47 minutes with other runs beside it (signoff sim, dc,
   tt, plus and minus 0.3 V). The cost was measured on 1 us pieces of the same deck (scratch, tt). The
   co-simulation's XSPICE devices cut trtol from 7 to 1 for the whole circuit, and the 0.5 ns maximum
   step did the rest: 11653 time points and 48878 Newton iterations a microsecond, 388 s. Every
   iteration evaluates about 1000 transistors, and the digital edges set the count of iterations: the
   clock generator, the DWA and the DAC drivers alone, with ideal loads, took as many iterations as the
   whole modulator, and the ten delay cells of the ph2dac chain were 27% of them. Fix: ``set xtrtol=7``,
   a 1 ns maximum step, bypass, and the delay chains of the clock generator replaced by one RC stage
   each (kit res_high_po and MIM capacitor between two inverters). A piece then takes 13941 iterations,
   and a whole run 8 to 17 minutes with eight runs at once, as the machine's load goes (the two
   clean-clone runs of ``.ci/run`` on commits 9973330 and 3812a97).
   At tt and plus and minus 0.3 V the error moved from 0.39% to 0.78% (one code in 128), start-up from
   12 cycles at both inputs to 12 and 13, and the DAC timing stayed at 0 and 0.

Co-simulated logic ran ahead of the circuit
   With a 2 ns maximum step, the power run was voided by "Error: time reversal (5.3402e-08->5.336900924e-08)
   in Icarus Shim VPI!" (signoff sim, power, tt), and the same line stood in most scratch dc runs whose
   step exceeded the logic's 0.5 ns delay, always at 53 ns. When the logic's output changes more than its delay before the end of a
   step, d_cosim cuts the step short. ngspice can still reject the shorter step, and Icarus, which has
   run on to its end, cannot go back. Here it happened as q rose with the supply through the bridge
   threshold at 53 ns. Fix: the d_cosim delay is 1 ns, inside the 1.5 ns budget of the logic's path at the
   slow corner, and no deck takes a step longer than that, so a step is never cut for the logic.
   The dc bench fails on the message, as signoff does for a deck.

reltol of 2e-3 delayed comparator decisions
   With reltol at 2e-3 the dc run at tt and +0.3 V counted six select changes in ph2dac, the comparators
   deciding up to 4 ns late (scratch, tt, both inputs). With the default 1e-3 and every other setting
   the same, the decisions all came within 0.5 ns of each other. Fix: reltol stays at 1e-3.

dc bench ran without the DWA
   A dc run started before ``make rtl`` gave figures from a loop whose DWA had no ports. Icarus printed
   "Unable to open input file" and ngspice ran on (signoff sim, dc, tt). Fix: the dc bench and the power
   post-processor fail when the log holds that line, the port-count warning or a time reversal.

Comparator output flips early in phase 2 at ss_cold
   At ss_cold a comparator output changed about 0.3 ns after ph2 rose, long after its decision, in one to
   three cycles of 128 (signoff sim, dc, ss_cold, plus and minus 0.4 V, and scratch runs at +0.3 V). In
   one cycle vp - vn was 0.231 V at the latch edge, the code was +1, and q4 rose at 28.9 ns to give +2.
   On the netlist of commit 3812a97, scratch copies of the dc deck at ss_cold gave one flip in 144 cycles
   at +0.4 V and six at +0.3 V, every one 28.91 to 28.97 ns into its cycle, where ph2 crosses mid-supply
   at 28.44 ns.

   The flips come from the solver, not from the circuit. Each one lies inside a single time step of 0.43
   to 0.46 ns that takes ph2 from about 0.9 V to its top (28.47 to 28.93 ns, for example). Before that
   step the StrongARM latch had regenerated fully, with its outputs within 10 mV of the rails 2.9 ns after
   the latch edge, and the preamplifier outputs favoured the held state by 0.1 to 0.7 V before and after it.
   vddd stayed between 1.6194 and 1.6202 V over the whole run, the SR latch's inputs moved only after the
   StrongARM outputs had swapped, and the join switch was still closed, so neither supply bounce, a weak
   regeneration, the SR latch nor the join switch's late opening is the cause. In one cycle comparators 1,
   2 and 4 flipped in the same step, each against its own preamplifier. Comparator 4 alone, driven by the
   terminal waveforms of a flipping cycle as the whole run recorded them, held its state both with a 10 ps
   step and with steps of about 0.85 ns across the edge (scratch, ss_cold).

   The same deck at +0.3 V was rerun with one setting changed each time (scratch, ss_cold, 144 cycles).

   .. list-table::
      :header-rows: 1

      * - Setting
        - Flips
        - CPU time
      * - as it was (1 ns maximum step, bypass on)
        - 6
        - 12.8 min
      * - bypass off
        - 3
        - 21.5 min
      * - 0.25 ns maximum step
        - 0
        - 17.8 min
      * - chgtol of 1e-16
        - 0
        - 46.4 min

   The latch nodes carry only a few femtocoulombs, under the default charge tolerance of 10 fC, so the
   truncation-error check most likely cannot see a step in which the Newton iteration settles in the
   latch's other state, and the step is kept. The tighter tolerance makes the solver cross the edge in
   steps of 30 to 70 ps, which fits that reading.

   On the current netlist, with integrator 1 extracted, no output changed after its decision: every
   change came 25.95 to 26.27 ns into its cycle (signoff sim, dc, ss_cold, plus and minus 0.4 V, and a
   scratch run at +0.3 V). In the scratch run the longest step during ph2's rise was 0.31 ns, against
   0.43 to 0.46 ns in the flipping cycles. Not fixed in the comparator, because its circuit does not
   flip. The flip can come back whenever a change elsewhere lengthens the steps at the ph2 edge, until
   the whole-modulator decks take a maximum step of 0.25 ns or less. On the current netlist that step
   took 35.5 CPU-minutes against 16.5 for the scratch run at +0.3 V, with the same mean code (0.300 V).
   That doubles the cost of CI's longest runs, so the step stays at 1 ns and the dc bench counts instead
   every comparator output change outside 25 to 27.5 ns of its cycle after reset, as late_decisions,
   with a row at every dc point. On the flipping scratch runs above it counts 6 (as it was), 5 (bypass
   off) and 1 (+0.4 V), and 0 on every run of the current netlist.

Select margin of 0.1 ns at ff_cold
   The clean-clone signoff run gave dac_select_margin 0.10 ns at ff_cold and +0.4 V, in the fourth cycle,
   and 0.42 ns at -0.4 V, against the row's 0.5 ns. No select changed inside ph2dac. The RC delay puts
   ph2dac 1.1 ns after ph2 at ff_cold and 2.3 ns after it at ss_cold, a wider spread than the delay
   chain it replaced, while the selects, behind the logic's fixed 1 ns, arrive 27.2 to 28.0 ns into the
   cycle at every corner. A version that took the RC delay from the clock instead of the non-overlap
   delay moved ph2dac 0.4 ns later at every corner, ss_cold included, and took the non-overlap at ff_cold
   to 0.48 ns (signoff sim, clocks). Not fixed. It stands in signoff/pending.

ph2dac fell before ph2
   The review found ph2dac falling 0.4 ns before ph2 at ss_cold, because both came from the same clock
   edge and ph2 drives the heavier load, so the DAC bottom plates let go while the top plates were still on
   the summing node. Fix: ph2dac now ends from ph2b through a dlygate4sd3, and the clocks bench prints
   both gaps at mid-supply. With a dlygate4sd1 the gap after ph2 was 0.21 ns at ff_cold, and with a
   dlygate4sd2 0.22 ns, both too close to the 0.2 ns row. With the dlygate4sd3 it is 0.39 ns at ff_cold
   and 0.56 to 0.66 ns elsewhere, and ph2dac still falls 0.50 ns (ff_cold) to 1.63 ns (ss_cold) before
   ph1d rises (signoff sim, clocks, every corner).

Bottom-plate advance of 66 ps at ff_cold
   ph2d fell 0.066 ns after ph2 at ff_cold and 0.11 to 0.19 ns after it elsewhere, and ph1d 0.14 ns
   after ph1 at ff_cold and 0.19 ns at tt, against 0.2 ns (signoff sim, clocks, every corner, with the
   bottom_plate_advance figure added). Each delayed phase came through a dlygate4sd1 from the same
   gate as its top-plate phase, so the advance was the difference of two path delays, and the delay
   cell was hardly slower than the inv_2 and inv_12 that drive ph2. Fix: ph1d and ph2d now follow ph1
   and ph2 themselves, through an inv_1 loaded by a 9 fF MIM capacitor and a second inv_1. With 3 fF
   the advance was 0.25 ns at ff_cold (signoff sim, clocks, tt and ff_cold). With 9 fF it is 0.30 ns at
   ff_cold, 0.42 ns at tt and 0.66 to 0.71 ns at ss_hot and ss_cold, and the generator has eight fewer
   transistors. The rising edges move by as much, so ph2d now rises 0.38 ns (ff_cold) to 0.89 ns
   (ss_cold) after ph2, and at ff_cold ph2d falls 0.24 ns before ph1 rises at 10% of vdd, where it
   was 0.48 ns.

Integrator 2 grounded still tracks DC
   The planted fault that ties both x2 nets to vss was meant to fail the 0.3 V row, but the dc run at
   tt and +0.3 V gave an error of 0.0% and a start-up of 16 cycles (signoff sim, dc, tt, vid=0.3, in a
   copy with the patch). Without integrator 2 the loop is first order, integrator 1 and the feed-forward
   path, and a first-order loop still averages to its DC input exactly. Only a loop with both
   integrators dead gives the 12.5% of the review's model. Not fixed: the fault stays in as a listed miss,
   and a row of the model (SNDR or overloads) is the one that can see it.

Testbench timing drift in the DWA bench
   dwa_tb reported 2133 failures. Its cycle was 49.5 ns, so the code drifted against the clock. Fix: a
   50 ns cycle (make dwa-bench).

d_cosim silently ran with no ports
   With sim_args naming the image without its .vvp suffix, Icarus could not open it and ngspice only
   warned and ran on (scratch dwa_cosim deck). Fix: the full file name in every deck.

DWA select path twice the delay that the transistor runs assume
   The first run of the DWA through the stock OpenROAD flow (flow/dwa.sh, sky130hd, ss_n40C_1v60 and
   ff_n40C_1v95 with a 5% derate) gave a routed code-to-select delay of 2.08 ns at the slow corner and a
   setup slack of -1.08 ns against the 1 ns that d_cosim gives the logic in every transistor run. The
   code went through a count of its ones and two mux levels of the rotator, and the resizer could not
   gain more than 0.1 ns on that path. With 27 ns for the decision and 0.4 ns in the drivers, 2.08 ns
   leaves nothing before ph2dac at 29.5 ns, which the transistor runs could not see. Fix: the pointer is
   also held one-hot in a register, and the code itself is rotated by it through one AND-OR level, so
   the count only feeds the pointer. The same flow then gave 0.705 ns, setup slack +0.295 ns, hold slack
   +0.376 ns and no routing or antenna violation (signoff sim, dwa_flow). A valid thermometer code gives
   the same selects as before. A bubbled code now turns on its own ones rotated by the pointer rather
   than as many contiguous elements, and the DWA bench checks that instead.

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

Model and its block runs
------------------------

Rectangular window leaked shaped noise into the band
   On the ideal loop the model's SNDR at -2 dBFS read 53.2 to 57.1 dB over 16 phases of the tone with a
   rectangular window (``python3 -m modulator.model --nominal`` and its tests). The window's sidelobes fall
   at 20 dB a decade while the NTF rises at 40, so noise from above the band leaked in. Fix: a Hann window,
   which reads 56.4 to 57.5 dB on the same phases. The tone then fills its own bin and the two beside it.
   The loss table still prints the rectangular figure as its last line.

Characterisation run out of range in a mismatch sample
   The first model run in a mismatch sample at ss_cold stopped with an OTA output 0.68 V from vcm
   (``signoff sim signoff/modulator.toml model --corner ss_cold --samples 2``). The common modes of both
   integrators spent the first eight cycles between 0.1 and 0.98 V, so the open-loop charge-transfer run
   took garbage into its states and x2 drifted away. The operating point's bleeds hold each CMFB at its
   equilibrium only when its capacitors match. Fix: a mismatch sample waits ten cycles before its fitted
   cycles start. Both samples then ran, with 56.4 and 56.7 dB.

Integrator offsets walked the open-loop states out of range
   In the clean-clone run of commit 8ae49bb, 3 of the 40 mismatch samples at ss_cold stopped with an output
   0.43 to 0.73 V from vcm, and sample 32 gave 52.9 dB from a fit with the resonator at 0.0076. An
   integrator 1 offset of a few millivolts a cycle walks x1, and x2 integrates that, so x2 reached 0.8 to
   1.4 V within the 26 cycles of the run. Fix: the bench takes 0.5 of x1 and 0.1 of x2 off the input, a
   leak that puts the nominal loop's poles at a radius of 0.78, and the input that is fitted includes it,
   read at each stage's sampling instant. The first 12 samples at ss_cold then all ran, at 55.7 to 57.3 dB
   (``signoff sim signoff/modulator.toml model --corner ss_cold --samples 12``).

Yield misses were an input switch, not the fit
   In the clean-clone run of commit 1367366, mismatch samples 9, 16, 25 and 35 at ss_cold missed the
   yield with the four largest integrator 1 fit residuals, 3.1 to 19.3 mV. Refitting their saved loop
   runs with each unit's select of the cycle before as an extra column cut sample 16's residual from
   3.0 to 0.54 mV and sample 9's from 6.9 to 3.6 mV (scratch, the runs' own waveforms), so a unit's charge
   remembered its last DAC reference. Sample 16's loop deck rerun with the unit nets saved showed the cause:
   the drawn input switch of unit 0 on the N side left 67 mV of the last reference on its bottom plate at
   the end of phase 1. That is the failure "Input switch of integrator 1 partly off at ss_cold" above, a
   real defect of integrator 1 rather than a fault of the fit. The same samples rerun on the rebuilt block
   run before the switch was mended printed residuals of 3.3 and 6.9 mV and resonator errors of 66% and
   464%, out of the bounds of their rows, so they now count as misses for that reason (scratch, the model
   bench with each sample's seed).

Block run's operating point at mid-rail
   With the real quantizer in the loop run, the model at ss_cold gave 38.7 dB with a block swing of
   0.79 V (signoff sim, model, ss_cold). The operating point had settled with the clock generator's and
   the DAC drivers' gates near 0.76 V, the bias off and 138 mA from vdda, and the common modes took eight
   cycles to recover. The run of the lumped-load deck at tt in the clean-clone run of 1367366 had the same
   kind of operating point (163 mA from vdda), which is what put that run's block swing at 0.394 V. Holding
   the phases with .ic helped at ss_cold but failed at ff_cold once the clock generator changed, and a logic
   supply ramped from zero left the common modes 0.85 V off at ff_cold. Cause: the loop deck's device
   bypass, under which Newton's method stopped on that solution. Without it the operating point is sound at
   tt, ss_cold and ff_cold with 1.7 to 1.9 mA from vdda (scratch, the loop deck to 2 ns with and without
   bypass).

Resonator error over its bound at ff_cold
   With the fit stimulus designed for the coefficients, g's standard error at ff_cold was 12.3% against 10%
   (signoff sim, model, ff_cold), with 0.92 mV of residual against 0.07 mV at ss_cold. The fitted cycles
   began while the common modes were still settling from a false operating point, 0.85 V off in the first
   cycle with the logic supply ramped and 0.74 V off with the phases held by .ic, both under device
   bypass. Fix: no bypass in the loop deck, as above. ff_cold then gave 0.30% with 0.023 mV of residual
   (signoff sim, model, ff_cold, 16-cycle fit) and 0.43% with 0.020 mV over the 14-cycle fit.

Designed stimulus too weak for 14 fitted cycles
   When the fit was cut from 16 to 14 cycles after a 2-cycle start, the designed stimulus gave a design
   cost of 1152: at 1 mV of residual, the bound of the residual's row, the largest standard error would
   be 1.15 times its bound (``tests/test_blocks.py``,
   ``test_stimulus_bounds_every_error_at_a_millivolt_of_residual``, which commit 0c66a5e had eased to
   0.5 mV). The local search had stayed in the valley of its one best random start: 3,000, 10,000 and
   30,000 steps from it gave 1152, 1149 and 1149, and other search seeds 960 and 1186. Fix: a 1,000-step
   search from each of the 16 best starts, then 3,000 steps from the best of them, which gives 828, so
   the test holds at 1 mV again. In the clean-clone run of d9f0f46 the fits then left 0.012 to 0.048 mV
   of residual, with standard errors of 0.06% at most on a gain and 0.68% on g.

Model fault stopped on the linear-range guard
   In the clean-clone runs of commits bc3b708 and 585a350 the planted fault that halves integrator 1's
   integration capacitors did not fail stable_overloads: its model run at tt stopped on the block run's
   linear-range guard, with an OTA output 0.73 and then 0.53 V from vcm, and signoff takes a command that
   exits non-zero as a run with no value. A scratch copy of the fault before the adder's short was
   widened stayed just inside the guard and gave 3751 overloads. Cause: the bench exited on the guard,
   so whether the fault was seen hung on a few tens of millivolts. Fix: the model bench fits such a run
   all the same, counts a mismatch sample that leaves the range as a miss of the yield, and prints the
   block run's largest excursion as block_swing_v, which the rows block_run_swing and
   block_run_swing_mismatch hold at 0.4 V. The fault at tt then gave 2781 overloads, failing
   stable_overloads, and 0.530 V on block_run_swing (signoff sim, model, tt, on a copy with the fault's
   patch), and the nominal run at ss_cold kept its figures, 57.0 dB at 0.198 V.

Adder reset incomplete at ss_cold
   The charge-transfer run reads the adder's output difference at the end of phase 2, where its outputs are
   shorted, and the next y carries 0.99 of what is left there. At ss_cold the nominal run left 5.8 mV rms,
   and mismatch samples 1 to 4 left 6.8, 19.2, 24.5 and 21.2 mV (signoff sim, model, ss_cold,
   ``--samples 4``, commit ecc6504), against 7 uV at tt. Two causes add up. The lvt short of 2 um sits at the
   0.8 V output common mode, where both of its devices are nearly off at 1.62 V and -40 C, so the difference
   decayed with about 16 ns and was not gone by the end of the phase. And in phase 2 the OTA runs open loop
   with both summing nodes on vcmi, so it drives its offset current into the short. In the samples that
   static part was most of the residue, for example -24 mV in every cycle of sample 3.

   Fix: the short is bootstrapped (switch_boot, 4 um), one switch from each side so that the kick of their
   boot capacitors is common-mode. At ss_cold the residue is now 0.018 mV nominal and 0.04, 0.26, 0.40 and
   0.28 mV in samples 1 to 4 (same run at commit 0fc7e7a), and 0.0016 mV at tt, 0.016 mV at ss_hot and
   0.0015 mV at ff_cold (signoff sim, model, ``--samples 0``). What the samples keep is the offset current's
   static part, a constant that the fit's offset takes. The adder fit's residual at ss_cold fell from 5.7 mV
   to 0.08 mV. Samples 12, 22 and 24, run as scratch copies of the model's loop deck with the sample's seed,
   gave 17.7, 22.3 and 29.8 mV before and 0.22, 0.28 and 0.37 mV after. A first try with 2 um switches
   (scratch, same deck) left 0.76 mV in sample 3, too close to 1 mV, so the width was doubled.

   The 4 um short still left a tail. In the clean-clone run of commit bc3b708, sample 35 of the 21
   mismatch samples at ss_cold that ran kept 2.04 mV and the others 0.05 to 0.35 mV. On the schematic
   with the faster OTA1 bias branch (signoff sim, model, ss_cold, ``--samples 8 --schematic``), sample 7
   kept 1.74 mV, and it was not static: it moved from -0.4 to -3.7 mV from cycle to cycle, and in cycle
   20 the difference was still -4.1 mV at 45 ns and -3.7 mV at 49.5 ns, so the open-loop OTA had not
   come to rest against the short's resistance by the end of the phase. Fix: 8 um switches. The same
   eight samples then kept 0.024 to 0.214 mV and the nominal run 0.018 mV (same run with the 8 um short),
   and loop_adder's margins stay at 85.4 to 103.1 degrees, 77.6 to 80.3 in common mode (signoff sim,
   loop_adder, at the four corners). In the clean-clone run of commit 585a350 the 40 samples at ss_cold
   kept 0.31 mV at most.

Integrator poles above 1
   Before the bench's leak, the fits gave integrator 1 a pole of 1.0004 to 1.0042 and integrator 2 one of
   0.9986 to 1.0044 over the four corners (``signoff sim signoff/modulator.toml model --samples 0``),
   several standard errors above 1 in some corners, where a leaky integrator gives a pole below 1. With the
   leak the states stay small, and at ss_cold the poles read 0.9984 and 0.9987 (the 12-sample run above),
   so the drift of the open-loop states had biased them. The other corners were not rerun before this note.

Mismatch samples with poor integrator 1 fits
   In the clean-clone run of commit 0e6def6, mismatch sample 33 at ss_cold gave 50.3 dB: its integrator 1
   fit left 4.3 mV rms against about 0.8 mV in the other samples, with the resonator at 0.038 and the pole
   at 0.969. Every output stayed within 0.31 V of its common mode, so the states did not leave the range
   that the fit assumes. Something in that sample's integrator 1 does not transfer charge linearly, or the
   fit cannot separate its terms. The cause is not found. The other 39 samples of that run gave 53 dB or
   more, so the yield row is met.

   In the clean-clone run of commit 585a350 four samples missed 53 dB: 9, 16, 25 and 35 at 40.2, 50.6,
   50.7 and 51.8 dB, so the yield row read 36 of 40, under its 38. They are the four samples with the
   largest integrator 1 fit residual, 19.3, 3.1, 4.7 and 3.9 mV rms, against 0.7 mV in the nominal run
   and 0.7 to 2.7 mV in the other 36, and their fits give poles of 0.979 to 1.024 and resonators of
   -0.005 to 0.110 against 0.013. Only sample 9 took its states far (x2 to 0.59 V differential); the
   others stayed as small as the rest. Sample 16, rerun from that run's own netlist with OTA1's earlier
   3 uA bias branch widths on the same draws (the model bench by hand, one sample), gave 50.7 dB and a
   4.1 mV residual, against 50.6 dB and 3.1 mV as built, so the misses do not come from the new branch.
   The samples are not comparable with those of earlier runs, since every added device moves the draws.
   Whether the fit or integrator 1 is at fault is still not found. The row stands in
   ``signoff/pending``, and the fit is to be rebuilt with a stimulus designed for its coefficients and
   a standard error for each (design review, R21).

Drawn analog core
-----------------

Bias mirrors re-fingered into another model bin
   A first drawing of the bias split every mirror device into 2 um fingers, so that the devices of a
   mirror could be interleaved. nbias then settled 14 mV and pbias 35 mV higher, loop2 found no unity
   crossing because both outputs sat near 0.12 V with the common-mode sinks off (signoff sim, loop2,
   tt), and a whole-modulator run at ss_hot and +0.3 V never started (startup_cycles 144, signoff sim,
   dc, ss_hot). The kit's transistor models are binned by finger width, and for l = 2 um the bins break
   at 2, 3, 5 and 7 um, so 2 um fingers took other parameters than the committed 10 to 24 um ones.
   Fix: the bias is drawn at its committed finger widths, and a device is split only where each finger
   stays in its bin.

Adder OTA's fingers off the grid
   62.5 um in 8 fingers gives 7.8125 um fingers, which are off the 5 nm grid. A first drawing used 20
   and 10 fingers (3.125 and 6.25 um), which puts the input pair and the loads in other model bins than
   the schematic. Fix: the input pair and the loads are 62.4 um in 8 fingers of 7.8 um, 0.16% narrower.

Shorted ports in the bias's first drawing
   The first run of signoff/bias.toml found ibias shorted to nbias, 40 met1 spacing notches and four
   met1 minimum-area errors. The two resistor stubs rose at the same x, the jogs were narrower than
   their via pads, and the unused gate contacts of the 0.15 um devices were too small. Fix: the nbias
   stub moved over, the jogs take the full pad height, and those contacts were enlarged.

Integrator 2's gain 0.43% low on its first extraction
   The first drawing gave 0.9957 (signoff extract on a scratch configuration, then the coefficients
   bench's reading of that netlist). The positive side had 1.1 fF more wiring between sump and x2p than
   between its sampling plates, the negative side 0.3 fF more, because in every channel the positive
   net's track lay below the negative one's, so the two halves reached their tracks differently.
   Mirroring the right-half units and swapping track pairs on alternate rows made the sides equal but
   left the integration units 2.6 fF short of the sampling units (+0.82%). Fix: every net has a spine
   on both sides of the array and the two sides share each channel track, which gives 1.00089 on both
   sides with identical units.

Adder coefficients up to 1.5% off on its first extraction
   The first drawing gave a1/e -0.47%, a2/e +0.43% and 1/e +1.5%, with the sides 0.35 to 0.4% apart
   on the x1 and input branches (same method). The array adds 27.4 fF between the plates of Cf, 12.5 fF
   on the x1 branch, 5.4 fF on the x2 branch and 14.0 fF on the input branch, and the stacked positive
   and negative tracks moved the asymmetry from one branch to another when their order was swapped.
   Fix: shared channel tracks with spines on both sides (the sides then agree within 0.06%), and the
   branches sized on the extracted sums (7.02, 4.46 and 4.45, and 6.97 um), which gives 0.5031, 0.2081
   and 0.4997 of Cf (signoff sim, coefficients, tt).

DAC units 1.3% apart on integrator 1's extraction
   The four units of a side measured 269.8, 272.5, 273.4 and 270.5 fF between bottom and top plate with
   their wiring (coefficients bench, dac_unit_spread_pct 1.308%, tt), against about 0.04% of random
   MIM mismatch at this size. The bottom-plate spines of units 1 and 2 ran beside the top-plate spine
   over the array's whole height, and the channels ran top-plate, summing-node and x1 wires beside the
   bottom-plate wires over lengths that followed each unit's column. Fix: top plates leave upwards into
   the channel above their row and bottom plates downwards into tracks between vss shields that cross
   the array, and the DAC units' spines are outermost between vss spines, so every bottom-plate wire
   crosses the top-plate, summing-node and x1 spines once. The spread fell to 0.0595% (commit 7da8048).
   That drawing then made the whole modulator's start-up take 79 to 96 cycles at ff_cold and +0.3 V
   (signoff sim, dc, ff_cold, at 7da8048 and at 275f054), against 8 to 11 with the earlier routing in
   the same tree. x1's common mode followed the differential signal by about 15 mV, more than the
   10 mV that start-up allows. The new x1 wiring coupled 1.45 fF more to the common-mode loop's sense
   node from x1p than from x1n (0.49 fF before), 6.5 fF more to vdda and 11.7 fF more in all. The
   drawing went back to the earlier routing, and the spread row stands in ``signoff/pending``.

Input gain 0.52% low after the first shielding pass
   The units lost about 2 fF each of coupling to the top plate, while the integrating branch kept about
   5 fF of x1-to-summing-node wiring where those tracks ran side by side in a channel (coefficients
   bench, tt). Fix: x1p and x1n also leave downwards between shields, which gives +0.134%. The
   integrating capacitance then fell from 1087 to 1078 fF, which put g 0.77% high, so the resonator was
   retrimmed to 2.41 by 2.40 um (-0.040%).

Bias devices split inside their model bin
   Drawn as two fingers of 10 um, xmnf moved ncas by +7.7 mV at ss_hot, and xmnt as three of 8 um by
   +2.7 mV (scratch deck of the bias). The models' width terms still change inside a bin. Fix: both
   stand whole in the drawing, and only xmnfc is split (32 um as two of 16 um, like xmpc).

Bias start-up of 15 cycles at ss_hot
   In the whole modulator at ss_hot and +0.3 V the bias lines settled last, ncas at cycle 14 and pcas at
   15 (signoff sim, dc, ss_hot). The nbias kick was an NMOS follower, which ran out of headroom near
   0.55 V at 1.62 V and left the last 0.1 V to the 10 uA, and while nbias was low the 120 uA sinks were
   weak, so pbias and pcas slewed slowly. A weaker detector on the follower gave 13 cycles on the
   schematic but 14 with the first drawing's extraction, because the detector's wiring delayed the
   flip. Extra kicks on pcas or ncas made it slower, since pcas then undershoots and climbs back only
   through the triode replica. Wider ncas branch devices moved ncas by 10 to 18 mV. Fix: a 16 by 0.5 um
   PMOS pulls nbias up until an inverter after the detector turns it off, and the ncas branch is doubled
   with m = 2, which keeps its operating point. The modulator then starts in 10 to 11 cycles at tt,
   ss_hot and ss_cold (signoff sim, dc, +0.3 V), and the bias alone in 478 to 637 ns on its extraction
   (signoff run signoff/bias.toml).

Bias resistor open at the row's edge
   Drawn on the device row's bottom edge, the resistor's ibias head came out unconnected in LVS (signoff
   run signoff/bias.toml). A met1 jog off the head did not help, and the cause was not found. Fix: the
   resistor stands 3 um higher.

Integrator 2 ran out once at ff_cold and -0.4 V
   In the clean-clone run of d58810d the dc point at ff_cold and -0.4 V gave a DC error of 10.16%, a
   start-up of 141 cycles and a model agreement of 9.77%, while the other 13 points met all three.
   Integrator 2's output ran out to -1.56 V differential near cycle 120 and came back; the bias lines
   and the common modes of x1 and vp stayed where they were. The same point with the bias on its
   schematic and the rest drawn gave 0% and 10 cycles, and with the bias drawn and OTA2, integrator 2,
   the adder's OTA and the adder on their schematics 0.39% and 9 cycles (signoff sim, dc, ff_cold,
   vid=-0.4, on copies of 3602ef3 with those layout keys taken out). So the excursion needs the drawn
   bias and the drawn core together, or it is one path of a loop that small changes send elsewhere. The
   cause is not found. With integrator 1's summing switches at 4 um the same point gave 0%, 9 cycles
   and 0.39% (signoff sim, dc, ff_cold, vid=-0.4), so the excursion is gone from that point, but
   nothing shows that its cause is.
