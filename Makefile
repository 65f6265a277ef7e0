# AROFE front end

CODE ?= 0
CORNERS = tt ss_cold ss_hot ff_cold ff_hot
CONFIG = signoff/arofe.toml
PYTHON ?= python3

.PHONY: all sequencer typ corners wake check test layout model sweep-gain datasheet clean

all: sequencer

# Sequencer for ngspice's d_cosim
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv tb/build_cosim.sh
	bash tb/build_cosim.sh

# Gain, noise figure and S11 at tt
typ:
	@# A row missed at an attenuating code is no error here, the figures are printed below
	-signoff sim $(CONFIG) sparam noise --corner tt --samples 0 --at code=$(CODE) --out build/typ
	$(PYTHON) -m arofe.report build/typ/spec/sparam/tt_code_$(CODE).0/run.log build/typ/spec/noise/tt_code_$(CODE).0/run.log

# The same at every corner
corners:
	@for corner in $(CORNERS); do \
	  echo "corner $$corner, code $(CODE)"; \
	  signoff sim $(CONFIG) sparam noise --corner $$corner --samples 0 --at code=$(CODE) --out build/corners/$$corner; \
	  $(PYTHON) -m arofe.report build/corners/$$corner/spec/sparam/$${corner}_code_$(CODE).0/run.log build/corners/$$corner/spec/noise/$${corner}_code_$(CODE).0/run.log || exit 1; \
	done

# Settling after PD falls, with the sequencer acting
wake: sequencer
	signoff sim $(CONFIG) wake --corner tt --out build/wake

# Unit tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -q tests

check: sequencer test
	signoff run $(CONFIG)

# Parts of the flow not built yet
layout model sweep-gain datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
