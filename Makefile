# rutile-wake build. Relative paths only; run from the repository root.

RTL_SRC   := rtl/seq_wrap.sv rtl/seq.sv
BUILD_RTL := build/rtl

.PHONY: all clean venv test typical datasheet layout layout-png model

all: $(BUILD_RTL)/seq_wrap.so layout model

# The drawn cells: one KLayout script a cell (layout/CELL.py, kit PCells) sharing the kit's
# facts (layout/kit.py); a GDS a cell under build/layout/, and its picture docs/layout_CELL.png.
# The macro (layout/ldo.py) reads the leaves' GDS and writes its LEF beside its GDS.
# The kit's PCell library writes its preprocessed modules to TMPDIR under fixed names, so two
# KLayout runs at once in one TMPDIR can remove each other's files (a planted fault's build
# failed so beside another's): each run gets a TMPDIR of its own under build/tmp.
KLAYOUT_ENV  = mkdir -p build/tmp/$(1) && TMPDIR=$(abspath build/tmp/$(1)) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LEAF_CELLS   := ea bias comp ls pass boost linefwd guard
LAYOUT_CELLS := $(LEAF_CELLS) ldo
LEAF_GDS     := $(LEAF_CELLS:%=build/layout/%.gds)
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)
$(LEAF_GDS): build/layout/%.gds: layout/%.py layout/kit.py
	mkdir -p build/layout
	$(call KLAYOUT_ENV,$*) klayout -zz -r layout/$*.py -rd out=build/layout
build/layout/ldo.gds: layout/ldo.py layout/kit.py $(LEAF_GDS)
	$(call KLAYOUT_ENV,ldo) klayout -zz -r layout/ldo.py -rd out=build/layout
layout-png:
	for c in $(LAYOUT_CELLS); do \
	  $(call KLAYOUT_ENV,$$c) klayout -zz -r layout/$$c.py -rd out=build/layout -rd png=docs || exit 1; \
	done

# The regulator's behavioural model, compiled by OpenVAF into an OSDI library for ngspice
MODEL_OSDI := build/model/ldo.osdi
model: $(MODEL_OSDI)
$(MODEL_OSDI): model/ldo.va
	mkdir -p build/model
	openvaf model/ldo.va -o $@

# The sequencer as a shared library for ngspice's d_cosim, built by ngspice's
# vlnggen script (Verilator). vlnggen names its output after a source ending in
# .v; from .sv sources it writes ".so", renamed here.
$(BUILD_RTL)/seq_wrap.so: $(RTL_SRC)
	rm -rf $(BUILD_RTL)
	mkdir -p $(BUILD_RTL)
	cd $(BUILD_RTL) && ngspice -- vlnggen -Wall --top-module seq_wrap $(addprefix ../../,$(RTL_SRC)) > vlnggen.log 2>&1
	cd $(BUILD_RTL) && if [ -f .so ]; then mv .so seq_wrap.so; fi
	@test -f $@ || { cat $(BUILD_RTL)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

clean:
	rm -rf build

# Python for the measurements and their tests: a venv with the packages the project
# imports (numpy; scipy for the model's fit; matplotlib for the datasheet plots; klayout for the drawing-rule
# script) and pytest for its tests.
VENV := .venv
venv: $(VENV)/ok
$(VENV)/ok:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q numpy scipy matplotlib pytest klayout
	touch $@

# The tests of the measurement code and the tools
test: venv
	$(VENV)/bin/python -m pytest -q tests

# The main job: the whole regulator at typical on its transistors, sequencer acting
# (enable, load steps, disable, enable again), then its enable-to-regulation and
# load-step figures; prints each figure and the rows it meets or misses.
typical: all venv
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/ldo.toml run --corner tt
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/ldo.toml wake --corner tt
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/ldo.toml step --corner tt

# The datasheet (docs/datasheet.md and docs/ds_*.png) from the last whole sign-off run
# (build/signoff/ldo, or RUN=folder); simulates nothing of its own.
RUN := build/signoff/ldo
datasheet: venv
	@test -f $(RUN)/spec/values.csv || { echo "make datasheet: $(RUN)/spec/values.csv is missing; run 'signoff run signoff/ldo.toml' first"; exit 1; }
	$(VENV)/bin/python -m tools.datasheet $(RUN)

# Crossings run: each block's shortest bench at the crossings that the specification's
# ranges allow, judged by the sign-off command on its own configuration
# (signoff/crossings.toml, which CI's loop over signoff/*.toml also runs whole). The same
# run as CI's; writes docs/crossings.md from its spec/table.md
# (build/signoff/crossings/spec/table.md), then exits with the run's status.
.PHONY: crossings
crossings: all venv
	rc=0; PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/crossings.toml > build/crossings.log 2>&1 || rc=$$?; \
	tail -n 3 build/crossings.log; \
	$(VENV)/bin/python -m tools.crossings_doc build/signoff/crossings/spec/table.md build/crossings.log docs/crossings.md || exit 1; \
	exit $$rc

# The design note's two checks at typical (schematic): GBW against gm1/(2 pi Cc) at 0.1, 1 and
# 3 mA, and PM, GM and f_unity with Cc = 4, 6 and 8 pF at 0.1 and 3 mA. Decks under
# build/design/, two ngspice runs at a time; writes docs/design_checks.md and exits non-zero if
# any run fails or any figure is missing. Needs PDK_ROOT.
.PHONY: design-checks
design-checks:
	python3 tools/design_checks.py
