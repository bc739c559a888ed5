CORNER ?= tt
CONFIG = signoff/bowvane.toml
SIM = signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all install check test signoff size sp nf wake idd pd startup function model datasheet clean

all: install signoff

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

check: install test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

size:
	$(SIM) rezin --corner $(CORNER)

sp:
	$(SIM) sp --corner $(CORNER)

nf:
	$(SIM) noise --corner $(CORNER)
	$(SIM) nfmin --corner $(CORNER)

wake:
	$(SIM) wake --corner $(CORNER)

idd pd startup function:
	$(SIM) $@ --corner $(CORNER)

model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
