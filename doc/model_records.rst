Model records
=============

This file is written by ``doc/model_records.py`` from ``make model-records``. Do not edit it.

These records come from the Python model, run on the block figures that the model bench
measured on the transistors at tt and ss_hot (commit 2f33592), with
integrator 1 and OTA1 from their extraction and the other blocks on the schematic. They are
too long for CI. Each SNDR is taken over 625 kHz from the noise averaged over four phases of
a coherent tone in bin 163 of 16384 points (198.97 kHz), with a Hann window.

SNDR against input level
------------------------

.. list-table::
   :header-rows: 1

   * - Input (dBFS)
     - SNDR at tt (dB)
     - SNDR at ss_hot (dB)
   * - -60
     - 2.8
     - -6.4
   * - -56
     - 1.0
     - -4.5
   * - -52
     - 1.4
     - -0.3
   * - -48
     - 4.1
     - 3.6
   * - -44
     - 9.8
     - 9.8
   * - -40
     - 13.9
     - 14.0
   * - -36
     - 17.7
     - 18.3
   * - -32
     - 22.0
     - 22.4
   * - -28
     - 26.3
     - 26.2
   * - -24
     - 31.6
     - 31.5
   * - -20
     - 34.3
     - 34.5
   * - -16
     - 40.4
     - 40.4
   * - -12
     - 47.1
     - 47.4
   * - -8
     - 51.0
     - 51.3
   * - -4
     - 53.7
     - 54.1
   * - -3
     - 55.2
     - 55.1
   * - -2
     - 57.0
     - 56.7
   * - -1
     - 57.6
     - 57.9
   * - 0
     - 40.6
     - 40.7

.. image:: plots/model_sndr_level.png

Long spectrum
-------------

One phase of 262144 points at -2 dBFS and ss_hot,
tone in bin 2609 (199.05 kHz), gives 56.9 dB
over 625 kHz.

.. image:: plots/model_spectrum_ss_hot.png

