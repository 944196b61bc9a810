# Regora. README command 1: `make` (the main job on the default design); command 2: `make test`.
PYTHON  ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
SPEC    ?= specs/vco.yaml
# a spec's name is its file's; the default spec's cells sit in the top folders, another's in its own
NAME    := $(basename $(notdir $(SPEC)))
DESIGN  ?= designs/$(NAME).yaml
ifeq ($(NAME),vco)
GDS_DIR     ?= build/gds
NETLIST_DIR := netlist
else
GDS_DIR     ?= build/$(NAME)/gds
NETLIST_DIR := netlist/$(NAME)
endif
# cells with a schematic (netlisted) and cells with a layout (drawn)
NETLIST_CELLS := dcell ring ctrl
DRAWN_CELLS   := dcell ring
export OMP_NUM_THREADS := 1
export PDK := ihp-sg13g2
# the package and layout scripts of this tree, also in a copy that signoff plants a fault in
export PYTHONPATH := $(CURDIR)/src:$(CURDIR)
HOME    ?= $(CURDIR)/build/home
export HOME

.PHONY: all venv tables size annotate netlist gds signoff test pending
.DELETE_ON_ERROR:

all: signoff

$(BIN)/regora: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e .
	touch $@

venv: $(BIN)/regora

# Device tables, one ngspice run per device and corner (build/tables, tables/manifest.json).
TABLES_DONE := build/tables/.done
$(TABLES_DONE): src/regora/tables.py src/regora/spice.py | $(BIN)/regora
	$(BIN)/regora tables
	touch $@

tables: $(TABLES_DONE)

# Size the design point from the spec (optuna over the ring model), with its sign-off files
# signoff/NAME.toml and NAME.limits.toml. Committed; a test holds the default's equal to what
# this writes.
size: tables
	$(BIN)/regora size $(SPEC) --out $(DESIGN)

# Write the design point's sizes into the xschem drawings.
annotate: venv
	$(if $(filter vco,$(NAME)),,$(error annotate: the drawings hold the default design; $(NAME) is netlisted by regora netlist))
	$(BIN)/regora annotate $(DESIGN)

# The LVS reference, committed: the default design's drawings netlisted by xschem, another
# design's cells from the netlist writer.
ifeq ($(NAME),vco)
netlist: annotate
	mkdir -p "$(HOME)/.xschem"
	for c in $(NETLIST_CELLS); do bash xschem/netlist.sh $$c || exit 1; done
else
netlist: venv
	$(BIN)/regora netlist $(DESIGN) --out $(NETLIST_DIR) --cells $(NETLIST_CELLS)
endif

# Draw every cell of the design point into $(GDS_DIR).
gds: venv
	$(BIN)/regora layout $(DESIGN) --out $(GDS_DIR) --cells $(DRAWN_CELLS)

# The kit's KLayout LVS deck on one cell; it fails on a mismatch, which run_lvs.py alone does not.
CELL ?= dcell
.PHONY: lvs-klayout
lvs-klayout: venv
	$(if $(filter $(CELL),$(DRAWN_CELLS)),,$(error lvs-klayout: cell $(CELL) has no layout (drawn cells: $(DRAWN_CELLS))))
	$(BIN)/python -m checks.klayout_lvs $(CELL)

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# size first, so that the drawings, netlists and GDS are made from the file it writes
signoff: size
	$(MAKE) --no-print-directory netlist gds pending
	signoff run signoff/$(NAME).toml

test: venv tables gds pending
	mkdir -p "$(HOME)/.xschem"
	$(BIN)/python -m pytest -q
	signoff run signoff/vco.toml
	status=0; for c in $(DRAWN_CELLS); do $(BIN)/python -m checks.klayout_lvs $$c || status=1; done; exit $$status
