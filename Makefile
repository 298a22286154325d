VENV := .venv
PYTHON := $(VENV)/bin/python
RECORD := designs/ilro.toml
export PDK := ihp-sg13g2
JOBS ?= $(shell nproc)

.PHONY: all build size sized signoff test unit prove lock clean

all: signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/installed
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	$(PYTHON) -m chaqir build --record $(RECORD) --out build

# a fresh search, which [[rebuilt]] holds equal to the committed record
sized: $(VENV)/installed
	$(PYTHON) -m chaqir size --out build/designs/ilro.toml --workers $(JOBS)

size: $(VENV)/installed
	$(PYTHON) -m chaqir size --out $(RECORD) --workers $(JOBS)

signoff: build sized
	signoff run signoff/ilro.toml

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q

prove: $(VENV)/installed
	$(PYTHON) -m chaqir prove
	$(PYTHON) -m chaqir prove --space wide

test: unit prove
	$(MAKE) signoff

lock:
	signoff lock

clean:
	rm -rf build
