# jamix: make runs the main job (the whole stack at typical, printing the conversion gain);
# make test runs the unit tests and signoff run on each configuration in signoff/.
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all stack stack-codes test unit signoff bench clean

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

clean:
	rm -rf build
