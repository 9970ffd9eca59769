# Hulmux

CONFIG := signoff/hulmux.toml
CORNER ?= tt
BENCH ?= ramp
RUNS := build/signoff/hulmux.sim
# drawn, extracted and routed views that the longer runs simulate
VIEWS := build/gds/encoder.gds pex sequencer

.PHONY: converter test bench signoff check layout pex kpex sequencer crossings wakeup-mc offset300 enob tolerance datasheet

# whole converter at typical, slow ramp, transfer curve and DNL under build/converter
# The datasheet's own plots in doc/ come from `make datasheet` alone.
converter: $(VIEWS)
	signoff sim $(CONFIG) ramp --corner tt
	python3 -m hulmux.datasheet --out build/converter ramp $(RUNS).ramp/spec/ramp/tt \
	  "ramp bench, tt, extracted encoder, $(RUNS).ramp"

# encoder layout and its picture
# `layout` always redraws, as a planted layout fault needs. The longer runs take the views only when their
# sources changed, so that one run cannot rewrite the netlist that another simulates.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	$(KLAYOUT) -r layout/encoder.py

# KLayout-PEX in a venv of its own under build/kpex
KPEX_VENV := build/kpex
KPEX ?= $(KPEX_VENV)/bin/kpex
kpex: $(KPEX_VENV)/bin/kpex

$(KPEX_VENV)/bin/kpex: scripts/install_kpex.sh
	scripts/install_kpex.sh $(KPEX_VENV)

# encoder extraction in KLayout-PEX
pex: build/pex/encoder.spice

build/pex/encoder.spice: build/gds/encoder.gds cells/encoder.sp layout/pex.py | $(KPEX)
	python3 layout/pex.py encoder --gds $< --schematic cells/encoder.sp --kpex $(KPEX) --out $@

build/gds/encoder.gds: layout/encoder.py
	$(MAKE) layout

doc/encoder_layout.png: layout/picture.py
	$(MAKE) layout
	$(KLAYOUT) -r layout/picture.py

# sequencer netlist: one flow run through routing, whose final netlist becomes SPICE of the kit's cells
# MAKEFLAGS is cleared, because the flow's Makefile must not see this one's command-line variables. The
# sequencer_flow bench judges this same run.
SEQUENCER := build/sequencer
SEQUENCER_FLOW := $(SEQUENCER)/flow
SEQUENCER_RESULTS := $(SEQUENCER_FLOW)/results/ihp-sg13g2/sequencer/base
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
sequencer: $(SEQUENCER)/sequencer.sp

$(SEQUENCER)/sequencer.sp: rtl/sequencer.sv $(wildcard flow/sequencer/*) scripts/sequencer_spice.py
	rm -rf $(SEQUENCER_FLOW) $@ && mkdir -p $(SEQUENCER)
	MAKEFLAGS= $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/sequencer/config.mk \
	  WORK_HOME=$(CURDIR)/$(SEQUENCER_FLOW) finish > $(SEQUENCER)/flow.log 2>&1 || { tail -20 $(SEQUENCER)/flow.log; exit 1; }
	python3 scripts/sequencer_spice.py $(SEQUENCER_RESULTS)/6_final.v $(STDCELL_SPICE) $@

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ff_cold_1v32,ff_hot_1v08,ss_cold_1v32,ss_hot_1v32,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs
crossings: $(VIEWS)
	signoff sim scripts/crossings.toml preamp_ac bias_loop latch_hold powerdown_start encoder_delay register_timing offset \
	  --corner $(CROSSINGS) -j 3 --out build/crossings

# first wake over 20 mismatch samples at ss_cold, three codes, two enable phases and two enable edges, outside CI
wakeup-mc: $(VIEWS)
	signoff sim scripts/wakeup_mc.toml wakeup_mc --corner ss_cold -j 4 --out build/wakeup_mc

# converter benches at their tolerance and ten times tighter at tt and ss_cold, and the margin runs, outside CI
tolerance: $(VIEWS)
	python3 scripts/tolerance.py --out build/tolerance -j 7
	signoff sim scripts/agreement_tolerance.toml agreement_tolerance --corner tt --out build/tolerance/agreement

# offset of taps 1 and 15 over 300 mismatch samples at ff, 85 C, 1.08 V, the worst offset corner, outside CI
# The offset rows set the supply, so ff_hot runs at 1.08 V here.
offset300:
	signoff sim $(CONFIG) offset --corner ff_hot --samples 300 -j 4 --out build/offset300

# transistor ENOB of a coherent 90.625 MHz sine at 1.08 V, outside CI
enob: $(VIEWS)
	signoff sim scripts/sine.toml sine --corner ss_cold,ss_hot,tt_1v08 -j 2 --out build/enob

# datasheet plots and row table from the output folders of a sign-off run
# Each plot can come from another run: set RAMP_RUN, OFFSET_RUN or WAKEUP_RUN to its output folder, and name
# the run in RUN_NAME for the titles.
PLOTS_RUN ?= build/signoff/hulmux
ENCODER_RUN ?= build/signoff/encoder
RAMP_RUN ?= $(PLOTS_RUN)
OFFSET_RUN ?= $(PLOTS_RUN)
WAKEUP_RUN ?= $(PLOTS_RUN)
OFFSET_CORNER ?= tt
WAKEUP_CORNER ?= ss_cold
PLOTS_OUT ?= doc
RUN_NAME ?= $(PLOTS_RUN)
datasheet:
	python3 -m hulmux.datasheet --out $(PLOTS_OUT) ramp $(RAMP_RUN)/spec/ramp/tt "ramp bench, tt, $(RUN_NAME)"
	python3 -m hulmux.datasheet --out $(PLOTS_OUT) offset $(OFFSET_RUN) $(OFFSET_CORNER) "offset bench, $(OFFSET_CORNER), 1.08 V, $(RUN_NAME)"
	python3 -m hulmux.datasheet --out $(PLOTS_OUT) wakeup $(WAKEUP_RUN)/spec/wakeup/$(WAKEUP_CORNER) "wakeup bench, $(WAKEUP_CORNER), $(RUN_NAME)"
	python3 -m hulmux.spec_table $(PLOTS_OUT)/datasheet_rows.rst --run $(PLOTS_RUN) --run $(ENCODER_RUN) \
	  --config signoff/hulmux.toml --config signoff/encoder.toml

# measurement tests
test:
	python3 -m pytest -q tests

# one bench at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration, whole, side by side
# Each run's lines carry its configuration's name, and its exit code goes to a file because a pipe would hide it.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout pex sequencer
	@test -n "$(CONFIGS)" || { echo "no configuration under signoff/"; exit 1; }
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff-$$name.status; \
	  echo "signoff run $$config"; \
	  { signoff run $$config 2>&1; echo $$? > build/signoff-$$name.status; } | sed -u "s/^/$$name: /" & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); code=$$(cat build/signoff-$$name.status 2>/dev/null || echo none); \
	  echo "signoff run $$config: exit $$code"; [ "$$code" = 0 ] || status=1; \
	done; exit $$status

# what CI runs
check: test signoff
	@echo "Pending (signoff/pending):"
	@cat signoff/pending
