# HUBCAP build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SHELL := /bin/bash

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := hubcap_bias hubcap_ota hubcap_cmfb hubcap_cds hubcap_th
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/hubcap.toml
CORNER ?= tt_27C_1v20
JOBS ?= 4

.PHONY: all build netlists schematics seq seq-flow chain check test crossings mismatch model-records plots datasheet clean

all: build chain

include rtl/seq.mk
include layout/layout.mk

build: netlists seq layout

netlists: $(NETLISTS)

# The OTA, bias, CDS and CMFB schematics are typed out from their device lists
schematics:
	python3 scripts/schematic/write.py

# xschem needs its user folder, and parallel runs need the undo stack in memory
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }

# The sequencer through the stock OpenROAD flow, with its slack, route and CLK checks
seq-flow:
	flow/seq_flow.sh build/flow

chain: build
	signoff sim $(CONFIG) chain --corner $(CORNER)

# Block benches and the chain at the corner crossings, outside CI; the table lands in doc/
crossings: build
	signoff sim tb/crossings.toml chain loop cm_loop icm_loop ota_dc slew th bias noise startup -j $(JOBS) --samples 0 --out build/crossings; \
	  status=$$?; python3 scripts/crossings_table.py build/crossings/spec/table.md && exit $$status

# The chain at typical with 10 fixed-seed mismatch samples, outside CI
mismatch: build
	signoff sim tb/mismatch.toml chain -j 4 --samples 10 --out build/mismatch

# Records of one finished signoff run: the model's long records (33-position transfer, noise
# against position, settling against sample rate, start time) into doc/model/, and the
# datasheet's curves into doc/. RUN_NAME names that run in the tables and plots.
RUN ?= build/signoff/hubcap
RUN_NAME ?= $(RUN)
# passed through the environment, so the shell never reads the name as a command
export RUN_NAME
model-records:
	python3 model/records.py $(RUN) doc/model --name "$$RUN_NAME"

# The datasheet from the same run, with the drawn core's run for its area
AMP_RUN ?= build/signoff/hubcap_amp
# CI_TIME is the report of /usr/bin/time -v on the .ci/run that made both run folders
datasheet: plots
	@test -n "$(CI_TIME)" || { echo "datasheet: set CI_TIME to the /usr/bin/time -v report of the CI run"; exit 1; }
	python3 doc/datasheet.py $(RUN) --amp $(AMP_RUN) --name "$$RUN_NAME" --ci-time "$(CI_TIME)"

plots: model-records
	for plot in frame gain noise; do python3 doc/plots/$$plot.py $(RUN) || exit 1; done
	python3 doc/plots/transfer.py $(RUN) --model 'doc/model/transfer_{corner}.csv'

check: build
	signoff run $(CONFIG)
	signoff run signoff/hubcap_amp.toml
	@echo "--- signoff/pending"
	@cat signoff/pending
	$(MAKE) test

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
