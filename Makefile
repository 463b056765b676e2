# ----------------------------------------------------------------------------
# Makefile   netlists, one conversion, decimator runs, signoff and tests
# ----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   ?= /tmp

LEAVES   := integrator1 integrator2 ffsum comparator clkgen bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
SCHEMS   := $(wildcard xschem/*.sch xschem/*.sym)
CONFIGS  := $(wildcard signoff/*.toml)
PYTHON   ?= python3

.PHONY: all netlist convert test signoff pytest crossings powerup layout pex layout-png clean \
        decimator decimator-bench decimator-reset decimator-flow

all: netlist convert

# ----------------------------------------------------------------------------
# Netlists from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the log is searched as well.
build/netlist/%.spice: xschem/%.sch $(SCHEMS) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@if grep -qiE 'not found|error' build/netlist/$*.log; then cat build/netlist/$*.log; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# One conversion at tt
# ----------------------------------------------------------------------------

convert: netlist
	signoff sim signoff/aucratio.toml modulator_tt --corner tt

# ----------------------------------------------------------------------------
# Sign-off and own tests
# ----------------------------------------------------------------------------

test: netlist pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout build/netlist/integrator1_drawn.spice build/layout/integrator1_pex.spice
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Layout of integrator1
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

# Magic would reuse stale cells of an earlier run, so the folder starts empty.
layout: build/layout/integrator1.gds

pex: build/layout/integrator1_pex.spice

build/layout/integrator1.gds: layout/integrator1.tcl layout/rhigh_layers.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && LAYOUT_DIR=. magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/integrator1.tcl > magic.log 2>&1 < /dev/null
	@if grep -qE '^Error|error parsing|I/O error' build/layout/magic.log; then \
	    grep -E '^Error|error parsing|I/O error' build/layout/magic.log; rm -f $@; exit 1; fi
	$(PYTHON_EXE) layout/rhigh_layers.py $@

# Extraction for the benches, with parallel fingers merged
build/layout/integrator1_pex.spice: build/layout/integrator1.gds layout/extract.tcl layout/pex_netlist.py build/netlist/integrator1_drawn.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/extract.tcl > extract.log 2>&1 < /dev/null
	@if grep -qE '^Error|error parsing|I/O error' build/layout/extract.log; then \
	    grep -E '^Error|error parsing|I/O error' build/layout/extract.log; rm -f $@; exit 1; fi
	$(PYTHON) layout/pex_netlist.py build/layout/integrator1_magic.spice \
	    build/netlist/integrator1_drawn.spice $@

# integrator1 for LVS, without the estimated wire loads CB* and CW*
build/netlist/integrator1_drawn.spice: build/netlist/integrator1.spice
	grep -v -E '^C[BW][0-9]+ ' $< > $@

layout-png: build/layout/integrator1.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/integrator1_layout.png

# ----------------------------------------------------------------------------
# Decimator: bench, reset test and flow, each in build/decimator
# ----------------------------------------------------------------------------

decimator: decimator-bench decimator-reset decimator-flow

decimator-bench:
	$(PYTHON) scripts/decimator.py bench

decimator-reset:
	$(PYTHON) scripts/decimator.py reset

# OpenROAD-flow-scripts from $(FLOW_HOME) on two threads, for some minutes
decimator-flow:
	$(PYTHON) scripts/decimator.py flow --cores 2

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/design_notes.rst
# ----------------------------------------------------------------------------

CROSSING_BENCHES := int1_settle int2_loop comparator_decide bias_start modulator_tt
CROSSINGS        := ff_hot_low ss_hot_bcs_res ss_cold_bcs ff_cold_wcs

CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.log))

# One run a target, so make -j runs them side by side
crossings: $(CROSSING_RUNS)
	@grep -h -E '^(row|[a-z_0-9]+ [a-z_0-9]+: )' $(CROSSING_RUNS) || true

build/crossings/%.log: $(NETLISTS)
	@mkdir -p build/crossings
	-signoff sim crossings/crossings.toml $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) \
	    --samples 0 --out build/crossings/$* > $@ 2>&1

powerup: netlist
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml modulator_powerup --corner ss_cold \
	    --out build/crossings/powerup | tee build/crossings/powerup.log

clean:
	rm -rf build
