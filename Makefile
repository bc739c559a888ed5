CORNER ?= tt
CONFIG = signoff/bowvane.toml
SIM = signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all install check test signoff size sp nf wake idd pd startup function model datasheet layout clean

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

layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bowvane_rf.tcl < /dev/null
	test -s build/layout/bowvane_rf.gds

clean:
	rm -rf build
