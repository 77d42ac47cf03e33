# SULMA build
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/sulma.toml
PYTHON ?= python3

.PHONY: all setup netlists loop model params logic tuning mismatch offset-split charge crossings test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem writes the top cell as a real .subckt only with top_is_subckt set
build/netlists/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# Python packages of the measurement code, its tests and the plots. A distribution's own Python refuses pip
# (externally managed), so there they come from apt.
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest 2>/dev/null || \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-numpy python3-matplotlib python3-pytest; }

loop: setup netlists
	signoff sim $(CONFIG) loop --corner tt

model: setup netlists
	signoff sim $(CONFIG) model --corner tt

# The model's parameter files of every corner, from the model bench's block measurement on the schematic. The
# logic bench runs on them and the model bench fails when they no longer match the blocks.
# signoff lists the model's rows as not measured in this mode, so its verdict is ignored, and a file is
# taken only when the bench wrote one (the run's folder is emptied first).
params: setup netlists
	mkdir -p model/params
	for corner in tt ss ff; do \
		out=build/signoff/params_$$corner/spec/model/$$corner; \
		signoff sim $(CONFIG) model --corner $$corner -D model_options=--measure-only --out build/signoff/params_$$corner; \
		grep -q '^block parameters at '$$corner' (schematic) written to' $$out/command.log \
			&& cp $$out/model.params model/params/$$corner.params || exit 1; \
	done

logic:
	signoff sim $(CONFIG) logic

# Longer sweeps, outside CI; their results are recorded in doc/
CROSSING_CORNERS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES := bias_op cmos2cml_edge stage_delay mux_delay v2i_gain select_window gate_latency div2_range \
	cml2cmos_pulse tspc_count pfd_reset pump_match buffer_swing tuning
# The tuning and band_top benches at tt, ss and ff crossed with both temperature ends and both supply ends
# (devices, C, vdd, vcc); ss at 125 C and ff at -40 C with their own supplies are the sign-off corners, and
# tuning's ss at -40 C and ff at 125 C with the low supplies are ss_cold and ff_hot_low above
BAND_CROSSINGS := tt,-40,1.14,2.375 tt,-40,1.26,2.625 tt,125,1.14,2.375 tt,125,1.26,2.625 \
	ss,-40,1.26,2.625 ss,125,1.26,2.625 ff,-40,1.14,2.375 ff,125,1.26,2.625

# The injection offset's 30 samples at every corner (sign-off runs them at tt only), and over ten samples at
# tt with each block in turn kept out of the kit's mismatch. Both go on past a run that misses the row, which
# they are expected to do today; offset_split fails where a sample gave no figure.
JOBS ?= 2
SPLIT_BLOCKS := none inj_mux edge_gate cml2cmos pfd charge_pump
SPLIT_SAMPLES := 10

mismatch: setup netlists
	for corner in tt ss ff; do \
		signoff sim $(CONFIG) mux_mismatch --corner $$corner -j $(JOBS) --out build/signoff/mismatch_$$corner \
			|| echo "mux_mismatch at $$corner: row missed or a sample failed"; \
	done

offset-split: setup netlists
	for block in $(SPLIT_BLOCKS); do \
		signoff sim $(CONFIG) mux_mismatch --corner tt --samples $(SPLIT_SAMPLES) -j $(JOBS) -D nominal=$$block \
			--out build/signoff/split/$$block || echo "mux_mismatch without $$block: row missed or a sample failed"; \
	done
	$(PYTHON) -m sulma.offset_split --samples $(SPLIT_SAMPLES) $(SPLIT_BLOCKS:%=build/signoff/split/%)

charge: netlists
	for corner in tt ss ff; do \
		signoff sim $(CONFIG) pfd_charge --corner $$corner --out build/signoff/charge_$$corner || exit 1; \
	done

crossings: netlists
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim sweeps/crossings.toml $$bench --corner $$corner --out build/signoff/crossings/$$corner/$$bench; \
	done; done
	for crossing in $(BAND_CROSSINGS); do \
		set -- $$(echo $$crossing | tr , ' '); \
		signoff sim $(CONFIG) tuning --corner $$1 --at temp=$$2 --at vdd=$$3 --at vcc=$$4 \
			--out build/signoff/crossings/$$1/tuning_$${2}C_$$3; \
	done
	for crossing in $(BAND_CROSSINGS) ss,-40,1.14,2.375 ff,125,1.14,2.375; do \
		set -- $$(echo $$crossing | tr , ' '); \
		signoff sim $(CONFIG) band_top --corner $$1 --at temp=$$2 --at vdd=$$3 --at vcc=$$4 \
			--out build/signoff/crossings/$$1/band_top_$${2}C_$$3; \
	done

tuning: netlists
	signoff sim $(CONFIG) tuning --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
