PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)

# numpy's BLAS starts a thread a core, which on a loaded machine costs many times the CPU that it saves, so every
# Python step that make starts (tests, post scripts, the model bench) runs on one thread.
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
export MKL_NUM_THREADS := 1

# MAIN JOB
all: netlists layout
	$(SIGNOFF) sim signoff/biquad.toml f0 --corner typ --samples 0
	$(SIGNOFF) sim signoff/biquad.toml function --corner typ --samples 0
	$(PYTHON) scripts/plot_response.py build/signoff/biquad.sim.f0/spec/f0 doc/plots/response_typ.png

netlists: deps xschem ctrl

# PYTHON PACKAGES
# The measurements, plots and tests import these, so both `make` and `make test` install them first.
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# TESTS
test: netlists layout
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

.PHONY: all netlists deps test clean

include mk/ctrl.mk
include mk/xschem.mk
include mk/layout.mk
include mk/crossings.mk
include mk/records.mk
include mk/plots.mk
