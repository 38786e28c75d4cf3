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
| bias | cells/bias.spice | cascode mirror from the bench's 10 uA to every tail and sink, cascode gates from device replicas |
| ota1 | cells/ota1.spice, layout/ota1.tcl | integrator 1's PMOS-input (pfet_01v8_lvt) folded cascode with cascoded tail, drawn as its own cell |
| ota_integrator | cells/ota_integrator.spice | the same OTA with a size parameter, used by integrator 2 at half size |
| ota_adder | cells/ota_adder.spice | smaller folded cascode for the adder |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback with its own refresh reference |
| switch_boot | cells/switch_boot.spice | bootstrapped NMOS switch for every node that carries the signal |
| integrator1 | cells/integrator1.spice, layout/integrator1.tcl | OTA1, four 0.25 pF units per side that sample the input and take the DAC reference, four more units per side as integration capacitors, resonator; drawn |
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

Integrator 1 and OTA1 are now drawn, and every bench that holds them simulates their extraction. No
clean-clone run of `.ci/run` has passed since then: the run of commit 8c8977e stopped on an error in the
new coefficients bench after all its simulations had finished, and the run of the commit that mends it
was not finished when this page was written. The figures of that run of 8c8977e, with integrator 1 and
OTA1 from their extraction and every other block on the schematic, are:

| Row | Limit | Figures | Where |
|---|---|---|---|
| OTA1 loop gain (loop1, extracted OTA1) | at least 50 dB | 61.9 to 64.0 dB | ss_hot to ss_cold |
| OTA1 phase margin, integration phase | at least 60 deg | 78.7 to 93.8 deg | ss_cold to tt |
| OTA1 common-mode phase margin | at least 45 deg | 78.7 to 84.9 deg | ss_cold to ss_hot |
| integrator 1 settling to 0.1% (extracted) | at most 22 ns | 21.0 ns, 17.0 ns | ss_hot, ss_cold |
| DC error, 128 cycles after a 16-cycle start, every corner at plus and minus 0.4 V | at most 2% | 0.00 to 0.39% | all |
| the same in four mismatch samples at tt | at most 2% | 0.00 to 0.78% | sample 1 worst |
| the same at plus and minus 0.3 V at tt | at most 2% | 0.00% | tt |
| start-up | at most 16 cycles | 11 to 15 cycles | ss_hot worst |
| analog power, -1 dBFS sine | at most 6 mW | 3.55 mW | tt |
| codes seen and element spread, -1 dBFS sine | at least 5, at most 1 | 5 and 0 | tt |

The settling figures come from `signoff sim signoff/modulator.toml settling` on the extraction of commit
f40ee85, which that run repeats. The 0.3 V points at the other corners are in `doc/dc_third_corners.rst`,
and the crossing corners in `doc/crossings.rst`.

The table below is the last one from a passing clean-clone run, on the schematic alone, and is kept
until the next one passes.

