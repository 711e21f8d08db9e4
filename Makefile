# ------------------------------------------------------------------------------
# Makefile : build, sign-off and sizing tables of the ripple monitor
# ------------------------------------------------------------------------------
CONFIG  := signoff/gotripplecheck.toml
CORE    := signoff/sense_core.toml
SIGNOFF := signoff
PYTHON  := python3

.PHONY: all build typ typ_corner check test signoff tables crossings mismatch model-records plots clean

all: build

-include rtl/rtl.mk

# ==============================================================================
# Main job: transfer, linearity and detection rows at one corner
# ==============================================================================
# Each bench's rows are collected from what signoff prints, so the closing
# lines give the verdict of every row that ran.
CORNER     ?= tt
CORNERS    := tt ss_cold ff_hot
TYP_BENCHES := transfer trim
TYP_OUT    := build/typ

typ: typ_corner build
	@mkdir -p $(TYP_OUT)
	@status=0; for bench in $(TYP_BENCHES); do \
	  echo "--- $$bench at $(CORNER), started $$(date +%H:%M:%S)"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 --out $(TYP_OUT)/$$bench \
	    > $(TYP_OUT)/$$bench.log 2>&1 || status=1; \
	  grep -v '^row ' $(TYP_OUT)/$$bench.log; \
	done; \
	echo "--- rows at $(CORNER)"; \
	cat $(foreach bench,$(TYP_BENCHES),$(TYP_OUT)/$(bench).log) | grep '^row ' \
	  || { echo "make typ: no row was judged"; status=1; }; \
	exit $$status

typ_corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make typ: unknown corner '$(CORNER)', use one of: $(CORNERS)"; exit 2;; esac

# ==============================================================================
# Checks run by CI
# ==============================================================================
test:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first one fails.
signoff: build
	$(SIGNOFF) run $(CONFIG); chain=$$?; \
	$(SIGNOFF) run $(CORE); core=$$?; \
	test $$chain -eq 0 -a $$core -eq 0

check: test signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

# ==============================================================================
# Records outside CI
# ==============================================================================
# Each block's shortest bench at the crossing corners, and the trim bench
# over 24 fixed-seed mismatch samples at tt.
crossings: build
	scripts/crossings.sh

# A sample that fails must still reach the record, so the run's own exit
# status is ignored here.
mismatch: build
	-$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 24 -j 5 --out build/mismatch
	$(PYTHON) scripts/mismatch_record.py build/mismatch doc/mismatch.csv > doc/mismatch.rst

# The model bench at each corner and over 12 mismatch samples at tt, then
# the long records from the fitted chains.  A sample that fails leaves the
# rest, and the records state how many samples they used.
MODEL_RUNS := build/model

model-records: build
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/$$corner || exit 1; \
	done
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 12 -j 4 --out $(MODEL_RUNS)/samples
	$(PYTHON) -m model.records $(MODEL_RUNS) doc/mismatch.csv doc/model doc/model_records.rst

# Datasheet plots from the last sign-off run, the model records and the
# drawn core.  The layout picture needs the Python that carries klayout.
PYTHON_EXE ?= /opt/eda/bin/python3

plots:
	$(PYTHON) scripts/plots.py build/signoff/gotripplecheck/spec/values.csv doc/model doc/plots
	$(PYTHON_EXE) scripts/layout_png.py build/layout/sense_core.gds doc/plots/sense_core_layout.png

# ==============================================================================
# Sizing tables (generated, committed)
# ==============================================================================
tables:
	$(PYTHON) tables/make_tables.py

# ==============================================================================
# Layout of sense_core (GDS built here, never committed)
# ==============================================================================
# Magic stays at its prompt after a script error, so stdin is closed and the
# GDS is checked afterwards.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
build: layout

layout:
	mkdir -p build/layout
	rm -f build/layout/sense_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense_core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/sense_core.gds \
	  || { tail -20 build/layout/magic.log; echo "make layout: no GDS, see build/layout/magic.log"; exit 1; }

clean:
	rm -rf build
