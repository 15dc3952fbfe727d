# ------------------------------------------------------------------
# Makefile   build, simulate and sign off todramp-pwm
# ------------------------------------------------------------------

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD       := build
NETLIST_DIR := $(BUILD)/netlist
XSCHEM_HOME := $(abspath $(BUILD))/xschem_home

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist clean

all: netlist

# ------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem runs started together can exit 1 without a .xschem folder in HOME
$(NETLIST_DIR)/%.spice: xschem/%.sch | $(NETLIST_DIR)
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST_DIR)) -N $*.spice $<
	@grep -q '^XM\|^XR\|^XC' $@ || { echo "empty netlist: $@"; rm -f $@; exit 1; }

$(NETLIST_DIR):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
