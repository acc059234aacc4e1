# ============================================================================
# Makefile              builds, benches and tests of the dhowpulse channel
# ============================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD   := build
COSIM   := $(BUILD)/cosim
STIM    := $(BUILD)/stim
CONFIG  := signoff/dhowpulse.toml

SEQ_RTL    := rtl/dhp_seq.sv rtl/dhp_seq_cosim.sv
SEARCH_RTL := rtl/dhp_settle_pkg.sv rtl/dhp_seq.sv rtl/dhp_trim_search.sv rtl/dhp_trim_search_cosim.sv
PLANS      := channel trim power shift trim_ripple mode_settle reset_hold

.PHONY: all cosim stim layout channel oppoint crossings ramps reset-hold test signoff clean \
        psrr-40 psrr-channel psrr-shares mode-settle

all: cosim stim layout

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
cosim: $(COSIM)/dhp_seq_cosim.so $(COSIM)/dhp_trim_search_cosim.so

# vlnggen names its library after a .v source, so with .sv sources it
# writes .so, which is renamed here.
define vlnggen
	rm -rf $(COSIM)/$(1) && mkdir -p $(COSIM)/$(1)
	cd $(COSIM)/$(1) && ngspice vlnggen -- --top-module $(1) \
	    $(addprefix $(CURDIR)/,$(2)) > vlnggen.log 2>&1
	test -f $(COSIM)/$(1)/.so || { cat $(COSIM)/$(1)/vlnggen.log; exit 1; }
	mv $(COSIM)/$(1)/.so $(COSIM)/$(1).so
endef

$(COSIM)/dhp_seq_cosim.so: $(SEQ_RTL)
	$(call vlnggen,dhp_seq_cosim,$(SEQ_RTL))

$(COSIM)/dhp_trim_search_cosim.so: $(SEARCH_RTL)
	$(call vlnggen,dhp_trim_search_cosim,$(SEARCH_RTL))

# ----------------------------------------------------------------------------
# Bench stimuli
# ----------------------------------------------------------------------------
stim: $(foreach plan,$(PLANS),$(STIM)/$(plan).inc)

$(STIM)/%.inc: tools/stimulus.py
	$(PYTHON) tools/stimulus.py $* $(STIM)

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------
# Always redrawn: it takes a second, and a planted layout fault must reach it.
layout:
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) layout/core.py $(BUILD)/gds

# Coupling onto the matched nets of the last core extraction, with the
# specification's 0.1 fF bound on the spread of vdd
CORE_NETLISTS := $(BUILD)/signoff/dhowpulse_core/netlists
COUPLING_NETLISTS := $(CORE_NETLISTS)/dhp_mult.spice $(CORE_NETLISTS)/dhp_cmfb.spice
COUPLING_LINES    := vglb nbq ibq mode_q

.PHONY: coupling
coupling:
	$(PYTHON) tools/coupling.py --max-spread vdd=0.1 $(addprefix --line ,$(COUPLING_LINES)) \
	    $(COUPLING_NETLISTS)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The channel bench at typical, with the decision of every symbol
channel: all
	signoff sim $(CONFIG) channel --corner tt
	cat $(BUILD)/signoff/dhowpulse.sim.channel/spec/channel/tt/post.log

# Operating point of the core in both modes at each corner; no row reads it,
# so the sign-off run leaves it out.
oppoint: all
	for corner in tt ss ff; do signoff sim $(CONFIG) oppoint --corner $$corner --schematic || exit 1; done

# Each block's shortest bench at the crossings of the specification's ranges,
# and start-up after fast and slow supply ramps. Both take longer than CI
# allows; their results are recorded in doc/design_notes.rst.
CROSSINGS := ss_rc_low,ff_rc_high,ff_low_vdd
CROSSING_BENCHES := bandwidth cmfb_loop bias_start trim_ripple channel

crossings: all
	status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) \
	        --out $(BUILD)/crossings/$$bench || status=1; \
	done; exit $$status

# Supply rejection on 40 seeds at every corner, against the design target of
# benches/psrr_target.toml (about 12 CPU minutes)
psrr-40: all
	signoff sim benches/psrr_target.toml psrr --corner tt,ss,ff --samples 40 -j 2 \
	    --out $(BUILD)/psrr-40

# Supply rejection of the channel as dhp_channel wires it, every block on the
# AC supply, 40 seeds at every corner and crossing (about 45 CPU minutes)
psrr-channel: all
	signoff sim benches/psrr_channel.toml psrr_channel --corner tt,ss,ff --samples 40 -j 4 \
	    --out $(BUILD)/psrr-channel

