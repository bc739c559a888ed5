SHELL = /bin/bash
.SHELLFLAGS = -o pipefail -c
CORNER ?= tt
CONFIG = signoff/bowvane.toml
CONFIGS = signoff/bowvane_ref.toml signoff/bowvane_bias.toml signoff/bowvane_rf.toml signoff/bowvane_macro.toml signoff/bowvane.toml
LEAVES = bowvane_ref bowvane_bias bowvane_rf
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS = crossings/bowvane_crossings.toml
CROSSING_CORNERS = ff_low,ff_cold,fs_hot,fs_hot_rc_high,ss_rc_low,sf_cold_rc_low,ff_rc_high,fs_cold
SIM = signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all install check test signoff antenna size sp nf wake idd pd startup function low crossings model linearity datasheet layout layout-png clean

all: install signoff

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

check: install test antenna signoff

# numpy's blas would take every core
test:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# every configuration runs, and any fail fails the target
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# m1 and m2 from tt, m3 from ss
size:
	$(SIM) rezin --corner tt,ss --samples 0 --out build/size
	$(PYTHON) -m bowvane.sizing table build/size

sp: layout
	$(SIM) sp --corner $(CORNER)

nf: layout
	$(SIM) noise --corner $(CORNER)
	$(SIM) nfmin --corner $(CORNER)

wake:
	$(SIM) wake --corner $(CORNER)

idd pd startup:
	$(SIM) $@ --corner $(CORNER)

function: layout
	$(SIM) $@ --corner $(CORNER)

# low gain, gs high
low: layout
	$(SIM) sp_low noise_low idd_low pd_low gain_step --corner $(CORNER)

# once before the corners close, outside ci
crossings: layout
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) sp noise wake pd startup function sp_low noise_low pd_low gain_step \
		--corner $(CROSSING_CORNERS) \
		--samples 0 --out build/crossings/run 2>&1 | tee build/crossings/crossings.log

model: layout
	mkdir -p build/model
	openvaf model/bowvane_core.va -o build/model/bowvane_core.osdi
	$(SIM) model --corner $(CORNER) --samples 0

# two tones and compression sweeps on the whole circuit in both gains, outside ci
linearity: layout
	mkdir -p build/linearity
	signoff sim linearity/bowvane_linearity.toml twotone compression compression_0g9 twotone_low compression_sweep_low \
		--corner tt,ff,sf_cold,ss \
		--samples 0 -j 4 --out build/linearity/run > build/linearity/linearity.log 2>&1 \
		|| { cat build/linearity/linearity.log; exit 1; }
	cat build/linearity/linearity.log
	$(PYTHON) -m bowvane.linearity summary build/linearity/run build/linearity/linearity.csv build/linearity/levels.csv

# from the last sign-off run and the last linearity run
datasheet:
	$(PYTHON) -m bowvane.datasheet

# the three leaves, then the macro that places them and its lef
layout:
	rm -rf build/layout
	for cell in $(LEAVES) bowvane_macro; do $(MAGIC) layout/$$cell.tcl < /dev/null || exit 1; \
		test -s build/layout/$$cell.gds || exit 1; done
	test -s build/layout/bowvane_macro.lef

# magic's antenna rules on the macro, outside signoff's checks
antenna: layout
	$(MAGIC) layout/antenna.tcl < /dev/null

# the committed pictures of the macro and the core
layout-png: layout
	$${PYTHON_EXE:-python3} layout/render.py build/layout/bowvane_macro.gds doc/bowvane_macro_layout.png 900
	$${PYTHON_EXE:-python3} layout/render.py build/layout/bowvane_rf.gds doc/bowvane_rf_layout.png

clean:
	rm -rf build
