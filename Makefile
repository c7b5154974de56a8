# Cupvane top-level build

ROOT      := $(abspath .)
RTL_BUILD := build/rtl

VERILATOR := verilator
YOSYS     := yosys
IVERILOG  := iverilog
VVP       := vvp
NGSPICE   := ngspice
PYTHON    := python3

IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

RTL_SOURCES    := rtl/regs.sv rtl/pi_filter.sv rtl/centring.sv rtl/lock_det.sv rtl/band_search.sv \
                  rtl/seq.sv rtl/cupvane_ctrl.sv
CTRL_COSIM     := model/cosim/ctrl_cosim.sv
LOGIC_COSIM    := model/cosim/logic_cosim.sv

OPENVAF   := openvaf
PDK_ROOT  ?= /opt/pdk
KIT_VA    := $(PDK_ROOT)/asap7/bsimcmg
KIT_OSDI  := $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi
OSDI      := build/osdi/bsimcmg_limited.osdi
DCO_OSDI  := build/osdi/dco.osdi
RING_OSDI := build/osdi/ring.osdi
GUARD_OSDI := build/osdi/step_guard.osdi
HOLD_OSDI := build/osdi/node_hold.osdi

SIGNOFF   := signoff
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl osdi osdi-check junction-check rtl-test synth-check-test logic logic-sweep cosim-check pytest signoff test demo loop-tt spread clean model-run params-tt

all: rtl osdi

rtl: $(RTL_BUILD)/cupvane_ctrl.lint $(RTL_BUILD)/cupvane_ctrl.synth.log \
     $(RTL_BUILD)/logic_cosim.vvp $(RTL_BUILD)/ctrl_cosim.vvp $(RTL_BUILD)/filter_replay.vvp

$(RTL_BUILD):
	mkdir -p $@

# The kit's BSIM-CMG source with Newton voltage limiting added, for the command benches.
# Without it ngspice runs into NaN iterates on lightly loaded nets at any step above 1 to 2 ps.
osdi: $(OSDI) $(DCO_OSDI) $(RING_OSDI) $(GUARD_OSDI) $(HOLD_OSDI)

