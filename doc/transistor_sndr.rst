Transistor SNDR record
======================

The specification's SNDR rows are judged on the model, which runs on block figures measured on
transistors at each corner. This record runs the whole modulator on transistors with a sine, at tt and
ss_hot, and sets its SNDR beside the model's for the same record, so that the model's figure rests on
a comparison with the circuit as wired. It is too long for CI and is made by ``make transistor-sndr``:
one model bench run a corner, whose kit header, netlist and block figures then serve that corner's
transistor runs, four phases a corner, all eight side by side on one thread each
(``modulator/sndrrecord.py``, ``benches/transistor_sndr.sp``).

What was run
------------

The tone is -2 dBFS at 195.3 kHz, five periods in 512 cycles, so that it is coherent and its second
and third harmonics (bins 10 and 15) fall inside the 625 kHz band (bins 1 to 16). Each run records 512
codes after the specification's 16-cycle start, and the SNDR is taken with the model's own Hann window
and band. The model runs the same record length, input and phases on the block figures of the same
corner, and over 64 phases spread evenly, for its spread at this length. A 512-point record scatters
by several decibels with the phase, and the model's 16384-point figure (57.0 dB at tt, 56.9 dB at
ss_hot in the same model bench runs) is not comparable with a single short record.

Each run also replays its own codes through the model's loop. The run's quantization error is its code's
level over the quantizer's gain, less the quantizer input that the run held at the decision; driven by
that sequence and the same input, the model's linear loop gives back the run's DAC levels if, and only
if, the loop as wired is the model's loop. Its SNDR is then the run's own, whatever the error sequence.
A crossed resonator, for example, replays 7 dB below the record that it is given
(``tests/test_sndrrecord.py``).

Figures
-------

The full table, with every run's CPU time and the spectrum of one run, is in
``doc/transistor_sndr_table.rst``, written by ``doc/transistor_sndr_table.py``. It comes from the run
of commit 559ca31 in ``build/records/sndr``: the whole modulator on transistors, integrator 1 and OTA1
from their extracted layout and the other blocks on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, four phases
     - Model, same phases
     - Model, 16 sets of four phases
     - Model, 64 single records
     - Transistors, single records
   * - tt
     - 54.37 dB
     - 55.77 dB
     - 55.90 to 58.19 dB
     - 53.56 to 64.07 dB
     - 51.29 to 57.02 dB
   * - ss_hot
     - 55.02 dB
     - 58.46 dB
     - 54.60 to 58.29 dB
     - 50.92 to 64.24 dB
     - 53.85 to 56.87 dB

At ss_hot every transistor record and the four-phase figure lie inside the model's spread. At tt the
records at 45, 90 and 135 degrees lie inside it, 55.48 to 57.02 dB, and the record at 0 degrees,
51.29 dB, lies 2.3 dB under the least of the model's 64 records. It pulls the four-phase figure to
54.37 dB, 1.5 dB under the least of the model's four-phase sets.

Cause of the low record at tt
-----------------------------

Replayed through the model's loop on its own quantization error, the 0 degree record gives 51.43 dB
against its 51.29 dB, and its DAC levels come back within 2.7 mV rms of the record's, against steps
of 400 mV. Every other record replays within 0.12 dB of its own SNDR, with gaps of 2.5 to 3.6 mV rms.
So the loop as wired is the model's loop at both corners, and the low record comes from its
quantization error sequence, not from a coefficient, a nonlinearity or a settling error of the
circuit that the model leaves out. Its excess lies at the top of the band: bins 14 to 16 hold
-51.4 dBc against -55.2 dBc in the model's record at the same phase, and bins 2 to 13 hold -65.8 dBc
against -65.3 dBc. The third harmonic falls in bin 15, but taken against three times the tone's phase
the power there does not line up across the four phases any better than in the model, which has no
distortion (0.60 of its mean magnitude in both; a diagnostic read of the same records, not part of the
generator). The model's records never reach the transistors' exact sequence, because the loop is
chaotic and the model adds its thermal noise, which a transient run on ngspice does not.

The quantization error is 58.7 to 59.8 mV rms at tt and 62.2 to 64.4 mV rms at ss_hot, against
57.7 mV for a uniform error over the 0.2 V quantizer step. How much of the larger error at ss_hot comes
from the comparators' decision there was not measured.

.. include:: transistor_sndr_table.rst
