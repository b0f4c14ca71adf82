# =============================================================================
# Makefile   RIDSPA build, sizing, benches and sign-off
# =============================================================================

PYTHON     ?= python3
PDK        := ihp-sg13g2
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG     := signoff/ridspa.toml
LEAVES     := ridspa_driver ridspa_stack ridspa_g2bias ridspa_switch ridspa_gatedrv \
              ridspa_bias ridspa_detector ridspa_comparator
BENCHES    := psat wakeup offstate stress trip stability chain settled reference_loop reference_start model
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)

export PDK PDK_ROOT
export TMPDIR ?= /tmp

.PHONY: all setup netlists rtl fit size typ corners crossed plots signoff test lock clean core layout pex lvs-stack \
        model model-envelope burst

all: netlists rtl core model

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Leaf netlists from xschem
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a .xschem folder under HOME, so it gets one of its own here.
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@ || { rm -f $@; echo "$<: a symbol is missing" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Sequencer: Icarus build for d_cosim and stdcell netlist
# -----------------------------------------------------------------------------

include rtl/rtl.mk

# -----------------------------------------------------------------------------
# Sequencer: placed and routed by the kit's OpenROAD flow
# -----------------------------------------------------------------------------

include flow/flow.mk

# -----------------------------------------------------------------------------
# Drawn core: Magic layout, kit layers, extraction and its sign-off
# -----------------------------------------------------------------------------

MAGICRC      := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY   ?= $(or $(PYTHON_EXE),python3)
CORE         := ridspa_stack ridspa_switch
CORE_GDS     := $(CORE:%=build/layout/%.gds)

CORE_NET     := $(CORE:%=build/layout/%.extracted.spice)

core: $(CORE_NET)

$(CORE_GDS) &: layout/ridspa_core.tcl layout/finish_gds.py
	$(MAKE) layout

# Magic carries on after a Tcl error, so the GDS is removed first and checked.
layout:
	mkdir -p build/layout
	rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ridspa_core.tcl \
	    < /dev/null > build/layout/magic.log 2>&1
	! grep -q '^Error\|^invalid\|^can.t' build/layout/magic.log || { cat build/layout/magic.log; exit 1; }
	for gds in $(CORE_GDS); do test -s $$gds || { cat build/layout/magic.log; exit 1; }; done
	$(KLAYOUT_PY) layout/finish_gds.py $(CORE_GDS)

build/layout/%.extracted.spice: build/layout/%.gds layout/extract_core.py
	$(KLAYOUT_PY) layout/extract_core.py $*

pex: setup all
	signoff run signoff/ridspa_stack.toml
	signoff run signoff/ridspa_switch.toml

# signoff's LVS refuses the isolbox of the stack's schematic, so netgen
# compares the devices of the extracted netlist in its stead.
lvs-stack: netlists core
	grep -v '^C' build/layout/ridspa_stack.extracted.spice > build/layout/extract/ridspa_stack/devices.spice
	netgen -batch lvs "build/layout/extract/ridspa_stack/devices.spice ridspa_stack" \
	    "build/xschem/ridspa_stack.spice ridspa_stack" \
	    $(PDK_ROOT)/$(PDK)/libs.tech/netgen/ihp-sg13g2_setup.tcl build/layout/extract/ridspa_stack/lvs.out \
	    > build/layout/extract/ridspa_stack/lvs.log 2>&1
	grep -q 'Circuits match uniquely' build/layout/extract/ridspa_stack/lvs.out
	! grep -q 'Property errors were found' build/layout/extract/ridspa_stack/lvs.out

# -----------------------------------------------------------------------------
# Envelope model
# -----------------------------------------------------------------------------

MODEL_OSDI := build/model/ridspa_model.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ridspa.va
	mkdir -p build/model
	openvaf $< -o $@

# Envelope and detector defaults of the model, from transistor runs at tt
model-envelope: setup all
	signoff sim benches/model_envelope.toml envelope --corner tt --out build/model/envelope

# A radar frame on the model at each supply end, outside CI
burst: setup model
	$(PYTHON) benches/burst.py

# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------

fit: setup
	$(PYTHON) sizing/fit.py

# Every command-line variable goes to the sizing, which refuses unknown keys.
size: setup
	$(PYTHON) sizing/size.py $(MAKEOVERRIDES)

# -----------------------------------------------------------------------------
# Benches and sign-off
# -----------------------------------------------------------------------------

typ: setup all
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

corners: signoff

# Crossed corners, outside CI: each block's shortest bench once at each.
CROSSED         := ss_cold_bcs ff_hot_low ff_hot_wcs ss_hot_bcs
CROSSED_BENCHES := psat stability offstate trip reference_loop reference_start

crossed: setup all
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED); do \
	    signoff sim benches/crossed.toml $$bench --corner $$corner -j 1 \
	        > build/crossed/$$bench.$$corner.out 2>&1 || exit 1; \
	    head -n 1 build/crossed/$$bench.$$corner.out; done; done

# Datasheet curves, outside CI: about 30 CPU-minutes of runs on 2 cores.
# PLOT_FLAGS=--reuse draws again from the runs already in PLOT_RUNS.
PLOT_RUNS  ?= build/plots
PLOT_FLAGS ?=

plots: setup all
	$(PYTHON) doc/plots.py --runs $(PLOT_RUNS) $(PLOT_FLAGS)

signoff: setup all
	signoff run $(CONFIG)

test: setup all lvs-stack
	$(PYTHON) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
