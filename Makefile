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

CONFIG   := signoff/todramp_pwm.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS     ?= $(shell nproc)
VC       ?= 0.75
SIM      := signoff sim $(CONFIG)

LAYOUT_DIR   := $(BUILD)/layout
LAYOUT_CELLS := threshold_string pwm_comparator
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE   ?= python3
CORE_CONFIG  := signoff/core.toml

DATASHEET_RUNS ?= $(BUILD)/signoff/todramp_pwm $(BUILD)/signoff/core
DELAY_RUN      := $(BUILD)/delay_vcm

.PHONY: all netlist layout core plot plots datasheet typ duty sweep corners mismatch crossings supervision model \
        logic reset_test flow jitter timestep_stop test check clean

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

# ------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------

layout: $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

# always redrawn, so a patched script never meets an older GDS
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/extblock.py FORCE | $(LAYOUT_DIR)
	rm -f $@
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "no GDS from $<: see $(LAYOUT_DIR)/$*.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

$(LAYOUT_DIR):
	mkdir -p $@

# the generator is resimulated with the extracted core whatever the verdict
core: netlist layout
	status=0; signoff run $(CORE_CONFIG) -j $(JOBS) || status=1; \
	$(MAKE) typ || status=1; exit $$status

plot: layout
	klayout -zz -r layout/plot_core.py -rd out=doc/layout_core.png \
	  -rd cells="$(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))"

FORCE:

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

typ: netlist layout
	$(SIM) generator --corner tt --out $(BUILD)/typ | tee $(BUILD)/typ.log
	python3 -m todramp.report figures $(BUILD)/typ.log freq_mhz duty_pct idd_ma

# a VC beyond the ramp gives no period, and the record then shows the level PWM holds
duty: netlist layout
	$(SIM) generator --corner tt --at vc=$(VC) --out $(BUILD)/duty | tee $(BUILD)/duty.log
	python3 -m todramp.report cases $(BUILD)/duty.log period_ns duty_pct --out $(BUILD)/duty

# cases beyond both ends of the ramp and in the runt band, failures included in the record
SWEEP_CASES := 0.2,0.28,1.205,1.3

sweep: netlist layout
	mkdir -p runs
	$(SIM) transfer --corner tt --out $(BUILD)/sweep
	python3 -m todramp.report transfer $(BUILD)/sweep/spec/transfer/tt/transfer.txt | tee runs/sweep_tt.txt
	-$(SIM) generator --corner tt --at vc=$(SWEEP_CASES) -j 2 --out $(BUILD)/runt > $(BUILD)/runt.log 2>&1
	echo "Cases beyond the ramp and in the runt band at tt, drawn core extracted (benches/generator.sp)" \
	  | tee -a runs/sweep_tt.txt
	status=0; python3 -m todramp.report cases $(BUILD)/runt.log period_ns duty_pct shortest_high_ns \
	  shortest_low_ns --out $(BUILD)/runt > $(BUILD)/cases.txt 2>&1 || status=1; \
	sed 's/^/  /' $(BUILD)/cases.txt | tee -a runs/sweep_tt.txt; exit $$status

corners: netlist layout
	mkdir -p runs
	-$(SIM) generator transfer offset delay startup --samples 0 -j $(JOBS) --out $(BUILD)/corners | tee $(BUILD)/corners.log
	cp $(BUILD)/corners/spec/table.md runs/corners.md
	{ echo "Ramp figures from the generator runs of make corners, drawn core extracted"; \
	  for corner in tt slow_cold slow_hot fast_hot fast_cold; do \
	    echo "$$corner"; \
	    python3 -m todramp.post ramp $(BUILD)/corners/spec/generator/$$corner/generator.txt 2>&1 | sed 's/^/  /'; \
	  done; } | tee runs/corners_ramp.txt

mismatch: netlist layout
	mkdir -p runs
	-$(SIM) offset ramp --corner tt -j $(JOBS) --out $(BUILD)/mismatch | tee $(BUILD)/mismatch.log
	cp $(BUILD)/mismatch/spec/table.md runs/mismatch.md

# each block's shortest bench once at the range crossings, failures kept
CROSSINGS := ss_cold_bcs,ss_hot_bcs,ff_hot_low_bcs,ff_hot_low_wcs,ff_cold_high_wcs

