# maiden-stretch
PYTHON ?= python3
CORNER ?= tt
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# whole circuit at typical
main: build
	signoff sim signoff/tda.toml amplify --corner tt

build: $(BUILD)/tda_ctrl.vvp $(BUILD)/kit/dfxtp_1.spice $(BUILD)/kit/buf_2.spice stimulus-check layout flow

# drawn halves: Magic's device generators, placed and wired by layout/halves.py
layout:
	$(PYTHON) layout/halves.py $(BUILD)/layout/tda_halves.gds

# picture of the drawn halves for the documents
picture: layout
	klayout -zz -r layout/picture.py -rd gds=$(BUILD)/layout/tda_halves.gds -rd png=doc/layout_halves.png

# committed stimulus equals what its generator writes now
stimulus-check:
	@mkdir -p $(BUILD)/stimulus
	cp benches/*_stimulus.inc $(BUILD)/stimulus/
	$(PYTHON) benches/stimulus.py
	@for file in benches/*_stimulus.inc; do \
	  cmp -s $$file $(BUILD)/stimulus/$$(basename $$file) || { echo "$$file is out of date: commit what benches/stimulus.py writes"; exit 1; }; \
	done

test: build logic-test edges-test signoff-all

signoff-all:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)

# design review decks, once at typical
review: build
	signoff sim signoff/tda.toml review_search --corner tt
	signoff sim signoff/tda.toml review_enable --corner tt

.PHONY: main build layout picture stimulus-check test signoff-all clean review

# corner header for block benches: transistors, resistors and capacitors, supply, temperature
# tt, ss and ff are the corners of signoff/tda.limits.toml; the others are the crossings
# that the supply and temperature ranges allow
corner_tt := tt nom 1.8 27
corner_ss := ss high 1.62 -40
corner_ff := ff low 1.98 85
corner_ss_hot := ss high 1.62 85
corner_ff_low_supply := ff low 1.62 85
corner_ss_passives_low := ss low 1.62 -40
corner_ff_passives_high := ff high 1.98 85
CROSSINGS := ff_low_supply ss_passives_low ff_passives_high
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined

$(BUILD)/corner/%.spice:
	@test -n "$(corner_$*)" || { echo "no corner $*"; exit 1; }
	@mkdir -p $(dir $@)
	@set -- $(corner_$*); rescap=$$([ $$2 = nom ] && echo res_typical__cap_typical || echo res_$$2__cap_$$2); { \
	  echo "* corner $*: transistors $$1, resistors and capacitors $$2, $$3 V, $$4 C"; \
	  for name in MC_MM_SWITCH MC_PR_SWITCH; do echo ".param $$name=0"; done; \
	  for name in corner_factor process_mc_factor mismatch_factor; do echo ".param $$name=1"; done; \
	  echo ".include $(COMBINED)/continuous/parameters_fet_$$1.spice"; \
	  echo ".include $(COMBINED)/continuous/parameters_res_$$2.spice"; \
	  echo ".include $(COMBINED)/continuous/parameters_cap_$$2.spice"; \
	  for part in global fet bjt diodes resistors capacitors; do echo ".include $(COMBINED)/continuous/models_$$part.spice"; done; \
	  echo ".include $(COMBINED)/corners/$$1.spice"; \
	  echo ".include $(COMBINED)/corners/$$1/specialized_cells.spice"; \
	  echo ".include $(COMBINED)/rescap/$$rescap.spice"; \
	  echo ".include $(COMBINED)/rescap/$${rescap}__lin.spice"; \
	  echo ".temp $$4"; echo ".param vdd=$$3"; } > $@

# block bench: make block-NAME [CORNER=ss]
block-%: $(BUILD)/corner/$(CORNER).spice $(BUILD)/kit/dfxtp_1.spice $(BUILD)/kit/buf_2.spice
	@mkdir -p $(BUILD)/blocks/$*/$(CORNER)
	@cp $(BUILD)/corner/$(CORNER).spice $(BUILD)/blocks/$*/$(CORNER)/corner.spice
	cd $(BUILD)/blocks/$*/$(CORNER) && ngspice -b $(CURDIR)/benches/blocks/$*.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ *= ' run.log; exit $$status

.PHONY: block-%

# gain error split into its terms at one corner; WHOLE names a signoff run folder with amplify
gain-terms:
	$(MAKE) -j3 block-core block-terms block-kicks CORNER=$(CORNER)
	$(PYTHON) tools/gain_terms.py $(CORNER) $(if $(WHOLE),--whole $(WHOLE))

.PHONY: gain-terms

# crossings: each block's shortest bench at the crossings; make -j6 crossings, results in build/crossings
CROSSING_BENCHES := replica bias dac preset pfd cp saff hold
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(bench)-$(corner)))

