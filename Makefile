# SULMA build
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/sulma.toml
PYTHON ?= python3

.PHONY: all setup netlists loop model logic tuning test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem writes the top cell as a real .subckt only with top_is_subckt set
build/netlists/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# Python packages of the measurement code, its tests and the plots
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest

loop: setup netlists
	signoff sim $(CONFIG) loop --corner tt

model: setup netlists
	signoff sim $(CONFIG) model --corner tt

logic:
	signoff sim $(CONFIG) logic

tuning: netlists
	signoff sim $(CONFIG) tuning --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