crossings: netlist layout
	mkdir -p runs
	-signoff sim benches/crossings.toml delay offset generator startup --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1
	{ echo "# Range crossings"; echo; \
	  echo "Each block's shortest bench at the crossings of benches/crossings.toml (make crossings),"; echo "with the drawn core extracted and the other cells simulated as schematics."; \
	  echo "Rows are judged against the limits of signoff/todramp_pwm.toml."; echo; \
	  cat $(BUILD)/crossings/spec/table.md 2>/dev/null || echo "no table: the run stopped, see the lines below"; \
	  echo; echo "Every line that the benches printed:"; echo; echo '```'; \
	  grep -vE '^\s*$$' $(BUILD)/crossings.log; echo '```'; \
	} > runs/crossings.md
	cat runs/crossings.md

# supervision and pulse rules at every corner, failures kept in the record
SUPERVISION_BENCHES := supply_ok pulse_limit powerup brownout ref_loss iref_fade runt

supervision: netlist layout
	mkdir -p runs
	-$(SIM) $(SUPERVISION_BENCHES) --samples 0 -j $(JOBS) --out $(BUILD)/supervision \
	  > $(BUILD)/supervision.log 2>&1
	{ echo "# Supervision and pulse rules"; echo; \
	  echo "Rows of the $(SUPERVISION_BENCHES) benches at the five corners (make supervision),"; \
	  echo "with the drawn core extracted and the other cells simulated as schematics."; echo; \
	  cat $(BUILD)/supervision/spec/table.md 2>/dev/null || echo "no table: the run stopped, see the lines below"; \
	  echo; echo "Every line that the benches printed:"; echo; echo '```'; \
	  grep -vE '^\s*$$' $(BUILD)/supervision.log; echo '```'; \
	} > runs/supervision.md
	cat runs/supervision.md

# both model benches at every corner, then the model's transfer curves, failures kept
model: netlist layout
	mkdir -p runs
	set -o pipefail; status=0; \
	$(SIM) model_blocks model --samples 0 -j $(JOBS) --out $(BUILD)/model | tee $(BUILD)/model.log || status=1; \
	python3 -m todramp.model_record $(BUILD)/model --record runs || status=1; \
	exit $$status

# the kept timestep stop: succeeds while the deck still stops as design note 9.1 describes
timestep_stop: netlist layout
	-signoff sim tests/cases/timestep_stop.toml timestep_stop --corner fast_cold \
	  --out $(BUILD)/timestep_stop > $(BUILD)/timestep_stop.log 2>&1
	grep -i -m1 "timestep too small" $(BUILD)/timestep_stop/spec/timestep_stop/fast_cold/run.log

# ------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------

# reads the tables that the runs of DATASHEET_RUNS left, make check's by default
datasheet: netlist
	python3 -m todramp.datasheet $(DATASHEET_RUNS) --out doc/datasheet.md

plots: netlist layout
	$(SIM) delay --corner tt,slow_hot,fast_cold --at vcm=0.39,0.57,0.75,0.93,1.11 --samples 0 \
	  -j $(JOBS) --out $(DELAY_RUN) > $(BUILD)/delay_vcm.log 2>&1
	python3 -m todramp.plots $(DATASHEET_RUNS) --delay $(DELAY_RUN) --out doc

# ------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------

LOGIC_DIR := $(BUILD)/logic

logic:
	bash tb/run_logic.sh

reset_test:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/pwm_ctrl_reset rtl/pwm_ctrl.sv tb/pwm_ctrl_reset.sv
	vvp -n $(LOGIC_DIR)/pwm_ctrl_reset +log=$(LOGIC_DIR)/pwm_ctrl_reset.log

flow:
	bash flow/run.sh

# .noise estimates at typical, each converted to time through the ramp slope
NOISE_BENCHES := noise_rppd noise_pwm noise_hyst noise_ramp

jitter: netlist layout
	mkdir -p runs
	set -o pipefail; signoff sim benches/jitter.toml $(NOISE_BENCHES) --corner tt -j 2 \
	  --out $(BUILD)/jitter | tee $(BUILD)/jitter.log
	python3 benches/jitter.py $(BUILD)/jitter/spec runs/jitter.md

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test:
	python3 -m pytest -q tests

check: netlist layout test
	status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
