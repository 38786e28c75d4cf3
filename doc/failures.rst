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
