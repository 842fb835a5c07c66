# ------------------------------------------------------------------------------
# Makefile  puktunedfilter builds, benches and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/puktunedfilter.toml
PYTHON  ?= python3
CORNER  ?= tt
BENCH   ?= function
REQUIRE := numpy scipy pytest matplotlib

.PHONY: all setup function bench test pytest signoff review review-drive review-erramp \
        mismatch plots cases clean

all: function

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet $(REQUIRE)
	signoff validate $(CONFIG)

# ------------------------------------------------------------------------------
# Main job: the whole filter at the typical corner
# ------------------------------------------------------------------------------

function: setup
	signoff sim $(CONFIG) function --corner tt

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Design-review runs, recorded in doc/design_review.rst
# ------------------------------------------------------------------------------

review: review-drive review-erramp

review-drive: setup
	signoff sim $(CONFIG) ota_drive --corner tt --at temp=-20,27,85

review-erramp: setup
	signoff sim $(CONFIG) erramp_cm --corner ss_cold

# ------------------------------------------------------------------------------
# Mismatch table, recorded in doc/design_review.rst
# ------------------------------------------------------------------------------

# Seed 7 draws samples 70001 to 70030. It is kept apart from the sign-off
# run's own draw (seed 0), so the table is a second look at the same rows.
MISMATCH_SEED    ?= 7
MISMATCH_SAMPLES ?= 30
MISMATCH_OUT     ?= build/mismatch
JOBS             ?= 2

# The table is written even when samples fail, and the target then fails
# with the bench's status.
mismatch: setup
	status=0; \
	signoff sim $(CONFIG) trim --corner ss_cold,ff_hot --at vdd=1.62 --at temp=-20 \
	    --samples $(MISMATCH_SAMPLES) --seed $(MISMATCH_SEED) -j $(JOBS) \
	    --out $(MISMATCH_OUT) || status=$$?; \
	$(PYTHON) doc/mismatch_table.py $(MISMATCH_OUT) || exit 1; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet plot
# ------------------------------------------------------------------------------

PLOT_CORNERS := tt ss_cold ff_hot

plots: setup
	for corner in $(PLOT_CORNERS); do \
	    signoff sim $(CONFIG) response --corner $$corner --out build/plots/$$corner || exit 1; \
	done
	$(PYTHON) doc/plot_response.py build/plots

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
