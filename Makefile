# drawdown-sizer build
KIT ?= sky130
VENV ?= .venv
PYTHON ?= python3
SIZER = $(VENV)/bin/drawdown-sizer

.PHONY: all venv netlists layout signoff test clean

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

signoff: netlists layout
	signoff run signoff/frontend_$(KIT).toml

test: venv
	$(VENV)/bin/pytest -q

clean:
	rm -rf build
