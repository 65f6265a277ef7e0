# AROFE front end

CODE ?= 0
CORNERS = tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS = x_ss_cold x_ff_hot_low_vdd x_ss_low_rc_cold x_ss_low_rc_hot x_ff_high_rc_cold x_ff_high_rc_hot
CROSSING_BENCHES = sparam lnaop stability switches startup cmkick steps att_in_step
CONFIG = signoff/arofe.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN = att_in lna att_rear s2d bias
PYTHON ?= python3
JOBS ?= 8
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all packages sequencer gds merged typ corners wake check signoff test layout layout-png crossings flow model sweep-gain datasheet clean

all: packages sequencer gds merged

# Python packages of pyproject.toml, installed once
export REQUIREMENTS = import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
  print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))
packages: build/packages.stamp

build/packages.stamp: pyproject.toml
	@mkdir -p build
	@echo "installing the Python packages"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c "$$REQUIREMENTS")
	@touch $@

# Sequencer for ngspice's d_cosim
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv tb/build_cosim.sh
	bash tb/build_cosim.sh

# Drawn blocks, from their Magic scripts
gds: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.lef
	timeout 600 $(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@grep ": drc" build/layout/$*.log
	@test -s $@ || (echo "layout: $@ was not written" >&2; exit 1)
	@test -s build/layout/$*.lef || (echo "layout: build/layout/$*.lef was not written" >&2; exit 1)

# Drawn blocks as the transient configurations simulate them: Magic's
# capacitance-only extraction, each device's parallel fingers merged
merged: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds layout/extract.toml arofe/merge.py
	@mkdir -p build/merged
	@signoff extract layout/extract.toml $* > build/merged/$*.log 2>&1 || (cat build/merged/$*.log; exit 1)
	$(PYTHON) -m arofe.merge build/extracted/$*.spice -o $@

# Gain, noise figure and S11 at tt
typ: all
	@# A row missed at an attenuating code is no error here, the figures are printed below
	-signoff sim $(CONFIG) sparam noise --corner tt --samples 0 --at code=$(CODE) --out build/typ
	$(PYTHON) -m arofe.report build/typ/spec/sparam/tt_code_$(CODE).0/run.log build/typ/spec/noise/tt_code_$(CODE).0/run.log

# The same at every corner
corners: all
	@for corner in $(CORNERS); do \
	  echo "corner $$corner, code $(CODE)"; \
	  signoff sim $(CONFIG) sparam noise --corner $$corner --samples 0 --at code=$(CODE) --out build/corners/$$corner; \
	  $(PYTHON) -m arofe.report build/corners/$$corner/spec/sparam/$${corner}_code_$(CODE).0/run.log build/corners/$$corner/spec/noise/$${corner}_code_$(CODE).0/run.log || exit 1; \
	done

# Settling after PD falls, with the sequencer acting
wake: all
	signoff sim $(CONFIG) wake --corner tt --out build/wake

# Sequencer through the OpenROAD flow, slack at both Liberty corners
FLOW_RESULTS = build/flow/reports/sky130hd/sequencer/base/6_corners.rpt build/flow/logs/sky130hd/sequencer/base/5_2_route.json

flow: packages
	bash flow/run.sh build/flow
	$(PYTHON) -m arofe.flowreport $(FLOW_RESULTS) --corners slow fast

# Drawn blocks checked and extracted, then the chain resimulated on them
layout: all
	signoff run signoff/att_in.toml
	signoff run signoff/lna.toml
	signoff run signoff/att_rear.toml
	signoff run signoff/s2d.toml
	signoff run signoff/bias.toml
	signoff sim $(CONFIG) sparam noise --corner tt --samples 0 --out build/layout/typ
	$(PYTHON) -m arofe.report build/layout/typ/spec/sparam/tt/run.log build/layout/typ/spec/noise/tt/run.log

# Pictures of the drawn blocks and the routed sequencer for the documents
layout-png: gds flow
	@for block in $(DRAWN); do \
	  klayout -zz -rd GDS=build/layout/$$block.gds -rd PNG=doc/layout_$$block.png -r layout/render.py || exit 1; \
	  echo "wrote doc/layout_$$block.png"; \
	done
	klayout -zz -rd GDS=build/flow/results/sky130hd/sequencer/base/6_final.gds -rd PNG=doc/layout_sequencer.png -r layout/render.py
	@echo "wrote doc/layout_sequencer.png"

# Each block's short benches at the crossings of the ranges, outside CI
crossings: all
	@mkdir -p build
	@for crossing in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$crossing --samples 0 -j $(JOBS) --out build/crossings/$$crossing \
	    > build/crossings_$$crossing.log 2>&1; \
	  grep -v "^Not a sign-off" build/crossings_$$crossing.log; \
	done

# Unit tests, then the whole sign-off of every configuration
test: packages
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: all test signoff

# Gain and S11 of all eight codes over the band at every corner, outside CI
sweep-gain: all
	signoff sim sweep/sweep.toml sweep --corner $$(echo $(CORNERS) | tr ' ' ,) --samples 0 -j $(JOBS) --out build/sweep
	$(PYTHON) -m arofe.sweep build/sweep/spec/sweep --corners $(CORNERS) --rst doc/sweep_gain.rst --png doc/sweep_gain.png

# Datasheet tables and curves from the last whole sign-off run
datasheet: all
	$(PYTHON) -m arofe.datasheet

# Model at every corner, its table and its Touchstone files
model: all
	@for corner in $(CORNERS); do \
	  echo "model bench at $$corner"; \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
	  mkdir -p build/model/touchstone/$$corner; \
	  cp build/model/$$corner/spec/model/$$corner/model_code*.s2p build/model/touchstone/$$corner/ || exit 1; \
	done
	$(PYTHON) -m arofe.model table build/model --corners $(CORNERS) --record doc/model_record.rst

clean:
	rm -rf build
