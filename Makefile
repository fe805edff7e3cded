# jamix: make runs the main job (the whole stack at typical, printing the conversion gain);
# make test draws the core, lints the trim engine, then runs the unit tests beside signoff run on
# each configuration in signoff/;
# make layout writes build/gds/blixer_core.gds, make layout-png its picture in doc/.
SIGNOFF  ?= signoff
PYTHON   ?= python3
PYTHON_EXE ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# every drawn block; benches that simulate one need its GDS
GDS      := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

.PHONY: all stack stack-codes crossings two-tone rx-chain rx-long pd-entry boost plots test unit signoff bench layout extract layout-png lint sar flow flow-png model-plots rx-noise clean

all: stack

# the whole stack at tt, code 8: gain_i_db, gain_q_db, gain_db, power_uw, cm_split_mv
stack: $(GDS)
	$(SIGNOFF) sim signoff/jamix.toml stack --corner tt

# the corners of the lock and the crossings (crossings/jamix.toml, outside CI)
CROSSINGS := ff_lv_hot ss_cold_bcs ff_hot_wcs ss_hot ff_cold
CORNERS   := tt ss_cold ff_hot $(CROSSINGS)
comma     := ,
empty     :=
space     := $(empty) $(empty)

# DR5: the stack at codes 0, 8 and 15 at every corner and crossing (outside CI: 24 runs of 600 ns,
# about 8 min each, SJ at a time, default 2); make stack-codes SC=tt for the typical alone
SC ?= $(CORNERS)
SJ ?= 2
stack-codes: $(GDS)
	$(SIGNOFF) sim crossings/jamix.toml stack --corner $(subst $(space),$(comma),$(strip $(SC))) --at code=0,8,15 -j $(SJ) --out build/stack-codes

# each block's shortest bench, the trim (the engine on the model and its confirming stack run)
# and start-up at each crossing, XJ runs at a time (the startup command, the ramp and the wake
# decks side by side, about 35 min of CPU a corner, so it goes first); then
# build/crossings/summary.md. Narrow it with XB (benches), XC (corners) and XS (start-up's
# corners): make crossings XS=ss_hot
XB ?= s11 nf lna_pol lna_boost mixer_in cp_ac loop if_ac if_noise if_loop if_settle if_settle_cm trim
XC ?= $(CROSSINGS)
XS ?= $(CROSSINGS)
XJ ?= 2
crossings: $(GDS)
	@mkdir -p build/crossings
	@( for c in $(XS); do echo startup $$c; done; \
	   for b in $(XB); do for c in $(XC); do echo $$b $$c; done; done ) | \
	  SIGNOFF=$(SIGNOFF) xargs -P $(XJ) -L 1 sh crossings/run.sh
	$(PYTHON) -m analysis.crossings build/crossings --config crossings/jamix.toml

# DR10: the transistor two-tone (outside CI) at corner TT_CORNER and code TT_CODE (defaults tt
# and 8; the model's landing code there is model_code of 'signoff sim ... model'): two tones at
# LO+12 and LO+22 MHz at two levels a tone (TT_PIN, dBm), each with the first tone at four
# phases (TT_PHI, deg) so that the start transients cancel, then the stack at the same code and
# corner for the +2 MHz gain; IIP3 at each level and the IM3 slope into
# build/two-tone/CORNER_cCODE/record.txt (9 runs of about 8 min of CPU)
TT_CORNER ?= tt
TT_CODE ?= 8
TT_PIN ?= -30,-25
TT_PHI ?= 0,90,180,270
TJ ?= 2
TT_DIR := build/two-tone/$(TT_CORNER)_c$(TT_CODE)
two-tone: $(GDS)
	$(SIGNOFF) sim signoff/jamix.toml two_tone --corner $(TT_CORNER) --at code=$(TT_CODE) --at pin=$(TT_PIN) --at phi=$(TT_PHI) -j $(TJ) --out $(TT_DIR)/tones
	$(SIGNOFF) sim signoff/jamix.toml stack --corner $(TT_CORNER) --at code=$(TT_CODE) --out $(TT_DIR)/stack
	$(PYTHON) -m analysis.two_tone_post --tones $(TT_DIR)/tones --stack $(TT_DIR)/stack > $(TT_DIR)/record.txt
	@cat $(TT_DIR)/record.txt

# the whole receiver at tt (outside CI): the trim at tt for its code, then the stack with the IF
# chain at that code for 2 us from the deck's four-phase start, tones at LO+2 and LO-2 MHz; gain
# and image rejection at the load's and the chain's outputs over 1 to 2 us (two IF periods), the
# load's I/Q balance and the chain's supply current at the window's ends into
# build/rx-chain/record.txt (about 40 min of CPU a run).
# signoff sim's exit is not checked there: its rows judge other windows and may miss; the record's
# post fails on a run that wrote no data or no code
rx-chain: $(GDS)
	@mkdir -p build/rx-chain
	-$(SIGNOFF) sim signoff/jamix.toml trim --corner tt --out build/rx-chain/trim
	code=$$($(PYTHON) -m analysis.rx_chain_post --trim-code build/rx-chain/trim/spec/trim/tt/command.log) && \
	{ $(SIGNOFF) sim crossings/jamix.toml stack --corner tt --at code=$$code --at tstop=2u --at f_rf=2.442e9,2.438e9 -j 2 --out build/rx-chain/runs; \
	  ( echo "# trimmed code at tt: $$code"; $(PYTHON) -m analysis.rx_chain_post --runs build/rx-chain/runs ) > build/rx-chain/record.txt; }
	@cat build/rx-chain/record.txt

