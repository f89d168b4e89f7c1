# SiPM timing readout channel

BLOCKS := bias regulator input_stage gain_mirror threshold_dac comparator
DRAWN := input_stage gain_mirror
CONFIG := signoff/readout.toml
CONFIGS := signoff/input_stage.toml signoff/gain_mirror.toml signoff/readout.toml
BENCH ?= channel
CORNER ?= tt
VDD ?=
TEMP ?=
CELLS ?= 1
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= /usr/bin/python3
PROCESS := $(firstword $(subst _, ,$(CORNER)))
SIGNOFF_CORNER := $(if $(filter ss,$(PROCESS)),ss_cold,$(if $(filter ff,$(PROCESS)),ff_hot,tt))
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: help netlist layout lvs pex pex-max sim bench mc mc-split crossings nodeset test signoff datasheet clean

help:
	@echo "make netlist                 netlist every xschem cell into $(NETLIST_DIR)"
	@echo "make layout lvs pex          draw the input stage and gain mirror, check them, extract them"
	@echo "make pex-max                 extract them at maximum wiring resistance, rin and threshold at ss_hot"
	@echo "make sim BENCH=rin CORNER=tt run one bench at one corner"
	@echo "make bench CORNER=ss VDD=1.08 TEMP=-40 CELLS=1"
	@echo "                             whole channel on transistors: function, then the pulse of CELLS cells"
	@echo "make mc                      threshold offset over 30 fixed-seed mismatch samples at tt"
	@echo "make mc-split                threshold offset with mismatch only in the sinks, then only in the mirror"
	@echo "make crossings               shortest benches at the crossings of the ranges, into doc/crossings.md"
	@echo "make nodeset                 working-point nodesets of the loop and rin benches, from loop runs at tt, ss_cold and ff_cold"
	@echo "make model-corners           model bench at the five corners, corner files into gon_sipm_readout/corners"
	@echo "make logic                   controller RTL: self-checking Icarus bench and reset test"
	@echo "make flow                    controller through the stock OpenROAD flow: slacks, routing violations"
	@echo "make test                    unit tests of the bench measurements and the netlists"
	@echo "make signoff                 the whole sign-off run; only SIGNOFF PASS is signed off"
	@echo "make datasheet [RUNS=DIR..]  doc/datasheet.md and its plots from the runs in RUNS (build/signoff)"
	@echo "make clean                   remove build/"

netlist: $(BLOCKS:%=$(NETLIST_DIR)/%.spice)

# Netlist one leaf cell as a subcircuit, with no host path in the file
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR)/tmp $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(NETLIST_DIR)/tmp \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >/dev/null
	sed -e '/^\*\* sch_path:/d' $(NETLIST_DIR)/tmp/$*.spice > $@
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* failed"; rm -f $@; exit 1; }

# Draw one block with its Magic script; the script writes the GDS
layout: $(DRAWN:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_DIR)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > $(LAYOUT_DIR)/$*.log 2>&1 \
	  || { tail -n 20 $(LAYOUT_DIR)/$*.log; exit 1; }
	@test -s $@ || { echo "layout of $* failed"; tail -n 20 $(LAYOUT_DIR)/$*.log; exit 1; }

# Check each drawn block against its schematic, then extract it
lvs: layout netlist
	for block in $(DRAWN); do signoff run signoff/$$block.toml --only drc,lvs || exit 1; done

pex: lvs
	for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block || exit 1; done

# Extract the drawn blocks with the kit's maximum wiring resistance, run rin
# and threshold on them at ss_hot beside the typical extraction, and record both
PEX_MAX_DIR := build/pex_max
PEX_MAX_CONFIG := sweeps/max_resistance.toml

