# ============================================================================
# Makefile              builds, benches and tests of the dhowpulse channel
# ============================================================================

PYTHON  ?= python3
BUILD   := build
COSIM   := $(BUILD)/cosim
STIM    := $(BUILD)/stim
CONFIG  := signoff/dhowpulse.toml

SEQ_RTL := rtl/dhp_seq.sv rtl/dhp_seq_cosim.sv
PLANS   := channel

.PHONY: all cosim stim channel test signoff clean

all: cosim stim

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
cosim: $(COSIM)/dhp_seq_cosim.so

# vlnggen names its library after a .v source, so with .sv sources it
# writes .so, which is renamed here.
$(COSIM)/dhp_seq_cosim.so: $(SEQ_RTL)
	rm -rf $(COSIM)/seq && mkdir -p $(COSIM)/seq
	cd $(COSIM)/seq && ngspice vlnggen -- --top-module dhp_seq_cosim \
	    $(addprefix $(CURDIR)/,$(SEQ_RTL)) > vlnggen.log 2>&1
	test -f $(COSIM)/seq/.so || { cat $(COSIM)/seq/vlnggen.log; exit 1; }
	mv $(COSIM)/seq/.so $@

# ----------------------------------------------------------------------------
# Bench stimuli
# ----------------------------------------------------------------------------
stim: $(foreach plan,$(PLANS),$(STIM)/$(plan).inc)

$(STIM)/%.inc: tools/stimulus.py
	$(PYTHON) tools/stimulus.py $* $(STIM)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
channel: all
	signoff sim $(CONFIG) channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
