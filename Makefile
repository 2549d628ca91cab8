PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: all setup cells signoff test pytest clean

all: signoff

# PYTHON ENVIRONMENT
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test,plot]"
	touch $@

setup: $(STAMP)

# LAYOUTS AND NETLISTS
cells: $(STAMP)
	$(BIN)/towpath cells --out build/cells

# SIGN-OFF
signoff: cells
	signoff run signoff/da4.toml

pytest: $(STAMP)
	$(BIN)/pytest -q

test: pytest
	$(MAKE) signoff

clean:
	rm -rf build