pex-max: $(DRAWN:%=$(LAYOUT_DIR)/%.gds) netlist
	@mkdir -p $(PEX_MAX_DIR)
	@for block in $(DRAWN); do \
	  CELL=$$block magic -dnull -noconsole -rcfile $(MAGICRC) tools/extract_max.tcl </dev/null \
	    > $(PEX_MAX_DIR)/$$block.log 2>&1 || { tail -n 20 $(PEX_MAX_DIR)/$$block.log; exit 1; }; \
	  grep '^extract_max:' $(PEX_MAX_DIR)/$$block.log; \
	done
	signoff sim $(PEX_MAX_CONFIG) rin threshold --corner ss_hot --samples 0 -j 2 --out $(PEX_MAX_DIR)/run \
	  || echo "signoff sim reported a miss; the figures below must still be there"
	signoff sim $(CONFIG) rin threshold --corner ss_hot --samples 0 -j 2 --out $(PEX_MAX_DIR)/typical \
	  || echo "signoff sim reported a miss; the figures below must still be there"
	@figure() { sed -n "s/^$$3 = //p" $(PEX_MAX_DIR)/$$1/spec/$$2/ss_hot/run.log 2>/dev/null | tail -n 1 | grep . \
	  || { echo "no $$3 from bench $$2 in $(PEX_MAX_DIR)/$$1" >&2; return 1; }; }; \
	rin_typical=$$(figure typical rin rin_ohm) && rin_max=$$(figure run rin rin_ohm) && \
	offset_typical=$$(figure typical threshold offset_pe) && offset_max=$$(figure run threshold offset_pe) || exit 1; \
	{ echo "# Drawn blocks at maximum wiring resistance"; echo; \
	  echo "This record is generated by \`make pex-max\` and was last written on $$(date -u '+%Y-%m-%d %H:%M') UTC."; \
	  echo "The input stage and the gain mirror are extracted from their layouts with Magic's \`ngspice(hrhc)\`"; \
	  echo "rules (Metal1 135 mOhm a square, Via1 20 Ohm), with wiring resistance and capacitance, and the rin"; \
	  echo "and threshold benches run on them at ss_hot without mismatch. The typical column runs the same"; \
	  echo "benches at ss_hot on the extraction that \`signoff/readout.toml\` uses at every corner."; echo; \
	  echo "| Figure | Typical extraction | Maximum resistance | Unit |"; \
	  echo "|---|---|---|---|"; \
	  echo "| Input resistance at 1 MHz (rin_ohm) | $$rin_typical | $$rin_max | Ohm |"; \
	  echo "| Threshold offset at code 4, 1 p.e. (offset_pe) | $$offset_typical | $$offset_max | p.e. |"; \
	} > doc/max_resistance.md
	@cat doc/max_resistance.md

sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

bench: netlist layout
	signoff sim $(CONFIG) channel --corner $(SIGNOFF_CORNER) $(AT)
	signoff sim $(CONFIG) pulse --corner $(SIGNOFF_CORNER) $(AT) --at cells=$(CELLS)

mc: netlist layout
	signoff sim $(CONFIG) threshold --corner tt --samples 30

mc-split: netlist layout
	$(PYTHON) tools/sweep.py mc-split

crossings: netlist layout
	$(PYTHON) tools/sweep.py crossings

# Solve the working point of each process from the loop bench's run folders
nodeset: netlist layout
	signoff sim $(CONFIG) loop --corner tt,ss_cold,ff_cold --samples 0 -j 3 --out build/nodeset
	$(PYTHON) tools/nodeset.py --runs build/nodeset/spec/loop

# Run the model bench at every corner, two at a time, and copy its corner
# files into the package. A corner that misses model_agreement still writes
# its file, so the check is that every file is there.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_DIR := build/model

.PHONY: model-corners
model-corners: netlist layout
	@mkdir -p $(MODEL_DIR)
	printf '%s\n' $(MODEL_CORNERS) | xargs -P 2 -I CORNER sh -c 'rm -rf $(MODEL_DIR)/CORNER; \
	  signoff sim $(CONFIG) model --corner CORNER --samples 0 --out $(MODEL_DIR)/CORNER > $(MODEL_DIR)/CORNER.log 2>&1; \
	  grep -E "^(model|row model_agreement)" $(MODEL_DIR)/CORNER.log || true'
	@for corner in $(MODEL_CORNERS); do \
	  file=$(MODEL_DIR)/$$corner/spec/model/$$corner/model_corner.toml; \
	  test -s $$file || { echo "no corner file from the model bench at $$corner; see $(MODEL_DIR)/$$corner.log"; exit 1; }; \
	  cp $$file gon_sipm_readout/corners/$$corner.toml && echo "copied gon_sipm_readout/corners/$$corner.toml"; \
	done

# Simulate the channel controller, and take it through the stock flow
.PHONY: logic flow

logic:
	signoff sim $(CONFIG) logic --out build/logic/run

flow:
	signoff sim $(CONFIG) flow --out build/flow/run

test: netlist
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off of every configuration; OPEN passes CI only while
# every miss is listed in signoff/pending
signoff: netlist layout
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Write the datasheet from the last whole run, or from the runs in RUNS; add
# DATASHEET_OPTIONS=--without-model while the model package is not built
RUNS ?= build/signoff
DATASHEET_OPTIONS ?=

datasheet:
	$(PYTHON) tools/datasheet.py $(RUNS:%=--run %) $(DATASHEET_OPTIONS)

clean:
	rm -rf build
