# HATBA make targets

PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
B ?= function
CONFIG = signoff/hatba.toml
CORE_CONFIG = signoff/hatba_core.toml

.PHONY: all setup tables size bench oppoint dda draw lef layout layout-png signoff test agreement model sndr rejection datasheet resonance hd3-mechanism crossings compression cm-range clean

all: signoff

# install the tools the project imports
setup:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest gdstk

# device tables and the sizing sheet
tables:
	$(PYTHON) -m hatba.tables --corner $(CORNER) --temp $(TEMP) --out build/tables

size:
	$(PYTHON) -m hatba.size

# one bench at one corner, named as in the limits file or by process and temperature
bench:
	@corner=$$($(PYTHON) -m hatba.corners $(CORNER) $(TEMP)) && \
	signoff sim $(CONFIG) $(B) --corner $$corner

# the revision that a record names
REVISION = $$($(PYTHON) -c 'from hatba.crossings import revision; print(revision())')

# vds minus vdsat of every device at the two headroom corners, recorded in runs/
oppoint:
	mkdir -p runs
	for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) oppoint --corner $$corner || exit 1; \
	  { echo "# make oppoint at $$corner on revision $(REVISION), schematic leaf blocks"; \
	    cat build/signoff/hatba.sim.oppoint/spec/oppoint/$$corner/command.log; } > runs/oppoint_$$corner.txt; \
	done

# block sweep of the CMFB amplifier at the two headroom corners, recorded in runs/
dda:
	mkdir -p runs
	for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) dda_sweep --corner $$corner --out build/dda/$$corner || exit 1; \
	  { echo "# make dda at $$corner on revision $(REVISION), schematic blocks hatba_cmfb and hatba_bias"; \
	    grep -E "^[a-z_0-9]+ = " build/dda/$$corner/spec/dda_sweep/$$corner/run.log; } > runs/dda_sweep_$$corner.txt; \
	done

# the core's and the whole IP's GDS, drawn by the kit's generators and one script
draw:
	$(PYTHON) -m hatba.layout

# the whole IP's LEF abstract, written by Magic from its GDS, and its committed copy
build/lef/hatba.lef: draw
	$(PYTHON) -m hatba.lef

lef: build/lef/hatba.lef
	cp build/lef/hatba.lef lef/hatba.lef

# the drawn core matched to its schematic and extracted
layout: draw
	signoff extract $(CORE_CONFIG) hatba_core hatba

# the small picture of the drawn IP in doc/img/ (KLayout's Python module)
PYTHON_EXE ?= python3
layout-png: draw
	$(PYTHON_EXE) -m hatba.layout_png build/layout/hatba.gds doc/img/layout.png --size 700

# sign-off of every row, every corner, on the extracted core
signoff: draw build/lef/hatba.lef
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff
	$(MAKE) agreement

# Tian loop gain at 1 kHz against A beta from the ac bench, after a sign-off run
agreement:
	$(PYTHON) -m hatba.agreement build/signoff/hatba/spec

# o2 impedance, the follower's admittance and the Miller branch at ss_cold and ff_cold, on the
# extracted core and on the schematic; runs/resonance.md quotes them
resonance: draw
	for corner in ss_cold ff_cold; do \
	  signoff sim $(CONFIG) resonance --corner $$corner --out build/resonance/$$corner || exit 1; \
	  signoff sim $(CONFIG) resonance --corner $$corner --schematic --out build/resonance/$${corner}_schematic || exit 1; \
	done

# each part of the core made ideal in turn under the hd3 and im3 benches, recorded in runs/
hd3-mechanism:
	$(PYTHON) -m hatba.mechanism_record

# shortest benches at the crossings of the ranges, recorded in runs/
crossings: draw
	$(PYTHON) -m hatba.crossings

# output swing at 1 dB compression and the mixer common-mode range at ss_cold and ff_hot, recorded in runs/
SWEEP_JOBS ?= 2
compression: draw
	$(PYTHON) -m hatba.sweeps compression --jobs $(SWEEP_JOBS)

cm-range: draw
	$(PYTHON) -m hatba.sweeps cm-range --jobs $(SWEEP_JOBS)

# the behavioural model against the transistors at every corner, recorded in runs/
model: draw
	$(PYTHON) -m hatba.model_record

# 20 MHz multitone SNDR record of the model at one corner, with the same tones on the extracted whole IP
SEED ?= 1
SNDR_CORNER ?= ss_hot
sndr: draw
	$(PYTHON) -m hatba.sndr runs/model/$(SNDR_CORNER).json --seed $(SEED) --out runs/sndr.md --png doc/img/sndr.png \
	  --transistors build/sndr

# supply and common-mode rejection over mismatch at tt, recorded in runs/
REJECTION_SEED ?= 1
REJECTION_SAMPLES = 30
REJECTION_SIM = signoff sim $(CONFIG) psrr cmrr --corner tt --samples $(REJECTION_SAMPLES) --seed $(REJECTION_SEED) -j 2 --out build/rejection
rejection: draw
	$(REJECTION_SIM)
	$(PYTHON) -m hatba.rejection build/rejection/spec --corner tt --samples $(REJECTION_SAMPLES) \
	  --command "$(REJECTION_SIM)" --out runs/rejection.md

# datasheet tables and plots from the last sign-off run and the model record
datasheet:
	$(PYTHON) -m hatba.datasheet --signoff build/signoff/hatba --core build/signoff/hatba_core --model runs/model --out doc

clean:
	rm -rf build
