# SiPM timing readout channel

BLOCKS := bias regulator input_stage gain_mirror threshold_dac comparator
CONFIG := signoff/readout.toml
BENCH ?= channel
CORNER ?= tt
VDD ?=
TEMP ?=
CELLS ?= 1
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
PYTHON ?= /usr/bin/python3
PROCESS := $(firstword $(subst _, ,$(CORNER)))
SIGNOFF_CORNER := $(if $(filter ss,$(PROCESS)),ss_cold,$(if $(filter ff,$(PROCESS)),ff_hot,tt))
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: help netlist sim bench mc test signoff clean

help:
	@echo "make netlist                 netlist every xschem cell into $(NETLIST_DIR)"
	@echo "make sim BENCH=rin CORNER=tt run one bench at one corner"
	@echo "make bench CORNER=ss VDD=1.08 TEMP=-40 CELLS=1"
	@echo "                             whole channel on transistors: function, then the pulse of CELLS cells"
	@echo "make mc                      threshold offset over 30 fixed-seed mismatch samples at tt"
	@echo "make test                    unit tests of the bench measurements and the netlists"
	@echo "make signoff                 the whole sign-off run; only SIGNOFF PASS is signed off"
	@echo "make clean                   remove build/"

netlist: $(BLOCKS:%=$(NETLIST_DIR)/%.spice)

# Netlist one leaf cell as a subcircuit, with no host path in the file
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR)/tmp $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(NETLIST_DIR)/tmp \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >/dev/null
	sed -e '/^\*\* sch_path:/d' $(NETLIST_DIR)/tmp/$*.spice > $@
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* failed"; rm -f $@; exit 1; }

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

bench: netlist
	signoff sim $(CONFIG) channel --corner $(SIGNOFF_CORNER) $(AT)
	signoff sim $(CONFIG) pulse --corner $(SIGNOFF_CORNER) $(AT) --at cells=$(CELLS)

mc: netlist
	signoff sim $(CONFIG) threshold --corner tt --samples 30

test: netlist
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off; OPEN passes CI only while every miss is listed in signoff/pending
signoff: netlist
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log; test $${PIPESTATUS[0]} -le 1
	@echo "== signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN) '

clean:
	rm -rf build
