# ---------------------------------------------------------------------------
# Makefile: quellcurve tables, simulation and tests
# ---------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
GDS     := build/gds/qc_array.gds
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
TEMP    ?= 27
SAMPLES ?= 0

corner_tt := tt_027C_3v30
corner_ss := ss_n40C_3v00
corner_ff := ff_125C_5v50
corner_sf := sf_n40C_3v00

SIGNOFF_RUN      ?= build/signoff/quellcurve
RUN_COMMIT       ?= $(shell git rev-parse --short HEAD)
DATASHEET_CORNER ?=
DATASHEET_CORES  ?= 3

.PHONY: venv kit models tables sim target corners mc model datasheet gds layout extract test

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

kit:
	@[ -n "$(PDK_ROOT)" ] || { echo "make: PDK_ROOT is not set; it must name the folder that holds sky130A" >&2; exit 2; }
	@[ -d "$(PDK_ROOT)/sky130A" ] || { echo "make: PDK_ROOT=$(PDK_ROOT) holds no sky130A" >&2; exit 2; }

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

# Flattened kit sections for the block testbenches in bench/blocks
models: kit
	for section in tt ss ff sf fs tt_mm; do python3 scripts/kit_models.py $$section build/models/$$section.spice; done

tables: venv
	$(PYTHON) scripts/gmid_tables.py

target: venv
	$(PYTHON) scripts/find_target.py

# Rows of the vref, supply and trim benches at one corner and temperature, with
# their limits and verdicts. The trim bench sweeps temperature itself, so it
# runs at the two supplies of its rows. SAMPLES=60 adds the mismatch rows.
sim: $(GDS)
	@case "$(CORNER)" in tt|ss|ff|sf) ;; \
	  *) echo "make sim: unknown CORNER '$(CORNER)', allowed are tt, ss, ff and sf" >&2; exit 2 ;; esac
	@$(PYTHON) -c "import sys; t = float('$(TEMP)'); sys.exit(0 if -40 <= t <= 125 else 1)" 2>/dev/null || \
	  { echo "make sim: TEMP '$(TEMP)' is outside the allowed range of -40 to 125 C" >&2; exit 2; }
	@$(PYTHON) -c "import sys; sys.exit(0 if '$(SAMPLES)'.isdigit() else 1)" || \
	  { echo "make sim: SAMPLES '$(SAMPLES)' is not a count" >&2; exit 2; }
	@mkdir -p build/sim
	@for run in "rows vref supply --at temp=$(TEMP)" "trim trim --at vdd=3.0,5.5"; do \
	  set -- $$run; name=$$1; shift; status=0; \
	  signoff sim signoff/quellcurve.toml "$$@" --corner $(corner_$(CORNER)) --samples $(SAMPLES) -j 2 \
	    --out build/sim/$$name > build/sim/$$name.txt 2>&1 || status=$$?; \
	  [ $$status -le 1 ] || { cat build/sim/$$name.txt; echo "make sim: signoff ended with status $$status" >&2; exit 1; }; \
	done
	@$(PYTHON) scripts/sim_summary.py build/sim/rows build/sim/trim

# Whole-circuit rows at the locked corners and the range crossings, outside CI.
# A row missed at a crossing still writes its record; only an error stops here.
corners: gds
	@commit=$$(git rev-parse --short HEAD); status=0; \
	  signoff run corners/quellcurve_corners.toml --only spec || status=$$?; \
	  [ $$status -le 1 ] || { echo "make corners: signoff ended with status $$status" >&2; exit $$status; }; \
	  $(PYTHON) scripts/corners_report.py build/signoff/quellcurve_corners doc/corners.md $$status $$commit && \
	  echo "make corners: wrote doc/corners.md (signoff status $$status)"

# Behavioural model fitted at the locked corners: cards under model, the typical
# run's agreement plot and tables in doc. Only the typical agreement gates.
MODEL_CORNERS := $(corner_tt),$(corner_ss),$(corner_ff),$(corner_sf)
MODEL_RUN     := build/model/run

# Records of make model and make mc. They are left out of the check for
# uncommitted changes, because make mc rewrites them before its own runs.
RECORDS := doc/datasheet.rst doc/model_agreement.png model/quellcurve_*.spice doc/mismatch.md doc/tc_histogram.png

model: gds
	@mkdir -p build/model
	@status=0; signoff sim signoff/quellcurve.toml model --corner $(MODEL_CORNERS) --out $(MODEL_RUN) \
	  > build/model/model.txt || status=$$?; \
	  cat build/model/model.txt; \
	  [ $$status -le 1 ] || { echo "make model: signoff ended with status $$status" >&2; exit 1; }
	@dirty=$$(git status --porcelain --untracked-files=no -- . $(foreach path,$(RECORDS),':(exclude,glob)$(path)')); \
	  echo "signoff sim signoff/quellcurve.toml model --corner $(MODEL_CORNERS) at commit $$(git rev-parse --short HEAD)$${dirty:+ with uncommitted changes}" \
	  > build/model/run.txt
	$(PYTHON) scripts/model_report.py --run $(MODEL_RUN)

# Mismatch records at typical and the model parts drawn from them, written to doc/mismatch.md
mc: model
	$(PYTHON) scripts/mc.py

# Datasheet benches at the locked corners, the generated sections of
# doc/datasheet.rst and its plots. The characteristics come from SIGNOFF_RUN,
# a run of `make test` at RUN_COMMIT. DATASHEET_CORNER narrows the benches to
# some locked corners, with commas, and DATASHEET_CORES sets the cores of each
# signoff sim.
datasheet: gds
	$(PYTHON) scripts/block_area.py
	$(PYTHON) scripts/datasheet.py --run $(SIGNOFF_RUN) --commit $(RUN_COMMIT) --cores $(DATASHEET_CORES) \
	  $(if $(DATASHEET_CORNER),--corner $(DATASHEET_CORNER))

# ---------------------------------------------------------------------------
# Layout of the core
# ---------------------------------------------------------------------------

# The GDS is rebuilt when the layout script changes
$(GDS): scripts/layout_array.py $(VENV)/done | kit
	$(PYTHON) scripts/layout_array.py

gds: $(GDS)

# KLayout's Python module comes with the interpreter that PYTHON_EXE names
layout: gds
	@[ -n "$(PYTHON_EXE)" ] || { echo "make layout: PYTHON_EXE is not set; it must name a Python with the klayout module" >&2; exit 2; }
	$(PYTHON_EXE) scripts/plot_layout.py

extract: layout
	signoff extract signoff/qc_array.toml qc_array

# ---------------------------------------------------------------------------
# Tests, as CI runs them
# ---------------------------------------------------------------------------

test: gds
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit $$?; done
	@echo "signoff/pending:"
	@cat signoff/pending
