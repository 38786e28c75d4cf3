# Records too long for CI, run by hand and written into doc/

RECORD_BUILD := build/records
# one polarity at each corner outside tt
THIRD_POINTS := ss_hot:0.3 ss_cold:-0.3 ff_cold:0.3

.PHONY: dc-third-corners

dc-third-corners: rtl layout extract
	rm -rf $(RECORD_BUILD)/third
	@mkdir -p $(RECORD_BUILD)/third
	{ git rev-parse --short HEAD; git diff --quiet HEAD -- cells benches layout modulator signoff \
		|| echo "(with local changes)"; } | paste -sd' ' > $(RECORD_BUILD)/third/commit
	@# signoff sim exits non-zero while any row of the bench (the model's agreement) gives no value,
	@# so each run is judged by its own dc line instead
	printf '%s\n' $(THIRD_POINTS) | xargs -P 3 -I{} sh -c 'corner=$${1%%:*}; vid=$${1##*:}; \
		signoff sim signoff/modulator.toml dc --corner $$corner --at vid=$$vid --samples 0 \
		--out $(RECORD_BUILD)/third/$$corner > $(RECORD_BUILD)/third/$$corner.log 2>&1; \
		grep -q "^dc $$corner vid=$$vid: error_pct=" $(RECORD_BUILD)/third/$$corner.log \
		|| { tail -5 $(RECORD_BUILD)/third/$$corner.log; exit 1; }' sh {}
	$(PYTHON) doc/dc_third_table.py $(RECORD_BUILD)/third $(THIRD_POINTS) > $(RECORD_BUILD)/third/table.rst
	cp $(RECORD_BUILD)/third/table.rst doc/dc_third_corners.rst

# SNDR against level and a long spectrum, from the model on block figures measured at two corners
MODEL_RECORD_CORNERS := tt ss_hot

.PHONY: model-records

model-records: layout extract
	rm -rf $(RECORD_BUILD)/model
	@mkdir -p $(RECORD_BUILD)/model
	{ git rev-parse --short HEAD; git diff --quiet HEAD -- cells benches layout modulator signoff \
		|| echo "(with local changes)"; } | paste -sd' ' > $(RECORD_BUILD)/model/commit
	@for corner in $(MODEL_RECORD_CORNERS); do \
		signoff sim signoff/modulator.toml model --corner $$corner --samples 0 \
			--out $(RECORD_BUILD)/model/$$corner > $(RECORD_BUILD)/model/$$corner.log 2>&1; \
		grep -q "^model $$corner: .*sndr_db=" $(RECORD_BUILD)/model/$$corner.log \
			|| { tail -5 $(RECORD_BUILD)/model/$$corner.log; exit 1; }; \
	done
	PYTHONPATH=. $(PYTHON) doc/model_records.py $(RECORD_BUILD)/model > $(RECORD_BUILD)/model/records.rst
	cp $(RECORD_BUILD)/model/records.rst doc/model_records.rst

# The whole modulator on transistors with a sine, four phases at two corners, beside the model on
# the block figures of the same corners. Every corner's model run comes first, and its header and
# netlist then serve its transistor runs, which run side by side, one thread each.
SNDR_RECORD_CORNERS := tt ss_hot

.PHONY: transistor-sndr

transistor-sndr: rtl layout extract
	rm -rf $(RECORD_BUILD)/sndr
	@mkdir -p $(RECORD_BUILD)/sndr
	{ git rev-parse --short HEAD; git diff --quiet HEAD -- cells benches layout modulator signoff \
		|| echo "(with local changes)"; } | paste -sd' ' > $(RECORD_BUILD)/sndr/commit
	printf '%s\n' $(SNDR_RECORD_CORNERS) | xargs -P 2 -I{} sh -c 'mkdir -p $(RECORD_BUILD)/sndr/$$1; \
		signoff sim signoff/modulator.toml model --corner $$1 --samples 0 \
		--out $(RECORD_BUILD)/sndr/$$1/model > $(RECORD_BUILD)/sndr/$$1/model.log 2>&1; \
		grep -q "^model $$1: .*sndr_db=" $(RECORD_BUILD)/sndr/$$1/model.log \
		|| { tail -5 $(RECORD_BUILD)/sndr/$$1/model.log; exit 1; }' sh {}
	PYTHONPATH=. $(PYTHON) -m modulator.sndrrecord run $(RECORD_BUILD)/sndr $(SNDR_RECORD_CORNERS)
	PYTHONPATH=. $(PYTHON) -m modulator.sndrrecord summary $(RECORD_BUILD)/sndr $(SNDR_RECORD_CORNERS)
	PYTHONPATH=. $(PYTHON) doc/transistor_sndr_table.py $(RECORD_BUILD)/sndr > $(RECORD_BUILD)/sndr/table.rst
	cp $(RECORD_BUILD)/sndr/table.rst doc/transistor_sndr_table.rst
