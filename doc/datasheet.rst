Modulator datasheet
===================

The modulator converts a differential baseband input into a five-level code at 20 MHz. It is a
second-order switched-capacitor delta-sigma loop with delayed input feed-forward and an oversampling
ratio of 16, for a 625 kHz band, on SKY130 from 1.62 to 1.98 V and -40 to 85 C. Every figure on this
page says where it comes from: the Python model, the schematic, or an extracted layout. Integrator 1 and
its OTA are drawn, and every bench that holds them simulates their extraction, while the other blocks
are simulated on the schematic with estimated wire loads.

Operation
---------

Integrator 1 samples the input on four 0.25 pF units per side in phase 1 (ph1, ph1d for the bottom
plates). In phase 2 the units' top plates join the summing node and, from ph2dac on, each unit's bottom
plate takes vrefp or vrefn as its DWA select says, so the units carry the input and the DAC at once.
The integration capacitors are four more units per side, so the stage computes x1 += u - v - g x2
with a gain of 1. The resonator capacitor samples x2 in phase 1. It is 13.2 fF on the kit's formula,
and with the 0.97 fF that its drawn plates and wires add it gives g = 0.01299 of the 1087 fF that
integrates, wiring included. Integrator 2 samples x1 in phase 1 and integrates it in phase 2 with unit
gain. The adder resets in phase 2, its outputs shorted by two bootstrapped switches, when it also
samples the input, and in phase 1 it forms (a1 x1 + a2 x2 + u) / e with a1 = 1.006, a2 = 0.416 and
e = 2. The four
comparators decide at the end of phase 1 against thresholds of plus and minus 0.1 V and 0.3 V, and the
DWA logic rotates the thermometer code onto the four DAC units.

As an example, a DC input of 0.3 V is three quarters of the way from code 0 (0 V) to code 1 (0.4 V),
so the loop settles into a pattern of three codes of 1 to one code of 0 on average.

The DWA logic (``rtl/dwa.sv``) keeps its pointer both as a two-bit count and as a one-hot register, and
rotates the code by the one-hot pointer through one AND-OR level. The pointer advances by the number of
ones in the code at ph1's rising edge. A bubbled code turns on its own ones, rotated.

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

Performance
-----------