# Supply shares of one psrr sample, each device group driven alone, at the
# sample's worst point and at 30, 100 and 200 MHz. The psrr run is made
# first unless SHARES_RUN already holds the sample; for the sign-off's
# extracted core use SHARES_RUN=build/signoff/dhowpulse, and for the 40-seed
# run SHARES_RUN=build/psrr-40. SCHEMATIC=--schematic simulates the core
# from its schematic instead, and MODE=lp or fr keeps one mode.
CORNER     ?= ss
SAMPLE     ?= 11
SCHEMATIC  ?=
MODE       ?=
SHARES_RUN ?= $(BUILD)/psrr-shares/run-$(CORNER)
SHARES_DIR := $(SHARES_RUN)/spec/psrr/$(CORNER)_sample_$(SAMPLE)

psrr-shares: all
	test -d $(SHARES_DIR) || signoff sim $(CONFIG) psrr --corner $(CORNER) \
	    --samples $(SAMPLE) $(SCHEMATIC) -j 2 --out $(SHARES_RUN) || true
	$(PYTHON) tools/psrr_shares.py $(SHARES_DIR) --spice-init $(SHARES_RUN)/spice \
	    $(if $(MODE),--mode $(MODE)) --out $(BUILD)/psrr-shares/$(CORNER)_sample_$(SAMPLE)

# Channel settling after each mode change, two seeds at every corner
mode-settle: all
	signoff sim $(CONFIG) mode_settle --corner tt,ss,ff --samples 2 $(SCHEMATIC) -j 6 \
	    --out $(BUILD)/mode-settle

ramps: all
	status=0; for ramp in 10n 1m; do \
	    signoff sim $(CONFIG) bias_start --corner tt,ss,ff --at tramp=$$ramp \
	        --out $(BUILD)/ramps/$$ramp || status=1; \
	done; exit $$status

# Channel symbols after reset is released at each hold past a 10 ns supply
# ramp, and the shortest settled hold of each corner (about 110 CPU minutes)
RESET_HOLDS := 0.1u,0.3u,0.6u,1u,1.5u,2u,3u,4u,6u,8u,10u

reset-hold: all
	status=0; \
	signoff sim benches/reset_hold.toml reset_hold --corner tt,ss,ff --at thold=$(RESET_HOLDS) \
	    -j 6 --out $(BUILD)/reset-hold || status=1; \
	$(PYTHON) tools/reset_hold_post.py --grid $(BUILD)/reset-hold || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# Icarus bench of dhp_logic with the channel model, and dhp_logic through the
# OpenROAD flow on sky130hd (about 80 s of one core)
.PHONY: logic_bench logic_flow

logic_bench:
	signoff sim $(CONFIG) logic_bench

logic_flow:
	signoff sim $(CONFIG) logic_flow

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
# Long runs of the channel model with the parameters that the model bench
# extracts at typical. They take longer than CI allows; the results are
# recorded in doc/design_notes.rst, Section 7.
MODEL_RUN := $(BUILD)/signoff/dhowpulse.sim.model/spec/model/tt

.PHONY: records records-error records-shift records-trim
records: records-error records-shift records-trim

$(MODEL_RUN)/model_params.svh: all
	signoff sim $(CONFIG) model --corner tt -j 2

records-error: $(MODEL_RUN)/model_params.svh
	$(PYTHON) tools/model_records.py $(MODEL_RUN) $(BUILD)/records --record error_rate

records-shift: $(MODEL_RUN)/model_params.svh
	$(PYTHON) tools/model_records.py $(MODEL_RUN) $(BUILD)/records --record shift

records-trim: $(MODEL_RUN)/model_params.svh
	$(PYTHON) tools/model_records.py $(MODEL_RUN) $(BUILD)/records --record trim

test: cosim
	$(PYTHON) -c "import pytest, numpy" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --no-cache-dir pytest numpy
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dhowpulse_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# Drawn from a finished sign-off run (RUN). The bandwidth and psrr curves
# come from CURVES, the run itself once its benches write them; for an
# older run, plot-curves reruns both benches into build/plots.
RUN          ?= $(BUILD)/signoff/dhowpulse
CURVES       ?= $(RUN)
LABEL        ?= sign-off run of commit $(shell git rev-parse --short HEAD)
CURVES_LABEL ?= $(LABEL)

.PHONY: plots plot-curves

plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/plots.py $(RUN) --curves $(CURVES) --label "$(LABEL)" \
	    --curves-label "$(CURVES_LABEL)" --out doc

# signoff sim exits 1 when a row of the two benches misses, which is ignored
# here. plots.py checks each curve that it uses against the sign-off run.
plot-curves: all
	-signoff sim $(CONFIG) bandwidth psrr -j 2 --out $(BUILD)/plots
