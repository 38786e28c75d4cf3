Modulator datasheet
===================

The modulator converts a differential baseband input into a five-level code at 20 MHz. It is a
second-order switched-capacitor delta-sigma loop with delayed input feed-forward and an oversampling
ratio of 16, for a 625 kHz band. Every figure on this page names the run that made it. Integrator 1
and its OTA are drawn, and every bench that holds them simulates their extraction. The other blocks are
simulated on the schematic, with estimated wire loads. No figure comes from the Python model, which is
not written yet.

Operation
---------

Integrator 1 samples the input on four 0.25 pF units per side in phase 1 (ph1, ph1d for the bottom
plates). In phase 2 the units' top plates join the summing node and, from ph2dac on, each unit's bottom
plate takes vrefp or vrefn as its DWA select says, so the units carry the input and the DAC at once.
The integration capacitors are four more units per side, so the stage computes x1 += u - v - g x2
with a gain of exactly 1, where g = 13.4 fF / 1031 fF = 0.0130 comes from the resonator capacitor that
samples x2 in phase 1. Integrator 2 samples x1 in phase 1 and
integrates it in phase 2 with unit gain. The adder resets in phase 2, when it also samples the input,
and in phase 1 it forms (a1 x1 + a2 x2 + u) / e with a1 = 1.006, a2 = 0.416 and e = 2. The four
comparators decide at the end of phase 1 against thresholds of plus and minus 0.1 V and 0.3 V, and the
DWA logic rotates the thermometer code onto the four DAC units.

As an example, a DC input of 0.3 V is three quarters of the way from code 0 (0 V) to code 1 (0.4 V),
so the loop settles into a pattern of three codes of 1 to one code of 0 on average.

Changes from the published design
---------------------------------

The loop follows the 0.13 um fifth-order delayed feed-forward sigma-delta ADC paper, shrunk as listed
below.

.. list-table::
   :header-rows: 1

   * - Item
     - Published
     - Here
     - Why
   * - Order
     - fifth, with resonators
     - second, one resonator
     - OSR 16 and 56 dB need only a second-order loop with a five-level quantizer
   * - Quantizer
     - 19-level, interpolating
     - five-level, four comparators
     - fewer comparators and a four-unit DAC that the DWA rotates in two mux levels
   * - Gain after the quantizer (section II.B)
     - e = 1.375 (0.8 Vpp quantizer against a 1.1 Vpp DAC)
     - e = 2 (0.4 V quantizer full scale against 0.8 V)
     - at 1.62 V the adder output and the comparator inputs need the smaller swing
   * - Process and supply
     - 0.13 um
     - SKY130, 1.62 to 1.98 V
     - the target process

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - vinp, vinn
     - input
     - 0.8 V common mode, full scale 0.8 V peak differential
   * - clk
     - input
     - 20 MHz, rail to rail on vddd
   * - rst_n
     - input
     - low resets the DWA pointer; release it after the first falling clock edge
   * - ibias
     - input
     - 10 uA into the pin
   * - vrefp, vrefn
     - input
     - 1.2 V and 0.4 V
   * - vcm, vcmi
     - input
     - 0.8 V and 0.3 V
   * - q1 to q4
     - output
     - thermometer code on vddd, valid from about 27 ns to 75 ns after a rising clock edge
   * - vdda, vddd, vss
     - supply
     - 1.62 to 1.98 V, one value for both

Results
-------

The measured figures, each with its limit, its worst corner and the run that made it, are in the
results table of the README, so that they stand in one place.
