# Records too long for CI, run by hand and written into doc/

RECORD_BUILD := build/records

# SNDR against level and a long spectrum, from the model on block figures measured at two corners
MODEL_RECORD_CORNERS := tt ss_hot

.PHONY: model-records

model-records: layout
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
