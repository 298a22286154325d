VENV := .venv
PYTHON := $(VENV)/bin/python
RECORD := designs/ilro.toml
export PDK := ihp-sg13g2
JOBS ?= $(shell nproc)

.PHONY: all build evaluated size sized signoff test unit prove checks lock clean

all: signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/installed
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	$(PYTHON) -m chaqir build --record $(RECORD) --out build

# the committed record's figures given again from its sizes, which [[rebuilt]] holds equal to it
evaluated: $(VENV)/installed
	$(PYTHON) -m chaqir size --evaluate $(RECORD) --out build/designs/ilro.toml

# a fresh search, outside CI, which must give the committed record
sized: $(VENV)/installed
	$(PYTHON) -m chaqir size --out build/designs/searched.toml --workers $(JOBS)
	cmp build/designs/searched.toml $(RECORD)

size: $(VENV)/installed
	$(PYTHON) -m chaqir size --out $(RECORD) --workers $(JOBS)

signoff: build evaluated
	signoff run signoff/ilro.toml

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q

prove: $(VENV)/installed
	$(PYTHON) -m chaqir prove
	$(PYTHON) -m chaqir prove --space wide

test: unit prove
	$(MAKE) signoff

# ngspice checks too long for CI: the model against the lock bench, KLU against the sparse solver,
# the reduced extraction against signoff's, and both Stage-Q fault patches on the quadrature row
# (CI budget document)
checks: build
	$(PYTHON) -m pytest -q -rP -m outside_ci

lock:
	signoff lock

clean:
	rm -rf build
