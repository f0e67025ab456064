# maiden-stretch
PYTHON ?= python3
CORNER ?= tt
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# whole circuit at typical
main: build
	signoff sim signoff/tda.toml amplify --corner tt

build: $(BUILD)/tda_ctrl.vvp $(BUILD)/kit/dfxtp_1.spice $(BUILD)/kit/buf_2.spice stimulus-check layout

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

# corner header for block benches
corner_process_tt := tt
corner_vdd_tt := 1.8
corner_temp_tt := 27
corner_process_ss := ss
corner_vdd_ss := 1.62
corner_temp_ss := -40
corner_process_ff := ff
corner_vdd_ff := 1.98
corner_temp_ff := 85

$(BUILD)/corner/%.spice:
	@mkdir -p $(dir $@)
	@printf '* corner %s\n.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.param vdd=%s\n' \
	  $* $(PDK_ROOT) $(corner_process_$*) $(corner_temp_$*) $(corner_vdd_$*) > $@

# block bench: make block-NAME [CORNER=ss]
block-%: $(BUILD)/corner/$(CORNER).spice $(BUILD)/kit/dfxtp_1.spice $(BUILD)/kit/buf_2.spice
	@mkdir -p $(BUILD)/blocks/$*/$(CORNER)
	@cp $(BUILD)/corner/$(CORNER).spice $(BUILD)/blocks/$*/$(CORNER)/corner.spice
	cd $(BUILD)/blocks/$*/$(CORNER) && ngspice -b $(CURDIR)/benches/blocks/$*.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ *= ' run.log; exit $$status

.PHONY: block-%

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

logic-test: rtl/tda_ctrl.sv tests/logic/tda_ctrl_tb.sv
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/tda_ctrl_tb.vvp $^
	vvp -n $(BUILD)/logic/tda_ctrl_tb.vvp

block-ctrl: $(BUILD)/tda_ctrl.vvp

edges-test:
	$(PYTHON) -m pytest -q tests/test_edges.py

.PHONY: logic-test edges-test

# sizing table: gm/ID and delay sweeps at three corners
sizing:
	$(MAKE) block-sizing CORNER=tt
	$(MAKE) block-sizing CORNER=ss
	$(MAKE) block-sizing CORNER=ff
	$(PYTHON) tools/sizing_table.py

.PHONY: sizing
