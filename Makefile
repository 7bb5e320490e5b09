# drawdown-sizer build
KIT ?= sky130
VENV ?= .venv
PYTHON ?= python3
# Run the package from this tree's src, also in a copy of the tree that signoff plants a fault in
SIZER = PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python -m drawdown_sizer.cli

.PHONY: all venv netlists layout models signoff test clean

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

netlists: venv
	$(SIZER) render --kit $(KIT)

layout: venv
	$(SIZER) layout --kit $(KIT)

models: venv
	$(SIZER) models --kit $(KIT)

signoff: netlists layout
	signoff run signoff/frontend_$(KIT).toml

test: venv
	$(VENV)/bin/pytest -q

clean:
	rm -rf build
