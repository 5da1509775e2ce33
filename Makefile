SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/touqgen.toml
CORNER ?= typ
FIN ?= 600

.PHONY: all build test pytest signoff pending loop line clean

all: build

# BUILD
build:

# TESTS
test: build pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# MAIN JOB
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --at fin_mhz=$(FIN)

line:
	$(SIGNOFF) sim $(CONFIG) line --corner $(CORNER)

clean:
	rm -rf build
