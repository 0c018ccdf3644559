# ------------------------------------------------------------------
# Makefile    Build and test the tokring_nclp library
# ------------------------------------------------------------------

SHELL      := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PDK        ?= ihp-sg13g2
KIT        := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
LVS_DECK   := $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py

VENV       := .venv
PY         := $(VENV)/bin/python
CELLS      := nclp_th12_1 nclp_th22_1 nclp_th23_1 nclp_th34w2_1 nclp_th44_1
CORNERS    := typ_1p20V_25C slow_1p08V_125C
TYPICAL    := typ_1p20V_25C
LIMITS     := signoff/nclp.limits.toml
FUNCTIONS  := cells/functions.txt

export PDK PDK_ROOT
export PYTHONPATH := $(CURDIR)

NETLISTS   := $(CELLS:%=build/netlist/%.spice)
LAYOUTS    := $(CELLS:%=build/gds/%.gds)
LVS_DONE   := $(CELLS:%=build/lvs/%/passed)
LEFS       := $(CELLS:%=build/lef/%.lef)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)
CHARACTERISED := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/%/$(corner).json))
LIBERTY    := $(CORNERS:%=build/lib/tokring_nclp_%.lib)
MODELS     := $(CELLS:%=build/verilog/%.v)
TOKRING    := $(wildcard tokring/*.py)

BLOCK_SOURCES := $(addprefix block/nclp_demo/,config.mk nclp_demo.v nclp_demo.sdc pdn.tcl)
BLOCK_RESULTS := build/block/results/ihp-sg13g2/nclp_demo/base
BLOCK_REPORTS := build/block/reports/ihp-sg13g2/nclp_demo/base
BLOCK_FINAL   := $(BLOCK_RESULTS)/6_final.gds

.PHONY: all setup netlist gds lvs lef views extract characterise liberty verilog figures sizing \
        benches block picture test clean FORCE
.DELETE_ON_ERROR:

all: setup netlist gds lvs lef extract liberty verilog benches

# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem
	touch $@

# ------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------

netlist: $(NETLISTS)

# Make substitutes only the first % of a prerequisite, so the cell folder is
# named through secondary expansion.
.SECONDEXPANSION:

build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym | setup
	mkdir -p $(HOME)/.xschem $(@D)
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set lvs_netlist 1' \
	    -o $(@D) -N $(@F) cells/$*/$*.sch \
	    || { rm -f $@; echo "xschem failed on cells/$*/$*.sch" >&2; exit 1; }
	grep -q '^\.subckt $* ' $@ \
	    || { rm -f $@; echo "$@ is missing or holds no .subckt $*" >&2; exit 1; }

# ------------------------------------------------------------------
# Layouts and design-time LVS
# ------------------------------------------------------------------

gds: $(LAYOUTS)

# The layout scripts import the drawing helpers alone, so a change elsewhere in
# tokring neither redraws a cell nor reruns the block's flow.
build/gds/%.gds: cells/$$*/$$*.py tokring/layout.py | setup
	mkdir -p $(@D)
	$(PY) cells/$*/$*.py $@

lvs: $(LVS_DONE)

build/lvs/%/passed: build/gds/%.gds build/netlist/%.spice | setup
	rm -rf $(@D) && mkdir -p $(@D)
	$(PY) $(LVS_DECK) --layout=build/gds/$*.gds --netlist=build/netlist/$*.spice \
	    --topcell=$* --run_dir=$(@D) > $(@D)/run_lvs.log 2>&1 \
	    || { tail -n 20 $(@D)/run_lvs.log; exit 1; }
	grep -q "Congratulations! Netlists match" $(@D)/run_lvs.log \
	    || { echo "LVS of $* does not match, see $(@D)/run_lvs.log" >&2; exit 1; }
	touch $@

# ------------------------------------------------------------------
# Abstracts and extraction
# ------------------------------------------------------------------

lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice $(TOKRING) | setup
	mkdir -p $(@D)
	$(PY) -m tokring.lef build/gds/$*.gds $* $@ \
	    "$$(sed -n 's/^\.subckt $* //p' build/netlist/$*.spice)"

views: lef liberty verilog
	cp $(LEFS) lef/
	cp $(LIBERTY) lib/
	cp $(MODELS) verilog/

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/nclp.toml
	signoff extract signoff/nclp.toml $*

# ------------------------------------------------------------------
# Characterisation, Liberty and Verilog models
# ------------------------------------------------------------------

characterise: $(CHARACTERISED)

# One run gives every corner of a cell, with its ngspice jobs spread over the
# cores that the process may use.
$(foreach corner,$(CORNERS),build/char/%/$(corner).json): build/extracted/%.spice $(FUNCTIONS) $(LIMITS) \
        tokring/characterise.py tokring/files.py tokring/function.py tokring/spice.py | setup
	$(PY) -m tokring.characterise $* --netlist build/extracted/$*.spice --limits $(LIMITS) --out build/char/$*

liberty: $(LIBERTY)

build/lib/tokring_nclp_%.lib: $(CELLS:%=build/char/%/$$*.json) $(LAYOUTS) $(FUNCTIONS) $(TOKRING) | setup
	mkdir -p $(@D)
	$(PY) -m tokring.liberty $@ $* 'build/gds/{cell}.gds' $(CELLS:%=build/char/%/$*.json)

verilog: $(MODELS)

build/verilog/%.v: build/lib/tokring_nclp_$(TYPICAL).lib $(FUNCTIONS) $(TOKRING) | setup
	mkdir -p $(@D)
	$(PY) -m tokring.verilog $* $< $@

figures: views
	$(PY) benches/figures/leaves.py benches/figures/leaves.txt

# ------------------------------------------------------------------
# Demonstration block
# ------------------------------------------------------------------

block: build/block/summary.txt build/demo/nclp_demo.txt

# The flow runs as a make of its own, on every core, with all that it writes
# under build/block. It reads the committed LEF and typical Liberty.
$(BLOCK_FINAL): $(BLOCK_SOURCES) $(CELLS:%=lef/%.lef) lib/tokring_nclp_$(TYPICAL).lib $(LAYOUTS)
	@test -d "$(FLOW_HOME)/platforms/ihp-sg13g2" \
	    || { echo "FLOW_HOME must point at OpenROAD-flow-scripts' flow folder" >&2; exit 1; }
	rm -rf build/block && mkdir -p build/block
	started=$$(date +%s); \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/nclp_demo/config.mk WORK_HOME=$(CURDIR)/build/block \
	    TOKRING_ROOT=$(CURDIR) NUM_CORES=$$(nproc) > build/block/flow.log 2>&1 \
	    || { tail -n 30 build/block/flow.log; echo "the flow failed, see build/block/flow.log" >&2; exit 1; }; \
	echo "$$(( $$(date +%s) - started )) s on $$(nproc) cores" > build/block/flow.time
	test -s $@ && test -s $(BLOCK_RESULTS)/6_final.odb && test -s $(BLOCK_RESULTS)/6_final.v

build/block/summary.txt: $(BLOCK_FINAL) block/nclp_demo/summary.tcl tokring/blockreport.py \
        tokring/handshake.py tokring/files.py | setup
	RESULTS=$(BLOCK_RESULTS) SUMMARY=build/block/summary.raw \
	    openroad -exit -no_init block/nclp_demo/summary.tcl > build/block/summary.log 2>&1 \
	    || { tail -n 20 build/block/summary.log; exit 1; }
	$(PY) -m tokring.blockreport build/block/summary.raw $(BLOCK_REPORTS)/6_finish.rpt $@

build/demo/nclp_demo.txt: $(BLOCK_FINAL) block/nclp_demo/nclp_demo_tb.v $(MODELS:build/%=%) \
        tokring/handshake.py tokring/function.py tokring/files.py $(FUNCTIONS) | setup
	$(PY) -m tokring.handshake --netlist $(BLOCK_RESULTS)/6_final.v \
	    --testbench block/nclp_demo/nclp_demo_tb.v --models $(MODELS:build/%=%) --out $@

picture: $(BLOCK_FINAL) block/nclp_demo/picture.py
	$(PY) block/nclp_demo/picture.py $(BLOCK_FINAL) doc/nclp_demo.png

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test: all block
	$(PY) -m pytest -q tests
	signoff run signoff/nclp.toml

clean:
	rm -rf build

# ------------------------------------------------------------------
# Benches and stack sizing
# ------------------------------------------------------------------

benches: build/benches/balance.spice build/benches/hold.spice

# The decks are written on every build, so that they hold the CELLS of this
# run, a list given on make's command line included.
build/benches/balance.spice: FORCE | setup
	$(PY) -m tokring.balance --functions $(FUNCTIONS) $@ $(CELLS)

build/benches/hold.spice: FORCE | setup
	$(PY) -m tokring.hold --functions $(FUNCTIONS) $@ $(CELLS)

FORCE:

sizing: $(NETLISTS)
	$(PY) benches/sizing/sizing.py $(CELLS) --jobs $$(nproc)