Every figure below comes from one `signoff run signoff/modulator.toml` in a clean clone (commit
3812a97, through `.ci/run`, which ended SIGNOFF OPEN after 22 minutes of `make check`), simulated on the
schematic with estimated wire loads. None comes from an extracted layout, since integrator 1 is not drawn
yet, and none from the Python model, which is not written yet. The table is signoff's own summary
(`spec/table.md` of that run): the worst value over the corners that each row names, with the corner
where it fell.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model SNDR over 625 kHz, -2 dBFS sine near 200 kHz | at least 56 |  | dB |  |  |  | not measured |
| model, -1 dBFS sine: samples where the quantizer input lies beyond its range | at most 0 |  | samples |  |  |  | not measured |
| how far the -1 dBFS input lies above the quantizer full scale measured on transistors | at least 2 |  | dB |  |  |  | not measured |
| share of mismatch samples (DAC capacitors, comparator offsets) with model SNDR of 53 dB or more at -2 dBFS, DWA on, no trim | at least 0.95 |  |  |  |  |  | not measured |
| model SNDR at -2 dBFS | at least 58 |  | dB |  |  |  | not measured (stretch) |
| first OTA, open-loop DC gain in the integration-phase loop | at least 50 | 58.803 | dB | ff_cold | 58.803 | 63.932 | met on the schematic |
| first OTA, differential loop in the integration phase | at least 60 | 95.009 | deg | ff_cold | 95.009 | 109.53 | met on the schematic |
| first integrator, worst step, time to settle within 0.1% | at most 22 | 18.278 | ns | ss_hot | 16.415 | 18.278 | met on the schematic |
| mean code over 128 cycles after a 16-cycle start, minus the input, in % of full scale | at most 2 | 0.78125 | % | tt vid=-0.4 | 0.78125 | 0.78125 | met on the schematic |
| the same at every corner | at most 2 | 0.78125 | % | tt vid=-0.4 | 0 | 0.78125 | met on the schematic |
| the same DC test in four mismatch samples | at most 2 | 1.1719 | % | tt vid=0.4 sample 3 | 0.39062 | 1.1719 | met on the schematic |
| model mean code minus transistor mean code, in % of full scale | at most 1.5 |  | % |  |  |  | not measured |
| cycles from supply ramp until every OTA's output common mode and the bias have settled | at most 16 | 15 | cycles | ss_hot vid=-0.4 | 11 | 15 | met on the schematic |
| supply, bias and reference power of the analog blocks | at most 6 | 3.0754 | mW | tt | 3.0754 | 3.0754 | met on the schematic |
| ota1_cm_phase_margin | at least 45 | 83.232 | deg | ss_cold | 83.232 | 87.403 | met on the schematic |
| ota2_phase_margin | at least 60 | 84.493 | deg | ss_cold | 84.493 | 107.84 | met on the schematic |
| ota2_cm_phase_margin | at least 45 | 75.427 | deg | ff_cold | 75.427 | 84.497 | met on the schematic |
| adder_phase_margin | at least 60 | 84.411 | deg | ff_cold | 84.411 | 105.14 | met on the schematic |
| adder_cm_phase_margin | at least 45 | 78.563 | deg | ff_cold | 78.563 | 79.458 | met on the schematic |
| dwa_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| dwa_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| dwa_setup_slack | at least 0 |  | ns |  |  |  | not measured |
| dwa_hold_slack | at least 0 |  | ns |  |  |  | not measured |
| dwa_route_violations | at most 0 |  |  |  |  |  | not measured |
| times a DWA select changed while ph2dac was high | at most 0 | 0 |  | tt vid=-0.4 | 0 | 0 | met on the schematic |
| least time from a DWA select's last change to the ph2dac edge | at least 0.5 | 0.10273 | ns | ff_cold vid=0.4 | 0.10273 | 2.771 | missed on the schematic |
| dac_select_margin_third | at least 0.5 | 1.3221 | ns | tt vid=0.3 | 1.3221 | 1.4764 | met on the schematic |
| times a DAC unit's switches to vrefp and vrefn conducted together | at most 0 | 0 |  | tt vid=-0.4 | 0 | 0 | met on the schematic |
| mean code minus the input, in % of full scale | at most 2 | 0.78125 | % | tt vid=-0.3 | 0.78125 | 0.78125 | met on the schematic |
| different quantizer codes in the -1 dBFS run | at least 5 | 5 |  | tt | 5 | 5 | met on the schematic |
| largest difference in use between DAC elements in the -1 dBFS run | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| time constant of every switch kind with its capacitor, bootstrapped ones over 0.4 to 1.2 V | at most 1.7 | 1.1883 | ns | ss_cold | 1.0518 | 1.1883 | met on the schematic |
| worst distance of a comparator's trip point from its threshold, ramped both ways | at most 10 | 3 | mV | tt | 1 | 3 | met on the schematic |
| latch rising edge to q, worst comparator and input | at most 1.5 | 1.3807 | ns | ss_cold | 1.3807 | 1.3807 | met on the schematic |
| least gap between ph1 and ph2, and between ph1d and ph2d | at least 0.5 | 0.5364 | ns | ff_cold | 0.5364 | 1.5689 | met on the schematic |
| least Vds - Vdsat over OTA1's devices, outputs at vcm | at least 50 | 96.105 | mV | ss_cold | 96.105 | 96.105 | met on the schematic |
| ota2_headroom | at least 50 | 90.47 | mV | ss_cold | 90.47 | 90.47 | met on the schematic |
| adder_headroom | at least 50 | 93.732 | mV | ss_cold | 93.732 | 93.732 | met on the schematic |
| the same with OTA1's output at +0.7 V differential | at least 50 | 57.062 | mV | ss_cold | 57.062 | 57.062 | met on the schematic |
| cycles whose selects at ph2dac differ from the expected rotation | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| dwa_cosim_break_before_make | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| dwa_cosim_select_timing | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The rows that are not met stand in `signoff/pending`: the model's rows (SNDR, stability, mismatch yield
and the model's agreement with the transistors) and the DWA's OpenROAD flow are not built yet, and the
select margin at ff_cold is 0.10 ns against 0.5 ns, though no select changes inside ph2dac at any corner. The
design review and its coverage are in `doc/design_review.rst`, the design failures met so far in
`doc/failures.rst`, the CPU time of each bench in `doc/cpu.rst` and the datasheet in
`doc/datasheet.rst`. The plot below (`doc/plots/power_run.png`, drawn by `doc/plots/power_run.py`
from the waveforms of that run's power bench, which needs matplotlib) shows the codes and the DWA's selects of the
whole modulator at tt with a -1 dBFS sine.

![Codes and DWA selects of the power run](doc/plots/power_run.png)

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command, which must be installed
and is not part of this repository), ngspice 45 with XSPICE and its Icarus link (`ivlng`), Icarus Verilog,
Python 3 with the packages in `requirements.txt`, Magic (the layout scripts run in it), OpenROAD and
Yosys with the OpenROAD flow scripts under `$FLOW_HOME` (the DWA's flow), and the sky130A PDK under
`$PDK_ROOT`. The plots need matplotlib and KLayout's Python module, and CI does not draw them. Only a last
line of SIGNOFF PASS from `signoff run` means that the design is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | builds the DWA's co-simulation image and the layouts, then runs the model bench and the whole modulator (the power bench) at typical |
| `make layout` | draws OTA1 and integrator 1 in Magic and writes their GDS under `build/layout` |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs each block's shortest bench at the four crossing corners and writes `doc/crossings.rst` (not in CI) |
| `make dwa-flow` | takes the DWA through the stock OpenROAD flow on sky130hd at its slow and fast corners (`flow/dwa.sh`) |
| `make model-records` | runs the model bench at tt and ss_hot, then SNDR against input level and a long spectrum, into `doc/model_records.rst` (not in CI) |
| `make dc-third-corners` | runs the 0.3 V DC point at ss_hot, ss_cold and ff_cold and writes `doc/dc_third_corners.rst` (not in CI) |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | one bench at one corner, while designing |

`signoff/modulator.toml` holds the benches and includes the locked limits in
`signoff/modulator.limits.toml`. `signoff/integrator1.toml` judges the drawn integrator 1 (DRC, LVS and
extraction) and includes `signoff/integrator1.limits.toml`. The documents under `doc/` cover the design
review, the design failures met so far, the crossing corners and the CPU time of each bench.