$(OSDI): model/bsimcmg/limiting.patch
	rm -rf build/osdi/src
	mkdir -p build/osdi/src
	cp $(KIT_VA)/*.va $(KIT_VA)/*.include build/osdi/src/
	patch -d build/osdi/src -p1 --quiet < model/bsimcmg/limiting.patch
	$(OPENVAF) build/osdi/src/bsimcmg.va -o $@

# Behavioural oscillator and divider of the settling runs
$(DCO_OSDI): model/dco.va
	mkdir -p build/osdi
	$(OPENVAF) model/dco.va -o $@

# Step guard of the settling decks and the detector bench: a fine step over the detector's windows
$(GUARD_OSDI): model/step_guard.va
	mkdir -p build/osdi
	$(OPENVAF) model/step_guard.va -o $@

# Node hold of the benches' saved starts
$(HOLD_OSDI): model/node_hold.va
	mkdir -p build/osdi
	$(OPENVAF) model/node_hold.va -o $@

# Behavioural ring and dividers of the loop model
$(RING_OSDI): model/ring.va
	mkdir -p build/osdi
	$(OPENVAF) model/ring.va -o $@

osdi-check: $(OSDI)
	$(PYTHON) model/bsimcmg/compare.py $(KIT_OSDI) $(abspath $(OSDI))

# Junction areas on every device follow the fin count; `python3 netlist/junctions.py --write` sets them.
junction-check:
	$(PYTHON) netlist/junctions.py

$(RTL_BUILD)/cupvane_ctrl.lint: $(RTL_SOURCES) | $(RTL_BUILD)
	$(VERILATOR) --lint-only -Wall --top-module cupvane_ctrl $(RTL_SOURCES)
	touch $@

# The synthesis check fails on any latch and on any flop other than one with an asynchronous reset to a
# constant ($$_DFF_PN0_ and the like, and the falling-edge $$_DFF_NN0_ of the divider release); synth flattens, so every module under the top is covered.
SYNTH_CHECK = select -assert-none t:$$_*DFF* t:$$_*DLATCH* t:$$_SR_* %u %u \
              t:$$_DFF_PN0_ t:$$_DFF_PN1_ t:$$_DFFE_PN0P_ t:$$_DFFE_PN1P_ \
              t:$$_DFF_NN0_ t:$$_DFF_NN1_ %u %u %u %u %u %d

$(RTL_BUILD)/cupvane_ctrl.synth.log: $(RTL_SOURCES) | $(RTL_BUILD)
	$(YOSYS) -q -l $@.tmp -p 'read_slang $(RTL_SOURCES); synth -top cupvane_ctrl; stat; $(SYNTH_CHECK)'
	mv $@.tmp $@

# The same check must reject flops without reset and a latch.
synth-check-test: | $(RTL_BUILD)
	! $(YOSYS) -q -l $(RTL_BUILD)/synth_check_test.log -p 'read_slang tests/cases/synth_unreset.sv; synth -top synth_unreset; $(SYNTH_CHECK)' > /dev/null 2>&1
	grep -q 'Assertion failed' $(RTL_BUILD)/synth_check_test.log

# The wrapper is compiled first so that its timescale also applies to the RTL.
$(RTL_BUILD)/logic_cosim.vvp: $(LOGIC_COSIM) $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s logic_cosim -o $@ $(LOGIC_COSIM) $(RTL_SOURCES)

# The loop bench replays each settling run's CLKREF edges through the same wrapper
$(RTL_BUILD)/filter_replay.vvp: tb/filter_replay.sv $(LOGIC_COSIM) $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s filter_replay -o $@ tb/filter_replay.sv $(LOGIC_COSIM) $(RTL_SOURCES)

$(RTL_BUILD)/ctrl_cosim.vvp: $(CTRL_COSIM) $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s ctrl_cosim -o $@ $(CTRL_COSIM) $(RTL_SOURCES)

$(RTL_BUILD)/pi_filter_tb.vvp: tb/pi_filter_tb.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s pi_filter_tb -o $@ tb/pi_filter_tb.sv $(RTL_SOURCES)

rtl-test: $(RTL_BUILD)/pi_filter_tb.vvp synth-check-test
	$(VVP) -n $<

# The decks name the .vvp files relative to the project root.
cosim-check: $(RTL_BUILD)/logic_cosim.vvp $(RTL_BUILD)/ctrl_cosim.vvp
	$(NGSPICE) -b model/cosim/check_logic.sp > $(RTL_BUILD)/check_logic.log 2>&1
	$(PYTHON) model/cosim/check_cosim.py $(RTL_BUILD)/check_logic.log
	$(NGSPICE) -b model/cosim/check_ctrl.sp > $(RTL_BUILD)/check_ctrl.log 2>&1
	$(PYTHON) model/cosim/check_cosim.py --ctrl $(RTL_BUILD)/check_ctrl.log

# The logic bench as signoff runs it, and its cold starts on random plants
logic:
	$(PYTHON) bench/logic.py

logic-sweep:
	$(PYTHON) bench/logic_sweep.py

# A cold start of the loop model at N = 20 with the tt_25c parameters, written to build/model
model-run: rtl osdi
	$(PYTHON) bench/model.py --by-hand

# The loop bench at every corner as it stands and perturbed in its last bits, 12 runs (about an hour on 8 cores)
spread: rtl osdi
	$(PYTHON) bench/spread.py

# model/params_tt.json from a fresh model bench run at tt_25c, or from the run folder that MODEL_RUN names
params-tt: rtl osdi
ifeq ($(MODEL_RUN),)
	$(SIGNOFF) sim signoff/cupvane.toml model --corner tt_25c --out build/model_tt
	$(PYTHON) model/take_params.py build/model_tt/spec/model/tt_25c
else
	$(PYTHON) model/take_params.py $(MODEL_RUN)
endif

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. Only SIGNOFF PASS on the last line is signed off.
signoff: rtl osdi
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: rtl osdi osdi-check junction-check rtl-test cosim-check pytest signoff

# A few minutes: a cold start of the loop model, the band bench at tt_25c and the open rows
demo: rtl osdi
	$(PYTHON) bench/demo.py

# The loop bench at tt_25c, about 21 minutes
loop-tt: rtl osdi
	bash bench/loop_tt.sh

clean:
	rm -rf build
