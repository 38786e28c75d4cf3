* DWA logic link: bridges around the co-simulated RTL

* The deck supplies the d_cosim model dwa_logic with the compiled build/dwa_cosim.vvp and a
* delay of 1 ns for the logic. The flow holds the routed code-to-select path to the same 1 ns at
* the slow corner (dwa_flow's select_delay_ns).
* The deck's maximum time step must not exceed that delay. Otherwise d_cosim cuts a step short
* for its output, ngspice can still reject the shorter step, and Icarus cannot go back in time.
.subckt dwa_bridges ph1 rst_n q1 q2 q3 q4 sel0 sel1 sel2 sel3

* Comparator outputs, reset and clock into the logic. One threshold at vdd/2 leaves no
* unknown band, because a clock that passes through X would give the pointer two edges.
aadc [ph1 rst_n q4 q3 q2 q1] [ph1_d rst_n_d q4_d q3_d q2_d q1_d] dwa_adc
.model dwa_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* One vector each way, most significant bit first
adwa [ph1_d rst_n_d q4_d q3_d q2_d q1_d] [sel3_d sel2_d sel1_d sel0_d] dwa_logic

* Selects out to the DAC drivers
adac [sel3_d sel2_d sel1_d sel0_d] [sel3_o sel2_o sel1_o sel0_o] dwa_dac
.model dwa_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* The bridge is an ideal source, so 1 kohm stands in for the output of a small kit cell
* and keeps the gate's Miller kick off the event solver.
rsel0 sel0_o sel0 1k
rsel1 sel1_o sel1 1k
rsel2 sel2_o sel2 1k
rsel3 sel3_o sel3 1k

.ends
