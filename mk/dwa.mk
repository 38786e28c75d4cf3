# DWA logic: the co-simulation image for ngspice and the Icarus testbenches

IVERILOG ?= iverilog
VVP ?= vvp
DWA_BUILD := build/dwa

.PHONY: rtl dwa-bench dwa-flow

rtl: build/dwa_cosim.vvp

build/dwa_cosim.vvp: rtl/dwa_cosim.sv rtl/dwa.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -s dwa_cosim -o $@ rtl/dwa_cosim.sv rtl/dwa.sv

$(DWA_BUILD)/%.vvp: tb/%.sv rtl/dwa.sv
	@mkdir -p $(DWA_BUILD)
	$(IVERILOG) -g2012 -s $* -o $@ rtl/dwa.sv $<

# Each figure line must be in the log, so a bench that stops early fails here
dwa-bench: $(DWA_BUILD)/dwa_tb.vvp $(DWA_BUILD)/dwa_reset_tb.vvp
	@$(VVP) -n $(DWA_BUILD)/dwa_tb.vvp > $(DWA_BUILD)/dwa_tb.log
	@grep -E '^failures = [0-9]+$$' $(DWA_BUILD)/dwa_tb.log
	@$(VVP) -n $(DWA_BUILD)/dwa_reset_tb.vvp > $(DWA_BUILD)/dwa_reset_tb.log
	@grep -E '^unknown_outputs = [0-9]+$$' $(DWA_BUILD)/dwa_reset_tb.log

# Routed block at the slow and fast corners
dwa-flow:
	bash flow/dwa.sh
