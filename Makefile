VENV := .venv
PYTHON ?= $(VENV)/bin/python
BASE_PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
BUILD := build

# PYTHON PACKAGES
# The venv makefile is remade before anything else, and make restarts once it exists, so the cell list below is read
# with the venv's Python. Until then VENV_READY is unset and the list is left empty on purpose.
ifeq ($(PYTHON),$(VENV)/bin/python)
ifneq ($(MAKECMDGOALS),clean)
include $(VENV)/packages.mk
endif
else
VENV_READY := 1
endif

# CELLS
ifdef VENV_READY
CELLS := $(shell $(PYTHON) -m pegref.views --list)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m pegref.views --list failed, so the cells are unknown)
endif
BLOCKS := $(shell $(PYTHON) -m pegref.views --blocks)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m pegref.views --blocks failed, so the blocks are unknown)
endif
endif

SOURCES := $(wildcard pegref/*.py pegref/*/*.py pegref/*/*/*.py)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
PINS := $(CELLS:%=$(BUILD)/pins/%.json)
BLOCK_NETLISTS := $(BLOCKS:%=$(BUILD)/netlist/%.spice)
CONFIGS := primitives bandgap
COSIM := $(BUILD)/cosim/bandgap_ctrl.so

export PDK_ROOT

.PHONY: all check test rtl-test signoff $(CONFIGS:%=signoff-%) clean

all: $(GDS) $(NETLISTS) $(PINS) $(BLOCK_NETLISTS) $(COSIM)
	@echo "built $(words $(CELLS)) cells: $(CELLS), the netlists of $(BLOCKS) and the controller's cosim library"
	@for file in $^; do echo "  $$file"; done

# Each GDS depends on the modules its primitive imports (written by pegref.views --deps), so a fault
# that patches one primitive redraws only its cells and the tile.
ifdef VENV_READY
ifneq ($(MAKECMDGOALS),clean)
include $(BUILD)/gds.mk
endif
endif

$(BUILD)/gds.mk: $(SOURCES)
	@mkdir -p $(BUILD)
	$(PYTHON) -m pegref.views --deps > $@.new && mv $@.new $@

# The kit's PCell library writes preprocessed modules under TMPDIR by fixed names and deletes them,
# so KLayout runs side by side (make -j, signoff's faults) each get a folder of their own.
$(BUILD)/gds/%.gds: scripts/draw_cell.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		$(KLAYOUT) -zz -r scripts/draw_cell.py \
		-rd root=. -rd spec='$(shell $(PYTHON) -m pegref.views --spec $*)' -rd out=$@; \
		status=$$?; rm -rf $$scratch; exit $$status

$(BUILD)/netlist/%.spice $(BUILD)/pins/%.json: $(SOURCES)
	$(PYTHON) -m pegref.views --build $(BUILD) $*

# blocks: netlist only, until their layout is drawn
$(BLOCK_NETLISTS): $(BUILD)/netlist/%.spice: $(SOURCES)
	$(PYTHON) -m pegref.views --build $(BUILD) $*

# CONTROLLER
# vlnggen runs Verilator and g++ in the folder it starts in and leaves bandgap_ctrl.so there. It ends with quit,
# which returns 0 after a failed build too, so only the library itself shows success.
$(COSIM): rtl/bandgap_ctrl.v
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && { ngspice vlnggen $(abspath $<) > vlnggen.log 2>&1; \
		test -f $(@F) || { cat vlnggen.log; echo "vlnggen left no $@"; exit 1; }; }

# Icarus ends the testbench with $$fatal on the first mismatch, and a run that never reaches its last line fails too.
rtl-test:
	@mkdir -p $(BUILD)/rtl
	verilator --lint-only -Wall rtl/bandgap_ctrl.v
	iverilog -g2012 -Wall -o $(BUILD)/rtl/bandgap_ctrl_tb.vvp rtl/bandgap_ctrl.v tests/rtl/bandgap_ctrl_tb.v
	vvp -n $(BUILD)/rtl/bandgap_ctrl_tb.vvp > $(BUILD)/rtl/bandgap_ctrl_tb.txt; status=$$?; \
		cat $(BUILD)/rtl/bandgap_ctrl_tb.txt; [ $$status -eq 0 ] || exit $$status; \
		grep -q '^bandgap_ctrl_tb: every check passed' $(BUILD)/rtl/bandgap_ctrl_tb.txt

# the two configurations run at the same time
check: all
	@start=$$(date +%s); $(MAKE) --no-print-directory test; status=$$?; \
	echo "stage test: $$(( $$(date +%s) - start )) s"; [ $$status -eq 0 ] || exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory -j2 signoff; status=$$?; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; exit $$status

test: rtl-test
	$(PYTHON) -m pytest -q

signoff: $(CONFIGS:%=signoff-%)

# The benches' post commands and drivers run python from the venv, found first on PATH.
$(CONFIGS:%=signoff-%): signoff-%: all
	@mkdir -p $(BUILD)/logs
	@PATH="$(abspath $(VENV))/bin:$$PATH" $(SIGNOFF) run signoff/$*.toml > $(BUILD)/logs/signoff-$*.txt 2>&1; status=$$?; \
	cat $(BUILD)/logs/signoff-$*.txt; \
	tail -n 1 $(BUILD)/logs/signoff-$*.txt | grep -q '^SIGNOFF \(PASS\|OPEN\) ' || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)

# The venv holds the dependencies alone, never pegref itself, because signoff runs make in a copy of the tree and
# that copy must import its own pegref from the working directory.
$(VENV)/packages.mk: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(BASE_PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
		print(*project["dependencies"], *project["optional-dependencies"]["test"], sep="\n")' > $(VENV)/requirements.txt
	$(VENV)/bin/python -m pip install -q -r $(VENV)/requirements.txt
	echo 'VENV_READY := 1' > $@
