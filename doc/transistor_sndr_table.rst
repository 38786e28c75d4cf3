Transistor SNDR record: figures
===============================

This file is written by ``doc/transistor_sndr_table.py`` from ``make transistor-sndr``. Do not edit it.

Commit 559ca31, in ``build/records/sndr``. The whole modulator on transistors, -2 dBFS at 195.3 kHz (bin 5), 512 codes after the 16-cycle start, SNDR with the model's Hann window and its band to 625 kHz. At tt, integrator1 and ota1 from the extracted layout and the other blocks on the schematic. At ss_hot, integrator1 and ota1 from the extracted layout and the other blocks on the schematic. The model runs on the block figures measured at the same corner by the model bench.

tt
--

.. list-table::
   :header-rows: 1

   * - Phase at t = 0 (degrees)
     - Transistor SNDR (dB)
     - Model SNDR, same phase (dB)
     - Model loop on the run's quantization error (dB)
     - Its gap to the run's DAC levels (mV rms)
     - Largest in-band harmonic (dBc)
     - Peak quantizer input (V)
     - CPU-minutes
   * - 0
     - 51.29
     - 54.78
     - 51.43
     - 2.7
     - -51.4 (order 3)
     - 0.424
     - 30
   * - 45
     - 57.02
     - 56.11
     - 56.94
     - 2.7
     - -58.5 (order 3)
     - 0.409
     - 30
   * - 90
     - 56.21
     - 56.48
     - 56.10
     - 2.9
     - -57.6 (order 3)
     - 0.421
     - 31
   * - 135
     - 55.48
     - 55.88
     - 55.42
     - 2.8
     - -56.6 (order 3)
     - 0.406
     - 31
   * - four phases, powers averaged
     - 54.37
     - 55.77
     -
     -
     -
     -
     -

The model over 64 phases spread evenly, one record each of the same length: least 53.56 dB, median 57.55 dB, greatest 64.07 dB. The same records taken four at a time, 45 degrees apart, with their powers averaged as above (16 sets): 55.90 to 58.19 dB.

ss_hot
------

.. list-table::
   :header-rows: 1

   * - Phase at t = 0 (degrees)
     - Transistor SNDR (dB)
     - Model SNDR, same phase (dB)
     - Model loop on the run's quantization error (dB)
     - Its gap to the run's DAC levels (mV rms)
     - Largest in-band harmonic (dBc)
     - Peak quantizer input (V)
     - CPU-minutes
   * - 0
     - 56.87
     - 59.79
     - 56.93
     - 2.5
     - -58.9 (order 3)
     - 0.443
     - 30
   * - 45
     - 53.85
     - 59.44
     - 53.86
     - 3.6
     - -55.2 (order 3)
     - 0.445
     - 29
   * - 90
     - 54.34
     - 55.69
     - 54.42
     - 2.6
     - -55.1 (order 3)
     - 0.454
     - 29
   * - 135
     - 55.66
     - 60.86
     - 55.69
     - 2.5
     - -57.0 (order 3)
     - 0.447
     - 30
   * - four phases, powers averaged
     - 55.02
     - 58.46
     -
     -
     -
     -
     -

The model over 64 phases spread evenly, one record each of the same length: least 50.92 dB, median 56.98 dB, greatest 64.24 dB. The same records taken four at a time, 45 degrees apart, with their powers averaged as above (16 sets): 54.60 to 58.29 dB.

.. image:: plots/transistor_sndr_spectrum.png