# R7-7: the receiver for 6 us at tt, code 8 (outside CI, about 110 min of CPU): each supply pin's
# current and the chain's output common modes a microsecond at a time, and each pin's power and
# the chain's gain over the last microsecond, into build/rx-long/record.txt
rx-long: $(GDS)
	@mkdir -p build/rx-long
	-$(SIGNOFF) sim crossings/jamix.toml stack --corner tt --at tstop=6u --out build/rx-long/run
	$(PYTHON) -m analysis.rx_chain_post --long "$$(dirname build/rx-long/run/spec/stack/*/stack.dat)" > build/rx-long/record.txt
	@cat build/rx-long/record.txt

# R8-1: the receiver entering power-down (outside CI, about an hour of CPU a corner): the
# pd_current deck from the running state with pd rising at 50 ns, 5 us at tt and ff_hot; the
# summed supply current against time, the entry charge and the time under 1 and 5 uA into
# build/pd-entry/record.txt
pd-entry: $(GDS)
	@mkdir -p build/pd-entry
	-$(SIGNOFF) sim crossings/jamix.toml pd_current --corner tt --at tpd=50n --at tstop=5u --out build/pd-entry/tt & \
	$(SIGNOFF) sim crossings/jamix.toml pd_current --corner ff_hot --at tpd=50n --at tstop=5u --out build/pd-entry/ff_hot; wait
	$(PYTHON) -m analysis.pd_entry_post $$(dirname build/pd-entry/tt/spec/pd_current/*/pd_current.dat build/pd-entry/ff_hot/spec/pd_current/*/pd_current.dat) > build/pd-entry/record.txt
	@cat build/pd-entry/record.txt

# what the gain boost buys at tt: R_in, the LNA's gain and nf with the boost in (1) and out (0)
boost: $(GDS)
	$(SIGNOFF) sim signoff/jamix.toml boost --corner tt --at boost=1,0 -j 2 --out build/boost

# the datasheet's plots in doc/ from runs at tt kept in build/plots/ (each run once; the startup
# command, with its wake deck, about 35 min of CPU): S11 at three bondwires, the nf shares,
# start-up; drawn with KLayout
plots: build/plots/s11.done build/plots/nf.done build/plots/startup.done
	$(PYTHON_EXE) -m analysis.plots --s11 build/plots/s11 --nf build/plots/nf --startup build/plots/startup --out doc

# gain against code and the IF response, from a sign-off run's trim and model benches
# (R: the run's folder, default build/signoff/jamix)
R ?= build/signoff/jamix
model-plots:
	$(PYTHON_EXE) -m analysis.model_plots --run $(R) --out doc

# the load's and the next stage's noise at the IF at tt, for the receiver estimate (DR8)
rx-noise: $(GDS)
	$(SIGNOFF) sim signoff/jamix.toml rx_noise --corner tt --out build/rx-noise

build/plots/%.done: $(GDS)
	$(SIGNOFF) sim signoff/jamix.toml $* --corner tt -j 2 --out build/plots/$*
	@touch $@

unit:
	$(PYTHON) -m pytest -q tests

signoff: $(GDS)
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

# the unit tests run beside the sign-off runs, which take every core for most of an hour
test: layout extract lint
	$(MAKE) --no-print-directory -j2 unit signoff

# one bench at one corner while designing: make bench B=s11 C=ss_cold
B ?= stack
C ?= tt
bench: $(GDS)
	$(SIGNOFF) sim signoff/jamix.toml $(B) --corner $(C)

# the drawn blocks (Magic on the kit's generators), then EXTBlock over their rppd; each GDS is
# remade when missing or older than its script
layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/extblock.py
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	$(PYTHON_EXE) layout/extblock.py $@

# the core's extracted netlist, for tests/test_core_wires.py
extract: $(GDS)
	$(SIGNOFF) extract signoff/blixer_core.toml

layout-png: $(GDS)
	$(PYTHON_EXE) layout/png.py build/gds/blixer_core.gds doc/blixer_core_layout.png

# the trim engine: lint and synthesis; then the sar bench (around the model, and the reset test)
lint:
	verilator --lint-only -Wall rtl/trim_sar.sv
	yosys -q -p "read_slang rtl/trim_sar.sv; synth -top trim_sar"

sar: lint
	bash tb/sar.sh

# the trim engine through the stock OpenROAD flow into build/flow (about a minute), and its picture
flow:
	bash flow/run.sh

flow-png: flow
	$(PYTHON_EXE) layout/png.py build/flow/orfs/results/ihp-sg13g2/trim_sar/base/6_final.gds doc/trim_sar_layout.png 600

clean:
	rm -rf build