The figures below come from the clean-clone run of ``.ci/run`` on commit d9f0f46, unless the row names
another run. Integrator 1 and OTA1 were simulated from their extraction wherever a bench held them, and
the rest of the analog core from its schematic. The README's table is of the later run with the whole
analog core drawn, and these rows are not yet redone from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Source
   * - SNDR over 625 kHz, -2 dBFS, ss_hot
     - at least 56 dB
     - 56.9 dB (see the note on scatter)
     - model on block runs at ss_hot
   * - SNDR at tt (stretch)
     - at least 58 dB
     - 57.0 dB, missed
     - model
   * - overloads at -1 dBFS, every corner
     - none
     - none
     - model
   * - -1 dBFS input over the quantizer's measured full scale
     - at least 2 dB
     - 4.92 to 5.03 dB
     - model, on trip points from the transistors
   * - mismatch samples at 53 dB or more, ss_cold
     - 38 of 40
     - 40 of 40 (55.7 to 57.3 dB)
     - model, each sample's own block runs
   * - mismatch samples with no overload at -1 dBFS, ss_cold
     - 38 of 40
     - 40 of 40
     - model, each sample's own block runs
   * - model mean code minus transistors', DC at plus and minus 0.4 V
     - at most 1.5%
     - 0 to 0.39%
     - model against the whole modulator
   * - DC error, 128 cycles after a 16-cycle start, every corner and four mismatch samples
     - at most 2%
     - 0.00 to 0.39%
     - whole modulator
   * - start-up
     - at most 16 cycles
     - 11 to 15 cycles
     - whole modulator
   * - analog power at tt, -1 dBFS sine
     - at most 6 mW
     - 3.58 mW
     - whole modulator
   * - integrator 2's gain, a1 and a2 fitted on the whole modulator at tt, against its block run
     - within 3%
     - +0.14%, -0.23% and -1.13%
     - whole modulator's waveforms
   * - resonator g fitted on the whole modulator at tt, against its block run
     - within 50%
     - -2.3%
     - whole modulator's waveforms
   * - OTA1 loop gain and phase margin, integration phase
     - at least 50 dB and 60 deg
     - 60.7 to 62.1 dB, 83.5 to 97.1 deg (clean-clone run of 04aaa5b)
     - extracted OTA1
   * - OTA1 headroom, outputs at vcm and at +0.7 V differential
     - at least 50 mV
     - 79.3 and 72.7 mV at least
     - extracted OTA1
   * - integrator 1 settling to 0.1%, ss_hot and ss_cold, timed from ph2dac's rise (about 2.4 ns after
       phase 2 begins at ss_hot) for the loop's largest x1 step in clocked operation
     - at most 22 ns
     - 19.15 and 16.35 ns, and 19.29 and 16.46 ns with every block drawn (clean-clone run of 04aaa5b)
     - extracted integrator 1
   * - resonator over the integration capacitance
     - within 0.5% of 0.013
     - -0.08%
     - extracted integrator 1's netlist
   * - adder's reset residue, every corner and 40 samples at ss_cold
     - at most 1 mV rms
     - 0.018 mV, 0.18 mV in the samples
     - model's block runs
   * - DWA setup and hold slack, slow and fast corners, 5% derate; routing violations
     - at least 0 ns; none
     - 0.295 ns and 0.376 ns; none
     - routed netlist, OpenROAD
   * - DWA code-to-select delay at the slow corner
     - at most 1 ns (the transistor runs' assumption)
     - 0.705 ns
     - routed netlist, OpenROAD

How the model gets its figures
------------------------------

The model (``modulator/model.py``) runs the loop's difference equations sample by sample. Its figures
come from short transistor runs on the netlist that signoff supplies at the same corner and mismatch
sample (``modulator/blocks.py``), never from a number typed in:

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - integrator gains and poles, each DAC unit's weight, the resonator, the adder's three gains, offsets
     - one open-loop charge-transfer run of the loop-filter cell that the modulator instantiates, with
       the real quantizer, clock phases and DAC drivers: a stimulus designed for the coefficients'
       standard errors, 14 cycles after a 2-cycle start fitted by least squares, each coefficient with
       its standard error, which the ``block_fit_*`` rows bound
   * - comparator trip points
     - the ladder and four comparators, each ramped in 2 mV steps over plus and minus 32 mV around its
       threshold
   * - sampling capacitances for kT/C
     - read from the netlist, parasitics included
   * - OTA noise
     - ngspice .noise of each OTA in its integration-phase loop. It is an estimate, because ngspice has
       no periodic noise analysis and its devices are silent in a transient

SNDR is taken over 625 kHz from a coherent tone in bin 163 of 16384 points (198.97 kHz) with a Hann
window, from the noise power averaged over four fixed phases of the tone. Note that the loop is chaotic:
a change of a picovolt moves this figure by up to half a decibel, so the SNDR rows have about that much
scatter between nearly equal circuits. The dc bench runs the model on the same DC input with its own
block figures and prints the agreement with the transistors' mean code.

Loss table
----------

The loss table of the model bench at ss_hot (the clean-clone run of commit d9f0f46, in
``loss_table.txt`` of that run's model bench at ss_hot) starts from the ideal loop and switches in one
error at a time. The "share" column is the difference of two chaotic runs, which cannot resolve much
below -70 dBc, so each additive error is also driven alone through the linear loop ("alone").

.. list-table::
   :header-rows: 1

   * - Error switched in
     - SNDR (dB)
     - Share (dBc)
     - Alone (dBc)
   * - ideal loop
     - 56.99
     -
     -
   * - gains and poles
     - 56.35
     - -64.7
     -
   * - thresholds and offsets
     - 57.13
     - not seen
     -
   * - DAC unit mismatch
     - 57.20
     - not seen
     - -88.6
   * - kT/C noise
     - 57.28
     - not seen
     - -82.3
   * - OTA noise (estimate)
     - 56.87
     - -67.3
     - -73.5
   * - all errors
     -
     - -71.5
     -
   * - DWA off, for comparison
     - 55.13
     -
     - -59.1

Of the errors that can be driven alone, the OTA noise is the largest. It is an estimate from .noise of
each OTA in its integration-phase loop, integrated from 10 kHz to 10 GHz and counted as if it were
white, so it is likely pessimistic. The gains and poles, which change the loop itself and cannot be
driven alone, show the largest share in this run, -64.7 dBc; at that level a share moves by a few
decibels between nearly equal circuits (see the note on scatter).

Plots
-----

The spectrum of one phase of 262144 points at -2 dBFS and ss_hot, from the model
(``doc/model_records.rst``, ``make model-records``):

.. image:: plots/model_spectrum_ss_hot.png

SNDR against input level at tt and ss_hot, from the model (same record):

.. image:: plots/model_sndr_level.png

The whole modulator on transistors, 512 codes at -2 dBFS and tt after the 16-cycle start, beside the
model's record at the same phase (``doc/transistor_sndr.rst``, ``make transistor-sndr``, the run of
commit 559ca31 with integrator 1 and OTA1 extracted). Over four phases the transistors give 54.4 dB at tt
and 55.0 dB at ss_hot, and the model on the same corners' block figures 55.8 and 58.5 dB at the same
phases. Replayed through the model's loop on its own quantization error, every transistor record gives
back its SNDR within 0.15 dB, so the loop as wired is the model's loop, and the spread is that of
short records:

.. image:: plots/transistor_sndr_spectrum.png

The analog core is drawn in Magic, one script a block under ``layout/``, and every transistor run
simulates the blocks from their extraction, with each transistor's fingers merged into one instance
(``make extract``). Integrator 1, OTA1 and the bias as drawn (``doc/plots/layout.py`` from ``make
layout``; the plots of OTA2, integrator 2, the adder's OTA and the adder are beside them in
``doc/plots``):

.. image:: plots/integrator1_layout.png

.. image:: plots/ota1_layout.png

.. image:: plots/bias_layout.png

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
     - fifth, with resonators (section II.C)
     - second, one resonator
     - OSR 16 and 56 dB need only a second-order loop with a five-level quantizer
   * - Band and clock
     - 6.25 MHz at 100 MHz, OSR 8
     - 625 kHz at 20 MHz, OSR 16
     - a narrowband receiver's baseband
   * - Quantizer
     - 19-level, interpolating (section III.C)
     - five-level, four comparators with coupling capacitors and preamplifiers reset to the crossed
       ladder taps
     - fewer comparators, a four-unit DAC that the DWA rotates in one AND-OR level, and pairs that stay
       linear at the outer thresholds at 1.62 V
   * - Gain after the quantizer (section II.B)
     - e = 1.375 (0.8 Vpp quantizer against a 1.1 Vpp DAC)
     - e = 2 (0.4 V quantizer full scale against 0.8 V)
     - at 1.62 V the adder output and the comparator inputs need the smaller swing
   * - DAC linearity (section III.C)
     - DWA over 18 elements
     - DWA over 4 elements
     - kept, since it shapes the mismatch of the units out of the band
   * - Process, supply and power
     - 0.13 um, 52.5 mW at 100 MHz
     - SKY130, 1.62 to 1.98 V, 3.58 mW analog at 20 MHz
     - the target process and a tenth of the band

Open items
----------

Every figure not yet met stands in ``signoff/pending`` with its best figure and its attempts. They
are the spread of integrator 1's drawn DAC units (1.3% against 0.2%), the 0.3 V points outside tt,
which are a recorded make target (``doc/dc_third_corners.rst``), the CPU time of CI, and the drawn
bootstrapped switch's time constant.
The stretch SNDR at tt is missed and printed. Findings from the block work that no row covers yet are
listed at the end of ``doc/design_review.rst``.
