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
| bias | cells/bias.spice, layout/bias.tcl | cascode mirror from the bench's 10 uA to every tail and sink, cascode gates from device replicas; drawn |
| ota1 | cells/ota1.spice, layout/ota1.tcl | integrator 1's PMOS-input (pfet_01v8_lvt) folded cascode with cascoded tail, drawn as its own cell |
| ota2 | cells/ota2.spice, layout/ota2.tcl | integrator 2's folded-cascode OTA, at a third of OTA1's current; drawn as its own cell |
| ota_adder | cells/ota_adder.spice, layout/ota_adder.tcl | smaller folded cascode for the adder; drawn as its own cell |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback with its own refresh reference |
| switch_boot | cells/switch_boot.spice | bootstrapped NMOS switch for every node that carries the signal |
| integrator1 | cells/integrator1.spice, layout/integrator1.tcl | OTA1, four 0.25 pF units per side that sample the input and take the DAC reference, four more units per side as integration capacitors, resonator; drawn |
| integrator2 | cells/integrator2.spice, layout/integrator2.tcl | OTA2, 0.3 pF sampling and integration capacitors; drawn |
| adder | cells/adder.spice, layout/adder.tcl | feed-forward adder on ota_adder, reset in phase 2; drawn |
| loop_filter | cells/loop_filter.spice | integrator 1, integrator 2 and the adder wired once (included by the decks and the model's block runs) |
| ladder | cells/ladder.spice | res_high_po ladder, 5:2:2:2:5 between vrefp and vrefn |
| comparator | cells/comparator.spice | coupling capacitors, preamplifier reset to the crossed ladder taps, StrongARM and SR latch |
| quantizer | cells/quantizer.spice | ladder and four comparators (included by the decks) |
| clock_phases | cells/clock_phases.spice | non-overlapping phases from the bench clock, kit standard cells |
| dac_driver | cells/dac_driver.spice | break-before-make DAC switch drivers, kit standard cells |
| dwa | rtl/dwa.sv | DWA pointer and rotator, co-simulated in every transistor run |
| modulator | cells/modulator.spice | top level with the d_cosim instance and its bridges |

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit 04aaa5b (empty HOME, eight
cores), with the whole analog core simulated from its extraction. `signoff run signoff/modulator.toml`
ended SIGNOFF OPEN, every failing row in `signoff/pending`, and the four configurations of the drawn
blocks ended SIGNOFF PASS. `make check` took 2997 s and `.ci/run` 50.0 minutes and 294 CPU-minutes. The table is signoff's own
summary (`spec/table.md` of that run), the worst value over the corners that each row names, and
`doc/results_table.py` adds the Source column: whether the figure comes from the model, the schematic
or an extracted layout. Signoff marks a row "on the schematic" whenever a block of its bench is still a
schematic, which is true of every transistor bench here, so the Source column is the one that says what
was simulated.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| model SNDR over 625 kHz, -2 dBFS sine near 200 kHz | at least 56 | 56.57 | dB | ss_hot | 56.57 | 56.57 | met on the schematic | model, on block runs with the analog core extracted |
| model, -1 dBFS sine: samples where the quantizer input lies beyond its range | at most 0 | 0 | samples | tt | 0 | 0 | met on the schematic | model, on block runs with the analog core extracted |
| how far the -1 dBFS input lies above the quantizer full scale measured on transistors | at least 2 | 4.9234 | dB | ff_cold | 4.9234 | 5.0315 | met on the schematic | model, on block runs with the analog core extracted |
| share of mismatch samples (DAC capacitors, comparator offsets) with model SNDR of 53 dB or more at -2 dBFS, DWA on, no trim | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic | model, on block runs with the analog core extracted |
| model SNDR at -2 dBFS | at least 58 | 56.484 | dB | tt | 56.484 | 56.484 | missed on the schematic (stretch) | model, on block runs with the analog core extracted |
| first OTA, open-loop DC gain in the integration-phase loop | at least 50 | 60.711 | dB | ss_hot | 60.711 | 62.099 | met on the schematic | extracted OTA1 and bias |
| first OTA, differential loop in the integration phase | at least 60 | 83.5 | deg | ff_cold | 83.5 | 97.082 | met on the schematic | extracted OTA1 and bias |
| first integrator, worst step, time to settle within 0.1% | at most 22 | 19.154 | ns | ss_hot | 16.347 | 19.154 | met on the schematic | extracted integrator 1, bias, integrator 2 and adder, schematic clock generator and drivers; timed from ph2dac's rise, about 2.4 ns after phase 2 begins at ss_hot, for the loop's largest x1 step in clocked operation |
| mean code over 128 cycles after a 16-cycle start, minus the input, in % of full scale | at most 2 | 6.9389e-15 | % | tt vid=-0.4 | 6.9389e-15 | 6.9389e-15 | met on the schematic | transistors, the analog core extracted |
| the same at every corner | at most 2 | 0.39062 | % | ff_cold vid=0.4 | 0 | 0.39062 | met on the schematic | transistors, the analog core extracted |
| the same DC test in four mismatch samples | at most 2 | 0.78125 | % | tt vid=0.4 sample 2 | 0 | 0.78125 | met on the schematic | transistors, the analog core extracted |
| model mean code minus transistor mean code, in % of full scale | at most 1.5 | 0.39062 | % | tt vid=-0.4 | 0 | 0.39062 | met on the schematic | model against the transistors, the analog core extracted |
| cycles from supply ramp until every OTA's output common mode and the bias have settled | at most 16 | 12 | cycles | ss_hot vid=-0.4 | 9 | 12 | met on the schematic | transistors, the analog core extracted |
| supply, bias and reference power of the analog blocks | at most 6 | 3.687 | mW | tt | 3.687 | 3.687 | met on the schematic | transistors, the analog core extracted |
| ota1_cm_phase_margin | at least 45 | 77.711 | deg | ss_cold | 77.711 | 82.419 | met on the schematic | extracted OTA1 and bias |
| ota2_phase_margin | at least 60 | 81.095 | deg | ss_cold | 81.095 | 106.24 | met on the schematic | extracted OTA2 and bias, hand-wired network |
| ota2_cm_phase_margin | at least 45 | 74.322 | deg | ff_cold | 74.322 | 80.035 | met on the schematic | extracted OTA2 and bias, hand-wired network |
| adder_phase_margin | at least 60 | 84.883 | deg | ff_cold | 84.883 | 103.07 | met on the schematic | extracted adder OTA and bias, hand-wired network |
| adder_cm_phase_margin | at least 45 | 74.721 | deg | ss_cold | 74.721 | 78.352 | met on the schematic | extracted adder OTA and bias, hand-wired network |
| dwa_bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| dwa_reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| dwa_setup_slack | at least 0 | 0.295 | ns | tt | 0.295 | 0.295 | met | routed netlist, OpenROAD |
| dwa_hold_slack | at least 0 | 0.376 | ns | tt | 0.376 | 0.376 | met | routed netlist, OpenROAD |
| dwa_route_violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed netlist, OpenROAD |
| times a DWA select changed while ph2dac was high | at most 0 | 0 |  | tt vid=-0.4 | 0 | 0 | met on the schematic | transistors, the analog core extracted |
| least time from a DWA select's last change to the ph2dac edge | at least 0.5 | 0.53746 | ns | ff_cold vid=0.4 | 0.53746 | 3.4121 | met on the schematic | transistors, the analog core extracted |
| dac_select_margin_third | at least 0.5 | 1.6688 | ns | tt vid=0.3 | 1.6688 | 1.6714 | met on the schematic | transistors, the analog core extracted |
| dac_select_timing_third | at most 0 | 0 |  | tt vid=-0.3 | 0 | 0 | met on the schematic | transistors, the analog core extracted |
| dac_break_before_make_third | at most 0 | 0 |  | tt vid=-0.3 | 0 | 0 | met on the schematic | transistors, the analog core extracted |
| times a DAC unit's switches to vrefp and vrefn conducted together | at most 0 | 0 |  | tt vid=-0.4 | 0 | 0 | met on the schematic | transistors, the analog core extracted |
| comparator output changes outside the decision window, 25 to 27.5 ns into the cycle | at most 0 | 0 |  | tt vid=-0.4 | 0 | 0 | met on the schematic | transistors, the analog core extracted |
| late_decisions_third | at most 0 | 0 |  | tt vid=-0.3 | 0 | 0 | met on the schematic | transistors, the analog core extracted |
| mean code minus the input, in % of full scale | at most 2 | 6.9389e-15 | % | tt vid=0.3 | 6.9389e-15 | 6.9389e-15 | met on the schematic | transistors, the analog core extracted |
| dc_third_typical_negative | at most 2 | 0.39062 | % | tt vid=-0.3 | 0.39062 | 0.39062 | met on the schematic | transistors, the analog core extracted |
| different quantizer codes in the -1 dBFS run | at least 5 | 5 |  | tt | 5 | 5 | met on the schematic | transistors, the analog core extracted |
| largest difference in use between DAC elements in the -1 dBFS run | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic | transistors, the analog core extracted |
| the same in the -1 dBFS run, where all five codes toggle | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | transistors, the analog core extracted |
| dac_select_margin_sine | at least 0.5 | 1.6865 | ns | tt | 1.6865 | 1.6865 | met on the schematic | transistors, the analog core extracted |
| dac_break_before_make_sine | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | transistors, the analog core extracted |
| integrator 2's gain fitted on the whole modulator's own waveforms, against the block run's | at least -3, at most 3 | 0.2413 | % | tt | 0.2413 | 0.2413 | met on the schematic | fit on the whole modulator's waveforms against its own block run, the analog core extracted |
| the adder's x1 gain fitted on the whole modulator, against the block run's | at least -3, at most 3 | 0.058712 | % | tt | 0.058712 | 0.058712 | met on the schematic | fit on the whole modulator's waveforms against its own block run, the analog core extracted |
| the adder's x2 gain fitted on the whole modulator, against the block run's | at least -3, at most 3 | -1.1339 | % | tt | -1.1339 | -1.1339 | met on the schematic | fit on the whole modulator's waveforms against its own block run, the analog core extracted |
| the resonator gain g fitted on the whole modulator, against the block run's | at least -50, at most 50 | -1.3635 | % | tt | -1.3635 | -1.3635 | met on the schematic | fit on the whole modulator's waveforms against its own block run, the analog core extracted |
| rms of the adder's output difference left at the end of its phase-2 reset | at most 1 | 0.025754 | mV | ss_cold | 0.00030772 | 0.025754 | met on the schematic | model, on block runs with the analog core extracted |
| adder_reset_residue_mismatch | at most 1 | 0.58397 | mV | ss_cold sample 18 | 0.026815 | 0.58397 | met on the schematic | model, on block runs with the analog core extracted |
| largest OTA output excursion from vcm in the fitted cycles of the model's block run | at most 0.4 | 0.23596 | V | ff_cold | 0.22736 | 0.23596 | met on the schematic | model, on block runs with the analog core extracted |
| block_run_swing_mismatch | at most 0.4 | 0.29636 | V | ss_cold sample 16 | 0.22005 | 0.29636 | met on the schematic | model, on block runs with the analog core extracted |
| largest standard error of a fitted gain (input, each DAC unit, integrator 2, the adder's three) | at most 1 | 0.17012 | % | ff_cold | 0.14219 | 0.17012 | met on the schematic | model, on block runs with the analog core extracted |
| block_fit_gain_error_mismatch | at most 1 | 0.15452 | % | ss_cold sample 16 | 0.13442 | 0.15452 | met on the schematic | model, on block runs with the analog core extracted |
| standard error of the fitted resonator gain g | at most 10 | 0.77542 | % | ss_cold | 0.21829 | 0.77542 | met on the schematic | model, on block runs with the analog core extracted |
| block_fit_resonator_error_mismatch | at most 10 | 0.76958 | % | ss_cold sample 3 | 0.3171 | 0.76958 | met on the schematic | model, on block runs with the analog core extracted |
| fitted pole of integrator 1, which the OTA's gain holds just under 1 | at least 0.99, at most 1.005 | 1.0012 |  | ff_cold | 0.99837 | 1.0012 | met on the schematic | model, on block runs with the analog core extracted |
| block_fit_integrator1_pole_mismatch | at least 0.99, at most 1.005 | 0.99886 |  | ss_cold sample 6 | 0.99811 | 0.99886 | met on the schematic | model, on block runs with the analog core extracted |
| rms residual of integrator 1's fit, every fitted term included | at most 1 | 0.052383 | mV | ss_cold | 0.014472 | 0.052383 | met on the schematic | model, on block runs with the analog core extracted |
| block_fit_residual_mismatch | at most 1 | 0.048678 | mV | ss_cold sample 3 | 0.020627 | 0.048678 | met on the schematic | model, on block runs with the analog core extracted |
| share of mismatch samples with no quantizer input beyond its range at -1 dBFS | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic | model, on block runs with the analog core extracted |
| time constant of every switch kind with its capacitor, bootstrapped ones over 0.4 to 1.2 V | at most 1.7 | 1.1883 | ns | ss_cold | 0.8125 | 1.1883 | met on the schematic | schematic |
| worst distance of a comparator's trip point from its threshold, ramped both ways | at most 10 | 5 | mV | ff_cold | 1 | 5 | met on the schematic | schematic |
| latch rising edge to q, worst comparator and input | at most 1.5 | 0.69488 | ns | ss_cold | 0.69488 | 0.69488 | met on the schematic | schematic |
| least gap between ph1 and ph2, and between ph1d and ph2d | at least 0.5 | 0.5428 | ns | ff_cold | 0.5428 | 1.574 | met on the schematic | schematic |
| ph2dac's fall after ph2's, at mid-supply, so the top plates open first | at least 0.2 | 0.394 | ns | ff_cold | 0.394 | 0.6753 | met on the schematic | schematic |
| ph2dac's fall before ph1d's rise, at mid-supply | at least 0.2 | 0.7369 | ns | ff_cold | 0.7369 | 2.2123 | met on the schematic | schematic |
| lesser of ph1d's fall after ph1's and ph2d's fall after ph2's, at mid-supply, so the top plates open first | at least 0.2 | 0.2966 | ns | ff_cold | 0.2966 | 0.7103 | met on the schematic | schematic |
| input gain, four units over the integration capacitor (plan 1) | at least -0.5, at most 0.5 | -0.1388 | % | tt | -0.1388 | -0.1388 | met | netlist capacitors of the extracted integrators and adder |
| resonator capacitor over the integration capacitor (plan 0.013) | at least -0.5, at most 0.5 | -0.08271 | % | tt | -0.08271 | -0.08271 | met | netlist capacitors of the extracted integrators and adder |
| integrator 2's sampling over its integration capacitor (plan 1) | at least -0.5, at most 0.5 | 0.08897 | % | tt | 0.08897 | 0.08897 | met | netlist capacitors of the extracted integrators and adder |
| adder x1 branch over its feedback capacitor (plan 0.503) | at least -0.5, at most 0.5 | 0.02909 | % | tt | 0.02909 | 0.02909 | met | netlist capacitors of the extracted integrators and adder |
| adder x2 branch over its feedback capacitor (plan 0.208) | at least -0.5, at most 0.5 | 0.04959 | % | tt | 0.04959 | 0.04959 | met | netlist capacitors of the extracted integrators and adder |
| adder input branch over its feedback capacitor (plan 0.5) | at least -0.5, at most 0.5 | -0.06316 | % | tt | -0.06316 | -0.06316 | met | netlist capacitors of the extracted integrators and adder |
| integrator 1's four DAC units, bottom plate to top plate with their wiring, (largest - smallest) / mean, the worse side | at most 0.2 | 1.308 | % | tt | 1.308 | 1.308 | missed | netlist capacitors of the extracted integrators and adder |
| least Vds - Vdsat over OTA1's devices, outputs at vcm | at least 50 | 79.242 | mV | ss_cold | 79.242 | 97.165 | met | extracted OTAs and bias, schematic device replicas |
| least Vds - Vdsat over OTA2's devices, outputs at vcm | at least 50 | 70.55 | mV | ss_cold | 70.55 | 85.768 | met | extracted OTAs and bias, schematic device replicas |
| least Vds - Vdsat over the adder OTA's devices, outputs at vcm | at least 50 | 73.16 | mV | ss_cold | 73.16 | 88.543 | met | extracted OTAs and bias, schematic device replicas |
| the same with OTA1's output at +0.7 V differential | at least 50 | 73.775 | mV | ss_hot | 73.775 | 94.591 | met | extracted OTAs and bias, schematic device replicas |
| cycles whose selects at ph2dac differ from the expected rotation | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | schematic |
| dwa_cosim_break_before_make | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | schematic |
| dwa_cosim_select_timing | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | schematic |
| routed code-to-select delay of the DWA at the slow corner, which the transistor runs take as 1 ns | at most 1 | 0.705 | ns | tt | 0.705 | 0.705 | met | routed netlist, OpenROAD |

### Drawn blocks

Each drawn block has its own configuration, which checks DRC in KLayout and Magic, LVS and the
capacitance extraction, and judges one row on the block's extraction at the four corners. Every
configuration below ended SIGNOFF PASS in the clean-clone run of commit 04aaa5b. Integrator 1's
settling bench holds the drawn bias, integrator 2 and adder as its loads, and takes its phases and DAC
gates from sources delayed as the clocks bench measures the DAC drivers. It times the loop's largest x1
step in clocked operation, after twelve clocked cycles, from ph2dac's rise, which comes about 2.4 ns
after phase 2 begins at ss_hot.

| Configuration | Drawn cells (area, um2) | Row | Limit | Worst | Where | Best |
|---|---|---|---|---|---|---|
| `signoff/integrator1.toml` | integrator1 (84016, with OTA1), ota1 (13036) | time to settle within 0.1% after the largest x1 step in clocked operation, from ph2dac's rise | at most 22 ns | 19.288 ns | ss_hot | 16.46 ns |
| `signoff/bias.toml` | bias (11265) | start-up of the four bias lines into the modulator's gate loads | at most 700 ns | 637.25 ns | ss_hot | 478.25 ns |
| `signoff/integrator2.toml` | ota2 (5960), integrator2 (44420) | OTA2 alone, differential loop phase margin | at least 60 deg | 74.926 deg | ss_cold | 77.24 deg |
| `signoff/adder.toml` | ota_adder (6980), adder (67047) | the adder's OTA alone, differential loop phase margin | at least 60 deg | 79.928 deg | ss_cold | 81.571 deg |

The stretch row, the model's SNDR at tt, reads 56.48 dB against 58 and is printed as a stretch goal,
which does not fail the run. What stands in `signoff/pending`: the spread of integrator 1's drawn DAC units (1.3% against 0.2%), the
0.3 V points at the corners outside tt (a make target, `doc/dc_third_corners.rst`), the CPU time of CI,
and the drawn bootstrapped switch's time constant. The design review and its coverage are in `doc/design_review.rst`,
the design failures met so far in `doc/failures.rst`, the CPU time of each bench in `doc/cpu.rst`, the
model's longer records in `doc/model_records.rst`, the whole modulator's SNDR on transistors beside the
model in `doc/transistor_sndr.rst`, and the datasheet in `doc/datasheet.rst`. The plot below
(`doc/plots/power_run.png`, drawn by `doc/plots/power_run.py` from the waveforms of a power run, which
needs matplotlib) shows the codes and the DWA's selects of the whole modulator at tt with a -1 dBFS
sine.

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
| `make layout` | draws the analog core in Magic (OTA1, integrator 1, the bias, OTA2, integrator 2, the adder's OTA and the adder) and writes their GDS under `build/layout` |
| `make extract` | extracts every drawn block through `signoff extract` and merges each transistor's fingers into one instance (`modulator/fingers.py`), into the netlists under `build/merged` that the configurations simulate |
| `make check` | runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs each block's shortest bench at the four crossing corners and writes `doc/crossings.rst` (not in CI) |
| `make dwa-flow` | takes the DWA through the stock OpenROAD flow on sky130hd at its slow and fast corners (`flow/dwa.sh`) |
| `make model-records` | runs the model bench at tt and ss_hot, then SNDR against input level and a long spectrum, into `doc/model_records.rst` (not in CI) |
| `make dc-third-corners` | runs the 0.3 V DC point at ss_hot, ss_cold and ff_cold and writes `doc/dc_third_corners.rst` (not in CI) |
| `make transistor-sndr` | runs the whole modulator on transistors with a -2 dBFS sine at four phases at tt and ss_hot, beside the model on the same corners' block figures, and writes `doc/transistor_sndr_table.rst` and its spectrum plot (not in CI; about half an hour on eight cores) |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | one bench at one corner, while designing |

`signoff/modulator.toml` holds the benches and includes the locked limits in
`signoff/modulator.limits.toml`, and simulates every drawn block from its extraction.
`signoff/integrator1.toml` judges the drawn integrator 1 (DRC, LVS and extraction) and its settling on a
bench where every block is drawn, and includes `signoff/integrator1.limits.toml`. `signoff/bias.toml`,
`signoff/integrator2.toml` and `signoff/adder.toml` judge the other drawn blocks, each with one row on
the block alone (the bias's start-up, and the phase margin of OTA2 and of the adder's OTA), and share
the specification's corners in `signoff/block.limits.toml`. The documents under `doc/` cover the design
review, the design failures met so far, the crossing corners and the CPU time of each bench.
