PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: all setup cells extract da4-sizing da4-signoff signoff test pytest paper paper-plots models device-survey survey sizing mc crossings noise startup views check-schematic check-passives check-terminations check-decoupling passives-note stitch sections review-cases spiral-check check-spirals spiral-lvs clean

all: signoff

# PYTHON ENVIRONMENT
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test,plot]"
	touch $@

setup: $(STAMP)

# LAYOUTS AND NETLISTS
# The package is run from this tree, so that a copy of the project builds its own sources. Targets that read
# the cells build them first, unless CELLS is set empty because they are built already (make test). A target
# that reads the extracted gain cell extracts it first, unless EXTRACTED is set empty.
CELLS ?= cells
EXTRACTED ?= extract
SIZED ?= da4-sizing
STITCHED ?= stitch
MC_SAMPLES ?= 300
DA4_INPUTS := --stages 4 --line pi --term bisected-t --m 1.7 --z0 50 --fc 20G --name da4

# da4's schematic is built from the committed record of the sizing's choice, views/da4_choice.json, in seconds.
cells: $(STAMP)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.cli cells --folder build/cells
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.cli da --record views/da4_choice.json --name da4 --folder build/cells

# THE EXTRACTED GAIN CELL, WHICH THE SURVEY AND THE SIZING READ
extract: $(STAMP)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.cli cells --folder build/cells gain_cell
	signoff extract signoff/da4.toml gain_cell

# THE STITCHED EXTRACTION OF THE CELLS THAT HOLD SPIRALS, WHICH SIGNOFF'S PEX READS
STITCHED_CELLS := tg td
stitch: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.stitch $(STITCHED_CELLS)

# THE SECTIONS AS TWO-PORTS AGAINST EQ. 5, OUTSIDE CI
sections: stitch
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.studies.sections --out doc/da4_sections.md

# A FRESH SIZING, WHICH SIGNOFF HOLDS EQUAL TO THE COMMITTED RECORD
da4-sizing: $(EXTRACTED)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.cli da $(DA4_INPUTS) --folder build/da4-sizing --runs build/sizing

# DA4 SIZING REPORT, AND THE COMMITTED RECORD OF ITS CHOICE
sizing: $(CELLS) $(EXTRACTED)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.sizing size --report doc/da4_sizing.md --mc-samples $(MC_SAMPLES)

# SIGN-OFF
signoff: $(CELLS) $(SIZED) $(STITCHED)
	signoff run signoff/da4.toml

# The user's command for da4. The tiler, the layout of da4 and its extraction (make da4-pex) are not built
# yet, so it signs off what exists and says so.
da4-signoff: cells da4-sizing stitch
	@echo "da4-signoff: da4 is a schematic only; its layout and extraction come with the tiler, so every da4:spec row stays open"
	signoff run signoff/da4.toml

# PAPER REPRODUCTION
paper: $(STAMP)
	$(BIN)/towpath paper --folder build/paper

paper-plots: $(STAMP)
	$(BIN)/python -m towpath.studies.paper_plots --out build/paper-plots

# DEVICE SURVEY
device-survey: $(STAMP)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.studies.characterise survey

# GAIN CELL SURVEY AT EVERY CORNER
SURVEY_OUT ?= doc/da4_survey.md

survey: $(EXTRACTED)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.sizing survey --out $(SURVEY_OUT)

# SPIRAL MODEL
models: $(STAMP)
	$(BIN)/python -m towpath.spiral_model --out models/inductor2.lib

spiral-check: $(STAMP)
	$(BIN)/python -m towpath.studies.spiral_check --out build/spiral-check --figures doc/figures $(SPIRAL_CHECK_FLAGS)

# MONTE CARLO OF S21 AT 1 GHZ, OUTSIDE CI
mc: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.sizing.montecarlo --samples $(MC_SAMPLES) --out doc/da4_mc.md

# NOISE FIGURE AGAINST THE HAND TERMS
noise: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.sizing.noise

# START-UP BENCH BESIDE ITS BUDGET
startup: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.sizing.startup

# CROSSINGS, OUTSIDE CI
crossings: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.sizing.crossings --out doc/da4_crossings.md

# DA4'S SCHEMATIC AGAINST THE SIZING'S RECORD
check-schematic: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.checks.schematic

# HAND-OVER VIEWS
views: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.checks.views --folder build/views

# REVIEW CASES ON THE SCHEMATIC OF DA4
review-cases: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python tests/run_review_cases.py --out build/review-cases

# SPIRAL LVS STUDY
spiral-lvs: $(STAMP)
	PYTHONPATH=$(CURDIR) $(BIN)/python tests/run_spiral_lvs.py --out build/spiral-lvs

# OWN LAYOUT CHECKS
check-passives: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.checks.passives

check-terminations: $(CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.checks.terminations

check-decoupling: $(CELLS)
	signoff extract signoff/da4.toml decoupling
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.checks.passives impedance

PASSIVE_CELLS := c1 c2 padding cg rg rd stabiliser feed decoupling
passives-note: $(CELLS)
	signoff extract signoff/da4.toml $(PASSIVE_CELLS)
	PYTHONPATH=$(CURDIR) $(BIN)/python -m towpath.checks.passives --note doc/da4_passives.md

check-spirals: $(CELLS)
	$(BIN)/python -m towpath.checks.spirals build/cells --schematic-only da4

pytest: $(STAMP)
	$(BIN)/pytest -q

test: pytest
	$(MAKE) cells
	$(MAKE) extract
	$(MAKE) da4-sizing EXTRACTED=
	$(MAKE) survey EXTRACTED= SURVEY_OUT=build/survey/da4_survey.md
	$(MAKE) review-cases CELLS=
	$(MAKE) views CELLS=
	$(MAKE) check-schematic CELLS=
	$(MAKE) check-passives CELLS=
	$(MAKE) check-decoupling CELLS=
	$(MAKE) spiral-check SPIRAL_CHECK_FLAGS=--no-plots
	$(MAKE) check-spirals CELLS=
	$(MAKE) spiral-lvs
	$(MAKE) stitch CELLS=
	$(MAKE) check-terminations CELLS=
	$(MAKE) signoff CELLS= SIZED= STITCHED=

clean:
	rm -rf build
