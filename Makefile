# ------------------------------------------------------------------------------
# Makefile  puktunedfilter builds, benches and sign-off
# ------------------------------------------------------------------------------

CONFIG    := signoff/puktunedfilter.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON    ?= python3
CORNER    ?= tt
BENCH     ?= function
JOBS      ?= 2
REQUIRE   := numpy scipy pytest matplotlib

# the flow script and the benches read both
export PDK_ROOT FLOW_HOME

.PHONY: all setup layout merged model cosim function bench logic flow test pytest signoff review \
        review-drive review-erramp hd3-levels noise-contributors crossings mismatch plots \
        layout-plot abstracts \
        cases clean

all: function

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet $(REQUIRE)
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

# one script a drawn cell, each writing build/layout/CELL.gds; the top cell
# reads the others' GDS, so it comes last
DRAWN := core master erramp bias puktunedfilter

# Magic keeps its prompt open after a script error, so it reads no input and
# the GDS and the script's closing line are both checked.
layout:
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
	    rm -f build/layout/$$cell.gds; \
	    $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	    grep -q "^$$cell size:" build/layout/$$cell.log && test -s build/layout/$$cell.gds || \
	        { tail -n 30 build/layout/$$cell.log; echo "layout: $$cell.tcl did not finish"; exit 1; }; \
	    grep "^$$cell size:" build/layout/$$cell.log; \
	done

# Netlists for simulation: each drawn cell's extraction through signoff, with
# its parallel fingers joined (python/puktunedfilter/merge.py), which the
# models and macro configurations name as the cells' own extractions. The
# macro's configuration names its merged netlist through [vars] simulated,
# which is left empty here so that the extraction runs before the file exists.
MERGE := PYTHONPATH=python $(PYTHON) -m puktunedfilter.merge

merged: layout
	@for cell in core master erramp bias; do \
	    signoff extract signoff/$$cell.toml $$cell || exit 1; \
	    $(MERGE) build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done
	signoff extract -D simulated= signoff/puktunedfilter_macro.toml puktunedfilter
	$(MERGE) build/extracted/puktunedfilter.spice build/extracted/puktunedfilter_merged.spice

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

# Every simulation of signoff/puktunedfilter.toml loads the compiled model
# ([spice] osdi), so each target that runs it builds the model first.
OSDI := build/model/puktunedfilter.osdi

model: $(OSDI)

$(OSDI): model/puktunedfilter.va
	@command -v openvaf >/dev/null || { echo "model: openvaf is not on the PATH"; exit 1; }
	mkdir -p build/model
	openvaf model/puktunedfilter.va -o $@

# ------------------------------------------------------------------------------
# Trim register for co-simulation
# ------------------------------------------------------------------------------

# the function bench runs this through ngspice's d_cosim
COSIM := build/cosim/trim_reg.vvp

cosim: $(COSIM)

$(COSIM): rtl/trim_reg.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# ------------------------------------------------------------------------------
# Main job: the whole filter at the typical corner
# ------------------------------------------------------------------------------

function: setup merged model cosim
	signoff sim $(CONFIG) function --corner tt

bench: setup merged model cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Trim register: Icarus testbench and stock OpenROAD flow
# ------------------------------------------------------------------------------

# Both compile and run in signoff's own folders under build/signoff.
logic: model
	signoff sim $(CONFIG) logic --corner tt

flow: model
	signoff sim $(CONFIG) flow --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup layout merged model cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The filter's own run takes most of the time, so the drawn blocks' runs go
# beside it on two cores; its report is printed after theirs.
signoff:
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending
	mkdir -p build/signoff
	status=0; \
	signoff run $(CONFIG) > build/signoff/$(notdir $(CONFIG:.toml=)).log 2>&1 & filter=$$!; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do signoff run -j 2 $$config || status=1; done; \
	wait $$filter || status=1; \
	cat build/signoff/$(notdir $(CONFIG:.toml=)).log; \
	exit $$status

# ------------------------------------------------------------------------------
# Design-review runs, recorded in doc/design_review.rst
# ------------------------------------------------------------------------------

review: review-drive review-erramp

review-drive: setup merged model
	signoff sim $(CONFIG) ota_drive --corner tt --at temp=-20,27,85

review-erramp: setup merged model
	signoff sim $(CONFIG) erramp_cm --corner ss_cold

HD3_LEVELS := 150,200,250,300

hd3-levels: setup merged model
	signoff sim $(CONFIG) hd3 --corner tt,ss_hot --at peak_mv=$(HD3_LEVELS) -j $(JOBS) \
	    --out build/hd3-levels

noise-contributors: setup merged model
	signoff sim $(CONFIG) noise_contributors --corner ss_hot -j $(JOBS) \
	    --out build/noise-contributors
	cat build/noise-contributors/spec/noise_contributors/ss_hot/command.log

# ------------------------------------------------------------------------------
# Review records, outside CI
# ------------------------------------------------------------------------------

