PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/laurel_rail.toml

.PHONY: all deps build gds model logic gates signoff test pytest clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice openvaf signoff iverilog vvp yosys; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "missing kit: $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" >&2; exit 1; }

build: deps
	mkdir -p build/doc
	$(PYTHON) doc/mirror_sizing.py > build/doc/mirror_sizing.rst.part
	mv build/doc/mirror_sizing.rst.part build/doc/mirror_sizing.rst

signoff: build gds model logic gates
	signoff run $(CONFIG)

pytest: deps
	$(PYTHON) -m pytest -q tests

test: build gds model logic gates pytest
	@echo "open items, signoff/pending:"
	@grep -v '^#' signoff/pending
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

gds: deps
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/lr_core.py build/gds

model: build/model/lr_amp.osdi

build/model/lr_amp.osdi: model/lr_amp.va
	mkdir -p build/model
	openvaf $< -o $@

# the clock logic compiled for ngspice's d_cosim, which loads it through Icarus
logic: build/logic/lr_chop_clock

build/logic/lr_chop_clock: logic/lr_chop_clock.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# the clock logic through the kit's stock OpenROAD flow; its own make keeps the stages up to date
FLOW_RESULTS := build/flow/results/ihp-sg13g2/lr_chop_clock/base

.PHONY: flow flow-plot
flow:
	bash logic/flow.sh

flow-plot: flow
	$(LAYOUT_PYTHON) doc/core_plot.py $(FLOW_RESULTS)/6_final.gds doc/lr_chop_clock.png 600 600

# the routed clock logic as a subcircuit of the kit's standard cells, written anew on every make since flow
# is phony
gates: build/logic/lr_chop_clock_gates.spice

build/logic/lr_chop_clock_gates.spice: flow logic/gates_spice.py
	$(PYTHON) logic/gates_spice.py $(FLOW_RESULTS)/6_final.v $@

clean:
	rm -rf build

.PHONY: settling-study mirror-table
settling-study: deps
	mkdir -p build/doc
	$(PYTHON) doc/settling_study.py > build/doc/settling_study.rst
	cp build/doc/settling_study.rst doc/settling_study.rst

mirror-table: build
	cp build/doc/mirror_sizing.rst doc/mirror_sizing.rst

# corner crossings, run outside CI
.PHONY: crossings crossings-extracted
CROSSINGS_CONFIG ?= $(CONFIG)

crossings: deps
	$(PYTHON) doc/crossings.py --config $(CONFIG) --output doc/crossings.rst

crossings-extracted: deps gds
	$(PYTHON) doc/crossings.py --config $(CROSSINGS_CONFIG) --leaves extracted --output doc/crossings_extracted.rst

.PHONY: core-plot
core-plot: gds
	$(LAYOUT_PYTHON) doc/core_plot.py build/gds/lr_core.gds doc/lr_core.png

.PHONY: settling-study-extracted
settling-study-extracted: deps gds
	mkdir -p build/doc
	signoff extract $(CONFIG) lr_input lr_summing lr_classab lr_output
	STUDY_JOBS=$${STUDY_JOBS:-4} $(PYTHON) doc/settling_study.py --extracted > build/doc/settling_study_extracted.rst
	cp build/doc/settling_study_extracted.rst doc/settling_study_extracted.rst

# datasheet records, run outside CI
.PHONY: doc-deps datasheet-plots mirror-relation model-parameters
doc-deps: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-doc.txt

datasheet-plots: doc-deps gds model
	$(PYTHON) doc/datasheet_plots.py

mirror-relation: deps gds model
	mkdir -p build/doc
	$(PYTHON) doc/mirror_relation.py > build/doc/mirror_relation.rst
	cp build/doc/mirror_relation.rst doc/mirror_relation.rst

model-parameters: deps gds model
	mkdir -p build/doc
	signoff sim $(CONFIG) model_step -j 5
	$(PYTHON) doc/model_parameters.py > build/doc/model_parameters.rst
	cp build/doc/model_parameters.rst doc/model_parameters.rst

.PHONY: distortion-transistors distortion-model
distortion-transistors: deps gds
	signoff extract $(CONFIG) lr_input lr_summing lr_classab lr_output
	$(PYTHON) doc/distortion.py --transistors --output doc/distortion_transistors.rst

distortion-model: model-parameters
	$(PYTHON) doc/distortion.py --model --output doc/distortion_model.rst
