# Keep the including Makefile's default goal, since this fragment may be included before any target.
records_default_goal := $(.DEFAULT_GOAL)

RECORDS_BUILD   := build/records
RECORDS_CORNERS := typ slow fast
RECORDS_PYTHON  := OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1 $(PYTHON)
RECORDS_PLOT    := $(RECORDS_PYTHON) scripts/plot_records.py $(RECORDS_BUILD) $(RECORDS_CORNERS) --plots doc/plots

.PHONY: records records_plots

# The model's long records at each corner, outside CI. The steps of a corner run one after the other, so that no
# more than the model bench's own two ngspice runs are up at once. Each step's exit status is kept beside its log,
# and every corner runs whatever failed before it; the table lists each failure and the target fails at the end.
records: netlists layout
	@for corner in $(RECORDS_CORNERS); do \
		folder=$(RECORDS_BUILD)/$$corner; rm -rf $$folder; mkdir -p $$folder; \
		echo "records $$corner: model bench with the records' DC sweeps"; \
		$(SIGNOFF) sim signoff/biquad.toml model --corner $$corner --samples 0 --at records=1 --out $$folder/model \
			> $$folder/model.log 2>&1; echo $$? > $$folder/model.status; \
		for bench in hd3 wake; do \
			echo "records $$corner: $$bench bench"; \
			$(SIGNOFF) sim signoff/biquad.toml $$bench --corner $$corner --samples 0 --out $$folder/$$bench \
				> $$folder/$$bench.log 2>&1; echo $$? > $$folder/$$bench.status; \
		done; \
		echo "records $$corner: two-tone, HD3 and burst records"; \
		$(RECORDS_PYTHON) -m model.records corner $$folder/model --times $$folder/wake_times.txt \
			> $$folder/records.txt 2> $$folder/records.err; echo $$? > $$folder/records.status; \
	done
	@status=0; \
	$(RECORDS_PYTHON) -m model.records table $(RECORDS_BUILD) $(RECORDS_CORNERS) > $(RECORDS_BUILD)/table.md || status=1; \
	$(RECORDS_PLOT) || status=1; \
	cat $(RECORDS_BUILD)/table.md; \
	exit $$status

# The two plots again from the records that are there.
records_plots:
	$(RECORDS_PLOT)

.DEFAULT_GOAL := $(records_default_goal)
