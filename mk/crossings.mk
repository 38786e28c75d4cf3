# Crossing corners: each block's shortest bench once at the corners that sign-off leaves out (never in CI)

CROSSINGS_CONFIG := crossings/modulator.toml
CROSSINGS_BUILD := build/crossings
CROSSINGS_DOC := doc/crossings.rst
CROSSING_CORNERS := ss_cold_1v98 ff_hot_1v62 ss_hot_rc_low ff_cold_rc_high

# clocks and settling run last, so that edits in flight to their deck and cell land before they are read
CROSSING_BENCHES := quantizer loop1 loop2 loop_adder ota_op switch
CROSSING_BENCHES_LAST := clocks settling

crossing_runs = $(foreach bench,$(1),$(foreach corner,$(CROSSING_CORNERS),$(CROSSINGS_BUILD)/$(bench)/$(corner)/sim.txt))

# Commit and a hash of every changed tracked file, before and after the runs, because cells are
# edited in the same tree while the runs go on
crossings_tree = { git rev-parse HEAD; git diff --name-only HEAD | while read -r file; do \
	echo "$$(git hash-object "$$file" 2>/dev/null || echo deleted) $$file"; done; }

.PHONY: crossings crossing-runs crossing-runs-last crossings-force

# Each stage is its own make with -j3, so no more than three ngspice runs share the machine
# whatever -j the caller gave. -k lets every run finish, and the table then records which failed.
crossings:
	@start=$$(date +%s); status=0; mkdir -p $(CROSSINGS_BUILD); \
	$(crossings_tree) > $(CROSSINGS_BUILD)/tree_start.txt; \
	$(MAKE) --no-print-directory -k -j3 crossing-runs || status=1; \
	$(MAKE) --no-print-directory -k -j3 crossing-runs-last || status=1; \
	$(crossings_tree) > $(CROSSINGS_BUILD)/tree_end.txt; \
	$(PYTHON) doc/crossings_table.py $(CROSSINGS_CONFIG) $(CROSSINGS_BUILD) --rst $(CROSSINGS_DOC) --csv $(CROSSINGS_BUILD)/figures.csv || status=1; \
	echo "crossings took $$(( $$(date +%s) - start )) s"; \
	exit $$status

crossing-runs: $(call crossing_runs,$(CROSSING_BENCHES))

crossing-runs-last: $(call crossing_runs,$(CROSSING_BENCHES_LAST))

# Every call runs again, because the cells change under the same names
crossings-force:

# signoff empties its --out folder, so its summary is kept beside the folder until the run is over
$(CROSSINGS_BUILD)/%/sim.txt: crossings-force
	@mkdir -p $(@D)
	@rm -f $@ $(@D).txt
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	echo "crossing $$bench at $$corner"; \
	signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --seed 0 -j 1 --out $(@D) > $(@D).txt 2>&1; \
	code=$$?; \
	if [ $$code -ne 0 ]; then cat $(@D).txt; echo "crossing $$bench at $$corner failed (exit $$code)"; exit 1; fi; \
	if ! grep -Eq "^$$bench $$corner: .*=[-+0-9.]" $(@D).txt; then cat $(@D).txt; echo "crossing $$bench at $$corner printed no figure"; exit 1; fi; \
	mv $(@D).txt $@
