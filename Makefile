# =============================================================================
# Makefile   RIDSPA build, sizing, benches and sign-off
# =============================================================================

PYTHON     ?= python3
PDK        := ihp-sg13g2
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG     := signoff/ridspa.toml
LEAVES     := ridspa_driver ridspa_stack ridspa_switch ridspa_gatedrv \
              ridspa_bias ridspa_detector ridspa_comparator
BENCHES    := psat wakeup offstate stress trip stability chain reference_loop reference_start
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)

export PDK PDK_ROOT
export TMPDIR ?= /tmp

.PHONY: all setup netlists rtl fit size typ corners signoff test lock clean

all: netlists rtl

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

signoff: setup all
	signoff run $(CONFIG)

test: setup all
	$(PYTHON) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