# The first line of each record gives the make command with the variables set
# on the command line or in the environment, and the commit.
given = $(foreach name,$(1),$(if $(filter command line environment,$(origin $(name))), \
            $(name)=$(if $(word 2,$($(name))),'$($(name))',$($(name)))))

# Crossings: every bench at each process and passive pair of
# review/crossings.toml and at each supply and temperature, one run folder a
# point. Supply and temperature are given with --at, which replaces the rows'
# own sweeps of both, so that these do not multiply the trim runs.
CROSSINGS_CONFIG       := review/crossings.toml
CROSSINGS_BENCHES      ?= cmfb loop startup rtrim erramp_cm headroom hd3 trim divider pd wakeup
CROSSINGS_CORNERS      ?= ss_rclow ss_rchigh ff_rclow ff_rchigh
CROSSINGS_SUPPLIES     ?= 1.62 1.98
CROSSINGS_TEMPERATURES ?= -20 85
CROSSINGS_OUT          ?= build/crossings
CROSSINGS_TABLE        ?= doc/generated/crossings.rst
CROSSINGS_COMMAND      := $(strip make crossings $(call given,JOBS CROSSINGS_BENCHES \
                          CROSSINGS_CORNERS CROSSINGS_SUPPLIES CROSSINGS_TEMPERATURES))

# The record is written even when a row misses, and the target then fails
# with the benches' status.
crossings: setup merged model
	signoff validate $(CROSSINGS_CONFIG)
	@status=0; folders=""; \
	for corner in $(CROSSINGS_CORNERS); do \
	    for vdd in $(CROSSINGS_SUPPLIES); do \
	        for temp in $(CROSSINGS_TEMPERATURES); do \
	            folder=$(CROSSINGS_OUT)/$$corner/vdd_$${vdd}_temp_$$temp; \
	            command="signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner --at vdd=$$vdd --at temp=$$temp -j $(JOBS) --out $$folder"; \
	            echo "$$command"; \
	            $$command || status=1; \
	            folders="$$folders $$folder"; \
	        done; \
	    done; \
	done; \
	$(PYTHON) doc/crossings_table.py --config $(CROSSINGS_CONFIG) --benches "$(CROSSINGS_BENCHES)" \
	    --command "$(CROSSINGS_COMMAND)" --out $(CROSSINGS_TABLE) $$folders || exit 1; \
	exit $$status

# Mismatch: seed 7 draws samples 70001 to 70030. It is kept apart from the
# sign-off run's own draw (seed 0), so the table is a second look at the
# same rows.
MISMATCH_SEED    ?= 7
MISMATCH_SAMPLES ?= 30
MISMATCH_OUT     ?= build/mismatch
MISMATCH_TABLE   ?= doc/generated/mismatch_samples.rst
MISMATCH_COMMAND := $(strip make mismatch $(call given,JOBS MISMATCH_SEED MISMATCH_SAMPLES))

# The table is written even when samples fail, and the target then fails
# with the bench's status.
mismatch: setup merged model
	status=0; \
	signoff sim $(CONFIG) trim --corner ss_cold,ff_hot --at vdd=1.62 --at temp=-20 \
	    --samples $(MISMATCH_SAMPLES) --seed $(MISMATCH_SEED) -j $(JOBS) \
	    --out $(MISMATCH_OUT) || status=$$?; \
	$(PYTHON) doc/mismatch_table.py --command "$(MISMATCH_COMMAND)" --out $(MISMATCH_TABLE) \
	    $(MISMATCH_OUT) || exit 1; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

PLOT_CORNERS  := tt ss_cold ff_hot
NOISE_CORNERS := tt ss_hot
MODEL_CORNERS := tt ss_cold ss_hot ff_hot

# the layout picture needs the Python that carries KLayout's module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

plots: setup merged model layout-plot
	for corner in $(PLOT_CORNERS); do \
	    signoff sim $(CONFIG) response --corner $$corner --out build/plots/$$corner || exit 1; \
	done
	$(PYTHON) doc/plot_response.py build/plots
	for corner in $(NOISE_CORNERS); do \
	    signoff sim $(CONFIG) noise --corner $$corner --out build/plots/noise/$$corner || exit 1; \
	done
	$(PYTHON) doc/plot_noise.py build/plots/noise
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/plots/model/$$corner || exit 1; \
	done
	$(PYTHON) doc/plot_model.py build/plots/model

layout-plot: layout
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/puktunedfilter.gds doc/layout.png

# both abstracts' pins for the datasheet: the macro's from its script, the
# trim register's from the stock flow
REGISTER_LEF := build/abstract/spec/flow/tt/flow/results/sky130hd/trim_reg/base/trim_reg.lef

abstracts: setup merged model
	signoff sim $(CONFIG) flow --out build/abstract
	$(PYTHON) doc/abstract_table.py build/layout/puktunedfilter.lef $(REGISTER_LEF) \
	    doc/generated/abstracts.rst "make abstracts at commit $(shell git rev-parse --short HEAD)"

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