crossings: $(CROSSING_RUNS)
	@for run in $(CROSSING_RUNS); do echo "== $$run"; cat $(BUILD)/crossings/$$run.txt; done

crossing-%:
	@mkdir -p $(BUILD)/crossings
	@set -- $(subst -, ,$*); $(MAKE) --no-print-directory block-$$1 CORNER=$$2 > $(BUILD)/crossings/crossing-$*.txt 2>&1; \
	  echo "exit status $$?" >> $(BUILD)/crossings/crossing-$*.txt

.PHONY: crossings crossing-%

# one kit cell a file, for block benches
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
$(BUILD)/kit/%.spice:
	@mkdir -p $(dir $@)
	awk '/^\.subckt sky130_fd_sc_hd__$* /{p=1} p{print} p&&/^\.ends/{exit}' $(KIT_SPICE) > $@
	@test -s $@ || { echo "no kit cell sky130_fd_sc_hd__$*"; rm -f $@; exit 1; }

# control logic
$(BUILD)/tda_ctrl.vvp: rtl/tda_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# control logic bench around the model at nominal parameters: signoff runs logic-bench in
# its own folder and judges the failures it prints; logic-test fails on any
NOMINAL_PARAMS := model/nominal.params
LOGIC_DIR ?= $(or $(SIGNOFF_DIR),$(BUILD)/logic)
LOGIC_SOURCES := rtl/tda_ctrl.sv model/tda_model.sv tests/logic/tda_ctrl_tb.sv

logic-bench:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -o $(LOGIC_DIR)/tda_ctrl_tb.vvp $(LOGIC_SOURCES)
	@vvp -n $(LOGIC_DIR)/tda_ctrl_tb.vvp +model_params=$(NOMINAL_PARAMS) > $(LOGIC_DIR)/logic.log 2>&1; \
	  status=$$?; cat $(LOGIC_DIR)/logic.log; exit $$status

logic-test: logic-bench
	@grep -q '^failures = 0$$' $(LOGIC_DIR)/logic.log || { echo "logic bench: failed checks"; exit 1; }

# nominal parameters of the model: the model bench's extraction at tt, committed
# (signoff sim exits 1 when a row of the bench misses; the parameters are written all the same)
model-params: build
	-signoff sim signoff/tda.toml model --corner tt --out $(BUILD)/model-params
	test -s $(BUILD)/model-params/spec/model/tt/model.params
	{ echo "# model/nominal.params: generated by make model-params from the model bench at tt"; \
	  sed "s|$(CURDIR)/||" $(BUILD)/model-params/spec/model/tt/model.params; } > $(NOMINAL_PARAMS)

block-ctrl: $(BUILD)/tda_ctrl.vvp

# control logic through the kit's stock OpenROAD flow, into build/flow; signoff's flow bench
# reads its reports
flow:
	bash flow/run.sh

edges-test:
	$(PYTHON) -m pytest -q tests

.PHONY: logic-bench logic-test model-params edges-test flow

# sizing table: gm/ID and delay sweeps at three corners
sizing:
	$(MAKE) block-sizing CORNER=tt
	$(MAKE) block-sizing CORNER=ss
	$(MAKE) block-sizing CORNER=ff
	$(PYTHON) tools/sizing_table.py

.PHONY: sizing

# gain over mismatch at codes 1 and 5: the offset bench's 30 seeds at the corner with the
# largest systematic gain error, recorded in doc/analysis.rst (Mismatch)
MISMATCH_CORNER ?= ff
gain-mismatch: build
	signoff sim signoff/tda.toml offset --corner $(MISMATCH_CORNER) --samples 30 --at code=1,5 \
	  --out $(BUILD)/gain-mismatch

.PHONY: gain-mismatch

# datasheet plots from signoff sim runs of amplify and wake at tt, ss, ff in DATASHEET_RUNS{amplify,wake}_CORNER, made from DATASHEET_COMMIT
DATASHEET_RUNS ?= build/datasheet/
DATASHEET_COMMIT ?=
AMPLIFY_RUNS ?= $(foreach corner,tt ss ff,$(corner)=$(DATASHEET_RUNS)amplify_$(corner))
WAKE_RUNS ?= $(foreach corner,tt ss ff,$(corner)=$(DATASHEET_RUNS)wake_$(corner))
datasheet-plots:
	@test -n "$(DATASHEET_COMMIT)" || { echo "datasheet-plots: set DATASHEET_COMMIT to the commit that the runs simulated"; exit 1; }
	$(PYTHON) tools/datasheet_plots.py --commit $(DATASHEET_COMMIT) --amplify $(AMPLIFY_RUNS) --wake $(WAKE_RUNS) --out doc/plots

.PHONY: datasheet-plots
