# Second-order delta-sigma modulator for SKY130

This is the baseband ADC modulator of a narrowband radio receiver, on the SkyWater SKY130 process
(sky130A). It is a second-order switched-capacitor delta-sigma loop with delayed input feed-forward,
clocked at 20 MHz with an oversampling ratio of 16, so its band is 625 kHz. A five-level quantizer
drives a four-element capacitor DAC whose elements are rotated by data-weighted averaging (DWA). Full
scale is 0.8 V peak differential, set by the DAC reference, and the target is 56 dB SNDR over the band
from 1.62 to 1.98 V and -40 to 85 C.

The loop keeps the defining technique of the 0.13 um fifth-order delayed feed-forward sigma-delta ADC
paper (section II.B, input signal range): a gain coefficient e after the quantizer, built as a DAC
reference wider than the quantizer's full scale. The adder and the comparators see the loop signal
divided by e = 2, so the stable input range reaches past the quantizer's own full scale. The changes
from the published design are listed under "Changes from the published design" below.

## Block diagram

```
            +--------------------- DAC (4 units, shared with the input) <-- dac_driver <-- DWA (SystemVerilog,
            |                                                                               d_cosim)
 vin --+--> integrator1 --x1--> integrator2 --x2--+                                            ^
       |        ^   |                             |                                            |
       |        |   +------------x1------------+  |                                            |
       |        +------ resonator (g x2) <-----|--+                                            |
       |                                       v  v                                            |
       +--------------- u (half cycle early) --> adder --(a1 x1 + a2 x2 + u)/e--> quantizer ---+--> q1..q4
                                                                                 (ladder, 4 comparators)
 clk --> clock_phases --> ph1, ph2, ph1d, ph2d, ph2dac, latch          ibias --> bias --> every OTA
```

| Block | File | Contents |
|---|---|---|
| bias | cells/bias.spice | cascode mirror from the bench's 10 uA to every tail, sink and cascode gate |
| ota_integrator | cells/ota_integrator.spice | PMOS-input (pfet_01v8_lvt) folded cascode with cascoded tail; integrator 2 uses it at half size |
| ota_adder | cells/ota_adder.spice | smaller folded cascode for the adder |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback with its own refresh reference |
| switch_boot | cells/switch_boot.spice | bootstrapped NMOS switch for every node that carries the signal |
| integrator1 | cells/integrator1.spice | OTA1, four 0.25 pF units per side that sample the input and take the DAC reference, 1 pF integration capacitors, resonator |
| integrator2 | cells/integrator2.spice | OTA2, 0.3 pF sampling and integration capacitors |
| adder | cells/adder.spice | feed-forward adder on ota_adder, reset in phase 2 |
| ladder | cells/ladder.spice | res_high_po ladder, 5:2:2:2:5 between vrefp and vrefn |
| comparator | cells/comparator.spice | coupling capacitors, preamplifier reset to the crossed ladder taps, StrongARM and SR latch |
| quantizer | cells/quantizer.spice | ladder and four comparators (included by the decks) |
| clock_phases | cells/clock_phases.spice | non-overlapping phases from the bench clock, kit standard cells |
| dac_driver | cells/dac_driver.spice | break-before-make DAC switch drivers, kit standard cells |
| dwa | rtl/dwa.sv | DWA pointer and rotator, co-simulated in every transistor run |
| modulator | cells/modulator.spice | top level with the d_cosim instance and its bridges |

## Results

RESULTS_TABLE

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command, which must be installed
and is not part of this repository), ngspice 45 with XSPICE and its Icarus link (`ivlng`), Icarus Verilog,
Python 3 with the packages in `requirements.txt`, and the sky130A PDK under `$PDK_ROOT`. Only a last
line of SIGNOFF PASS from `signoff run` means that the design is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | builds the DWA's co-simulation image from the RTL and runs the whole modulator at typical (the power bench) |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | one bench at one corner, while designing |

`signoff/modulator.toml` holds the benches and includes the locked limits in
`signoff/modulator.limits.toml`. The documents under `doc/` cover the design review, the design failures
met so far and the CPU time of each bench.
