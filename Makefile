# jamix: make runs the main job (the whole stack at typical, printing the conversion gain);
# make test runs the unit tests and signoff run on each configuration in signoff/;
# make layout writes build/gds/blixer_core.gds, make layout-png its picture in doc/.
SIGNOFF  ?= signoff
PYTHON   ?= python3
PYTHON_EXE ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all stack stack-codes test unit signoff bench layout layout-png clean

all: stack

# the whole stack at tt, code 8: gain_i_db, gain_q_db, gain_db, power_uw, cm_split_mv
stack:
	$(SIGNOFF) sim signoff/jamix.toml stack --corner tt

# DR5: the stack at codes 0, 8 and 15 at tt (outside CI: three 600 ns runs)
stack-codes:
	$(SIGNOFF) sim signoff/jamix.toml stack --corner tt --at code=0,8,15

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

test: unit signoff

# one bench at one corner while designing: make bench B=s11 C=ss_cold
B ?= stack
C ?= tt
bench:
	$(SIGNOFF) sim signoff/jamix.toml $(B) --corner $(C)

# the drawn core (Magic on the kit's generators), then EXTBlock over its rppd
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/blixer_core.tcl
	$(PYTHON_EXE) layout/extblock.py build/gds/blixer_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/blixer_core.gds doc/blixer_core_layout.png

clean:
	rm -rf build
